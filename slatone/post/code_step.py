# ----------------------------------------------------------------------------
# code_step.py  switch-node recharge after a coarse code change
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.rawfile import read_transient
from slatone.measure.sequence import BANDS, SIDES, missing
from slatone.measure.stress import BANK_NODES, bank_nodes, lowest_bank_voltage
from slatone.post import report

SHARE       = 0.5
RELEASE_NS  = 160.0
AFTER_NS    = 20.0
EDGE_NS     = 0.1
TOGETHER_NS = 0.2
STEADY_V    = 1e-6
HIGH_V      = 0.5
REST        = "v(xdut.vbank)"
BITS        = (0, 1)


def record_name(band, run):
    return f"code_step_{band}_{run}.raw"


def other(band):
    return "hi" if band == "lo" else "lo"


def enable(band):
    return f"v(en_{band}_s)"


def code_bit(band, bit):
    return f"v(cb_{band}{bit}_s)"


def switch_nodes(band, bit):
    return [f"v(xdut.x{band}.b{bit}_{side})" for side in SIDES]


VECTORS = sorted({REST, *BANK_NODES}
                 | {enable(band) for band in BANDS}
                 | {code_bit(band, bit) for band in BANDS for bit in BITS}
                 | {f"v(load_{band}_{side})" for band in BANDS for side in SIDES})


# ============================================================================
# Stimulus
# ============================================================================

def crossings(time, wave, threshold):
    """Instants at which wave passes threshold, each with True for a rise."""
    above = wave > threshold
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
        instant = time[index] + share * (time[index + 1] - time[index])
        found.append((instant, bool(above[index + 1])))
    return found


def code_edge(name, time, vectors, band):
    """Instant at which both bits of the band fall together, and the sample
    before either starts to move."""
    edges, starts = [], []
    for bit in BITS:
        wave = vectors[code_bit(band, bit)]
        high = wave[0]
        if not high > HIGH_V:
            raise MeasureError(f"{name}: {band} code bit {bit} starts at {high:.4g} V, not high "
                               f"(code 3)")
        passes = crossings(time, wave, high / 2)
        if [rise for _, rise in passes] != [False]:
            raise MeasureError(f"{name}: {band} code bit {bit} passes half its swing "
                               f"{len(passes)} times, expected one fall from code 3 to 0")
        edges.append(passes[0][0])
        starts.append(np.flatnonzero(np.abs(wave - high) > STEADY_V)[0] - 1)
    if abs(edges[0] - edges[1]) > TOGETHER_NS * 1e-9:
        raise MeasureError(f"{name}: {band} code bits fall {abs(edges[0] - edges[1]) * 1e9:.4g} ns "
                           f"apart, expected together")
    return max(edges), min(starts)


def enable_edges(name, time, vectors, band, expected):
    """Edges of the band's enable, which must rise and fall as expected."""
    level = vectors[code_bit(band, 0)][0] / 2
    passes = crossings(time, vectors[enable(band)], level)
    if [rise for _, rise in passes] != expected:
        raise MeasureError(f"{name}: en_{band} has edges {described(passes)}, expected "
                           f"{described([(None, rise) for rise in expected])}")
    for wave in [vectors[enable(other(band))]] + [vectors[code_bit(other(band), bit)]
                                                  for bit in BITS]:
        if np.ptp(wave) > STEADY_V:
            raise MeasureError(f"{name}: the {other(band)} band's enable or code moves")
    if vectors[enable(other(band))].max() > level:
        raise MeasureError(f"{name}: the {other(band)} band is enabled")
    return [instant for instant, _ in passes]


def described(passes):
    return " ".join("rise" if rise else "fall" for _, rise in passes) or "none"


# ============================================================================
# Release
# ============================================================================

def recharge(name, time, vectors, band, edge, start):
    """Time from the code edge to each bit's nodes staying at or over SHARE
    of vbank, as vbank stood before the edge."""
    level = SHARE * vectors[REST][start]
    times = {}
    for bit in BITS:
        slowest = 0.0
        for node in switch_nodes(band, bit):
            wave = vectors[node]
            under = np.flatnonzero((wave < level) & (time > edge))
            if not len(under):
                continue
            last = under[-1]
            if last == len(time) - 1:
                raise MeasureError(f"{name}: {node} still {wave[-1]:.4g} V at the end of the "
                                   f"record, under {level:.4g} V, "
                                   f"{(time[-1] - edge) * 1e9:.4g} ns after the code edge")
            share = (level - wave[last]) / (wave[last + 1] - wave[last])
            instant = time[last] + share * (time[last + 1] - time[last])
            slowest = max(slowest, instant - edge)
        times[bit] = slowest * 1e9
    return times, level


