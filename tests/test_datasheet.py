# ----------------------------------------------------------------------------
# test_datasheet.py  results tables of a sign-off run folder
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys

import numpy as np
import pytest

from tests.records import write_raw
from tests.signals import ROOT, tones, uneven_time

from slatone.datasheet import (DatasheetError, all_values, coexistence_part, isolation_part,
                               model_part, read_config, read_values, render, results_part,
                               starts_part)
from slatone.measure import MeasureError

LIMITS = """\
kind = "models"

[[corner]]
name   = "tt"
params = { vtune_max = 1.2 }

[[corner]]
name   = "ss_hot"
params = { vtune_max = 1.2 }

[[spec]]
name   = "tone_power"
figure = "main.weaker_tone_dbm"
min    = -15
unit   = "dBm"
about  = "each tone into 50 ohm"

[[spec]]
name   = "balance"
figure = "main.tone_diff_db"
max    = 6
unit   = "dB"
about  = "difference between the tones"

[[spec]]
name    = "balance_mismatch"
figure  = "main.tone_diff_db"
max     = 6
unit    = "dB"
about   = "the same over mismatch samples"
samples = 3

[[spec]]
name    = "lo_range"
figure  = "tune.lo_range_pct"
min     = 15
unit    = "%"
about   = "low-band tuning range"
stretch = true

[[spec]]
name    = "power"
figure  = "main.power_mw"
max     = 36
unit    = "mW"
about   = "total power"
corners = ["tt"]

[[spec]]
name   = "pn_lo"
figure = "model.pn_lo_dbchz"
max    = -100
unit   = "dBc/Hz"
about  = "estimated phase noise of the low tone"

[[spec]]
name   = "model_agree"
figure = "model.f_error_pct"
max    = 1.5
unit   = "%"
about  = "frequency error of the model"
"""

CONFIG = """\
include = "signoff/small.limits.toml"

[library]
cells = ["core_lo", "core_hi", "bias"]

[[spec]]
name   = "spur_rejection"
figure = "main.spur_rejection_db"
min    = 20
unit   = "dB"
about  = "weaker tone over the strongest other line"

[[cell]]
name       = "core_lo"
parasitics = "c"
extracted  = "build/merged/core_lo.spice"

[[cell]]
name       = "core_hi"
parasitics = "c"
extracted  = "build/merged/core_hi.spice"
"""

# Each row's worst lies at a different place: tone_power at the second
# corner, balance at the first, the samples in the middle.
VALUES = """\
row,where,value,unit,netlist
tone_power,tt,-9.5,dBm,schematic
tone_power,ss_hot,-12.25,dBm,schematic
balance,tt,2.5,dB,schematic
balance,ss_hot,1.25,dB,schematic
balance_mismatch,tt sample 1,0.5,dB,schematic
balance_mismatch,tt sample 2,4.75,dB,schematic
balance_mismatch,tt sample 3,1.5,dB,schematic
lo_range,tt,18.5,%,schematic
lo_range,ss_hot,14,%,schematic
power,tt,25.5,mW,schematic
spur_rejection,tt,19.5,dB,schematic
spur_rejection,ss_hot,24,dB,schematic
"""


def project(folder, values=VALUES, config=CONFIG, limits=LIMITS):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "small.toml").write_text(config)
    (folder / "signoff" / "small.limits.toml").write_text(limits)
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    return read_config(folder / "signoff" / "small.toml", folder), run


def table_row(text, name):
    """Cells of the simple-table line that starts with name."""
    for line in text.splitlines():
        if line.startswith(name + " ") or line == name:
            return re.split(r"\s{2,}", line.strip())
    raise AssertionError(f"no table line for {name}")


def results(folder, **options):
    config, run = project(folder, **options)
    return "\n\n".join(results_part(run, config, all_values(run, config)))


# ============================================================================
# Results tables
# ============================================================================

