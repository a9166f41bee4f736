# ----------------------------------------------------------------------------
# leeson.py  phase-noise estimate after Leeson
# ----------------------------------------------------------------------------

import numpy as np

BOLTZMANN = 1.380649e-23


def phase_noise_dbchz(offset_hz, carrier_hz, q_loaded, noise_factor, signal_w, temp_k):
    """Single-sideband phase noise L(offset) in dBc/Hz, an estimate.

    L = 2 F k T / Ps * (1 + (f0 / (2 QL offset))^2), Leeson's model in the
    form of Lee and Hajimiri (Oscillator phase noise: a tutorial, IEEE
    Journal of Solid-State Circuits, 2000), with Ps the power that the
    tank's loss takes at the tone. The 1/f^3 region is left out, since
    ngspice gives no upconversion of flicker noise.
    """
    offset_hz = np.asarray(offset_hz, dtype=float)
    for name, value in (("carrier", carrier_hz), ("loaded Q", q_loaded),
                        ("noise factor", noise_factor), ("signal power", signal_w),
                        ("temperature", temp_k)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} of {value} gives no phase-noise estimate")
    if np.any(offset_hz <= 0):
        raise ValueError("offsets must be positive")
    if noise_factor < 1:
        raise ValueError(f"noise factor {noise_factor} is under one")

    white = 2 * noise_factor * BOLTZMANN * temp_k / signal_w
    shaped = 1 + (carrier_hz / (2 * q_loaded * offset_hz)) ** 2
    return 10 * np.log10(white * shaped)
