# ----------------------------------------------------------------------------
# spur.py  strongest line apart from the tones and harmonics
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal.windows import blackmanharris

from slatone.measure import MeasureError
from slatone.measure.spectrum import (PADDING, RESISTANCE, STEP_PS, WINDOW_NS, dbm,
                                      line_amplitude, uniform_window)

SPUR_BAND  = (1.0e9, 30.0e9)
EXCLUDE_HZ = 250e6


def excluded(freqs, tones, band=SPUR_BAND, exclude_hz=EXCLUDE_HZ):
    """Mask of the frequencies within exclude_hz of a tone or a harmonic of one."""
    mask = np.zeros(len(freqs), dtype=bool)
    for tone in tones:
        for order in range(1, int(band[1] / tone) + 2):
            mask |= np.abs(freqs - order * tone) <= exclude_hz
    return mask


def strongest_spur(time, wave, tones, band=SPUR_BAND, window_ns=WINDOW_NS,
                   exclude_hz=EXCLUDE_HZ, resistance=RESISTANCE, step_ps=STEP_PS):
    """Frequency (Hz) and power (dBm) of the strongest spur in band.

    The last window_ns of the record is resampled, Blackman-Harris windowed
    and transformed with eightfold zero padding. A line is a local maximum of
    that magnitude spectrum (above both neighbours) inside band. Lines within
    exclude_hz of any tone or any integer multiple of a tone are not spurs,
    since the window's main lobe reaches 4 bins (200 MHz for 20 ns) to either
    side. The strongest remaining line is refined on the windowed transform
    and its power given into resistance.
    """
    if not tones or not all(math.isfinite(tone) and tone > 0 for tone in tones):
        raise MeasureError(f"tones {tones} are not positive frequencies")
    grid, samples = uniform_window(time, wave, window_ns, step_ps)
    step = grid[1] - grid[0]
    low, high = band
    if not 0 < low < high < 0.5 / step:
        raise MeasureError(f"spur band {low:.4g} to {high:.4g} Hz is not usable")

    size = PADDING * len(samples)
    window = blackmanharris(len(samples), sym=False)
    magnitude = np.abs(np.fft.rfft(window * samples, size))
    freqs = np.fft.rfftfreq(size, step)

    # local maxima in the band, apart from tones and harmonics
    peak = np.zeros(len(magnitude), dtype=bool)
    peak[1:-1] = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])
    peak &= (freqs >= low) & (freqs <= high)
    peak &= ~excluded(freqs, tones, band, exclude_hz)
    candidates = np.flatnonzero(peak)
    if len(candidates) == 0:
        raise MeasureError(f"no line in {low / 1e9:.3g} to {high / 1e9:.3g} GHz "
                           f"apart from the tones")
    strongest = candidates[np.argmax(magnitude[candidates])]

    spacing = freqs[1]
    fit = minimize_scalar(lambda freq: -line_amplitude(grid, samples, freq),
                          bounds=(freqs[strongest] - spacing, freqs[strongest] + spacing),
                          method="bounded", options={"xatol": 1e3})
    return fit.x, dbm(-fit.fun, resistance)