def release(run_dir, band):
    path = Path(run_dir) / record_name(band, "release")
    time, vectors = read_transient(path, VECTORS)
    edge, start = code_edge(path.name, time, vectors, band)
    _, off = enable_edges(path.name, time, vectors, band, [True, False])
    if not off < edge:
        raise MeasureError(f"{path.name}: the {band} code changes before its enable falls")
    if (time[-1] - edge) * 1e9 < RELEASE_NS - EDGE_NS:
        raise MeasureError(f"{path.name} ends {(time[-1] - edge) * 1e9:.4g} ns after the code "
                           f"edge, needs {RELEASE_NS:g} ns")
    return recharge(path.name, time, vectors, band, edge, start)


# ============================================================================
# Restart
# ============================================================================

def restart(run_dir, band):
    """Delay from the code edge to the enable, the lowest bank node between
    them and the band's own lowest switch node at the enable and after it."""
    path = Path(run_dir) / record_name(band, "restart")
    time, vectors = read_transient(path, VECTORS)
    edge, _ = code_edge(path.name, time, vectors, band)
    _, off, back = enable_edges(path.name, time, vectors, band, [True, False, True])
    if not off < edge < back:
        raise MeasureError(f"{path.name}: the {band} code does not change while its enable is low")
    if (time[-1] - back) * 1e9 < AFTER_NS - EDGE_NS:
        raise MeasureError(f"{path.name} ends {(time[-1] - back) * 1e9:.4g} ns after the "
                           f"en_{band} edge, needs {AFTER_NS:g} ns")

    # a band that has not started again leaves nothing to judge
    for side in SIDES:
        output = f"v(load_{band}_{side})"
        reason = missing(time, vectors[output], BANDS[band], time[-1])
        if reason:
            raise MeasureError(f"{path.name}: the {band} band does not start again "
                               f"({side} output: {reason})")

    between = (time >= edge) & (time < back)
    after = time >= back
    own = bank_nodes(band)
    before_low = lowest_bank_voltage({node: vectors[node][between] for node in BANK_NODES})
    after_low = lowest_bank_voltage({node: vectors[node][after] for node in BANK_NODES})
    own_low = lowest_bank_voltage({node: vectors[node][after] for node in own}, own)
    at_enable = min((np.interp(back, time, vectors[node]), node) for node in own)
    return (back - edge) * 1e9, before_low, after_low, own_low, at_enable


# ============================================================================
# Figures
# ============================================================================

def figures(run_dir, band):
    times, level = release(run_dir, band)
    delay, before_low, after_low, own_low, at_enable = restart(run_dir, band)
    if delay < max(times.values()):
        raise MeasureError(f"{record_name(band, 'restart')}: en_{band} rises {delay:.4g} ns "
                           f"after the code edge, before the switch nodes recharge "
                           f"({max(times.values()):.4g} ns)")

    values = {f"recharge_{band}_bit{bit}_ns": times[bit] for bit in BITS}
    values.update({
        f"code_to_enable_{band}_ns": delay,
        f"release_low_{band}_v": before_low[0],
        f"restart_low_{band}_v": own_low[0],
        "bank_low_v": min(before_low, after_low)[0],
    })
    notes = [f"switch nodes over {level:.4g} V ({SHARE:.0%} of vbank) "
             f"{max(times.values()):.4g} ns after the code edge, lowest {at_enable[0]:.4g} V "
             f"on {at_enable[1]} at the enable and {own_low[0]:.4g} V on {own_low[1]} after it",
             f"lowest bank node {before_low[0]:.4g} V on {before_low[1]} before the enable, "
             f"{after_low[0]:.4g} V on {after_low[1]} after it"]
    return values, notes


def main():
    band = sys.argv[1] if len(sys.argv) == 2 else None
    if band not in BANDS:
        sys.exit(f"slatone.post.code_step: give the band, one of {', '.join(BANDS)}")
    report("code_step", lambda run_dir: figures(run_dir, band))


if __name__ == "__main__":
    main()
