# ----------------------------------------------------------------------------
# test_post_hard.py  hard post script on synthetic records at the corner
# ----------------------------------------------------------------------------

import re
from dataclasses import replace

import numpy as np
import pytest

from tests import signals
from tests.records import (ADDED_NS, BANK_V, EDGE_NS, FIRST_NS, RUNNING, STRESS_V, TIMER_NS,
                           default_shapes, expected_ns, record, slowed, write_raw)
from tests.signals import assert_fails, parse
from tests.test_post_aac import (POSITIONS, known_overshoot, known_settle, shape,
                                 trim_waves)

from slatone.measure import MeasureError
from slatone.post import aac
from slatone.post.hard import ADDED, TIMED_NS, figures, record_name

HARD      = {"code_lo": 1, "tune_lo_v": 0.5, "code_hi": 3, "tune_hi_v": 0.9}
TONES_NS  = 44.0
FREQS     = (5.34e9, 6.53e9)
MARGIN_HZ = 0.5e6
ALONE     = {"lo": "hi_alone", "hi": "lo_alone"}
ADDING    = {"lo": ("lo_added_hi", "lo_added_lo"), "hi": ("hi_added_lo", "hi_added_hi")}

# The stepped record's outputs swell by STEP of their level at the step up
# and fall back at the step down, as second-order steps.
STEP   = 0.09
RING   = {"up": (0.6, 0.3e9), "down": (0.7, 0.3e9)}
PIN_V  = 0.467
STEP_V = 0.010


def swell(time, ring=RING, step=STEP):
    up_zeta, up_freq = ring["up"]
    down_zeta, down_freq = ring["down"]
    return 1 + step * (shape(time - aac.UP_NS * 1e-9, up_zeta, up_freq)
                       - shape(time - aac.DOWN_NS * 1e-9, down_zeta, down_freq))


def stepped(shapes, ring=RING, trim=True, late_stress=0.0, **options):
    """The low band alone, the high band added and then both ibias steps."""
    time, vectors = record("lo_then_hi", shapes, seed=5, stop_ns=aac.STOP_NS, **options)
    factor = swell(time, ring)
    for name in aac.OUTPUTS:
        vectors[name] = vectors[name] * factor
    vectors[aac.PIN] = PIN_V + STEP_V * ((time > aac.UP_NS * 1e-9) & (time < aac.DOWN_NS * 1e-9))
    if trim:
        vectors.update(trim_waves(time))
    after = time > 60e-9
    vectors["v(xdut.ghi_n)"] = vectors["v(xdut.ghi_n)"] + late_stress * after
    return time, vectors


def write_bench(folder, shapes=None, freqs=FREQS, setting=HARD, ring=RING, trim=True,
                late_stress=0.0):
    """The three records of the bench, each with its own seed."""
    shapes = shapes or default_shapes()
    time, vectors = record("both", shapes, seed=3, stress=STRESS_V, bank=0.5 * BANK_V,
                           stop_ns=TONES_NS, freqs=freqs, setting=HARD)
    write_raw(folder / record_name("both"), time, vectors)
    time, vectors = record("hi_then_lo", shapes, seed=4, stress=0.8 * STRESS_V, bank=BANK_V,
                           setting=setting)
    write_raw(folder / record_name("hi_then_lo"), time, vectors)
    time, vectors = stepped(shapes, ring, trim, late_stress, stress=0.9 * STRESS_V,
                            bank=0.7 * BANK_V, setting=HARD)
    write_raw(folder / record_name("lo_then_hi"), time, vectors)
    return shapes


def tone_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 2 / 50 * 1e3)


def run_post(folder):
    return signals.run_post("hard", folder)


# ============================================================================
# Figures
# ============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hard")
    shapes = write_bench(folder)
    values, notes = figures(folder)
    return shapes, values, notes


def test_start_from_off(bench):
    shapes, values, _ = bench
    for case in ("both_lo", "both_hi"):
        assert values[f"t90_{case}_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)
    worst = max(expected_ns(shapes, case) for case in ("both_lo", "both_hi"))
    assert values["t90_con_ns"] == pytest.approx(worst, abs=TIMER_NS)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)
    assert values["bank_low_v"] == pytest.approx(0.5 * BANK_V, rel=1e-3)
    assert {name: values[name] for name in HARD} == pytest.approx(HARD)


def test_tones_at_the_corner(bench):
    # 5.34 GHz over 5.3 GHz, 6.53 GHz under 6.6 GHz
    _, values, _ = bench
    assert values["f_lo_ghz"] == pytest.approx(5.34, abs=1e-3)
    assert values["f_hi_ghz"] == pytest.approx(6.53, abs=1e-3)
    assert values["lo_margin_mhz"] == pytest.approx(40.0, abs=MARGIN_HZ / 1e6)
    assert values["hi_margin_mhz"] == pytest.approx(70.0, abs=MARGIN_HZ / 1e6)
    assert values["corner_margin_mhz"] == pytest.approx(40.0, abs=MARGIN_HZ / 1e6)
    assert values["weaker_tone_dbm"] == pytest.approx(tone_dbm(0.09), abs=0.1)
    assert values["tone_diff_db"] == pytest.approx(0.0, abs=0.1)
    assert values["imd_rejection_db"] > 20


