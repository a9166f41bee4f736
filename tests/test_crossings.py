# ----------------------------------------------------------------------------
# test_crossings.py  deck composition, limits and table of the crossings
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from slatone.crossings import (CORNERS, DeckError, Result, Row, compose, deck_lines,
                               figures, judge_run, load_config, ngspice_problems,
                               open_points, rows_by_figure, simple_table, verdict,
                               write_doc)

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests/cases/crossings"
LOGS   = CASE / "logs"
MODELS = "/kit/models"

SLOW_COLD, FAST_HOT = CORNERS[0], CORNERS[1]


@pytest.fixture
def config():
    return load_config("signoff/small.toml", CASE)


def log(name):
    return (LOGS / name).read_text()


# ============================================================================
# Configuration and limits
# ============================================================================

def test_include_adds_corners_and_rows(config):
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_hot"]
    assert [row["name"] for row in config["spec"]] == [
        "gain", "power", "gain_stretch", "gain_mismatch", "other_bench", "own_gain"]
    assert config["library"]["cells"] == ["amp", "bias"]


def test_rows_held_at_every_corner(config):
    held, apart = rows_by_figure(config, "short")
    assert held == {"gain_db": [Row("gain", 10, None, "dB"), Row("own_gain", None, 30, "dB")]}
    assert sorted(row.name for _, row, _ in apart) == ["gain_mismatch", "gain_stretch", "power"]


def test_rows_of_another_bench_are_left_out(config):
    held, apart = rows_by_figure(config, "long")
    assert list(held) == ["settle_ns"]
    assert apart == []


@pytest.mark.parametrize("value, expected", [
    (21.5, "met"), (10.0, "met"), (30.0, "met"),
    (8.25, "unmet"), (30.5, "unmet"), (math.nan, "unmet"), (math.inf, "unmet"),
])
def test_verdict_against_both_rows(config, value, expected):
    held, _ = rows_by_figure(config, "short")
    assert verdict(value, held["gain_db"]) == expected


def test_figure_without_row_has_no_verdict():
    assert verdict(3.2, []) == ""


def test_limit_words():
    assert Row("gain", 10, None, "dB").limit() == "at least 10 dB"
    assert Row("settle", None, 5, "ns").limit() == "at most 5 ns"
    assert Row("window", -1, 1, "V").limit() == "at least -1 and at most 1 V"


def test_crossings_differ_from_locked_corners():
    locked = load_config("signoff/slatone.toml", ROOT)["corner"]
    for corner in CORNERS:
        for entry in locked:
            assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) != (
                entry["process"], entry["vdd"], entry["temp"],
                entry.get("res", "typ"), entry.get("cap", "typ")), corner.name


# ============================================================================
# Deck composition
# ============================================================================

def test_deck_header_follows_corner(config):
    deck, _ = compose(config, CASE, "short", SLOW_COLD, MODELS)
    lines = deck.split("\n")
    assert lines[0].startswith("* crossings short at slow_cold_hv")
    assert lines[1:8] == [
        f".lib {MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {MODELS}/cornerMOShv.lib mos_ss",
        f".lib {MODELS}/cornerRES.lib res_wcs",
        f".lib {MODELS}/cornerCAP.lib cap_wcs",
        f".lib {MODELS}/cornerHBT.lib hbt_wcs",
        f".lib {MODELS}/cornerDIO.lib dio_ss",
        f".include {MODELS}/sg13g2_bondpad.lib",
    ]
    assert ".option seed=1 reltol=1e-4 method=gear" in lines
    assert ".temp -20" in lines
    assert lines.index(".param vdd=1.32") < lines.index(".include cells.spice")


def test_deck_drops_bench_models_and_reads_includes(config):
    deck, _ = compose(config, CASE, "short", FAST_HOT, MODELS)
    assert "mos_tt" not in deck and "res_typ" not in deck
    assert deck.count("sg13g2_bondpad.lib") == 1
    assert ".subckt wrap in out vdd vss" in deck
    assert "xwrap in out vdd 0\n+     wrap\n" in deck
    assert not re.search(r"(?m)^\*(?! crossings)", deck)


def test_deck_corner_values_come_last(config):
    deck, _ = compose(config, CASE, "short", FAST_HOT, MODELS)
    values = re.findall(r"(?m)^\.param .*\bvdd=([\d.]+)", deck)
    assert values[-1] == "1.08"
    assert "1.2" in values
    assert re.findall(r"(?m)^\.param vtune_max=([\d.]+)$", deck)[-1] == "1.2"
    assert deck.endswith(".end\n")
    assert len(re.findall(r"(?mi)^\.end$", deck)) == 1


def test_deck_takes_cells_from_netlists(config):
    deck, netlist = compose(config, CASE, "short", FAST_HOT, MODELS)
    assert "rstand" not in deck
    assert ".subckt amp" not in deck
    assert "xamp in out vdd vss amp" in deck
    assert netlist.index(".subckt amp") < netlist.index(".subckt bias")
    assert "rppd" in netlist


def test_missing_netlist_is_an_error(config):
    config["library"]["cells"] = ["amp", "absent"]
    with pytest.raises(DeckError, match="absent"):
        compose(config, CASE, "short", FAST_HOT, MODELS)


