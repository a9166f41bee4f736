# ----------------------------------------------------------------------------
# window.py  tone frequency and level in a short window
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal.windows import blackmanharris

from slatone.measure import MeasureError

# ============================================================================
# Defaults
# ============================================================================

STEP_PS   = 2.0
PADDING   = 32
MARGIN_DB = 30.0
FLOOR_DBM = -60.0
FADE_DB   = 6.0


@dataclass
class Line:
    freq:      float | None
    amplitude: float


@dataclass
class WindowTone:
    freq:      float
    amplitude: float
    fade_db:   float


# ============================================================================
# Resampling
# ============================================================================

def resample(time, wave, start, stop, step_ps=STEP_PS):
    """Uniform samples of a waveform from start to stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(wave) != len(time):
        raise MeasureError(f"wave of {len(wave)} points on a time axis of {len(time)}")
    time, first = np.unique(time, return_index=True)
    wave = wave[first]
    if len(time) < 4:
        raise MeasureError(f"record of {len(time)} points is too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("record holds NaN or inf")
    if not start < stop:
        raise MeasureError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside "
                           f"the record of {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")

    step = step_ps * 1e-12
    grid = start + step * np.arange(int((stop - start) / step) + 1)
    first = max(np.searchsorted(time, start) - 2, 0)
    last = min(np.searchsorted(time, stop) + 2, len(time))
    samples = CubicSpline(time[first:last], wave[first:last])(grid)
    return grid, samples


def boxcar(length, step):
    """Moving average of a length in s, with fractional end weights."""
    span = length / step
    count = int(np.floor(span)) + 1
    kernel = np.ones(count)
    kernel[[0, -1]] = (span - count + 2) / 2
    return kernel / kernel.sum()


# ============================================================================
# Coarse line
# ============================================================================

def strongest_bin(time, wave, band, start, stop, step_ps=STEP_PS):
    """Largest line of the windowed spectrum inside band, freq None on a band edge."""
    grid, samples = resample(time, wave, start, stop, step_ps)
    step = grid[1] - grid[0]
    low, high = band
    if not 0 < low < high < 0.5 / step:
        raise MeasureError(f"search band {low:.4g} to {high:.4g} Hz is not usable")

    window = blackmanharris(len(samples), sym=False)
    size = PADDING * len(samples)
    magnitude = np.abs(np.fft.rfft(window * (samples - samples.mean()), size))
    freqs = np.fft.rfftfreq(size, step)
    inside = np.flatnonzero((freqs >= low) & (freqs <= high))
    peak = inside[np.argmax(magnitude[inside])]
    amplitude = 2 * magnitude[peak] / window.sum()

    # A maximum on the band edge is the skirt of a line outside the band.
    if peak in (inside[0], inside[-1]):
        return Line(None, amplitude)
    return Line(freqs[peak], amplitude)


# ============================================================================
# Phase slope
# ============================================================================

def demodulate(grid, samples, freq, notch=None):
    """Baseband of the tone at freq, on the centres of the filter's full spans."""
    step = grid[1] - grid[0]
    if not freq > 0:
        raise MeasureError(f"tone at {freq:.4g} Hz cannot be demodulated")

    # A moving average one period long nulls the image at twice the tone and
    # the offset. One as long as the beat with the other tone nulls that tone
    # and both of its third-order products.
    lengths = [1 / freq]
    if notch is not None:
        if not abs(notch - freq) > 0:
            raise MeasureError(f"notch at {notch:.4g} Hz sits on the tone")
        lengths.append(1 / abs(notch - freq))

    # Size the filter before building it, because a phase slope fitted to
    # noise can put the tone near 0 Hz and ask for a kernel of many GB.
    taps = sum(int(np.floor(length / step)) + 1 for length in lengths) - len(lengths) + 1
    if taps > 2 * len(grid) // 3:
        raise MeasureError(f"window of {(grid[-1] - grid[0]) * 1e9:.3g} ns is too short "
                           f"for a {taps * step * 1e9:.3g} ns filter")
    kernel = boxcar(lengths[0], step)
    for length in lengths[1:]:
        kernel = np.convolve(kernel, boxcar(length, step))

    baseband = np.convolve(samples * np.exp(-2j * np.pi * freq * grid), kernel, mode="valid")
    centres = grid[:len(baseband)] + (len(kernel) - 1) * step / 2
    return centres, baseband


def phase_tone(time, wave, start, stop, coarse, notch=None, step_ps=STEP_PS):
    """Frequency from the slope of the demodulated phase, and the tone's envelope."""
    grid, samples = resample(time, wave, start, stop, step_ps)
    if not 0 < coarse < 0.5 / (grid[1] - grid[0]):
        raise MeasureError(f"coarse frequency {coarse:.4g} Hz is not usable")

    # second pass on the first estimate, which puts the notch on the beat
    freq = coarse
    for _ in range(2):
        centres, baseband = demodulate(grid, samples, freq, notch)
        phase = np.unwrap(np.angle(baseband))
        slope = np.polyfit(centres - centres.mean(), phase, 1)[0]
        freq += slope / (2 * np.pi)

    envelope = 2 * np.abs(baseband)
    third = len(envelope) // 3
    early, late = envelope[:third].mean(), envelope[-third:].mean()
    if not (early > 0 and late > 0):
        raise MeasureError("window holds no signal")
    return WindowTone(freq, envelope.mean(), 20 * np.log10(early / late))


# ============================================================================
# Missing tone
# ============================================================================

def missing_reason(power_dbm, fade_db=0.0, other_dbm=None):
    """Why a line is no running tone, or None when it is one."""
    values = [power_dbm, fade_db] + ([] if other_dbm is None else [other_dbm])
    if not all(np.isfinite(values)):
        raise MeasureError(f"tone levels {values} are not finite")
    if power_dbm < FLOOR_DBM:
        return f"line at {power_dbm:.1f} dBm is under the {FLOOR_DBM:.0f} dBm floor"
    if other_dbm is not None and power_dbm < other_dbm - MARGIN_DB:
        return f"line is {other_dbm - power_dbm:.1f} dB under the other tone"
    if fade_db > FADE_DB:
        return f"line fades by {fade_db:.1f} dB across the window"
    return None