def test_configuration_rows_in_order(tmp_path):
    config, _ = project(tmp_path)
    assert [row.name for row in config.rows] == [
        "tone_power", "balance", "balance_mismatch", "lo_range", "power", "pn_lo",
        "model_agree", "spur_rejection"]
    assert [row.own for row in config.rows] == [False] * 7 + [True]
    assert config.netlist() == "extracted cores"


def test_worst_at_second_corner_of_a_min_row(tmp_path):
    cells = table_row(results(tmp_path), "tone_power")
    assert cells == ["tone_power", "at least -15", "dBm", "-9.5", "-12.25", "-12.25 (ss_hot)",
                     "met", "extracted cores"]


def test_worst_at_first_corner_of_a_max_row(tmp_path):
    cells = table_row(results(tmp_path), "balance")
    assert cells[3:6] == ["2.5", "1.25", "2.5 (tt)"]


def test_samples_give_their_worst(tmp_path):
    cells = table_row(results(tmp_path), "balance_mismatch")
    assert cells[3] == "4.75, worst of 3 (sample 2)"
    assert cells[4] == "no samples"
    assert cells[5:7] == ["4.75 (tt sample 2)", "met"]


def test_stretch_row_is_marked(tmp_path):
    cells = table_row(results(tmp_path), "lo_range (stretch)")
    assert cells[5:7] == ["14 (ss_hot)", "stretch, unmet"]


def test_row_held_at_one_corner(tmp_path):
    cells = table_row(results(tmp_path), "power")
    assert cells[3:5] == ["25.5", "not judged"]


def test_model_rows_without_value(tmp_path):
    cells = table_row(results(tmp_path), "pn_lo")
    assert cells[3:] == ["no figure"] * 4 + ["model"]


def test_own_rows_in_their_own_table(tmp_path):
    text = results(tmp_path)
    assert text.index("own rows") < text.index("spur_rejection")
    assert table_row(text, "spur_rejection")[5:7] == ["19.5 (tt)", "unmet"]


def test_missing_corner_named_in_status(tmp_path):
    values = VALUES.replace("balance,ss_hot,1.25,dB,schematic\n", "")
    assert table_row(results(tmp_path, values=values), "balance")[3:7] == [
        "2.5", "no figure", "2.5 (tt)", "met, no figure at ss_hot"]


def test_bench_log_stands_in_for_a_row_without_values(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("lo_range"))
    config, run = project(tmp_path, values=values + "\n")
    log = run / "spec" / "tune" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("slatone.post.tune: a note\nlo_range_pct = 27.25\n")
    text = "\n\n".join(results_part(run, config, all_values(run, config)))
    assert table_row(text, "lo_range (stretch)")[3:7] == [
        "27.25 (log)", "no figure", "27.25 (tt)", "stretch, met, no figure at ss_hot"]
    assert "marked (log)" in text


# ============================================================================
# Broken runs
# ============================================================================

@pytest.mark.parametrize("values, message", [
    (None, "no such file"),
    ("", "empty file"),
    ("row,corner,value,unit,netlist\n", "header"),
    (VALUES + "balance,ss_hot\n", "unparsed line"),
    (VALUES + "\n", "unparsed line"),
    (VALUES.replace("-9.5", ""), "no value"),
    (VALUES.replace("-9.5", "-9.5x"), "not a number"),
    (VALUES.replace("-9.5", "nan"), "not finite"),
    (VALUES + "phase,tt,1,dB,schematic\n", "not in"),
    (VALUES.replace("25.5,mW", "25.5,W"), "unit"),
    (VALUES.replace("tone_power,ss_hot", "tone_power,ff_hot"), "no corner"),
    (VALUES + "tone_power,tt,-9.5,dBm,schematic\n", "given twice"),
    (VALUES + "power,ss_hot,25.5,mW,schematic\n", "holds at tt only"),
    (VALUES.replace("tt sample 2", "tt"), "mismatch samples"),
    (VALUES.replace(",schematic\n", ",\n", 1), "no netlist"),
])
def test_broken_values_fail(tmp_path, values, message):
    config, run = project(tmp_path, values=values)
    with pytest.raises(DatasheetError, match=message):
        read_values(run / "spec" / "values.csv", config)


