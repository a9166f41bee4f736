# ----------------------------------------------------------------------------
# test_crossings.py  crossing-corner configuration and its tables
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from slatone.crossing_table import (TableError, main, printed, row_values, runs, seconds,
                                    simple_table, statuses, tables)
from slatone.datasheet import read_config

ROOT      = Path(__file__).resolve().parents[1]
CASE      = ROOT / "tests/cases/crossing_table"
CROSSINGS = "signoff/outside_ci/crossings.toml"


@pytest.fixture
def config():
    return read_config(CASE / "signoff/small.toml", CASE)


@pytest.fixture
def run_dir(tmp_path):
    """The case's run folder, with its logs under the names signoff gives them."""
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    for path in folder.rglob("*.txt"):
        path.rename(path.with_suffix(".log"))
    return folder


def loaded(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


# ============================================================================
# Configuration
# ============================================================================

def test_configuration_adds_only_crossing_corners():
    own = loaded(CROSSINGS)
    assert own["include"] == "signoff/slatone.toml"
    assert set(own) == {"include", "corner"}
    locked = loaded("signoff/slatone.limits.toml")["corner"]
    keys = ("process", "vdd", "temp", "res", "cap", "hbt")
    for corner in own["corner"]:
        for entry in locked:
            assert [corner.get(key) for key in keys] != [entry.get(key) for key in keys]


def test_make_runs_every_crossing_corner():
    corners = [corner["name"] for corner in loaded(CROSSINGS)["corner"]]
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"(?m)^CROSSINGS\s*:=\s*(\S+)$", makefile)[1] == CROSSINGS
    listed = re.search(r"(?m)^CROSSING_CORNERS\s*:=\s*(\S+)$", makefile)[1]
    assert listed.split(",") == corners


def test_ci_runs_no_crossing_corner():
    locked = {corner["name"] for corner in loaded("signoff/slatone.limits.toml")["corner"]}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        names = {corner["name"] for corner in loaded(path.relative_to(ROOT)).get("corner", [])}
        assert not names - locked, path.name


# ============================================================================
# Run folder
# ============================================================================

def test_printed_takes_last_value_of_both_logs(run_dir):
    assert printed(run_dir / "spec/short/slow_cold_hv") == {
        "idd": -2.049478e-02, "vsupply": 1.32, "power_mw": 27.05311,
        "gain_db": 21.5, "gain_peak_ghz": 3.25}


def test_printed_of_an_empty_folder(tmp_path):
    assert printed(tmp_path) == {}


def test_runs_in_the_configuration_order(run_dir, config):
    assert [(bench, corner) for bench, corner, _ in runs(run_dir, config)] == [
        ("short", "slow_cold_hv"), ("short", "fast_hot_lv")]


def test_unknown_corner_is_an_error(run_dir, config):
    (run_dir / "spec/short/nocorner").mkdir()
    with pytest.raises(TableError, match="nocorner"):
        runs(run_dir, config)


def test_missing_spec_folder_is_an_error(tmp_path, config):
    with pytest.raises(TableError, match="no such folder"):
        runs(tmp_path, config)


def test_seconds_from_command_to_last_file(run_dir):
    folder = run_dir / "spec/short/slow_cold_hv"
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1090, 1090))
    os.utime(folder / "post.log", (1112, 1112))
    assert seconds(folder) == 112


def test_seconds_without_command_file(run_dir):
    folder = run_dir / "spec/short/fast_hot_lv"
    (folder / "run.log.cmd").unlink()
    assert math.isnan(seconds(folder))


def test_row_values(run_dir, config):
    assert row_values(run_dir, config) == {
        "gain": {"slow_cold_hv": 21.5, "fast_hot_lv": 8.25},
        "power": {"slow_cold_hv": 27.05311, "fast_hot_lv": 16.2}}


def test_unknown_row_is_an_error(run_dir, config):
    with open(run_dir / "spec/values.csv", "a") as handle:
        handle.write("norow,slow_cold_hv,1,dB,schematic\n")
    with pytest.raises(TableError, match="line 6"):
        row_values(run_dir, config)


def test_statuses_by_about_text(run_dir, config):
    assert statuses(run_dir, config) == {"gain": "unmet on the schematic",
                                         "power": "unmet on the schematic"}


def test_unknown_about_text_is_an_error(run_dir, config):
    path = run_dir / "spec/table.md"
    path.write_text(path.read_text().replace("gain of the short", "gain of some"))
    with pytest.raises(TableError, match="gain of some"):
        statuses(run_dir, config)


# ============================================================================
# Tables
# ============================================================================

def test_simple_table_columns_line_up():
    text = simple_table(["Figure", "Limit"], [["gain_db", "at least 10 dB"], ["idd", "none"]])
    lines = text.rstrip("\n").split("\n")
    gaps = [index for index, char in enumerate(lines[0]) if char == " "]
    assert lines[2] == lines[-1] == lines[0]
    for line in lines:
        assert all(index >= len(line) or line[index] == " " for index in gaps)
    assert lines[1] == "Figure   Limit"


def test_tables_of_the_case(run_dir, config):
    text = tables(run_dir, config)
    assert re.search(r"(?m)^short\s+slow_cold_hv\s+5\s+\d+\s+\S+/spec/short/slow_cold_hv$",
                     text)
    assert re.search(r"(?m)^short\s+fast_hot_lv\s+4\s+", text)
    assert re.search(r"(?m)^Figure\s+slow_cold_hv\s+fast_hot_lv$", text)
    assert re.search(r"(?m)^gain_db\s+21\.5\s+8\.25$", text)
    assert re.search(r"(?m)^gain_peak_ghz\s+3\.25\s+absent$", text)
    assert re.search(r"(?m)^gain\s+at least 10 dB\s+21\.5\s+8\.25\s+unmet on the schematic$",
                     text)
    assert re.search(r"(?m)^power\s+at most 5 mW\s+27\.05\s+16\.2\s+unmet on the schematic$",
                     text)
    assert "settle" not in text


def test_main_writes_the_tables(run_dir, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(CASE)
    out = tmp_path / "crossings.rst"
    assert main([str(run_dir), "signoff/small.toml", str(out)]) == 0
    assert out.read_text() == capsys.readouterr().out
    assert out.read_text().startswith("Runs\n====\n")


def test_main_fails_without_values(run_dir, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(CASE)
    (run_dir / "spec/values.csv").unlink()
    out = tmp_path / "crossings.rst"
    assert main([str(run_dir), "signoff/small.toml", str(out)]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert not out.exists()
