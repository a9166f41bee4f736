# ----------------------------------------------------------------------------
# aac.py  envelope and trim response to an ibias step
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.envelope import from_rest, tone_envelope
from slatone.measure.rawfile import read_transient
from slatone.measure.trim import trim_figures, trim_vectors
from slatone.post import report
from slatone.post.startup import BANDS, OUTPUTS, REST_NS, SIDES

UP_NS    = 50.0
DOWN_NS  = 71.0
STOP_NS  = 99.0
HOLD_NS  = 5.0
BAND     = 0.02
STILL    = 0.10
SMALLEST = 2 * BAND
LEAST_V  = 0.01
MOVED_V  = 1e-3
PIN      = "v(ibias)"


@dataclass
class Settling:
    initial:       float
    final:         float
    step_pct:      float
    reach_ns:      float
    settle_ns:     float
    overshoot_pct: float


# ============================================================================
# One step
# ============================================================================

def level(grid, envelope, start, stop):
    """Mean and spread of the envelope from start to stop."""
    span = envelope[(grid >= start) & (grid <= stop)]
    if len(span) < 2:
        raise MeasureError(f"no envelope between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return span.mean(), span.max() - span.min()


def step_response(grid, envelope, edge, stop):
    """Settling (ns) and overshoot (%) of an envelope after a step at edge, up to stop.

    The initial and final values are the means over HOLD_NS ahead of the
    edge and ahead of stop, and the envelope must hold within STILL of the
    step in both. The envelope first reaches its target at the first instant
    after the edge at which it lies within BAND of its final value, and
    settling runs from there to the last instant before stop at which it
    lies outside. Overshoot is the largest excursion past the final value in
    the direction of the step, in percent of the step.
    """
    grid = np.asarray(grid, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if len(grid) < 4 or len(envelope) != len(grid):
        raise MeasureError("envelope is empty or differs in length from its time axis")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(envelope))):
        raise MeasureError("envelope holds NaN or inf")
    if np.any(np.diff(grid) <= 0):
        raise MeasureError("envelope time axis does not rise")
    hold = HOLD_NS * 1e-9
    if not grid[0] <= edge - hold < edge < stop - hold < stop <= grid[-1]:
        raise MeasureError(f"step at {edge * 1e9:.4g} ns to {stop * 1e9:.4g} ns does not fit "
                           f"the envelope of {grid[0] * 1e9:.4g} to {grid[-1] * 1e9:.4g} ns")

    initial, early_spread = level(grid, envelope, edge - hold, edge)
    final, late_spread = level(grid, envelope, stop - hold, stop)
    if not (initial >= LEAST_V and final >= LEAST_V):
        raise MeasureError(f"envelope of {initial:.3g} V before and {final:.3g} V after the "
                           f"step, no running tone")
    step = final - initial
    if abs(step) < SMALLEST * final:
        raise MeasureError(f"envelope moves by {step / final:.2%} across the step, too little "
                           f"to judge a {BAND:.0%} band")

    # A level that still moves is no level to judge the step against.
    for spread, where in ((early_spread, "before"), (late_spread, "at the end of")):
        if spread > STILL * abs(step):
            raise MeasureError(f"envelope moves by {spread / abs(step):.0%} of the step in "
                               f"the {HOLD_NS} ns {where} its span, it has not settled")

    after = (grid > edge) & (grid <= stop)
    times, values = grid[after], envelope[after]
    outside = np.abs(values - final) > BAND * final
    if np.all(outside):
        raise MeasureError(f"envelope never comes within {BAND:.0%} of its final value")
    first = np.flatnonzero(~outside)[0]
    late = np.flatnonzero(outside[first:])
    settle = 0.0 if len(late) == 0 else times[first + late[-1]] - times[first]

    beyond = np.sign(step) * (values - final)
    overshoot = max(beyond.max(), 0.0) / abs(step)
    return Settling(initial, final, 100 * step / initial, (times[first] - edge) * 1e9,
                    settle * 1e9, 100 * overshoot)


