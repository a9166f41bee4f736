# ----------------------------------------------------------------------------
# test_post_startup.py  startup post script on synthetic enable sequences
# ----------------------------------------------------------------------------

import pytest

from tests import signals
from tests.records import (ADDED_NS, BANK_V, CONCURRENT, DELAYS_NS, EDGE_NS, MID, RUNNING,
                           STOP_NS, STRESS_V, TIMER_NS, Start, default_shapes, expected_ns,
                           record, slowed, write_bench, write_raw)
from tests.signals import assert_fails, parse

from slatone.measure import MeasureError
from slatone.post.startup import figures, record_name


def run_post(folder):
    return signals.run_post("startup", folder)


# ============================================================================
# Figures
# ============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    shapes = write_bench(folder, record_name)
    values, _ = figures(folder)
    return shapes, values


@pytest.mark.parametrize("case", list(DELAYS_NS))
def test_case_delay(bench, case):
    shapes, values = bench
    assert values[f"t90_{case}_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


def test_headline_figures(bench):
    shapes, values = bench
    worst = max(expected_ns(shapes, case) for case in CONCURRENT)
    assert values["t90_lo_ns"] == pytest.approx(expected_ns(shapes, "lo_alone"), abs=TIMER_NS)
    assert values["t90_hi_ns"] == pytest.approx(expected_ns(shapes, "hi_alone"), abs=TIMER_NS)
    assert values["t90_con_ns"] == pytest.approx(worst, abs=TIMER_NS)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)
    assert values["bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)
    assert {name: values[name] for name in MID} == pytest.approx(MID)


# ============================================================================
# Worst case
# ============================================================================

# A slowed tone rises in 1 ns, so that it settles well inside the short
# records, and a dip is delayed further because it recovers sooner.
@pytest.mark.parametrize("case", CONCURRENT)
def test_worst_concurrent(tmp_path, case):
    extra_ns = 8.0 if case in RUNNING else 4.0
    shapes = write_bench(tmp_path, record_name, slowed(default_shapes(), case, extra_ns, 1.0))
    values, _ = figures(tmp_path)
    assert values["t90_con_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


@pytest.mark.parametrize("worse, better", [("hi_then_lo", "both"), ("both", "lo_then_hi")])
def test_worst_stress(tmp_path, worse, better):
    write_bench(tmp_path, record_name, stress={worse: STRESS_V, better: 0.8 * STRESS_V})
    values, _ = figures(tmp_path)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)


@pytest.mark.parametrize("worse, better", [("lo_then_hi", "both"), ("both", "lo_then_hi")])
def test_lowest_bank_node(tmp_path, worse, better):
    write_bench(tmp_path, record_name, bank={worse: BANK_V, better: 0.4 * BANK_V})
    values, _ = figures(tmp_path)
    assert values["bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)


def test_missing_tone_sets_the_figure(tmp_path):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes["hi_added_hi", side] = Start(0.0, amplitude=0.0)
    write_bench(tmp_path, record_name, shapes)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    left = STOP_NS["lo_then_hi"] - ADDED_NS - EDGE_NS / 2
    assert values["t90_hi_added_hi_ns"] == pytest.approx(left, abs=0.01)
    assert values["t90_con_ns"] == pytest.approx(left, abs=0.01)
    assert "hi_added_hi" in result.stderr


# ============================================================================
# Failures
# ============================================================================

def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("sequence", ["lo_then_hi", "hi_then_lo", "both"])
def test_missing_raw_file(tmp_path, sequence):
    write_bench(tmp_path, record_name)
    (tmp_path / record_name(sequence)).unlink()
    assert_fails(run_post(tmp_path), "no such raw file")


def test_truncated_raw_file(tmp_path):
    write_bench(tmp_path, record_name)
    raw = tmp_path / record_name("both")
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path), "startup_mid_both.raw")


def test_records_at_different_settings(tmp_path):
    write_bench(tmp_path, record_name)
    time, vectors = record("hi_then_lo", default_shapes(), setting={**MID, "tune_hi_v": 0.7})
    write_raw(tmp_path / record_name("hi_then_lo"), time, vectors)
    with pytest.raises(MeasureError, match="startup_mid_hi_then_lo.raw holds .*tune_hi_v 0.7"):
        figures(tmp_path)
