# ----------------------------------------------------------------------------
# startup.py  start-up times of the enable sequences at mid-tune
# ----------------------------------------------------------------------------

from slatone.measure.sequence import measure_sequences, sequence_figures
from slatone.post import report

# names that the rect and aac post scripts import from here
from slatone.measure.sequence import (BANDS, ENABLES, OUTPUTS, REST_NS, SETTING,  # noqa: F401
                                      SIDES, tone_timing)


def record_name(sequence):
    return f"startup_mid_{sequence}.raw"


def figures(run_dir):
    found = measure_sequences(run_dir, record_name)
    return sequence_figures(found), found.notes


def main():
    report("startup", figures)


if __name__ == "__main__":
    main()
