# ----------------------------------------------------------------------------
# settle.py  envelope settling and overshoot after a step
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from slatone.measure import MeasureError

# ============================================================================
# Defaults
# ============================================================================

BAND      = 0.02
FINAL_NS  = 3.0
BEFORE_NS = 3.0
SMALLEST  = 0.01


@dataclass
class Settling:
    initial:       float
    final:         float
    step_pct:      float
    settle_ns:     float
    overshoot_pct: float


def checked(grid, envelope):
    grid = np.asarray(grid, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if len(grid) < 4 or len(envelope) != len(grid):
        raise MeasureError("envelope is empty or differs in length from its time axis")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(envelope))):
        raise MeasureError("envelope holds NaN or inf")
    if np.any(np.diff(grid) <= 0):
        raise MeasureError("envelope time axis does not rise")
    return grid, envelope


# ============================================================================
# Step response
# ============================================================================

def step_response(grid, envelope, edge, stop, band=BAND, final_ns=FINAL_NS,
                  before_ns=BEFORE_NS, smallest=SMALLEST):
    """Settling and overshoot of an envelope after a step at edge, up to stop.

    The initial value is the mean over before_ns ahead of the edge and the
    final value the mean over final_ns ahead of stop. The target is the band
    of +/- band times the final value around it. Settling time runs from the
    first instant after the edge at which the envelope lies inside the target
    to the last instant before stop at which it lies outside, zero when it
    never leaves again. Overshoot is the largest excursion past the final
    value in the direction of the step, in percent of the step (final minus
    initial), zero when there is none. A step under smallest of the final
    value gives no direction, so it is refused.
    """
    grid, envelope = checked(grid, envelope)
    final_start = stop - final_ns * 1e-9
    before_start = edge - before_ns * 1e-9
    if not grid[0] <= before_start < edge < final_start < stop <= grid[-1]:
        raise MeasureError(f"step at {edge * 1e9:.4g} ns to {stop * 1e9:.4g} ns does not fit "
                           f"the envelope of {grid[0] * 1e9:.4g} to {grid[-1] * 1e9:.4g} ns")

    initial = envelope[(grid >= before_start) & (grid < edge)].mean()
    final = envelope[(grid >= final_start) & (grid <= stop)].mean()
    if not (initial > 0 and final > 0):
        raise MeasureError("envelope has no amplitude before or after the step")
    step = final - initial
    if abs(step) < smallest * final:
        raise MeasureError(f"envelope moves by {step / final:.2%} across the step, "
                           f"too little to judge")

    after = (grid > edge) & (grid <= stop)
    times, values = grid[after], envelope[after]
    outside = np.abs(values - final) > band * final
    if np.all(outside):
        raise MeasureError(f"envelope never comes within {band:.0%} of its final value")
    first = np.flatnonzero(~outside)[0]
    late = np.flatnonzero(outside[first:])
    settle = 0.0 if len(late) == 0 else times[first + late[-1]] - times[first]

    beyond = np.sign(step) * (values - final)
    overshoot = max(beyond.max(), 0.0) / abs(step)
    return Settling(initial, final, 100 * step / initial, settle * 1e9, 100 * overshoot)
