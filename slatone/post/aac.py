# ----------------------------------------------------------------------------
# aac.py  envelope response of both tones to an ibias step
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.envelope import from_rest, tone_envelope
from slatone.measure.rawfile import read_transient
from slatone.measure.settle import step_response
from slatone.post import report
from slatone.post.startup import BANDS, OUTPUTS, REST_NS, SIDES

POINTS    = ("mid", "hard")
UP_NS     = 26.0
DOWN_NS   = 42.0
STOP_NS   = 58.0
GUARD_NS  = 3.0
MOVED_V   = 1e-4
PIN       = "v(ibias)"


def step_edges(time, pin):
    """Check that the ibias pin moves at both steps, and return their instants."""
    def level(start_ns, stop_ns):
        keep = (time >= start_ns * 1e-9) & (time < stop_ns * 1e-9)
        if not np.any(keep):
            raise MeasureError(f"no samples between {start_ns} and {stop_ns} ns")
        return pin[keep].mean()

    before = level(UP_NS - GUARD_NS, UP_NS)
    high = level(DOWN_NS - GUARD_NS, DOWN_NS)
    after = level(STOP_NS - GUARD_NS, STOP_NS)
    if not (high - before > MOVED_V and high - after > MOVED_V):
        raise MeasureError(f"ibias pin holds {before:.5g}, {high:.5g} and {after:.5g} V, "
                           f"no step seen")
    return UP_NS * 1e-9, DOWN_NS * 1e-9


def measure_record(time, vectors):
    """Settling (ns) and overshoot (%) of every output's envelope after both steps.

    Each output's envelope is demodulated at its own band's tone. The step up
    is judged from its edge to the step down, the step down from its edge to
    the end of the record, both by step_response (2% band, from first entry
    into it).
    """
    if time[-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1] * 1e9:.4g} ns, needs {STOP_NS} ns")
    up, down = step_edges(time, vectors[PIN])
    results = {}
    for band, limits in BANDS.items():
        for side in SIDES:
            grid, envelope = tone_envelope(*from_rest(time, vectors[f"v(load_{band}_{side})"],
                                                      REST_NS), limits)
            results[band, side, "up"] = step_response(grid, envelope, up, down)
            results[band, side, "down"] = step_response(grid, envelope, down, grid[-1])
    return results


def figures(run_dir):
    names = list(OUTPUTS) + [PIN]
    values, notes = {}, []
    settle, overshoot = [], []
    for point in POINTS:
        path = Path(run_dir) / f"aac_{point}.raw"
        time, vectors = read_transient(path, names)
        for (band, side, edge), result in measure_record(time, vectors).items():
            settle.append(result.settle_ns)
            overshoot.append(result.overshoot_pct)
            stem = f"{point}_{band}_{side}_{edge}"
            values[f"{stem}_settle_ns"] = result.settle_ns
            values[f"{stem}_overshoot_pct"] = result.overshoot_pct
            values[f"{stem}_step_pct"] = result.step_pct

    return {"settle_ns": max(settle), "overshoot_pct": max(overshoot), **values}, notes


def main():
    report("aac", figures)


if __name__ == "__main__":
    main()