def test_library_outside_kit_is_an_error():
    with pytest.raises(DeckError, match="not a kit library"):
        list(deck_lines(CASE / "benches/foreign_lib.sp"))


def test_missing_include_is_an_error():
    with pytest.raises(DeckError, match="no such file"):
        list(deck_lines(CASE / "benches/missing_include.sp"))


# ============================================================================
# Logs and runs
# ============================================================================

def test_figures_of_a_log():
    assert figures(log("completed.txt")) == {
        "idd": -2.049478e-02, "vsupply": 1.32, "power_mw": 27.05311, "f_lo_loop_hz": 5.1325e9}


def test_completed_log_has_no_problem():
    assert ngspice_problems(log("completed.txt"), 0, SLOW_COLD) == []


def test_failed_measure():
    assert ngspice_problems(log("failed_measure.txt"), 0, SLOW_COLD) == ["measure tcross failed"]


def test_no_analysis():
    problems = ngspice_problems(log("no_analysis.txt"), 0, SLOW_COLD)
    assert problems[0].startswith("Error: incomplete or empty netlist")
    assert "ngspice ran no analysis" in problems


def test_wrong_temperature():
    assert ngspice_problems(log("wrong_temperature.txt"), 0, SLOW_COLD) == [
        "ran at [27.0] C, not -20 C"]


def test_exit_code():
    assert ngspice_problems(log("completed.txt"), 1, SLOW_COLD) == ["ngspice exit code 1"]


def test_run_completes():
    result = judge_run(Result(SLOW_COLD, "short"), log("completed.txt"), 0,
                       log("post_completed.txt"), 0, ("gain_db", "power_mw"))
    assert not result.failed
    assert result.values["gain_db"] == 21.5
    assert result.values["power_mw"] == 3.2


def test_run_fails_on_ngspice_error():
    result = judge_run(Result(SLOW_COLD, "short"), log("failed_measure.txt"), 0,
                       "", None, ("gain_db",))
    assert result.failed and "tcross" in result.problem
    assert result.values == {}


def test_run_fails_on_post_exit():
    result = judge_run(Result(SLOW_COLD, "short"), log("completed.txt"), 0,
                       "loop: gain does not fall through one once\n", 1, ("gain_db",))
    assert result.problem == "post exit code 1: loop: gain does not fall through one once"


def test_run_fails_on_missing_figure():
    result = judge_run(Result(SLOW_COLD, "short"), log("completed.txt"), 0,
                       log("post_no_gain.txt"), 0, ("gain_db", "power_mw"))
    assert result.problem == "missing gain_db"


def test_run_fails_on_nan_figure():
    result = judge_run(Result(SLOW_COLD, "short"), log("completed.txt"), 0,
                       "gain_db = nan\n", 0, ("gain_db",))
    assert result.problem == "not a number: gain_db"


# ============================================================================
# Table
# ============================================================================

def at(name, temp):
    return log(name).replace("TEMP = -20.000000", f"TEMP = {temp:f}")


def results():
    completed = judge_run(Result(SLOW_COLD, "short", seconds=61.4), log("completed.txt"), 0,
                          log("post_completed.txt"), 0, ("gain_db",))
    unmet = judge_run(Result(FAST_HOT, "short", seconds=58.0), at("completed.txt", 85), 0,
                      log("post_unmet.txt"), 0, ("gain_db",))
    failed = judge_run(Result(CORNERS[2], "short", seconds=3.0), at("failed_measure.txt", 27),
                       0, "", None, ("gain_db",))
    return [completed, unmet, failed]


def test_simple_table_columns_line_up():
    text = simple_table(["Figure", "Limit"], [["gain_db", "at least 10 dB"], ["idd", "none"]])
    lines = text.rstrip("\n").split("\n")
    rule = lines[0]
    gaps = [index for index, char in enumerate(rule) if char == " "]
    assert lines[2] == lines[-1] == rule
    for line in lines:
        assert all(index >= len(line) or line[index] == " " for index in gaps)
    assert lines[1] == "Figure   Limit"


def test_doc_marks_met_unmet_and_failed(config):
    doc = write_doc(config, results(), CORNERS[:3], ["short"], "the crossings run at commit abc1234", 130)
    words = " ".join(doc.split())
    assert doc.split("\n")[3].startswith(".. Generated by make crossings")
    assert "the crossings run at commit abc1234 (schematic)" in words
    row = next(line for line in doc.split("\n") if line.startswith("gain_db "))
    assert re.search(r"21\.5 met\s+8\.25 unmet\s+failed$", row)
    assert "at least 10 and" not in row and "at least 10 dB and at most 30 dB" in row
    assert re.search(r"(?m)^idd\s+none\s+none\s+-0\.02049\s+-0\.02049\s+failed$", doc)
    assert "The row power (power_mw) holds at tt only" in words


def test_open_points(config):
    points = open_points(config, results(), ["short"])
    assert points == [
        "The short bench failed at pass_wcs_mos_ff (measure tcross failed).",
        "gain_db of the short bench is 8.25 at fast_hot_lv, against at least 10 dB "
        "and at most 30 dB (row gain, own_gain).",
    ]


def test_doc_without_open_points(config):
    doc = write_doc(config, results()[:1], CORNERS[:1], ["short"], "the run", 61)
    assert "Every run completed, and every figure with a row met it." in " ".join(doc.split())
