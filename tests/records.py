# ----------------------------------------------------------------------------
# records.py  synthetic enable-sequence records for the tests
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

from slatone.measure.stress import CORE_PAIRS, vectors_of

F_LO      = 5.11e9
F_HI      = 7.05e9
VDD       = 1.2
STOP_NS   = {"lo_then_hi": 47.0, "hi_then_lo": 47.0, "both": 24.0}
FIRST_NS  = 1.0
ADDED_NS  = 24.0
EDGE_NS   = 0.1
LEAK      = 0.05
NOISE_V   = 20e-6
TIMER_NS  = 0.02
STRESS_V  = 1.234
BANK_V    = -0.15
MID       = {"code_lo": 2, "tune_lo_v": 0.6, "code_hi": 2, "tune_hi_v": 0.6}

SEQUENCES  = ("lo_then_hi", "hi_then_lo", "both")
CONCURRENT = ("both_lo", "both_hi", "hi_added_lo", "hi_added_hi", "lo_added_lo", "lo_added_hi")
RUNNING    = ("hi_added_lo", "lo_added_hi")


# ============================================================================
# Tone shapes
# ============================================================================
# A starting tone rises as 1 - exp(-t / rise) from delay after its edge. A
# running tone drops to low times its final amplitude at delay after the
# other band's edge and recovers with its rise.

@dataclass
class Start:
    delay_ns:  float
    rise_ns:   float = 2.0
    amplitude: float = 0.09

    def t90_ns(self):
        return self.delay_ns + self.rise_ns * np.log(10)


@dataclass
class Dip:
    delay_ns:  float
    rise_ns:   float = 1.2
    low:       float = 0.4
    amplitude: float = 0.085

    def t90_ns(self):
        return self.delay_ns + self.rise_ns * np.log((1 - self.low) / 0.1)


def envelope(time, edge, start, added=None, dip=None):
    begin = edge + start.delay_ns * 1e-9
    grow = start.amplitude * np.where(time > begin,
                                      1 - np.exp(-(time - begin) / (start.rise_ns * 1e-9)), 0.0)
    if dip is None:
        return grow
    at = added + dip.delay_ns * 1e-9
    recover = dip.amplitude * (1 - (1 - dip.low) * np.exp(-(time - at) / (dip.rise_ns * 1e-9)))
    return np.where(time < at, grow, recover)


# ============================================================================
# Cases
# ============================================================================
# Every case has its own delay, and the n output lags or leads the p output
# by a case's own skew, so that a swapped edge, band or side moves a figure
# by far more than the timer's tolerance.

DELAYS_NS = {"lo_alone": 3.0, "hi_added_lo": 0.6, "hi_added_hi": 4.4, "hi_alone": 2.6,
             "lo_added_hi": 1.1, "lo_added_lo": 5.2, "both_lo": 6.0, "both_hi": 3.7}
SKEWS_NS  = {"lo_alone": 0.4, "hi_added_lo": -0.3, "hi_added_hi": -0.5, "hi_alone": 0.3,
             "lo_added_hi": 0.5, "lo_added_lo": -0.4, "both_lo": 0.3, "both_hi": -0.3}
RISES_NS  = {"lo": 1.4, "hi": 1.2}


def default_shapes(delays=DELAYS_NS):
    """Shape of every tone, by case and side."""
    shapes = {}
    for case, delay in delays.items():
        band = case[:2] if case.endswith("alone") else case[-2:]
        for side, offset in (("p", 0.0), ("n", SKEWS_NS[case])):
            shape = (Dip(delay + offset) if case in RUNNING
                     else Start(delay + offset, rise_ns=RISES_NS[band]))
            shapes[case, side] = shape
    return shapes


def slowed(shapes, case, extra_ns, rise_ns=None):
    """Shapes with one case later by extra_ns, and its rise changed if given."""
    shapes = dict(shapes)
    for side in ("p", "n"):
        shape = replace(shapes[case, side], delay_ns=shapes[case, side].delay_ns + extra_ns)
        shapes[case, side] = shape if rise_ns is None else replace(shape, rise_ns=rise_ns)
    return shapes


def expected_ns(shapes, case):
    return max(shapes[case, side].t90_ns() for side in ("p", "n"))


# ============================================================================
# Records
# ============================================================================

def simulator_time(seed, stop_ns):
    steps = np.random.default_rng(seed).uniform(2e-12, 6e-12, int(stop_ns / 3.9e-3))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop_ns * 1e-9], stop_ns * 1e-9)


