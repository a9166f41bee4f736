# ----------------------------------------------------------------------------
# test_post_code_step.py  code_step post script on hand-computed recharges
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tests import signals
from tests.records import F_HI, F_LO, NOISE_V, VDD, write_raw
from tests.signals import assert_fails, parse

from slatone.measure import MeasureError
from slatone.post.code_step import AFTER_NS, RELEASE_NS, figures, record_name

ROOT      = Path(__file__).resolve().parents[1]
CASES     = tomllib.loads((ROOT / "tests/cases/code_step.toml").read_text())["case"]
CODE_STEP = "signoff/outside_ci/code_step.toml"
BANDS     = ("lo", "hi")

STEP_NS    = 0.01
EDGE_NS    = 0.1
ON_NS      = 1.0
OFF_NS     = 21.0
CODE_NS    = 21.5
DIP_NS     = 5.0
TONE_V     = 0.1
FREQS      = {"lo": F_LO, "hi": F_HI}


def run_post(folder, *band):
    return signals.run_post("code_step", folder, *band)


# ============================================================================
# Records
# ============================================================================

def ramp(time, points):
    """PWL source through (ns, V) points, with EDGE_NS edges after each."""
    times, levels = [0.0], [points[0][1]]
    for at_ns, level in points[1:]:
        times += [at_ns * 1e-9, (at_ns + EDGE_NS) * 1e-9]
        levels += [levels[-1], level]
    return np.interp(time, times + [1.0], levels + [levels[-1]])


def on_grid(steps):
    return steps * STEP_NS * 1e-9


def record(case, band, run, stop_ns=None, code_ns=None, bits_apart_ns=0.0, other_on=False,
           restart_tone=True):
    """Time axis and vectors of one run of one band, from the case's shapes."""
    shape = case[band]
    rest = case["rest_v"]
    code_ns = CODE_NS if code_ns is None else code_ns
    back_ns = code_ns + shape["delay_ns"]
    if stop_ns is None:
        stop_ns = code_ns + RELEASE_NS + 0.5 if run == "release" else back_ns + AFTER_NS + 0.5
    time = on_grid(np.arange(round(stop_ns / STEP_NS) + 1))
    rng = np.random.default_rng(len(time))
    edge = on_grid(round((code_ns + EDGE_NS / 2) / STEP_NS))
    back = on_grid(round((back_ns + EDGE_NS / 2) / STEP_NS))

    enable = [(0, 0.0), (ON_NS, VDD), (OFF_NS, 0.0)]
    if run == "restart":
        enable.append((back_ns, VDD))
    other = "hi" if band == "lo" else "lo"
    vectors = {f"v(en_{band}_s)": ramp(time, enable),
               f"v(en_{other}_s)": ramp(time, [(0, 0.0), (ON_NS, VDD)] if other_on
                                        else [(0, 0.0)]),
               f"v(cb_{band}0_s)": ramp(time, [(0, VDD), (code_ns, 0.0)]),
               f"v(cb_{band}1_s)": ramp(time, [(0, VDD), (code_ns + bits_apart_ns, 0.0)]),
               f"v(cb_{other}0_s)": np.zeros_like(time),
               f"v(cb_{other}1_s)": np.full(len(time), VDD),
               "v(xdut.vbank)": np.full(len(time), rest)}

    # tone while the band runs, a noise floor elsewhere
    running = ((time > (ON_NS + EDGE_NS / 2) * 1e-9) & (time < (OFF_NS + EDGE_NS / 2) * 1e-9))
    if run == "restart" and restart_tone:
        running |= time > back
    for phase, side in enumerate(("p", "n")):
        vectors[f"v(load_{band}_{side})"] = (
            TONE_V * running * np.cos(2 * np.pi * FREQS[band] * time + np.pi * phase)
            + rng.normal(0, NOISE_V, len(time)))
        vectors[f"v(load_{other}_{side})"] = rng.normal(0, NOISE_V, len(time))

    # own nodes held at 0 V until the code edge, then recharging
    dip = np.exp(-((time - back - DIP_NS * 1e-9) / 1e-9) ** 2) if run == "restart" else 0.0
    for bit in (0, 1):
        for index, side in enumerate(("p", "n")):
            start = shape["start_v"][bit][index]
            tau = shape["tau_ns"][bit][index] * 1e-9
            after = np.maximum(time - edge, 0.0)
            node = np.where(time >= edge, rest - (rest - start) * np.exp(-after / tau), 0.0)
            vectors[f"v(xdut.x{band}.b{bit}_{side})"] = node - shape["swing_v"] * dip
            vectors[f"v(xdut.x{other}.b{bit}_{side})"] = np.full(len(time),
                                                                 rest if bit == 0 else 0.0)
    return time, vectors


def write_case(folder, case, band, changes=None):
    """Both runs of one band, changes applying to a run where given."""
    changes = changes or {}
    for run in ("release", "restart"):
        time, vectors = record(case, band, run, **changes.get(run, {}))
        write_raw(Path(folder) / record_name(band, run), time, vectors)


# ============================================================================
# Figures
# ============================================================================

@pytest.mark.parametrize("band", BANDS)
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_figures(tmp_path, case, band):
    write_case(tmp_path, case, band)
    values, _ = figures(tmp_path, band)
    expected = case["expected"][band]
    assert set(values) == set(expected)
    for name, value in expected.items():
        tolerance = 0.01 if name.endswith("_ns") else 1e-4
        assert values[name] == pytest.approx(value, abs=tolerance), name


