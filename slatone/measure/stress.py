# ----------------------------------------------------------------------------
# stress.py  peak gate voltage of the core devices
# ----------------------------------------------------------------------------

import numpy as np

from slatone.measure import MeasureError

GROUND = None


def core_pairs(band):
    """(device, gate, terminal) of one core, as raw file vectors, GROUND for vss."""
    core = f"xdut.x{band}"
    drain = {side: f"v(xdut.d{band}_{side})" for side in ("p", "n")}
    gate = {side: f"v(xdut.g{band}_{side})" for side in ("p", "n")}
    tail = f"v({core}.tail)"
    tune = f"v(vtune_{band})"

    pairs = []
    for side in ("p", "n"):
        pairs += [(f"{band} pair {side} gate-drain", gate[side], drain[side]),
                  (f"{band} pair {side} gate-source", gate[side], tail)]

    # varactor well on the tune pin, source and drain on vss
    for side in ("p", "n"):
        varactor = f"v({core}.vgate_{side})"
        pairs += [(f"{band} varactor {side} gate-well", varactor, tune),
                  (f"{band} varactor {side} gate-source", varactor, GROUND)]

    for bit in (0, 1):
        switch = f"v(cb_{band}{bit})"
        pairs += [(f"{band} switch {bit} gate-{side}", switch, f"v({core}.b{bit}_{side})")
                  for side in ("p", "n")]
        pairs.append((f"{band} switch {bit} gate-body", switch, GROUND))

    pairs.append((f"{band} tail gate-drain", f"v(xdut.ntail_{band})", tail))
    return pairs


CORE_PAIRS = core_pairs("lo") + core_pairs("hi")


def vectors_of(pairs):
    names = {name for _, gate, terminal in pairs for name in (gate, terminal)}
    return sorted(names - {GROUND})


def peak_stress(vectors, pairs=CORE_PAIRS):
    """Largest |gate - terminal| over the record, and the device that has it."""
    peaks = {}
    for device, gate, terminal in pairs:
        for name in (gate, terminal):
            if name is not GROUND and name not in vectors:
                raise MeasureError(f"no vector {name} for the {device} stress")
        gate_wave = np.asarray(vectors[gate], dtype=float)
        terminal_wave = (np.zeros_like(gate_wave) if terminal is GROUND
                         else np.asarray(vectors[terminal], dtype=float))
        if len(gate_wave) == 0 or len(gate_wave) != len(terminal_wave):
            raise MeasureError(f"{device}: vectors are empty or differ in length")
        difference = np.abs(gate_wave - terminal_wave)
        if not np.all(np.isfinite(difference)):
            raise MeasureError(f"{device}: vectors hold NaN or inf")
        peaks[device] = difference.max()

    if not peaks:
        raise MeasureError("no device to judge")
    device = max(peaks, key=peaks.get)
    return peaks[device], device


def bank_nodes(band):
    """Drain and source nodes of one core's bank switches, as raw file vectors."""
    return [f"v(xdut.x{band}.b{bit}_{side})" for bit in (0, 1) for side in ("p", "n")]


BANK_NODES = bank_nodes("lo") + bank_nodes("hi")


def lowest_bank_voltage(vectors, nodes=BANK_NODES):
    """Lowest voltage on any bank-switch node over the record, and the node."""
    lows = {}
    for name in nodes:
        if name not in vectors:
            raise MeasureError(f"no vector {name} for the bank-node voltage")
        wave = np.asarray(vectors[name], dtype=float)
        if len(wave) == 0 or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name}: vector is empty or holds NaN or inf")
        lows[name] = wave.min()
    if not lows:
        raise MeasureError("no bank node to judge")
    node = min(lows, key=lows.get)
    return lows[node], node
