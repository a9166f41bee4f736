# ----------------------------------------------------------------------------
# rectangle.py  tones at the corners of the in-band rectangle
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.spectrum import HI_BAND, LO_BAND, power_at, strongest_line
from slatone.measure.window import FLOOR_DBM

# ============================================================================
# Defaults
# ============================================================================

WINDOW_NS = 20.0
AGREE_HZ  = 5e6
SIDES     = ("p", "n")
BANDS     = {"lo": LO_BAND, "hi": HI_BAND}

# corner -> aim of each band (Hz) and whether its tone must lie at or above it
CORNERS = {
    "lo4p9_hi6p6": {"lo": (4.9e9, False), "hi": (6.6e9, False)},
    "lo4p9_hi7p2": {"lo": (4.9e9, False), "hi": (7.2e9, True)},
    "lo5p3_hi6p6": {"lo": (5.3e9, True),  "hi": (6.6e9, False)},
    "lo5p3_hi7p2": {"lo": (5.3e9, True),  "hi": (7.2e9, True)},
}


# A corner without two tones prints these, which fail every row on them.
MISSING = {"f_lo_ghz": 0.0, "f_hi_ghz": 0.0, "weaker_tone_dbm": -200.0, "tone_diff_db": 200.0,
           "imd_rejection_db": -200.0, "lo_margin_mhz": -10000.0, "hi_margin_mhz": -10000.0}


@dataclass
class Tones:
    f_lo:         float
    f_hi:         float
    weaker_dbm:   float
    diff_db:      float
    imd_db:       float


# ============================================================================
# Setting of a record
# ============================================================================

def setting(vectors, band):
    """Coarse code and tune voltage of a band, from its bench sources."""
    names = [f"v(cb_{band}0_s)", f"v(cb_{band}1_s)", f"v(vtune_{band}_s)", f"v(en_{band}_s)"]
    for name in names:
        if name not in vectors:
            raise MeasureError(f"no vector {name} for the {band} setting")
    waves = [np.asarray(vectors[name], dtype=float) for name in names]
    if any(len(wave) == 0 or not np.all(np.isfinite(wave)) for wave in waves):
        raise MeasureError(f"{band} setting vectors are empty or hold NaN or inf")
    bit0, bit1, tune, enable = waves
    high = enable.max()
    if not high > 0.5:
        raise MeasureError(f"en_{band} never rises, so the code levels are unknown")
    for bit in (bit0, bit1, tune):
        if bit.max() - bit.min() > 1e-6:
            raise MeasureError(f"{band} code or tune moves during the record")
    code = 2 * int(bit1[0] > high / 2) + int(bit0[0] > high / 2)
    return code, tune[0]


def corner_margin_mhz(freq, aim, above):
    """Distance by which a tone lies at or beyond its aim, negative short of it."""
    if not (np.isfinite(freq) and freq > 0):
        raise MeasureError(f"tone frequency {freq} is unusable")
    return (freq - aim if above else aim - freq) / 1e6


# ============================================================================
# Tones
# ============================================================================

def band_tone(time, vectors, band, window_ns=WINDOW_NS):
    """Frequency and weaker output power of one band, both outputs agreeing."""
    lines = [strongest_line(time, vectors[f"v(load_{band}_{side})"], BANDS[band], window_ns)
             for side in SIDES]
    weakest = min(power for _, power in lines)
    if weakest < FLOOR_DBM:
        raise MeasureError(f"{band} outputs hold no tone, the weaker one's strongest line "
                           f"is {weakest:.1f} dBm")
    freqs = [freq for freq, _ in lines]
    if max(freqs) - min(freqs) > AGREE_HZ:
        raise MeasureError(f"{band} outputs disagree on the tone: "
                           + ", ".join(f"{freq / 1e9:.4f} GHz" for freq in freqs))
    return sum(freqs) / len(freqs), weakest


def tone_figures(time, vectors, window_ns=WINDOW_NS):
    """Both tones, their difference and the intermodulation rejection of a record."""
    f_lo, lo_dbm = band_tone(time, vectors, "lo", window_ns)
    f_hi, hi_dbm = band_tone(time, vectors, "hi", window_ns)
    weaker = min(lo_dbm, hi_dbm)
    products = [power_at(time, vectors[f"v(load_{band}_{side})"], freq, window_ns)
                for band in BANDS for side in SIDES
                for freq in (2 * f_lo - f_hi, 2 * f_hi - f_lo)]
    return Tones(f_lo, f_hi, weaker, abs(lo_dbm - hi_dbm), weaker - max(products))


def corner_figures(time, vectors, corner, window_ns=WINDOW_NS):
    """Tones, balance, intermodulation and margins of a record at a corner.

    Returns the values by name and None, or the failing values of MISSING
    and the reason when the record holds no two tones.
    """
    if corner not in CORNERS:
        raise MeasureError(f"no rectangle corner {corner}")
    try:
        tones = tone_figures(time, vectors, window_ns)
    except MeasureError as error:
        return dict(MISSING), f"no two tones ({error})"
    values = {"f_lo_ghz": tones.f_lo / 1e9, "f_hi_ghz": tones.f_hi / 1e9,
              "weaker_tone_dbm": tones.weaker_dbm, "tone_diff_db": tones.diff_db,
              "imd_rejection_db": tones.imd_db}
    for band, freq in (("lo", tones.f_lo), ("hi", tones.f_hi)):
        values[f"{band}_margin_mhz"] = corner_margin_mhz(freq, *CORNERS[corner][band])
    return values, None
