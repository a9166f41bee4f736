# ----------------------------------------------------------------------------
# main.py  tone powers and intermodulation of the main bench
# ----------------------------------------------------------------------------

from pathlib import Path

from slatone.measure import MeasureError
from slatone.measure.rawfile import read_transient
from slatone.measure.spectrum import HI_BAND, LO_BAND, power_at, strongest_line
from slatone.measure.spur import strongest_spur
from slatone.post import report

RECORD_NS = 40.0
WINDOW_NS = 20.0
AGREE_HZ  = 5e6
SIDES     = ("p", "n")


def tone(time, vectors, band_name, band):
    """Frequency and power at both outputs of one band."""
    lines = {side: strongest_line(time, vectors[f"v(load_{band_name}_{side})"], band,
                                  WINDOW_NS)
             for side in SIDES}
    freqs = [freq for freq, _ in lines.values()]
    if max(freqs) - min(freqs) > AGREE_HZ:
        raise MeasureError(f"{band_name} outputs disagree on the tone: "
                           + ", ".join(f"{freq / 1e9:.4f} GHz" for freq in freqs))
    return sum(freqs) / len(freqs), {side: power for side, (_, power) in lines.items()}


def figures(run_dir):
    names = [f"v(load_{band}_{side})" for band in ("lo", "hi") for side in SIDES]
    time, vectors = read_transient(Path(run_dir) / "main.raw", names)
    if time[-1] - time[0] < RECORD_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"main.raw spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
                           f"needs {RECORD_NS} ns")

    f_lo, lo_dbm = tone(time, vectors, "lo", LO_BAND)
    f_hi, hi_dbm = tone(time, vectors, "hi", HI_BAND)
    weaker_lo = min(lo_dbm.values())
    weaker_hi = min(hi_dbm.values())
    weaker = min(weaker_lo, weaker_hi)

    # products at every output
    products = [power_at(time, wave, freq, WINDOW_NS)
                for wave in vectors.values()
                for freq in (2 * f_lo - f_hi, 2 * f_hi - f_lo)]

    # strongest other line at any output
    spurs = {name: strongest_spur(time, wave, (f_lo, f_hi), window_ns=WINDOW_NS)
             for name, wave in vectors.items()}
    spur_output = max(spurs, key=lambda name: spurs[name][1])
    spur_freq, spur_dbm = spurs[spur_output]

    return {
        "f_lo_ghz":         f_lo / 1e9,
        "f_hi_ghz":         f_hi / 1e9,
        "weaker_tone_dbm":  weaker,
        "tone_diff_db":     abs(weaker_lo - weaker_hi),
        "imd_rejection_db": weaker - max(products),
        "spur_rejection_db": weaker - spur_dbm,
        "spur_ghz":         spur_freq / 1e9,
    }


def main():
    report("main", lambda run_dir: (figures(run_dir), []))


if __name__ == "__main__":
    main()
