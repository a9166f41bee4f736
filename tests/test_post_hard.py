# ----------------------------------------------------------------------------
# test_post_hard.py  hard post script on a synthetic start at the corner
# ----------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from tests import signals
from tests.records import (BANK_V, EDGE_NS, FIRST_NS, STRESS_V, TIMER_NS, default_shapes,
                           expected_ns, record, slowed, write_bench, write_raw)
from tests.signals import assert_fails, parse

from slatone.measure import MeasureError
from slatone.post.hard import figures, record_name

HARD      = {"code_lo": 1, "tune_lo_v": 0.5, "code_hi": 3, "tune_hi_v": 0.9}
TONES_NS  = 44.0
FREQS     = (5.34e9, 6.53e9)
MARGIN_HZ = 0.5e6


def bench_at_corner(folder, shapes=None, freqs=FREQS, **options):
    """The record from off at the corner, long enough for the tones."""
    return write_bench(folder, record_name, shapes, stop_ns={"both": TONES_NS}, freqs=freqs,
                       setting=HARD, sequences=("both",), stress={"both": STRESS_V},
                       bank={"both": BANK_V}, **options)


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
    shapes = bench_at_corner(folder)
    values, _ = figures(folder)
    return shapes, values


def test_start_from_off(bench):
    shapes, values = bench
    for case in ("both_lo", "both_hi"):
        assert values[f"t90_{case}_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)
    worst = max(expected_ns(shapes, case) for case in ("both_lo", "both_hi"))
    assert values["t90_con_ns"] == pytest.approx(worst, abs=TIMER_NS)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)
    assert values["bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)
    assert {name: values[name] for name in HARD} == pytest.approx(HARD)
    assert "t90_lo_ns" not in values and "t90_hi_ns" not in values


def test_tones_at_the_corner(bench):
    # 5.34 GHz over 5.3 GHz, 6.53 GHz under 6.6 GHz
    _, values = bench
    assert values["f_lo_ghz"] == pytest.approx(5.34, abs=1e-3)
    assert values["f_hi_ghz"] == pytest.approx(6.53, abs=1e-3)
    assert values["lo_margin_mhz"] == pytest.approx(40.0, abs=MARGIN_HZ / 1e6)
    assert values["hi_margin_mhz"] == pytest.approx(70.0, abs=MARGIN_HZ / 1e6)
    assert values["corner_margin_mhz"] == pytest.approx(40.0, abs=MARGIN_HZ / 1e6)
    assert values["weaker_tone_dbm"] == pytest.approx(tone_dbm(0.09), abs=0.1)
    assert values["tone_diff_db"] == pytest.approx(0.0, abs=0.1)
    assert values["imd_rejection_db"] > 20


# ============================================================================
# Worst case
# ============================================================================

@pytest.mark.parametrize("freqs, margin", [((5.2e9, 6.5e9), -100.0), ((5.4e9, 6.7e9), -100.0),
                                           ((5.25e9, 6.62e9), -50.0),
                                           ((5.32e9, 6.68e9), -80.0)],
                         ids=["lo_short", "hi_short", "lo_worse", "hi_worse"])
def test_corner_margin(tmp_path, freqs, margin):
    bench_at_corner(tmp_path, freqs=freqs)
    values, _ = figures(tmp_path)
    assert values["corner_margin_mhz"] == pytest.approx(margin, abs=MARGIN_HZ / 1e6)


@pytest.mark.parametrize("weaker", ["lo", "hi"])
def test_weaker_tone(tmp_path, weaker):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes[f"both_{weaker}", side] = replace(shapes[f"both_{weaker}", side], amplitude=0.06)
    bench_at_corner(tmp_path, shapes)
    values, _ = figures(tmp_path)
    assert values["weaker_tone_dbm"] == pytest.approx(tone_dbm(0.06), abs=0.1)
    assert values["tone_diff_db"] == pytest.approx(20 * np.log10(0.09 / 0.06), abs=0.1)


@pytest.mark.parametrize("case", ["both_lo", "both_hi"])
def test_slower_tone_from_off(tmp_path, case):
    shapes = bench_at_corner(tmp_path, slowed(default_shapes(), case, 6.0))
    values, _ = figures(tmp_path)
    assert values["t90_con_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


# The search fell short or one tone died, so the corner's rows fail.
def test_corner_without_two_tones(tmp_path):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes["both_hi", side] = replace(shapes["both_hi", side], amplitude=0.0)
    bench_at_corner(tmp_path, shapes)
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


def test_missing_raw_file(tmp_path):
    bench_at_corner(tmp_path)
    (tmp_path / record_name("both")).unlink()
    assert_fails(run_post(tmp_path), "no such raw file")


def test_truncated_raw_file(tmp_path):
    bench_at_corner(tmp_path)
    raw = tmp_path / record_name("both")
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path), "hard_both.raw")


def test_short_record_for_the_tones(tmp_path):
    time, vectors = record("both", default_shapes(), seed=3, stop_ns=30.0, freqs=FREQS,
                           setting=HARD)
    write_raw(tmp_path / record_name("both"), time, vectors)
    with pytest.raises(MeasureError, match="needs 40 ns for the tones"):
        figures(tmp_path)
