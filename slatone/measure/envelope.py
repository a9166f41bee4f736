# ----------------------------------------------------------------------------
# envelope.py  tone envelope and start-up time
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import fftconvolve, firwin, kaiserord

from slatone.measure import MeasureError
from slatone.measure.spectrum import strongest_line

# ============================================================================
# Defaults
# ============================================================================

CUTOFF   = 750e6
WIDTH    = 1.0e9
STOPBAND = 80.0
TAIL_NS  = 10.0
FINAL_NS = 3.0
LEVEL    = 0.9
SETTLED  = 0.025
STEP_PS  = 5.0


# ============================================================================
# Complex demodulation
# ============================================================================

def tone_envelope(time, wave, band, cutoff=CUTOFF, width=WIDTH, tail_ns=TAIL_NS,
                  step_ps=STEP_PS):
    """Amplitude of the tone in band over the record, on a uniform grid."""
    freq, _ = strongest_line(time, wave, band, window_ns=tail_ns)

    time, first = np.unique(np.asarray(time, dtype=float), return_index=True)
    wave = np.asarray(wave, dtype=float)[first]
    step = step_ps * 1e-12
    grid = np.arange(time[0], time[-1], step)
    samples = CubicSpline(time, wave)(grid)

    # low-pass, linear phase
    taps, beta = kaiserord(STOPBAND, width / (0.5 / step))
    taps += 1 - taps % 2
    lowpass = firwin(taps, cutoff, window=("kaiser", beta), fs=1 / step)

    # Only fully covered samples are kept, because a padded end of the record
    # rings for several ns and can mask the start-up.
    baseband = samples * np.exp(-2j * np.pi * freq * grid)
    if len(baseband) < 2 * taps:
        raise MeasureError("record too short for the envelope filter")
    envelope = 2 * np.abs(fftconvolve(baseband, lowpass, mode="valid"))
    delay = taps // 2
    return grid[delay:len(grid) - delay], envelope


# ============================================================================
# Start-up timer
# ============================================================================

def startup_time(grid, envelope, edge, level=LEVEL, final_ns=FINAL_NS):
    """Time from edge until the envelope last lies below level of its final value."""
    final_start = grid[-1] - final_ns * 1e-9
    if not grid[0] <= edge < final_start:
        raise MeasureError(f"edge at {edge * 1e9:.4g} ns leaves no settled "
                           f"record up to {grid[-1] * 1e9:.4g} ns")

    tail = envelope[grid >= final_start]
    final = tail.mean()
    if not final > 0:
        raise MeasureError("tone has no final amplitude")

    # A tone still rising through the last few ns has no final value yet.
    if tail.max() - tail.min() > SETTLED * final:
        raise MeasureError(f"envelope still moves by {(tail.max() - tail.min()) / final:.1%} "
                           f"in the last {final_ns} ns")

    below = np.flatnonzero((grid > edge) & (envelope < level * final))
    if len(below) == 0:
        raise MeasureError(f"envelope never lies below {level:.0%} after the edge "
                           f"at {edge * 1e9:.4g} ns, the tone was running already")
    last = below[-1]
    if grid[last] >= final_start:
        raise MeasureError(f"envelope does not reach {level:.0%} of its final value "
                           f"before the last {final_ns} ns")

    # crossing between the last sample below and the next one
    rise = (level * final - envelope[last]) / (envelope[last + 1] - envelope[last])
    crossing = grid[last] + rise * (grid[last + 1] - grid[last])
    return crossing - edge


def settle_time(grid, envelope, edge, level=LEVEL, final_ns=FINAL_NS):
    """Time from edge until the envelope last lies below level of its final value,
    zero for a tone that never drops below it."""
    final_start = grid[-1] - final_ns * 1e-9
    if not grid[0] <= edge < final_start:
        raise MeasureError(f"edge at {edge * 1e9:.4g} ns leaves no settled "
                           f"record up to {grid[-1] * 1e9:.4g} ns")

    final = envelope[grid >= final_start].mean()
    if not final > 0:
        raise MeasureError("tone has no final amplitude")
    if np.any((grid > edge) & (envelope < level * final)):
        return startup_time(grid, envelope, edge, level, final_ns)

    # still held to the same settled tail
    tail = envelope[grid >= final_start]
    if tail.max() - tail.min() > SETTLED * final:
        raise MeasureError(f"envelope still moves by {(tail.max() - tail.min()) / final:.1%} "
                           f"in the last {final_ns} ns")
    return 0.0


# ============================================================================
# Record before the transient
# ============================================================================

def from_rest(time, wave, span_ns, step_ps=STEP_PS):
    """Record extended back by span_ns with its first value, for a circuit at rest."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) < 2 or len(wave) != len(time):
        raise MeasureError("record is empty or its vectors differ in length")
    if not span_ns > 0:
        raise MeasureError(f"span of {span_ns} ns extends nothing")

    step = step_ps * 1e-12
    before = time[0] - step * np.arange(int(round(span_ns * 1e-9 / step)), 0, -1)
    return (np.concatenate([before, time]),
            np.concatenate([np.full(len(before), wave[0]), wave]))
