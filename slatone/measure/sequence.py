# ----------------------------------------------------------------------------
# sequence.py  start-up times of the enable sequences
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.envelope import (FINAL_NS, LEVEL, SETTLED, from_rest, settle_time,
                                      startup_time, tone_envelope)
from slatone.measure.rawfile import read_transient
from slatone.measure.rectangle import setting
from slatone.measure.spectrum import HI_BAND, LO_BAND, dbm
from slatone.measure.stimulus import edge_time
from slatone.measure.stress import (BANK_NODES, CORE_PAIRS, lowest_bank_voltage, peak_stress,
                                    vectors_of)
from slatone.measure.window import missing_reason, strongest_bin

REST_NS     = 5.0
LINE_NS     = 10.0
TOGETHER_NS = 0.2
SPAN_NS     = 22.0
AGREE_V     = 1e-6

SIDES   = ("p", "n")
BANDS   = {"lo": LO_BAND, "hi": HI_BAND}
ENABLES = {band: f"v(en_{band}_s)" for band in BANDS}
SETTING = tuple(f"v({name})" for band in BANDS
                for name in (f"cb_{band}0_s", f"cb_{band}1_s", f"vtune_{band}_s"))
OUTPUTS = tuple(f"v(load_{band}_{side})" for band in BANDS for side in SIDES)
VECTORS = (list(OUTPUTS) + list(ENABLES.values()) + list(SETTING)
           + sorted(set(vectors_of(CORE_PAIRS)) | set(BANK_NODES)))

# sequence -> order of the enable edges, None when both rise together
SEQUENCES  = {"lo_then_hi": ("lo", "hi"), "hi_then_lo": ("hi", "lo"), "both": None}
RECORD_NS  = {"lo_then_hi": 47.0, "hi_then_lo": 47.0, "both": 24.0}
CONCURRENT = ("both_lo", "both_hi", "hi_added_lo", "hi_added_hi", "lo_added_lo", "lo_added_hi")


@dataclass
class Timing:
    ns:     float
    reason: str | None


@dataclass
class Record:
    path:    Path
    time:    np.ndarray
    vectors: dict


@dataclass
class Sequences:
    cases:   dict = field(default_factory=dict)
    records: dict = field(default_factory=dict)
    stress:  tuple = ()
    low:     tuple = ()
    setting: dict = field(default_factory=dict)
    notes:   list = field(default_factory=list)


# ============================================================================
# One tone
# ============================================================================

def missing(time, wave, band, stop):
    """Why the band holds no running tone at the end of its span, or None."""
    line = strongest_bin(time, wave, band, stop - LINE_NS * 1e-9, stop)
    if line.freq is None:
        return "no line inside the band"
    return missing_reason(dbm(line.amplitude))


def unsettled(grid, envelope):
    """Why the envelope has no final value at the end of its span, or None."""
    final_start = grid[-1] - FINAL_NS * 1e-9
    tail = envelope[grid >= final_start]
    final = tail.mean()
    movement = (tail.max() - tail.min()) / final
    if movement > SETTLED:
        return f"envelope still moves by {movement:.1%} in the last {FINAL_NS:g} ns"
    below = np.flatnonzero(envelope < LEVEL * final)
    if len(below) and grid[below[-1]] >= final_start:
        return f"envelope under {LEVEL:.0%} of its final value in the last {FINAL_NS:g} ns"
    return None


def tone_timing(time, vectors, band, edge, stop, running):
    """Start-up time of a band after edge, the worse of its two outputs.

    A running tone is timed from its dip after the edge, zero if it has none.
    """
    keep = time <= stop
    span, stop = time[keep], time[keep][-1]
    times, reasons = [], []
    for side in SIDES:
        wave = vectors[f"v(load_{band}_{side})"][keep]
        reason = missing(span, wave, BANDS[band], stop)
        if not reason:
            grid, envelope = tone_envelope(*from_rest(span, wave, REST_NS), BANDS[band])
            reason = unsettled(grid, envelope)
        if reason:
            reasons.append(f"{side} output: {reason}")
            continue
        timer = settle_time if running else startup_time
        times.append(timer(grid, envelope, edge))

    # A tone that is missing or still moving at the end of its span is timed
    # as the whole span after the edge. That exceeds every limit, so the
    # figure fails instead of vanishing.
    if reasons:
        return Timing((stop - edge) * 1e9, ", ".join(reasons))
    return Timing(max(times) * 1e9, None)


# ============================================================================
# One record
# ============================================================================