# ============================================================================
# One record
# ============================================================================

def check_pin(time, pin):
    """Check that the ibias pin rises at the step up and falls back at the step down."""
    def mean_before(stop_ns):
        keep = (time >= (stop_ns - HOLD_NS) * 1e-9) & (time < stop_ns * 1e-9)
        if not np.any(keep):
            raise MeasureError(f"no samples in the {HOLD_NS} ns before {stop_ns} ns")
        return pin[keep].mean()

    before, high, after = mean_before(UP_NS), mean_before(DOWN_NS), mean_before(STOP_NS)
    if not (high - before > MOVED_V and high - after > MOVED_V):
        raise MeasureError(f"ibias pin holds {before:.5g}, {high:.5g} and {after:.5g} V, "
                           f"no step seen")


def check_record(time, vectors):
    """Check that the record spans both steps and that the pin steps."""
    if time[-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1] * 1e9:.4g} ns, needs {STOP_NS} ns")
    check_pin(time, vectors[PIN])


def measure_record(time, vectors):
    """Settling and overshoot of every output's envelope at both edges.

    Each output is demodulated at its own band's tone. The step up is judged
    up to the step down, and the step down up to the end of the envelope.
    Returns the results by band, side and edge, and the reasons of the
    outputs and edges that could not be judged.
    """
    results, reasons = {}, []
    for band, limits in BANDS.items():
        for side in SIDES:
            wave = vectors[f"v(load_{band}_{side})"]
            grid, envelope = tone_envelope(*from_rest(time, wave, REST_NS), limits)
            for edge, start, stop in (("up", UP_NS * 1e-9, DOWN_NS * 1e-9),
                                      ("down", DOWN_NS * 1e-9, grid[-1])):
                try:
                    results[band, side, edge] = step_response(grid, envelope, start, stop)
                except MeasureError as error:
                    reasons.append(f"{band}_{side} step {edge}: {error}")
    return results, reasons


# ============================================================================
# Figures
# ============================================================================

def step_figures(path, point):
    """Step and trim figures of one record, and notes on those it lacks.

    settle_ns and overshoot_pct are printed only when every output could be
    judged at both edges, and the trim figures only when the record holds
    both loops' filter and clamp levels.
    """
    time, vectors = read_transient(path, list(OUTPUTS) + [PIN])
    try:
        check_record(time, vectors)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from error

    values, notes = {}, []
    results, reasons = measure_record(time, vectors)
    if reasons:
        notes += [f"{path.name}: {reason}" for reason in reasons]
        notes.append(f"{path.name}: no settle_ns or overshoot_pct, "
                     f"{len(reasons)} of {2 * len(OUTPUTS)} steps could not be judged")
    else:
        values["settle_ns"] = max(result.settle_ns for result in results.values())
        values["overshoot_pct"] = max(result.overshoot_pct for result in results.values())
    for (band, side, edge), result in results.items():
        stem = f"{point}_{band}_{side}_{edge}"
        values[f"{stem}_settle_ns"] = result.settle_ns
        values[f"{stem}_overshoot_pct"] = result.overshoot_pct
        values[f"{stem}_step_pct"] = result.step_pct
        values[f"{stem}_reach_ns"] = result.reach_ns

    # A deck run on a loop without these nodes cannot save them.
    try:
        trim_time, trim = read_transient(path, trim_vectors())
        values.update(trim_figures(trim_time, trim, {"up": UP_NS * 1e-9,
                                                     "down": DOWN_NS * 1e-9}))
    except MeasureError as error:
        notes.append(f"{path.name}: no trim figures ({error})")
    return values, notes


def figures(run_dir):
    return step_figures(Path(run_dir) / "aac_mid.raw", "mid")


def main():
    report("aac", figures)


if __name__ == "__main__":
    main()
