# ----------------------------------------------------------------------------
# hard.py  starts, added bands and ibias steps at the hardest corner
# ----------------------------------------------------------------------------

from pathlib import Path

from slatone.measure import MeasureError
from slatone.measure.rectangle import corner_figures
from slatone.measure.sequence import (AGREE_V, described, measure_sequences, measure_until,
                                      sequence_figures)
from slatone.post import report
from slatone.post.aac import step_figures

CORNER   = "lo5p3_hi6p6"
TONES_NS = 40.0
TIMED_NS = 47.0
STEPPED  = "lo_then_hi"

# added band -> sequence that adds it
ADDED = {"lo": "hi_then_lo", "hi": "lo_then_hi"}


def record_name(sequence):
    return f"hard_{sequence}.raw"


# ============================================================================
# Records
# ============================================================================

def from_off(run_dir):
    """Start-up, stress and tones of both bands from off."""
    found = measure_sequences(run_dir, record_name, ("both",))
    values = sequence_figures(found)

    record = found.records["both"]
    span = record.time[-1] - record.time[0]
    if span < TONES_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{record.path.name} spans {span * 1e9:.4g} ns, needs {TONES_NS:g} ns "
                           f"for the tones")
    tones, reason = corner_figures(record.time, record.vectors, CORNER)
    if reason:
        found.notes.append(f"{record.path.name}: {reason}")
    values.update(tones)
    values["corner_margin_mhz"] = min(tones["lo_margin_mhz"], tones["hi_margin_mhz"])
    return values, found.setting, found.notes


def added(run_dir, band):
    """Start-up of the other band alone and of this band added to it.

    The record that goes on into the ibias steps is timed up to TIMED_NS,
    as the other one, and its stress covers the steps too.
    """
    found = measure_until(run_dir, record_name, ADDED[band], TIMED_NS)
    figures = sequence_figures(found)
    alone = "hi" if band == "lo" else "lo"
    values = {f"t90_{alone}_ns": figures[f"t90_{alone}_ns"]}
    for name in ("t90_con_ns", "vgd_peak_v", "bank_low_v"):
        values[f"add_{band}_{name}"] = figures[name]
    values.update({f"t90_{case}_ns": timing.ns for case, timing in found.cases.items()})
    return values, found.setting, found.notes


# ============================================================================
# Figures
# ============================================================================

def figures(run_dir):
    values, setting, notes = from_off(run_dir)
    first = record_name("both")
    for band in ADDED:
        more, other, more_notes = added(run_dir, band)
        if any(abs(other[name] - setting[name]) > AGREE_V for name in setting):
            raise MeasureError(f"{record_name(ADDED[band])} holds {described(other)}, "
                               f"{first} {described(setting)}")
        values.update(more)
        notes += more_notes

    steps, step_notes = step_figures(Path(run_dir) / record_name(STEPPED), "hard")
    values.update(steps)
    notes += step_notes
    return values, notes


def main():
    report("hard", figures)


if __name__ == "__main__":
    main()
