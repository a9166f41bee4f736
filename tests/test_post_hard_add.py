# ----------------------------------------------------------------------------
# test_post_hard_add.py  hard_add post script on synthetic added-band records
# ----------------------------------------------------------------------------

import pytest

from tests import signals
from tests.records import (BANK_V, RUNNING, STRESS_V, TIMER_NS, default_shapes, expected_ns,
                           record, slowed, write_bench, write_raw)
from tests.signals import assert_fails

from slatone.measure import MeasureError
from slatone.post.hard_add import figures, record_name

HARD    = {"code_lo": 1, "tune_lo_v": 0.5, "code_hi": 3, "tune_hi_v": 0.9}
ADDED   = ("lo_then_hi", "hi_then_lo")
CASES   = ("lo_alone", "hi_added_lo", "hi_added_hi", "hi_alone", "lo_added_hi", "lo_added_lo")
ADDING  = ("hi_added_lo", "hi_added_hi", "lo_added_hi", "lo_added_lo")


def bench_at_corner(folder, shapes=None, **options):
    options.setdefault("stress", {"hi_then_lo": STRESS_V, "lo_then_hi": 0.9 * STRESS_V})
    options.setdefault("bank", {"lo_then_hi": BANK_V, "hi_then_lo": 0.5 * BANK_V})
    return write_bench(folder, record_name, shapes, setting=HARD, sequences=ADDED, **options)


def run_post(folder):
    return signals.run_post("hard_add", folder)


# ============================================================================
# Figures
# ============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hard_add")
    shapes = bench_at_corner(folder)
    values, _ = figures(folder)
    return shapes, values


@pytest.mark.parametrize("case", CASES)
def test_case_delay(bench, case):
    shapes, values = bench
    assert values[f"t90_{case}_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


def test_headline_figures(bench):
    shapes, values = bench
    worst = max(expected_ns(shapes, case) for case in ADDING)
    assert values["t90_lo_ns"] == pytest.approx(expected_ns(shapes, "lo_alone"), abs=TIMER_NS)
    assert values["t90_hi_ns"] == pytest.approx(expected_ns(shapes, "hi_alone"), abs=TIMER_NS)
    assert values["t90_con_ns"] == pytest.approx(worst, abs=TIMER_NS)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)
    assert values["bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)
    assert {name: values[name] for name in HARD} == pytest.approx(HARD)
    assert "t90_both_lo_ns" not in values


# ============================================================================
# Worst case
# ============================================================================

@pytest.mark.parametrize("case", ADDING)
def test_worst_added(tmp_path, case):
    extra_ns = 8.0 if case in RUNNING else 4.0
    shapes = bench_at_corner(tmp_path, slowed(default_shapes(), case, extra_ns, 1.0))
    values, _ = figures(tmp_path)
    assert values["t90_con_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


@pytest.mark.parametrize("worse, better", [ADDED, ADDED[::-1]])
def test_worst_stress(tmp_path, worse, better):
    bench_at_corner(tmp_path, stress={worse: STRESS_V, better: 0.8 * STRESS_V})
    values, _ = figures(tmp_path)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)


@pytest.mark.parametrize("worse, better", [ADDED, ADDED[::-1]])
def test_lowest_bank_node(tmp_path, worse, better):
    bench_at_corner(tmp_path, bank={worse: BANK_V, better: 0.4 * BANK_V})
    values, _ = figures(tmp_path)
    assert values["bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)


# ============================================================================
# Failures
# ============================================================================

def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("sequence", ADDED)
def test_missing_raw_file(tmp_path, sequence):
    bench_at_corner(tmp_path)
    (tmp_path / record_name(sequence)).unlink()
    assert_fails(run_post(tmp_path), "no such raw file")


def test_records_at_different_settings(tmp_path):
    bench_at_corner(tmp_path)
    time, vectors = record("hi_then_lo", default_shapes(), setting={**HARD, "code_lo": 2})
    write_raw(tmp_path / record_name("hi_then_lo"), time, vectors)
    with pytest.raises(MeasureError, match="hard_add_hi_then_lo.raw holds code_lo 2"):
        figures(tmp_path)
