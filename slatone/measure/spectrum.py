# ----------------------------------------------------------------------------
# spectrum.py  two-tone line powers and intermodulation
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar
from scipy.signal.windows import blackmanharris

from slatone.measure import MeasureError

# ============================================================================
# Defaults
# ============================================================================

LO_BAND    = (4.0e9, 6.0e9)
HI_BAND    = (6.0e9, 8.5e9)
WINDOW_NS  = 20.0
STEP_PS    = 5.0
RESISTANCE = 50.0
PADDING    = 8


@dataclass
class TwoTone:
    f1:         float
    f2:         float
    p1_dbm:     float
    p2_dbm:     float
    imd_21_dbm: float
    imd_12_dbm: float


# ============================================================================
# Resampling and line amplitude
# ============================================================================

def uniform_window(time, wave, window_ns=WINDOW_NS, step_ps=STEP_PS):
    """Resample the last window_ns of a waveform onto a uniform grid."""
    time, first = np.unique(np.asarray(time, dtype=float), return_index=True)
    wave = np.asarray(wave, dtype=float)[first]
    window = window_ns * 1e-9
    step = step_ps * 1e-12
    if len(time) < 4 or time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.3g} ns "
                           f"is shorter than the {window_ns} ns window")

    count = int(round(window / step))
    grid = time[-1] - step * np.arange(count)[::-1]
    keep = slice(max(np.searchsorted(time, grid[0]) - 2, 0), None)
    samples = CubicSpline(time[keep], wave[keep])(grid)
    return grid, samples - samples.mean()


def line_phasor(grid, samples, freq):
    """Complex peak amplitude of the line at freq, from the windowed transform."""
    window = blackmanharris(len(samples), sym=False)
    return 2 * np.sum(window * samples * np.exp(-2j * np.pi * freq * grid)) / np.sum(window)


def line_amplitude(grid, samples, freq):
    """Peak amplitude of the line at freq, from the windowed transform."""
    return abs(line_phasor(grid, samples, freq))


def dbm(amplitude, resistance=RESISTANCE):
    if not amplitude > 0:
        raise MeasureError(f"line amplitude {amplitude} has no power in dBm")
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)


# ============================================================================
# Line search
# ============================================================================

def strongest_line(time, wave, band, window_ns=WINDOW_NS, resistance=RESISTANCE,
                   step_ps=STEP_PS):
    """Frequency (Hz) and power (dBm) of the strongest line inside band."""
    grid, samples = uniform_window(time, wave, window_ns, step_ps)
    step = grid[1] - grid[0]
    low, high = band
    if not 0 < low < high < 0.5 / step:
        raise MeasureError(f"search band {low:.4g} to {high:.4g} Hz is not usable")

    # coarse peak on a padded transform
    size = PADDING * len(samples)
    window = blackmanharris(len(samples), sym=False)
    magnitude = np.abs(np.fft.rfft(window * samples, size))
    freqs = np.fft.rfftfreq(size, step)
    inside = np.flatnonzero((freqs >= low) & (freqs <= high))
    peak = inside[np.argmax(magnitude[inside])]

    # A maximum on the band edge is the skirt of a line outside the band.
    if peak in (inside[0], inside[-1]):
        raise MeasureError(f"no line inside {low / 1e9:.3g} to {high / 1e9:.3g} GHz")

    # fine peak of the windowed transform
    spacing = freqs[1]
    fit = minimize_scalar(lambda freq: -line_amplitude(grid, samples, freq),
                          bounds=(freqs[peak] - spacing, freqs[peak] + spacing),
                          method="bounded", options={"xatol": 1e3})
    return fit.x, dbm(-fit.fun, resistance)


def power_at(time, wave, freq, window_ns=WINDOW_NS, resistance=RESISTANCE,
             step_ps=STEP_PS):
    """Power (dBm) of the line at a known frequency."""
    grid, samples = uniform_window(time, wave, window_ns, step_ps)
    if not 0 < freq < 0.5 / (grid[1] - grid[0]):
        raise MeasureError(f"frequency {freq:.4g} Hz is outside the resampled spectrum")
    return dbm(line_amplitude(grid, samples, freq), resistance)


def two_tone(time, wave, lo_band=LO_BAND, hi_band=HI_BAND, window_ns=WINDOW_NS,
             resistance=RESISTANCE):
    """Both tones and the products at 2*f1 - f2 and 2*f2 - f1."""
    f1, p1 = strongest_line(time, wave, lo_band, window_ns, resistance)
    f2, p2 = strongest_line(time, wave, hi_band, window_ns, resistance)
    imd_21 = power_at(time, wave, 2 * f1 - f2, window_ns, resistance)
    imd_12 = power_at(time, wave, 2 * f2 - f1, window_ns, resistance)
    return TwoTone(f1, f2, p1, p2, imd_21, imd_12)
