# ----------------------------------------------------------------------------
# test_post_hard_add.py  hard_add post script on synthetic added-band records
# ----------------------------------------------------------------------------

import pytest

from tests import signals
from tests.records import (BANK_V, RUNNING, STRESS_V, TIMER_NS, default_shapes, expected_ns,
                           record, slowed, write_bench, write_raw)
from tests.signals import assert_fails

from slatone.measure import MeasureError
from slatone.post.hard_add import ADDED, figures, record_name

HARD   = {"code_lo": 1, "tune_lo_v": 0.5, "code_hi": 3, "tune_hi_v": 0.9}
BANDS  = ("lo", "hi")
ALONE  = {"lo": "hi_alone", "hi": "lo_alone"}
ADDING = {"lo": ("lo_added_hi", "lo_added_lo"), "hi": ("hi_added_lo", "hi_added_hi")}


def bench_at_corner(folder, band, shapes=None, **options):
    options.setdefault("stress", {ADDED[band]: STRESS_V})
    options.setdefault("bank", {ADDED[band]: BANK_V})
    return write_bench(folder, record_name, shapes, setting=HARD, sequences=(ADDED[band],),
                       **options)


def run_post(folder, *args):
    return signals.run_post("hard_add", folder, *args)


# ============================================================================
# Figures
# ============================================================================

@pytest.fixture(scope="module", params=BANDS)
def bench(request, tmp_path_factory):
    band = request.param
    folder = tmp_path_factory.mktemp(f"hard_add_{band}")
    shapes = bench_at_corner(folder, band)
    values, _ = figures(folder, band)
    return band, shapes, values


def test_case_delays(bench):
    band, shapes, values = bench
    for case in (ALONE[band], *ADDING[band]):
        assert values[f"t90_{case}_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


def test_headline_figures(bench):
    band, shapes, values = bench
    alone = ALONE[band].split("_")[0]
    worst = max(expected_ns(shapes, case) for case in ADDING[band])
    assert values[f"t90_{alone}_ns"] == pytest.approx(expected_ns(shapes, ALONE[band]),
                                                      abs=TIMER_NS)
    assert f"t90_{band}_ns" not in values
    assert values["t90_con_ns"] == pytest.approx(worst, abs=TIMER_NS)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)
    assert values["bank_low_v"] == pytest.approx(BANK_V, rel=1e-3)
    assert {name: values[name] for name in HARD} == pytest.approx(HARD)


def test_post_prints_figures(tmp_path):
    bench_at_corner(tmp_path, "lo")
    result = run_post(tmp_path, "lo")
    assert result.returncode == 0, result.stderr
    assert "t90_con_ns" in signals.parse(result.stdout)


# ============================================================================
# Worst case
# ============================================================================

@pytest.mark.parametrize("band, case", [(band, case) for band in BANDS for case in ADDING[band]])
def test_worst_added(tmp_path, band, case):
    extra_ns = 8.0 if case in RUNNING else 4.0
    shapes = bench_at_corner(tmp_path, band, slowed(default_shapes(), case, extra_ns, 1.0))
    values, _ = figures(tmp_path, band)
    assert values["t90_con_ns"] == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS)


# ============================================================================
# Failures
# ============================================================================

def test_no_run_folder():
    assert_fails(run_post(None, "lo"), "SIGNOFF_DIR")


@pytest.mark.parametrize("args", [(), ("both",), ("lo", "hi")])
def test_no_added_band(tmp_path, args):
    bench_at_corner(tmp_path, "lo")
    assert_fails(run_post(tmp_path, *args), "no added band")


@pytest.mark.parametrize("band", BANDS)
def test_missing_raw_file(tmp_path, band):
    bench_at_corner(tmp_path, band)
    (tmp_path / record_name(ADDED[band])).unlink()
    assert_fails(run_post(tmp_path, band), "no such raw file")


def test_record_of_the_other_band_is_not_read(tmp_path):
    bench_at_corner(tmp_path, "hi")
    time, vectors = record("hi_then_lo", default_shapes(), setting={**HARD, "code_lo": 2})
    write_raw(tmp_path / record_name("hi_then_lo"), time, vectors)
    values, _ = figures(tmp_path, "hi")
    assert values["code_lo"] == pytest.approx(HARD["code_lo"])


def test_record_at_another_setting_is_printed(tmp_path):
    bench_at_corner(tmp_path, "lo")
    time, vectors = record("hi_then_lo", default_shapes(), setting={**HARD, "code_lo": 2})
    write_raw(tmp_path / record_name("hi_then_lo"), time, vectors)
    values, _ = figures(tmp_path, "lo")
    assert values["code_lo"] == pytest.approx(2)