def test_printed_figures(tmp_path):
    case = CASES[0]
    write_case(tmp_path, case, "hi")
    result = run_post(tmp_path, "hi")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values == pytest.approx(case["expected"]["hi"], abs=0.01)
    assert "50% of vbank" in result.stderr


def test_unchanged_node_recharges_at_once(tmp_path):
    case = {**CASES[0], "lo": {**CASES[0]["lo"], "start_v": [[0.5, 0.5], [-0.12, -0.09]],
                               "tau_ns": [[1e-3, 1e-3], [40.0, 41.0]]}}
    write_case(tmp_path, case, "lo")
    values, _ = figures(tmp_path, "lo")
    assert values["recharge_lo_bit0_ns"] == 0.0
    assert values["recharge_lo_bit1_ns"] == pytest.approx(34.5999, abs=0.01)


# ============================================================================
# Failures
# ============================================================================

def test_no_run_folder():
    assert_fails(run_post(None, "lo"), "SIGNOFF_DIR")


@pytest.mark.parametrize("band", [(), ("mid",), ("lo", "hi")])
def test_no_band(tmp_path, band):
    write_case(tmp_path, CASES[0], "lo")
    assert_fails(run_post(tmp_path, *band), "give the band")


@pytest.mark.parametrize("run", ["release", "restart"])
def test_missing_raw_file(tmp_path, run):
    write_case(tmp_path, CASES[0], "hi")
    (tmp_path / record_name("hi", run)).unlink()
    assert_fails(run_post(tmp_path, "hi"), "no such raw file")


def test_records_of_the_other_band(tmp_path):
    write_case(tmp_path, CASES[0], "hi")
    assert_fails(run_post(tmp_path, "lo"), "code_step_lo_release.raw: no such raw file")


def test_node_not_recharged(tmp_path):
    case = {**CASES[0], "hi": {**CASES[0]["hi"], "tau_ns": [[8.0, 8.5], [25.0, 300.0]]}}
    write_case(tmp_path, case, "hi")
    with pytest.raises(MeasureError, match=r"xhi\.b1_n\) still .* at the end of the record"):
        figures(tmp_path, "hi")


def test_restart_before_recharge(tmp_path):
    case = {**CASES[0], "lo": {**CASES[0]["lo"], "delay_ns": 30.0}}
    write_case(tmp_path, case, "lo")
    with pytest.raises(MeasureError, match="before the switch nodes recharge"):
        figures(tmp_path, "lo")


def test_band_not_started_again(tmp_path):
    write_case(tmp_path, CASES[0], "hi", {"restart": {"restart_tone": False}})
    with pytest.raises(MeasureError, match="hi band does not start again"):
        figures(tmp_path, "hi")


def test_other_band_enabled(tmp_path):
    write_case(tmp_path, CASES[0], "lo", {"release": {"other_on": True}})
    with pytest.raises(MeasureError, match="code_step_lo_release.raw: the hi band"):
        figures(tmp_path, "lo")


def test_code_changed_while_enabled(tmp_path):
    write_case(tmp_path, CASES[0], "lo", {"release": {"code_ns": 15.0}})
    with pytest.raises(MeasureError, match="code changes before its enable falls"):
        figures(tmp_path, "lo")


def test_bits_apart(tmp_path):
    write_case(tmp_path, CASES[0], "hi", {"restart": {"bits_apart_ns": 1.0}})
    with pytest.raises(MeasureError, match="bits fall 1 ns apart"):
        figures(tmp_path, "hi")


@pytest.mark.parametrize("run, needs", [("release", RELEASE_NS), ("restart", AFTER_NS)])
def test_short_record(tmp_path, run, needs):
    case = CASES[0]
    stop_ns = CODE_NS + (needs - 2.0 if run == "release" else case["lo"]["delay_ns"] + needs - 8.0)
    write_case(tmp_path, case, "lo", {run: {"stop_ns": stop_ns}})
    with pytest.raises(MeasureError, match=f"needs {needs:g} ns"):
        figures(tmp_path, "lo")


def test_truncated_raw_file(tmp_path):
    write_case(tmp_path, CASES[0], "hi")
    raw = tmp_path / record_name("hi", "restart")
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path, "hi"), "code_step_hi_restart.raw")


# ============================================================================
# Configuration
# ============================================================================

def test_configuration_stays_out_of_ci():
    own = tomllib.loads((ROOT / CODE_STEP).read_text())
    assert own["include"] == "signoff/slatone.toml"
    assert {bench["name"]: bench["post"].split()[-1] for bench in own["bench"]} == {
        f"code_step_{band}": band for band in BANDS}
    assert not (ROOT / "signoff" / Path(CODE_STEP).name).exists()


def test_make_runs_the_four_corners():
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"(?m)^CODE_STEP\s*:=\s*(\S+)$", makefile)[1] == CODE_STEP
    listed = re.search(r"(?m)^CODE_STEP_CORNERS\s*:=\s*(\S+)$", makefile)[1]
    limits = tomllib.loads((ROOT / "signoff/slatone.limits.toml").read_text())
    assert listed.split(",") == [corner["name"] for corner in limits["corner"]]
