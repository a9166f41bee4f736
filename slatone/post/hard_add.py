# ----------------------------------------------------------------------------
# hard_add.py  one band added at the hardest rectangle corner
# ----------------------------------------------------------------------------

import sys

from slatone.measure import MeasureError
from slatone.measure.sequence import measure_sequences, sequence_figures
from slatone.post import report

ADDED = {"lo": "hi_then_lo", "hi": "lo_then_hi"}


def record_name(sequence):
    return f"hard_add_{sequence}.raw"


def figures(run_dir, band):
    if band not in ADDED:
        raise MeasureError(f"no added band {band!r}, only {' or '.join(ADDED)}")
    found = measure_sequences(run_dir, record_name, (ADDED[band],))
    return sequence_figures(found), found.notes


def main():
    band = sys.argv[1] if len(sys.argv) == 2 else None
    report("hard_add", lambda run_dir: figures(run_dir, band))


if __name__ == "__main__":
    main()
