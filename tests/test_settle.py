# ----------------------------------------------------------------------------
# test_settle.py  envelope settling and overshoot after a step
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from slatone.measure import MeasureError
from slatone.measure.settle import step_response

GRID = np.arange(0, 40e-9, 5e-12)
EDGE = 10e-9
STOP = 40e-9


def second_order(initial, final, zeta, freq):
    """Underdamped step from initial to final at EDGE, natural frequency freq."""
    omega = 2 * np.pi * freq
    after = np.clip(GRID - EDGE, 0, None)
    damped = omega * np.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after)
                                                 + zeta * omega / damped * np.sin(damped * after))
    return initial + (final - initial) * shape


def known_overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("initial, final", [(0.20, 0.22), (0.22, 0.20)])
def test_overshoot_both_directions(initial, final):
    envelope = second_order(initial, final, 0.3, 0.5e9)
    result = step_response(GRID, envelope, EDGE, STOP)
    assert result.overshoot_pct == pytest.approx(known_overshoot(0.3), rel=0.02)
    assert result.step_pct == pytest.approx(100 * (final - initial) / initial, rel=1e-3)


def test_settle_of_ringing_step():
    # Step of 50% rings with 37% overshoot at 1 GHz, so it leaves the 2% band
    # several times. Its last exit comes where the decaying envelope of the
    # ringing, 0.5 * 0.3 * exp(-zeta w t) / sqrt(1 - zeta^2), reaches 2% of 0.3.
    zeta, freq = 0.3, 1e9
    envelope = second_order(0.2, 0.3, zeta, freq)
    result = step_response(GRID, envelope, EDGE, STOP)
    omega = 2 * np.pi * freq
    decay = np.log(0.1 / np.sqrt(1 - zeta**2) / (0.02 * 0.3)) / (zeta * omega)
    first = GRID[np.flatnonzero((GRID > EDGE) & (np.abs(envelope - 0.3) <= 0.006))[0]] - EDGE
    assert result.settle_ns == pytest.approx((decay - first) * 1e9, abs=0.6)
    assert 0.5 < result.settle_ns < 2.0


def test_smooth_step_settles_at_once():
    after = np.clip(GRID - EDGE, 0, None)
    envelope = 0.25 + 0.025 * (1 - np.exp(-after / 1e-9))
    result = step_response(GRID, envelope, EDGE, STOP)
    assert result.settle_ns == 0.0
    assert result.overshoot_pct == pytest.approx(0.0, abs=1e-6)
    assert result.final == pytest.approx(0.275, rel=1e-4)


def test_late_bump_counts():
    envelope = np.where(GRID > EDGE, 0.22, 0.20)
    envelope = envelope + 0.01 * ((GRID > 25e-9) & (GRID < 26e-9))
    result = step_response(GRID, envelope, EDGE, STOP)
    assert result.settle_ns == pytest.approx(16.0, abs=0.02)
    assert result.overshoot_pct == pytest.approx(50.0, rel=1e-3)


# ============================================================================
# Refused input
# ============================================================================

def test_no_step_is_refused():
    with pytest.raises(MeasureError, match="too little"):
        step_response(GRID, np.full(len(GRID), 0.2), EDGE, STOP)


def test_missing_tone_is_refused():
    with pytest.raises(MeasureError, match="no amplitude"):
        step_response(GRID, np.zeros(len(GRID)), EDGE, STOP)


def test_garbled_input_is_refused():
    envelope = second_order(0.2, 0.22, 0.5, 1e9)
    envelope[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        step_response(GRID, envelope, EDGE, STOP)
    with pytest.raises(MeasureError, match="length"):
        step_response(GRID, envelope[:-5], EDGE, STOP)
    with pytest.raises(MeasureError, match="does not fit"):
        step_response(GRID, second_order(0.2, 0.22, 0.5, 1e9), EDGE, 50e-9)