def enable(time, edge_ns):
    return np.interp(time, [0, edge_ns * 1e-9, (edge_ns + EDGE_NS) * 1e-9, 1],
                     [0, 0, VDD, VDD])


def record(sequence, shapes, seed=1, stress=0.0, bank=0.0, stop_ns=None, freqs=(F_LO, F_HI),
           setting=MID):
    """Time axis and vectors of one sequence, edges from FIRST_NS and ADDED_NS."""
    time = simulator_time(seed, stop_ns or STOP_NS[sequence])

    # tones timed from each edge's half swing
    first, added = ((edge + EDGE_NS / 2) * 1e-9 for edge in (FIRST_NS, ADDED_NS))
    if sequence == "lo_then_hi":
        edges = {"lo": FIRST_NS, "hi": ADDED_NS}
        tones = {side: {"lo": envelope(time, first, shapes["lo_alone", side],
                                       added, shapes["hi_added_lo", side]),
                        "hi": envelope(time, added, shapes["hi_added_hi", side])}
                 for side in ("p", "n")}
    elif sequence == "hi_then_lo":
        edges = {"lo": ADDED_NS, "hi": FIRST_NS}
        tones = {side: {"hi": envelope(time, first, shapes["hi_alone", side],
                                       added, shapes["lo_added_hi", side]),
                        "lo": envelope(time, added, shapes["lo_added_lo", side])}
                 for side in ("p", "n")}
    else:
        edges = {"lo": FIRST_NS, "hi": FIRST_NS}
        tones = {side: {band: envelope(time, first, shapes[f"both_{band}", side])
                        for band in ("lo", "hi")}
                 for side in ("p", "n")}

    # own tone, a leak of the other one and a noise floor at every output
    rng = np.random.default_rng(seed + 100)
    freqs = dict(zip(("lo", "hi"), freqs))
    vectors = {}
    for band, other in (("lo", "hi"), ("hi", "lo")):
        for phase, side in enumerate(("p", "n")):
            vectors[f"v(load_{band}_{side})"] = (
                tones[side][band] * np.cos(2 * np.pi * freqs[band] * time + np.pi * phase)
                + LEAK * tones[side][other] * np.cos(2 * np.pi * freqs[other] * time + 0.3)
                + rng.normal(0, NOISE_V, len(time)))
    for band, edge_ns in edges.items():
        vectors[f"v(en_{band}_s)"] = enable(time, edge_ns)

    # code k is cb1 cb0 in binary
    for band in ("lo", "hi"):
        code = setting[f"code_{band}"]
        vectors[f"v(cb_{band}0_s)"] = np.full(len(time), VDD * (code % 2))
        vectors[f"v(cb_{band}1_s)"] = np.full(len(time), VDD * (code // 2))
        vectors[f"v(vtune_{band}_s)"] = np.full(len(time), setting[f"tune_{band}_v"])

    # a quiet core, with one gate-drain peak and one bank-node dip where asked
    for name in vectors_of(CORE_PAIRS):
        vectors[name] = np.zeros_like(time)
    vectors["v(xdut.glo_p)"] = stress * np.sin(2 * np.pi * F_LO * time) ** 2
    vectors["v(xdut.xhi.b1_n)"] = bank * np.sin(2 * np.pi * F_HI * time) ** 2
    return time, vectors


def write_raw(path, time, vectors):
    """Binary raw file as ngspice writes it."""
    names = ["time", *vectors]
    header = ["Title: synthetic startup record", "Date: Thu Jan  1 00:00:00  1970",
              "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def write_bench(folder, record_name, shapes=None, stress=None, bank=None, stop_ns=None,
                sequences=SEQUENCES, **options):
    """The records of a bench, each with its own seed, by sequence.

    stress and bank give each sequence's gate-drain peak and bank-node dip,
    stop_ns a record's length where it is not the default one.
    """
    shapes = shapes or default_shapes()
    stress = {"both": STRESS_V, "lo_then_hi": 0.9 * STRESS_V} if stress is None else stress
    bank = {"hi_then_lo": BANK_V, "both": 0.5 * BANK_V} if bank is None else bank
    stop_ns = stop_ns or {}
    for seed, sequence in enumerate(SEQUENCES):
        if sequence not in sequences:
            continue
        time, vectors = record(sequence, shapes, seed=seed + 1, stress=stress.get(sequence, 0.0),
                               bank=bank.get(sequence, 0.0), stop_ns=stop_ns.get(sequence),
                               **options)
        write_raw(folder / record_name(sequence), time, vectors)
    return shapes
