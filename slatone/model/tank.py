# ----------------------------------------------------------------------------
# tank.py  coupled four-winding tank and its oscillation
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import fsolve

# Differential ports, in the order of every matrix here
PORTS = ("dlo", "glo", "dhi", "ghi")
DRAIN = {"lo": 0, "hi": 2}
GATE  = {"lo": 1, "hi": 3}


# ============================================================================
# Transformer
# ============================================================================

@dataclass
class Transformer:
    """Series resistance R and inductance L of the windings, with lead C.

    Y(w) = (R + jwL)^-1 + jwC, each a 4x4 matrix over PORTS.
    """
    resistance:  np.ndarray
    inductance:  np.ndarray
    capacitance: np.ndarray

    @classmethod
    def from_admittance(cls, low_hz, y_low, high_hz, y_high):
        """From the short-circuit admittance at a low and a high frequency.

        At the low frequency the windings dominate Y, so R + jwL is its
        inverse there. The lead capacitance is what is left of Y at the high
        frequency, and a few rounds take it out of the low one as well.
        """
        y_low, y_high = np.asarray(y_low), np.asarray(y_high)
        low, high = 2 * np.pi * low_hz, 2 * np.pi * high_hz
        capacitance = np.zeros(y_low.shape)
        for _ in range(4):
            z_low = np.linalg.inv(y_low - 1j * low * capacitance)
            resistance, inductance = z_low.real, z_low.imag / low
            left = y_high - np.linalg.inv(resistance + 1j * high * inductance)
            capacitance = left.imag / high
        if np.linalg.eigvalsh((inductance + inductance.T) / 2).min() <= 0:
            raise ValueError("measured inductance matrix is not positive definite")
        return cls(resistance, inductance, capacitance)

    def admittance(self, omega):
        return (np.linalg.inv(self.resistance + 1j * omega * self.inductance)
                + 1j * omega * self.capacitance)


# ============================================================================
# Loads
# ============================================================================

@dataclass
class Load:
    """Admittance G + jwC of whatever hangs on the windings."""
    conductance: np.ndarray
    capacitance: np.ndarray

    @classmethod
    def from_admittance(cls, freq_hz, admittance):
        omega = 2 * np.pi * freq_hz
        admittance = np.asarray(admittance)
        return cls(admittance.real, admittance.imag / omega)

    def admittance(self, omega):
        return self.conductance + 1j * omega * self.capacitance


def split_gain(core):
    """A core's 2x2 admittance (drain, gate) split into passive and gain parts.

    The pair's transconductance is the only non-reciprocal term, so the
    passive part takes the gate-to-drain transadmittance equal to the
    drain-to-gate one and the rest is gain.
    """
    core = np.asarray(core)
    passive = core.copy()
    passive[0, 1] = core[1, 0]
    gain = np.zeros_like(core)
    gain[0, 1] = core[0, 1] - core[1, 0]
    return passive, gain


def place(lo, hi):
    """4x4 over PORTS from the two cores' 2x2 blocks."""
    full = np.zeros((4, 4), dtype=np.result_type(lo, hi))
    full[:2, :2] = lo
    full[2:, 2:] = hi
    return full


# ============================================================================
# Modes
# ============================================================================

def lossless_modes(inductance, capacitance):
    """Frequencies (Hz) and port voltages of the lossless tank, lowest first.

    From jwC V + (jwL)^-1 V = 0, w^2 are the eigenvalues of (L C)^-1.
    """
    omega2, shapes = np.linalg.eig(np.linalg.inv(inductance @ capacitance))
    order = np.argsort(omega2.real)
    return np.sqrt(omega2.real[order]) / (2 * np.pi), shapes.real[:, order]


def oscillation(passive, gain, freq_guess):
    """Frequency and gain scale at which the tank with its pairs is singular.

    passive(w) and gain(w) give 4x4 admittances, gain holding the pairs'
    non-reciprocal transadmittance, transcapacitance included. The
    oscillation holds where det(passive + g * gain) = 0 for real w and real
    g: g is then the share of the pairs' describing-function gain that the
    tank's loss takes, one when the describing function is exact.
    """
    scale = abs(np.linalg.det(passive(2 * np.pi * freq_guess)))

    def residual(unknowns):
        freq, share = unknowns[0] * freq_guess, unknowns[1]
        omega = 2 * np.pi * freq
        value = np.linalg.det(passive(omega) + share * gain(omega)) / scale
        return [value.real, value.imag]

    solution, info, found, message = fsolve(residual, [1.0, 1.0], full_output=True,
                                            xtol=1e-10)
    if found != 1 or abs(solution[0] - 1) > 0.2:
        raise ValueError(f"no oscillation near {freq_guess / 1e9:.4g} GHz: {message}")
    return solution[0] * freq_guess, solution[1]


def loaded_q(passive, port, freq_hz, step=1e-4):
    """Loaded Q and resistance of the passive tank seen at one port.

    Q = (w0 / 2) |d(phase Z)/dw| of the driving-point impedance at w0,
    which is w0 / (2 delta w) for a parallel resonator.
    """
    def impedance(omega):
        return np.linalg.inv(passive(omega))[port, port]

    omega = 2 * np.pi * freq_hz
    upper, lower = impedance(omega * (1 + step)), impedance(omega * (1 - step))
    slope = np.angle(upper / lower) / (2 * step * omega)
    return omega / 2 * abs(slope), abs(impedance(omega))