def test_command_fails_without_values(tmp_path):
    project(tmp_path, values=None)
    target = tmp_path / "results.rst"
    result = subprocess.run([sys.executable, "-m", "slatone.datasheet", "run", str(target),
                             "--config", "signoff/small.toml"],
                            cwd=tmp_path, env={"PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr
    assert not target.exists()


def test_command_writes_banner_and_parts(tmp_path):
    project(tmp_path)
    result = subprocess.run([sys.executable, "-m", "slatone.datasheet", "run", "results.rst",
                             "--config", "signoff/small.toml"],
                            cwd=tmp_path, env={"PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "results.rst").read_text()
    assert text.splitlines()[3] == (".. Generated by python3 -m slatone.datasheet run "
                                    "results.rst --config signoff/small.toml")
    assert ".. from the run folder run." in text
    for part in ("results", "definitions", "coexistence", "isolation", "starts", "model"):
        assert text.index(f".. begin {part}") < text.index(f".. end {part}")


@pytest.mark.parametrize("limits, message", [
    (LIMITS.replace("min    = -15\n", ""), "exactly one of min and max"),
    (LIMITS.replace('figure = "main.weaker_tone_dbm"', 'figure = "weaker"'), "BENCH.FIGURE"),
    (LIMITS.replace('name   = "balance"', 'name   = "tone_power"'), "given twice"),
    (LIMITS.replace("[[spec]]", "[[spec", 1), "small.limits.toml"),
])
def test_broken_configuration_fails(tmp_path, limits, message):
    with pytest.raises(DatasheetError, match=message):
        project(tmp_path, limits=limits)


# ============================================================================
# Model figures
# ============================================================================

def model_json(corner, pn_lo=-110.25, f_lo=4.9e9, transient_lo=4.95e9):
    tone = {"f_model_hz": f_lo, "f_transient_hz": transient_lo, "amplitude_v": 0.25,
            "q_loaded": 8.5, "rp_ohm": 240.0, "noise_factor": 3.25, "signal_w": 2.5e-4,
            "pn_1mhz_dbchz": pn_lo}
    high = dict(tone, f_model_hz=6.8e9, f_transient_hz=6.8e9, q_loaded=9.5,
                noise_factor=2.75, signal_w=2.0e-4, pn_1mhz_dbchz=-106.5)
    return {"corner": corner, "temp_c": 27.0, "vdd": 1.2, "netlist": "extracted cores",
            "tones": {"lo": tone, "hi": high},
            "tune": [{"band": band, "code": code, "vtune": vtune, "f_hz": 5e9}
                     for band in ("lo", "hi") for code in range(4) for vtune in (0.0, 1.2)]}


def write_model(run, corner, data):
    path = run / "spec" / "model" / corner / "model.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))


def test_no_model_figures_said_plainly(tmp_path):
    config, run = project(tmp_path)
    text = model_part(run, config, all_values(run, config))
    assert text == ["This run holds no model figures: no row of the model bench has a value "
                    "in it, and it holds no model.json."]


def test_model_table_from_values_and_json(tmp_path):
    values = VALUES + "pn_lo,tt,-110.25,dBc/Hz,schematic\nmodel_agree,tt,1.125,%,schematic\n"
    config, run = project(tmp_path, values=values)
    write_model(run, "tt", model_json("tt"))
    text = "\n\n".join(model_part(run, config, all_values(run, config)))
    assert table_row(text, "tt") == ["tt", "-110.25", "1.125", "8.5", "9.5", "3.25", "2.75",
                                     "250", "200"]
    assert "ss_hot" not in text
    assert "transients on the extracted cores" in text


def test_model_error_from_json_alone(tmp_path):
    config, run = project(tmp_path)
    write_model(run, "ss_hot", model_json("ss_hot", f_lo=4.9e9, transient_lo=5.0e9))
    text = "\n\n".join(model_part(run, config, all_values(run, config)))
    assert table_row(text, "ss_hot")[1:3] == ["-110.25", "2"]


def test_model_json_against_values_fails(tmp_path):
    config, run = project(tmp_path, values=VALUES + "pn_lo,tt,-108,dBc/Hz,schematic\n")
    write_model(run, "tt", model_json("tt"))
    with pytest.raises(DatasheetError, match="pn_lo_dbchz at tt"):
        model_part(run, config, all_values(run, config))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("tones"), "no tones"),
    (lambda data: data["tones"]["hi"].pop("q_loaded"), "hi has no q_loaded"),
    (lambda data: data["tones"]["lo"].update(signal_w=0), "lo signal_w"),
    (lambda data: data["tones"]["lo"].update(noise_factor=0.5), "under one"),
    (lambda data: data.update(corner="ss_hot"), "corner 'ss_hot'"),
    (lambda data: data["tune"][0].update(code=4), "not 0 to 3"),
    (lambda data: data["tune"][0].update(f_hz="5e9"), "f_hz"),
])
def test_broken_model_json_fails(tmp_path, change, message):
    config, run = project(tmp_path)
    data = model_json("tt")
    change(data)
    write_model(run, "tt", data)
    with pytest.raises(DatasheetError, match=message):
        model_part(run, config, all_values(run, config))


def test_garbled_model_json_fails(tmp_path):
    config, run = project(tmp_path)
    write_model(run, "tt", model_json("tt"))
    path = run / "spec" / "model" / "tt" / "model.json"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(DatasheetError, match="model.json"):
        model_part(run, config, all_values(run, config))


# ============================================================================
# Tune bench records
# ============================================================================

TUNE_LOG = """\
slatone.post.tune: screen_1, lo 3 hi 1, lo_min (82.0 to 85.0 ns): lo tone missing, line at -67.3 dBm is under the -60 dBm floor
slatone.post.tune: coexistence con_1, lo 0 hi 1, con_set_set (21.0 to 26.0 ns): lo 4.9362 GHz -8.2 dBm, hi 6.8265 GHz -9.4 dBm, products 36.6 dB under, in band, gates
slatone.post.tune: coexistence con_1, lo 0 hi 1, con_max_min (60.0 to 63.0 ns): lo 5.5131 GHz -7.2 dBm, hi missing (no line inside the band), outside, gates nothing
lo_cover_mhz = 123.866
screen_1_lo1_hi1_hi_min_f_hi_ghz = 6.37894
screen_1_lo1_hi1_hi_max_f_hi_ghz = 7.32835
screen_1_lo1_hi1_lo_min_f_lo_ghz = 4.56769
screen_2_lo0_hi2_lo_max_f_lo_ghz = 5.66133
con_1_con_set_set_f_lo_ghz = 4.9362
"""


def tune_run(tmp_path, log=TUNE_LOG):
    config, run = project(tmp_path)
    path = run / "spec" / "tune" / "tt" / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(log)
    return config, run


def test_coexistence_table(tmp_path):
    text = "\n\n".join(coexistence_part(*reversed(tune_run(tmp_path))))
    lines = [line for line in text.splitlines() if line.startswith("tt ")]
    assert [re.split(r"\s{2,}", line) for line in lines] == [
        ["tt", "con_1", "0, 1", "set point, set point", "4.9362 GHz, -8.2 dBm",
         "6.8265 GHz, -9.4 dBm", "36.6", "yes"],
        ["tt", "con_1", "0, 1", "1.2 V, 0 V", "5.5131 GHz, -7.2 dBm",
         "missing (no line inside the band)", "none", "no"]]
    assert "no tune bench record at ss_hot" in text


def test_garbled_coexistence_line_fails(tmp_path):
    log = TUNE_LOG.replace("hi 6.8265 GHz -9.4 dBm", "hi 6.8265 GHz")
    config, run = tune_run(tmp_path, log)
    with pytest.raises(DatasheetError, match="unparsed line"):
        coexistence_part(run, config)


def test_single_band_starts(tmp_path):
    text = "\n\n".join(starts_part(*reversed(tune_run(tmp_path))))
    rows = {tuple(cells[1:3]): cells[3:] for cells in
            (re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith("tt "))}
    assert rows[("lo", "0")] == ["2", "not run", "5.6613 GHz"]
    assert rows[("lo", "1")] == ["1", "4.5677 GHz", "not run"]
    assert rows[("lo", "2")] == ["not run"] * 3
    assert rows[("lo", "3")] == ["1", "no tone, line at -67.3 dBm is under the -60 dBm floor",
                                 "not run"]
    assert rows[("hi", "1")] == ["1", "6.3789 GHz", "7.3284 GHz"]
    assert rows[("hi", "2")] == ["not run"] * 3


def test_garbled_screen_note_fails(tmp_path):
    log = TUNE_LOG.replace("lo tone missing", "tone missing")
    config, run = tune_run(tmp_path, log)
    with pytest.raises(DatasheetError, match="unparsed line"):
        starts_part(run, config)


# ============================================================================
# Isolation
# ============================================================================

F_LO = 4.9e9
F_HI = 6.8e9


def main_record(run, corner, lines_lo, lines_hi, stop_ns=30.0):
    time = uneven_time(stop_ns, seed=3)
    vectors = {}
    for band, lines in (("lo", lines_lo), ("hi", lines_hi)):
        for side, phase in (("p", 0.0), ("n", np.pi)):
            vectors[f"v(load_{band}_{side})"] = tones(
                time, [(freq, amplitude, phase + 0.3 * index)
                       for index, (freq, amplitude) in enumerate(lines)], offset=0.6)
    path = run / "spec" / "main" / corner / "main.raw"
    path.parent.mkdir(parents=True)
    write_raw(path, time, vectors)


def test_isolation_of_known_lines(tmp_path):
    config, run = project(tmp_path)
    main_record(run, "tt", [(F_LO, 0.2), (F_HI, 0.02)], [(F_HI, 0.15), (F_LO, 0.05)])
    text = "\n\n".join(isolation_part(run, config))
    rows = {cells[1]: cells for cells in
            (re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith("tt "))}
    assert rows["out_lo_p"][2] == "4.9000" and rows["out_lo_p"][4] == "6.8000"
    assert float(rows["out_lo_p"][3]) == pytest.approx(10 * np.log10(0.2**2 / 100 / 1e-3), abs=0.05)
    assert float(rows["out_lo_n"][6]) == pytest.approx(20.0, abs=0.05)
    assert float(rows["out_hi_p"][6]) == pytest.approx(20 * np.log10(3), abs=0.05)
    assert float(rows["out_hi_n"][5]) == pytest.approx(10 * np.log10(0.05**2 / 100 / 1e-3),
                                                       abs=0.05)
    assert "no main bench record at ss_hot" in text


def test_short_main_record_fails(tmp_path):
    config, run = project(tmp_path)
    main_record(run, "tt", [(F_LO, 0.2)], [(F_HI, 0.15)], stop_ns=12.0)
    with pytest.raises(MeasureError, match="shorter than the 20.0 ns window"):
        isolation_part(run, config)


def test_render_holds_every_part(tmp_path):
    config, run = project(tmp_path)
    text = render(run, config, "results.rst", "python3 -m slatone.datasheet run results.rst")
    assert text.startswith(".. " + "-" * 76 + "\n.. results.rst  ")
    assert "This run holds no record of the tune bench" in text
    assert "This run holds no record of the main bench" in text
