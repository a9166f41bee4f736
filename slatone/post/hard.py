# ----------------------------------------------------------------------------
# hard.py  start from off and tones at the hardest rectangle corner
# ----------------------------------------------------------------------------

from slatone.measure import MeasureError
from slatone.measure.rectangle import corner_figures
from slatone.measure.sequence import measure_sequences, sequence_figures
from slatone.post import report

CORNER   = "lo5p3_hi6p6"
TONES_NS = 40.0


def record_name(sequence):
    return f"hard_{sequence}.raw"


def figures(run_dir):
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
    return values, found.notes


def main():
    report("hard", figures)


if __name__ == "__main__":
    main()
