# ----------------------------------------------------------------------------
# hard_add.py  each band added at the hardest rectangle corner
# ----------------------------------------------------------------------------

from slatone.measure.sequence import measure_sequences, sequence_figures
from slatone.post import report


def record_name(sequence):
    return f"hard_add_{sequence}.raw"


def figures(run_dir):
    found = measure_sequences(run_dir, record_name, ("lo_then_hi", "hi_then_lo"))
    return sequence_figures(found), found.notes


def main():
    report("hard_add", figures)


if __name__ == "__main__":
    main()