@pytest.mark.parametrize("band", ["lo", "hi"])
def test_added_band(bench, band):
    shapes, values, _ = bench
    alone = ALONE[band]
    for case in (alone, *ADDING[band]):
        assert values[f"t90_{case}_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)
    assert values[f"t90_{alone[:2]}_ns"] == pytest.approx(expected_ns(shapes, alone),
                                                          abs=TIMER_NS)
    worst = max(expected_ns(shapes, case) for case in ADDING[band])
    assert values[f"add_{band}_t90_con_ns"] == pytest.approx(worst, abs=TIMER_NS)


def test_stress_of_each_record(bench):
    _, values, _ = bench
    assert values["add_lo_vgd_peak_v"] == pytest.approx(0.8 * STRESS_V, rel=1e-3)
    assert values["add_lo_bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)
    assert values["add_hi_vgd_peak_v"] == pytest.approx(0.9 * STRESS_V, rel=1e-3)
    assert values["add_hi_bank_low_v"] == pytest.approx(0.7 * BANK_V, rel=1e-3)


def test_ibias_steps(bench):
    _, values, notes = bench
    levels = {"up": (1.0, 1 + STEP), "down": (1 + STEP, 1.0)}
    settles = {}
    for edge, (initial, final) in levels.items():
        zeta, freq = RING[edge]
        settles[edge] = known_settle(initial, final, zeta, freq)
        for band in ("lo", "hi"):
            for side in ("p", "n"):
                stem = f"hard_{band}_{side}_{edge}"
                assert values[f"{stem}_settle_ns"] == pytest.approx(settles[edge], abs=0.1)
                assert values[f"{stem}_overshoot_pct"] == pytest.approx(known_overshoot(zeta),
                                                                        rel=0.02)
    assert values["settle_ns"] == pytest.approx(max(settles.values()), abs=0.1)
    assert values["overshoot_pct"] == pytest.approx(known_overshoot(RING["up"][0]), rel=0.02)
    assert not any("could not be judged" in note for note in notes)


def test_trim_before_each_step(bench):
    _, values, _ = bench
    for (band, edge), position in POSITIONS.items():
        assert values[f"trim_{band}_{edge}_pos"] == pytest.approx(position, abs=1e-3)
    assert values["trim_lo_pos"] == pytest.approx(0.40, abs=1e-3)
    assert values["trim_hi_pos"] == pytest.approx(0.93, abs=1e-3)
    assert values["trim_margin_pct"] == pytest.approx(7.0, abs=0.1)


def test_post_prints_figures(tmp_path):
    write_bench(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    for name in ("t90_con_ns", "t90_lo_ns", "t90_hi_ns", "add_lo_t90_con_ns",
                 "add_hi_t90_con_ns", "corner_margin_mhz", "settle_ns", "trim_margin_pct"):
        assert name in values


# ============================================================================
# Worst case
# ============================================================================

@pytest.mark.parametrize("freqs, margin", [((5.2e9, 6.5e9), -100.0), ((5.4e9, 6.7e9), -100.0),
                                           ((5.25e9, 6.62e9), -50.0),
                                           ((5.32e9, 6.68e9), -80.0)],
                         ids=["lo_short", "hi_short", "lo_worse", "hi_worse"])
def test_corner_margin(tmp_path, freqs, margin):
    write_bench(tmp_path, freqs=freqs)
    values, _ = figures(tmp_path)
    assert values["corner_margin_mhz"] == pytest.approx(margin, abs=MARGIN_HZ / 1e6)


@pytest.mark.parametrize("weaker", ["lo", "hi"])
def test_weaker_tone(tmp_path, weaker):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes[f"both_{weaker}", side] = replace(shapes[f"both_{weaker}", side], amplitude=0.06)
    write_bench(tmp_path, shapes)
    values, _ = figures(tmp_path)
    assert values["weaker_tone_dbm"] == pytest.approx(tone_dbm(0.06), abs=0.1)
    assert values["tone_diff_db"] == pytest.approx(20 * np.log10(0.09 / 0.06), abs=0.1)


@pytest.mark.parametrize("case", ["both_lo", "both_hi"])
def test_slower_tone_from_off(tmp_path, case):
    shapes = write_bench(tmp_path, slowed(default_shapes(), case, 6.0))
    values, _ = figures(tmp_path)
    assert values["t90_con_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


@pytest.mark.parametrize("band, case", [(band, case) for band in ADDING for case in ADDING[band]])
def test_worst_added(tmp_path, band, case):
    extra_ns = 8.0 if case in RUNNING else 4.0
    shapes = write_bench(tmp_path, slowed(default_shapes(), case, extra_ns, 1.0))
    values, _ = figures(tmp_path)
    assert values[f"add_{band}_t90_con_ns"] == pytest.approx(expected_ns(shapes, case),
                                                             abs=TIMER_NS)


# The stepped record is timed up to TIMED_NS like the other one, so a high
# tone that never starts is timed as the ns left to it, not as the whole
# record, and the steps it lacks give no settling.
def test_added_tone_that_never_starts(tmp_path):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes["hi_added_hi", side] = replace(shapes["hi_added_hi", side], amplitude=0.0)
    write_bench(tmp_path, shapes)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    left = TIMED_NS - ADDED_NS - EDGE_NS / 2
    assert values["add_hi_t90_con_ns"] == pytest.approx(left, abs=0.01)
    assert "settle_ns" not in values and "overshoot_pct" not in values
    assert values["add_lo_t90_con_ns"] < 20
    assert "no settle_ns or overshoot_pct" in result.stderr


def test_stress_during_the_steps_counts(tmp_path):
    write_bench(tmp_path, late_stress=1.6)
    values, _ = figures(tmp_path)
    assert values["add_hi_vgd_peak_v"] == pytest.approx(1.6, rel=1e-3)
    assert values["add_lo_vgd_peak_v"] == pytest.approx(0.8 * STRESS_V, rel=1e-3)


def test_envelope_still_moving_leaves_no_settling(tmp_path):
    write_bench(tmp_path, ring={"up": (0.05, 0.3e9), "down": (0.05, 0.3e9)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert "settle_ns" not in values and "overshoot_pct" not in values
    assert "corner_margin_mhz" in values and "trim_margin_pct" in values
    assert "it has not settled" in result.stderr


# The search fell short or one tone died, so the corner's rows fail.
def test_corner_without_two_tones(tmp_path):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes["both_hi", side] = replace(shapes["both_hi", side], amplitude=0.0)
    write_bench(tmp_path, shapes)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["corner_margin_mhz"] == -10000.0
    assert values["weaker_tone_dbm"] == -200.0
    assert values["t90_con_ns"] == pytest.approx(TONES_NS - FIRST_NS - EDGE_NS / 2, abs=0.01)
    assert "no two tones" in result.stderr


# ============================================================================
# Failures
# ============================================================================

def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("sequence", list(ADDED.values()) + ["both"])
def test_missing_raw_file(tmp_path, sequence):
    write_bench(tmp_path)
    (tmp_path / record_name(sequence)).unlink()
    assert_fails(run_post(tmp_path), "no such raw file")


def test_truncated_raw_file(tmp_path):
    write_bench(tmp_path)
    raw = tmp_path / record_name("both")
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path), "hard_both.raw")


def test_short_record_for_the_tones(tmp_path):
    write_bench(tmp_path)
    time, vectors = record("both", default_shapes(), seed=3, stop_ns=30.0, freqs=FREQS,
                           setting=HARD)
    write_raw(tmp_path / record_name("both"), time, vectors)
    with pytest.raises(MeasureError, match="needs 40 ns for the tones"):
        figures(tmp_path)


def test_short_stepped_record(tmp_path):
    write_bench(tmp_path)
    time, vectors = stepped(default_shapes(), setting=HARD)
    keep = time <= 90e-9
    write_raw(tmp_path / record_name("lo_then_hi"), time[keep],
              {name: wave[keep] for name, wave in vectors.items()})
    assert_fails(run_post(tmp_path), "needs 99.0 ns")


def test_record_at_another_setting(tmp_path):
    write_bench(tmp_path, setting={**HARD, "code_lo": 2})
    assert_fails(run_post(tmp_path), "hard_hi_then_lo.raw holds code_lo 2")


def test_loop_without_trim_nodes(tmp_path):
    write_bench(tmp_path, trim=False)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert "settle_ns" in values and "add_hi_t90_con_ns" in values
    assert not any(name.startswith("trim_") for name in values)
    assert "no trim figures" in result.stderr


# ============================================================================
# Deck
# ============================================================================

def test_timing_matches_the_deck():
    search = (signals.ROOT / "benches" / "hard_search.sp").read_text()
    deck = (signals.ROOT / "benches" / "hard.sp").read_text()
    params = dict(re.findall(r"\b(t_add|t_after|t_up|t_down)=(\d+)n\b", search))
    assert float(params["t_add"]) + float(params["t_after"]) == TIMED_NS
    assert float(params["t_up"]) == aac.UP_NS
    assert float(params["t_down"]) == aac.DOWN_NS
    assert re.search(r"^tran 2p 99n 0 2p\nwrite hard_lo_then_hi\.raw .*\$trim$", deck, re.M)
    assert re.search(r"^tran 2p 47n 0 2p\nwrite hard_hi_then_lo\.raw ", deck, re.M)
    assert aac.STOP_NS == 99.0
