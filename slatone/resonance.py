# ----------------------------------------------------------------------------
# resonance.py  four-winding tank modes and feedback ratio
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass

import numpy as np

WINDINGS = ("dlo", "glo", "dhi", "ghi")


# ============================================================================
# Transformer and tank
# ============================================================================

@dataclass
class Transformer:
    ld_lo: float = 1.0e-9
    ld_hi: float = 0.89e-9
    beta:  float = 1.5
    kdd:   float = 0.3
    kdg:   float = 0.65
    kgg:   float = 0.1
    q:     float = 12.0
    fq:    float = 6e9

    @property
    def ratio(self):
        """Lg/Ld from beta = kdg * sqrt(Lg/Ld)."""
        return (self.beta / self.kdg) ** 2

    def inductances(self):
        return np.array([self.ld_lo, self.ratio * self.ld_lo, self.ld_hi, self.ratio * self.ld_hi])

    def couplings(self):
        k = np.eye(4)
        k[0, 1] = k[1, 0] = self.kdg
        k[2, 3] = k[3, 2] = self.kdg
        k[0, 2] = k[2, 0] = self.kdd
        k[1, 3] = k[3, 1] = self.kgg
        return k

    def matrix(self):
        """Differential inductance matrix, in the physical sense of each winding."""
        inductance = self.inductances()
        matrix = self.couplings() * np.sqrt(np.outer(inductance, inductance))
        if np.linalg.eigvalsh(matrix).min() <= 0:
            raise ValueError("inductance matrix is not positive definite")
        return matrix

    def feedback_ratio(self):
        return self.kdg * np.sqrt(self.ratio)

    def parallel_resistance(self, winding, freq):
        """Rp of one winding's series loss at freq, differential."""
        inductance = self.inductances()[WINDINGS.index(winding)]
        series = 2 * np.pi * self.fq * inductance / self.q
        return (2 * np.pi * freq * inductance) ** 2 / series


# Differential capacitance on each winding at mid-tune and nominal codes,
# with the pair gates, the tank devices, the follower gates and the leads.
# These are estimates for the extracted cores, whose pairs simulate finger
# by finger with about 27% more gate capacitance than the schematic's.
CAPACITANCE = {"dlo": 0.71e-12, "glo": 79e-15, "dhi": 0.445e-12, "ghi": 50e-15}


# ============================================================================
# Modes
# ============================================================================

def modes(transformer, capacitance=CAPACITANCE):
    """Frequencies and winding voltages of the lossless coupled tank, lowest first."""
    inductance = transformer.matrix()
    farads = np.diag([capacitance[name] for name in WINDINGS])
    omega2, shapes = np.linalg.eig(np.linalg.inv(inductance @ farads))
    order = np.argsort(omega2.real)
    return np.sqrt(omega2.real[order]) / (2 * np.pi), shapes.real[:, order]


def mode_ratios(transformer, capacitance=CAPACITANCE):
    """Per operating mode, each winding's amplitude over that mode's own drain.

    The gate windings are wound against their drains, so a positive ratio
    here is a gate in antiphase with its drain at the transistor.
    """
    freqs, shapes = modes(transformer, capacitance)
    table = {}
    for index, (name, own) in enumerate((("lo", 0), ("hi", 2))):
        shape = shapes[:, index] / shapes[own, index]
        table[name] = {"freq": freqs[index], **dict(zip(WINDINGS, shape))}
    return freqs, table


def competition(transformer, capacitance=CAPACITANCE, gm=(1.0, 1.0)):
    """Cross over self saturation of the two operating modes.

    Each pair is taken as a cubic transconductor, so a tone's gain falls with
    its own swing squared and twice the other tone's swing squared at that
    pair's gates. The two modes coexist stably below one.
    """
    _, shapes = modes(transformer, capacitance)
    drains, gates = shapes[[0, 2], :2], shapes[[1, 3], :2]
    gain = np.array(gm)[:, None] * gates * drains
    saturation = np.array([[sum(gain[core, mode] * gates[core, other] ** 2 for core in range(2))
                            * (1 if mode == other else 2) for other in range(2)] for mode in range(2)])
    return saturation[0, 1] * saturation[1, 0] / (saturation[0, 0] * saturation[1, 1])


# ============================================================================
# Report
# ============================================================================

def report(transformer=None, capacitance=CAPACITANCE, out=sys.stdout):
    transformer = transformer or Transformer()
    freqs, table = mode_ratios(transformer, capacitance)
    print(f"beta         = {transformer.feedback_ratio():.4f}", file=out)
    print(f"lg_over_ld   = {transformer.ratio:.4f}", file=out)
    print(f"min_k_eig    = {np.linalg.eigvalsh(transformer.couplings()).min():.4f}", file=out)
    print(f"competition  = {competition(transformer, capacitance):.4f}", file=out)
    for index, freq in enumerate(freqs):
        print(f"mode{index}_ghz    = {freq / 1e9:.4f}", file=out)
    print(f"{'mode':6}{'GHz':>8}" + "".join(f"{name:>8}" for name in WINDINGS), file=out)
    for name, row in table.items():
        print(f"{name:6}{row['freq'] / 1e9:8.3f}" + "".join(f"{row[w]:8.3f}" for w in WINDINGS), file=out)
    for winding, freq in (("dlo", freqs[0]), ("dhi", freqs[1])):
        print(f"rp_{winding}_ohm   = {transformer.parallel_resistance(winding, freq):.1f}", file=out)


if __name__ == "__main__":
    report()
