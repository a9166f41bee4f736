# ----------------------------------------------------------------------------
# stimulus.py  steady spans and edges of the bench sources
# ----------------------------------------------------------------------------

import numpy as np

from slatone.measure import MeasureError

TOLERANCE = 1e-6


def checked(time, waves):
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if len(time) < 2:
        raise MeasureError(f"record of {len(time)} points has no span")
    if any(len(wave) != len(time) for wave in waves):
        raise MeasureError("source vectors and time axis differ in length")
    if not all(np.all(np.isfinite(values)) for values in [time, *waves]):
        raise MeasureError("source record holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time axis runs backwards")
    return time, waves


def plateaus(time, waves, shortest, tolerance=TOLERANCE):
    """Spans (start, stop) in s over which every wave holds still, shortest or longer."""
    time, waves = checked(time, waves)
    if not waves:
        raise MeasureError("no source to follow")

    moving = np.zeros(len(time) - 1, dtype=bool)
    for wave in waves:
        moving |= np.abs(np.diff(wave)) > tolerance

    spans = []
    first = None
    for index, step_moves in enumerate(moving):
        if not step_moves and first is None:
            first = index
        if step_moves and first is not None:
            spans.append((time[first], time[index]))
            first = None
    if first is not None:
        spans.append((time[first], time[-1]))
    return [(start, stop) for start, stop in spans if stop - start >= shortest]


def edge_time(time, wave):
    """Instant at which a source with one rising edge passes half its swing."""
    time, (wave,) = checked(time, [wave])
    low, high = wave.min(), wave.max()
    if not high - low > TOLERANCE:
        raise MeasureError("source has no edge")

    above = wave > (low + high) / 2
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rising) != 1 or len(falling) != 0:
        raise MeasureError(f"source has {len(rising)} rising and {len(falling)} falling "
                           f"edges, expected one rising edge")

    index = rising[0]
    share = ((low + high) / 2 - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])