def measure_record(time, vectors, sequence):
    """Timing of every tone after every edge of one record, by case name."""
    span = time[-1] - time[0]
    if span < RECORD_NS[sequence] * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{sequence} record spans {span * 1e9:.4g} ns, "
                           f"needs {RECORD_NS[sequence]:g} ns")
    edges = {band: edge_time(time, vectors[ENABLES[band]]) for band in BANDS}
    end = time[-1]

    # Every span after an edge must outlast the start-up limit, because a
    # tone that never settles is timed as its whole span.
    order = SEQUENCES[sequence]
    if order is None:
        apart = abs(edges["lo"] - edges["hi"])
        if apart > TOGETHER_NS * 1e-9:
            raise MeasureError(f"{sequence}: enables rise {apart * 1e9:.4g} ns apart, "
                               f"expected together")
        spans = {"both": (max(edges.values()), end)}
    else:
        first, second = order
        spans = {first: (edges[first], edges[second]), second: (edges[second], end)}
    for name, (begin, finish) in spans.items():
        if finish - begin < SPAN_NS * 1e-9:
            raise MeasureError(f"{sequence}: {finish * 1e9 - begin * 1e9:.4g} ns after the "
                               f"en_{name} edge, expected at least {SPAN_NS} ns")

    # both from off
    if order is None:
        edge = max(edges.values())
        return {f"both_{band}": tone_timing(time, vectors, band, edge, end, running=False)
                for band in BANDS}

    # first band alone up to the second edge, then both from the second edge
    timings = {f"{first}_alone": tone_timing(time, vectors, first, edges[first],
                                             edges[second], running=False)}
    for band in BANDS:
        timings[f"{second}_added_{band}"] = tone_timing(time, vectors, band, edges[second],
                                                        end, running=band == first)
    return timings


def record_setting(vectors):
    """Coarse code and tune voltage of both bands, by figure name."""
    values = {}
    for band in BANDS:
        code, tune = setting(vectors, band)
        values[f"code_{band}"] = code
        values[f"tune_{band}_v"] = tune
    return values


def described(values):
    return ", ".join(f"{name} {value:g}" for name, value in values.items())


# ============================================================================
# Three sequences at one setting
# ============================================================================

def measure_sequences(run_dir, record_name, sequences=tuple(SEQUENCES)):
    """Timings, peak stress and lowest bank node of the given sequences.

    record_name gives each sequence's raw file. Every record must hold the
    code and tune of the first one, which a search may have chosen.
    """
    found = Sequences()
    stresses, lows = [], []
    for sequence in sequences:
        path = Path(run_dir) / record_name(sequence)
        time, vectors = read_transient(path, VECTORS)
        found.records[sequence] = Record(path, time, vectors)

        stress, device = peak_stress(vectors)
        stresses.append((stress, device, path.name))
        low, node = lowest_bank_voltage(vectors)
        lows.append((low, node, path.name))

        for case, timing in measure_record(time, vectors, sequence).items():
            found.cases[case] = timing
            if timing.reason:
                found.notes.append(f"{path.name}: {case} tone not settled ({timing.reason}), "
                                   f"timed as the {timing.ns:.4g} ns left after its edge")

        values = record_setting(vectors)
        if not found.setting:
            found.setting, first = values, path.name
        elif any(abs(values[name] - found.setting[name]) > AGREE_V for name in values):
            raise MeasureError(f"{path.name} holds {described(values)}, {first} "
                               f"{described(found.setting)}")

    found.stress = max(stresses)
    found.low = min(lows)
    found.notes.append("peak stress {:.4g} V on the {}, {}".format(*found.stress))
    found.notes.append("lowest bank node {:.4g} V on {}, {}".format(*found.low))
    return found


def sequence_figures(found):
    """Start-up times, peak stress and lowest bank node of the measured sequences.

    t90_lo_ns and t90_hi_ns come from the records that start a band alone.
    """
    values = {f"t90_{band}_ns": found.cases[f"{band}_alone"].ns
              for band in BANDS if f"{band}_alone" in found.cases}
    values.update({
        "t90_con_ns": max(found.cases[case].ns for case in CONCURRENT if case in found.cases),
        "vgd_peak_v": found.stress[0],
        "bank_low_v": found.low[0],
    })
    values.update({f"t90_{case}_ns": timing.ns for case, timing in found.cases.items()})
    values.update(found.setting)
    return values


def measure_until(run_dir, record_name, sequence, stop_ns=None):
    """Timings, peak stress and lowest bank node of one sequence whose record
    goes on past its last span.

    The timings are judged on the record up to stop_ns, ending at its first
    sample at or after it, and the peak stress and lowest bank node over the
    whole record.
    """
    path = Path(run_dir) / record_name(sequence)
    time, vectors = read_transient(path, VECTORS)
    if stop_ns is not None:
        stop = stop_ns * 1e-9
        if time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{path.name} ends at {time[-1] * 1e9:.4g} ns, before the "
                               f"{stop_ns:g} ns that its sequence is timed over")
        last = min(int(np.searchsorted(time, stop * (1 - 1e-6))), len(time) - 1)
        timed = time[:last + 1]
        timed_vectors = {name: wave[:last + 1] for name, wave in vectors.items()}
    else:
        timed, timed_vectors = time, vectors

    found = Sequences()
    found.records[sequence] = Record(path, time, vectors)
    stress, device = peak_stress(vectors)
    low, node = lowest_bank_voltage(vectors)
    found.stress = (stress, device, path.name)
    found.low = (low, node, path.name)
    for case, timing in measure_record(timed, timed_vectors, sequence).items():
        found.cases[case] = timing
        if timing.reason:
            found.notes.append(f"{path.name}: {case} tone not settled ({timing.reason}), "
                               f"timed as the {timing.ns:.4g} ns left after its edge")
    found.setting = record_setting(vectors)
    found.notes.append("peak stress {:.4g} V on the {}, {}".format(*found.stress))
    found.notes.append("lowest bank node {:.4g} V on {}, {}".format(*found.low))
    return found
