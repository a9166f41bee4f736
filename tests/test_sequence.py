# ----------------------------------------------------------------------------
# test_sequence.py  timing of one synthetic enable sequence
# ----------------------------------------------------------------------------

import pytest

from tests.records import (ADDED_NS, EDGE_NS, FIRST_NS, STOP_NS, TIMER_NS, Dip, Start,
                           default_shapes, expected_ns, record)

from slatone.measure import MeasureError
from slatone.measure.sequence import measure_record


@pytest.mark.parametrize("sequence", ["lo_then_hi", "hi_then_lo", "both"])
def test_case_delays(sequence):
    shapes = default_shapes()
    timings = measure_record(*record(sequence, shapes), sequence)
    for case, timing in timings.items():
        assert timing.ns == pytest.approx(expected_ns(shapes, case), abs=TIMER_NS), case
        assert timing.reason is None


def test_running_tone_without_dip():
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes["hi_added_lo", side] = Dip(0.5, low=0.95)
    timings = measure_record(*record("lo_then_hi", shapes), "lo_then_hi")
    assert timings["hi_added_lo"].ns == 0.0
    assert timings["hi_added_lo"].reason is None


@pytest.mark.parametrize("slower", ["p", "n"])
def test_worse_output(slower):
    shapes = default_shapes()
    shapes["lo_alone", "p"] = Start(2.0)
    shapes["lo_alone", "n"] = Start(2.0)
    shapes["lo_alone", slower] = Start(3.5)
    timings = measure_record(*record("lo_then_hi", shapes), "lo_then_hi")
    assert timings["lo_alone"].ns == pytest.approx(Start(3.5).t90_ns(), abs=TIMER_NS)


# ============================================================================
# Tones that never settle
# ============================================================================
# Each is timed as the whole record after its edge, which no limit passes.

@pytest.mark.parametrize("sequence, case, shape, left_ns", [
    ("lo_then_hi", "hi_added_hi", Start(0.0, amplitude=0.0), STOP_NS["lo_then_hi"] - ADDED_NS),
    ("hi_then_lo", "lo_added_hi", Dip(1.0, low=0.0, amplitude=0.0),
     STOP_NS["hi_then_lo"] - ADDED_NS),
    ("both", "both_lo", Start(0.0, amplitude=0.0), STOP_NS["both"] - FIRST_NS),
    ("hi_then_lo", "lo_added_lo", Start(18.0, rise_ns=5.0), STOP_NS["hi_then_lo"] - ADDED_NS),
], ids=["never_starts", "stops", "never_starts_from_off", "still_rising"])
def test_tone_not_settled(sequence, case, shape, left_ns):
    shapes = default_shapes()
    for side in ("p", "n"):
        shapes[case, side] = shape
    timings = measure_record(*record(sequence, shapes), sequence)
    assert timings[case].ns == pytest.approx(left_ns - EDGE_NS / 2, abs=0.01)
    assert timings[case].reason


# ============================================================================
# Failures
# ============================================================================

def test_short_record():
    time, vectors = record("both", default_shapes())
    keep = time <= 20e-9
    with pytest.raises(MeasureError, match="needs 24"):
        measure_record(time[keep], {name: wave[keep] for name, wave in vectors.items()}, "both")


@pytest.mark.parametrize("sequence", ["lo_then_hi", "hi_then_lo", "both"])
def test_edges_out_of_order(sequence):
    other = {"lo_then_hi": "hi_then_lo", "hi_then_lo": "lo_then_hi", "both": "lo_then_hi"}
    with pytest.raises(MeasureError, match="expected"):
        measure_record(*record(other[sequence], default_shapes()), sequence)
