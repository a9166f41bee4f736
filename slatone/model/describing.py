# ----------------------------------------------------------------------------
# describing.py  two-tone describing functions of the cores
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import RegularGridInterpolator

POINTS = 32


def phases(points=POINTS):
    """Both tones' phases over one common grid, as two 2D arrays."""
    theta = 2 * np.pi * np.arange(points) / points
    return np.meshgrid(theta, theta, indexing="ij")


# ============================================================================
# Small-signal admittance under two tones
# ============================================================================

class AdmittanceGrid:
    """A core's 2x2 admittance measured over offsets of its drain and gate.

    values[i, j] is the admittance at drain offset drain[i] and gate offset
    gate[j], both differential.
    """

    def __init__(self, drain, gate, values):
        values = np.asarray(values)

        def interpolate(part):
            return RegularGridInterpolator((drain, gate), part, method="cubic")

        self.parts = [[(interpolate(values[:, :, row, col].real),
                        interpolate(values[:, :, row, col].imag))
                       for col in range(2)] for row in range(2)]

    def __call__(self, drain, gate):
        points = np.stack([np.ravel(drain), np.ravel(gate)], axis=-1)
        out = np.empty((len(points), 2, 2), dtype=complex)
        for row in range(2):
            for col in range(2):
                real, imag = self.parts[row][col]
                out[:, row, col] = real(points) + 1j * imag(points)
        return out


def tone_admittance(grid, drain_amplitudes, gate_amplitudes, tone, points=POINTS):
    """Describing-function admittance that one tone sees, the other running.

    With v = sum_t a_t cos(theta_t) on each port, the fundamental of a
    memoryless or charge nonlinearity is Y_t = <y(v) 2 sin^2(theta_t)>,
    averaged over both phases. Amplitudes carry their sign (gate against
    drain), one entry a tone.
    """
    theta = phases(points)
    drain = sum(amplitude * np.cos(angle) for amplitude, angle in zip(drain_amplitudes, theta))
    gate = sum(amplitude * np.cos(angle) for amplitude, angle in zip(gate_amplitudes, theta))
    weight = 2 * np.sin(theta[tone]) ** 2
    values = grid(drain, gate)
    return np.tensordot(np.ravel(weight), values, axes=(0, 0)) / weight.size


# ============================================================================
# DC transfer under two tones
# ============================================================================

def two_tone_lines(transfer, first, second, points=POINTS):
    """Lines of i = transfer(v) for v = a1 cos(theta1) + a2 cos(theta2).

    Returns the cosine amplitudes of the current at theta1, theta2,
    2 theta1 - theta2 and 2 theta2 - theta1.
    """
    theta = phases(points)
    current = transfer(first * np.cos(theta[0]) + second * np.cos(theta[1]))

    def line(m, n):
        return 2 * np.mean(current * np.cos(m * theta[0] + n * theta[1]))

    return line(1, 0), line(0, 1), line(2, -1), line(-1, 2)
