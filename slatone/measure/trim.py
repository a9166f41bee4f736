# ----------------------------------------------------------------------------
# trim.py  amplitude-loop trim position between its clamp levels
# ----------------------------------------------------------------------------

import numpy as np

from slatone.measure import MeasureError

LOOPS   = {"lo": "xaaclo", "hi": "xaachi"}
NODES   = ("vf", "vtop", "vfloor")
MEAN_NS = 1.0
RANGE_V = 1e-3


def trim_vectors(loops=LOOPS):
    """Raw file vectors of every loop's filter and clamp levels."""
    return [f"v(xdut.{instance}.{node})" for instance in loops.values() for node in NODES]


def trim_position(time, vectors, band, edge, mean_ns=MEAN_NS):
    """Position of a loop's filter between its floor (0) and top (1), from the
    means over mean_ns before edge.
    """
    instance = LOOPS[band]
    means = {}
    keep = (time >= edge - mean_ns * 1e-9) & (time < edge)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples in the {mean_ns:g} ns before {edge * 1e9:.4g} ns "
                           f"for the {band} trim")
    for node in NODES:
        name = f"v(xdut.{instance}.{node})"
        if name not in vectors:
            raise MeasureError(f"no vector {name} for the {band} trim")
        wave = np.asarray(vectors[name], dtype=float)
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name} differs in length from the time axis or holds NaN or inf")
        means[node] = wave[keep].mean()

    span = means["vtop"] - means["vfloor"]
    if span < RANGE_V:
        raise MeasureError(f"{band} trim clamps at {means['vfloor']:.4g} V (floor) and "
                           f"{means['vtop']:.4g} V (top) leave no range")
    return (means["vf"] - means["vfloor"]) / span


def trim_figures(time, vectors, edges):
    """Trim positions before every edge, by edge name.

    Each loop's trim_BAND_pos is its position nearest a limit over the
    edges, and trim_margin_pct the smallest distance from a limit over both
    loops and every edge, in percent of the range.
    """
    values, nearest = {}, {}
    for band in LOOPS:
        for name, edge in edges.items():
            position = trim_position(time, vectors, band, edge)
            values[f"trim_{band}_{name}_pos"] = position
            margin = min(position, 1 - position)
            if band not in nearest or margin < nearest[band][0]:
                nearest[band] = (margin, position)
    margins = {band: margin for band, (margin, _) in nearest.items()}
    headline = {f"trim_{band}_pos": position for band, (_, position) in nearest.items()}
    return {**headline, "trim_margin_pct": 100 * min(margins.values()), **values}
