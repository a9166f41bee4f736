# ----------------------------------------------------------------------------
# bench.py  model bench: block runs, one transient, the model's figures
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from slatone.measure import MeasureError
from slatone.measure.rawfile import read_transient
from slatone.measure.spectrum import HI_BAND, LO_BAND, line_phasor, strongest_line, uniform_window
from slatone.model.describing import AdmittanceGrid, tone_admittance, two_tone_lines
from slatone.model.leeson import BOLTZMANN, phase_noise_dbchz
from slatone.model.tank import (DRAIN, GATE, PORTS, Load, Transformer, lossless_modes,
                                loaded_q, oscillation, place, split_gain)

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
OSDI    = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

BANDS        = {"lo": LO_BAND, "hi": HI_BAND}
OTHER        = {"lo": "hi", "hi": "lo"}
TONES        = ("lo", "hi")
WINDOW_NS    = 20.0
OFFSET_HZ    = 1e6
LOW_HZ       = 0.5e9
NOMINAL_CODE = 2
MID_TUNE     = 0.6
CODES        = (0, 1, 2, 3)
TUNES        = (0.0, 0.3, 0.6, 0.9, 1.2)

# The tune sweep reaches past the pin's range by the varactor gate's swing,
# so that the large-signal average at either end stays on measured points.
TUNE_SWEEP = np.round(np.arange(-0.45, 1.651, 0.15), 3)

# Offsets of the admittance grid, as fractions of the largest swing that
# the transient shows on each port. The grid reaches 30% past that swing,
# so that the cubic interpolation keeps clear of its edges.
GRID_SPAN  = 1.3
GRID_STEPS = np.linspace(-1.0, 1.0, 9)


class BenchError(Exception):
    """A simulation of the model bench failed or gave unusable data."""


# ============================================================================
# Simulation
# ============================================================================

class Simulator:
    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        self.run_dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.temp_c = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.write_spiceinit()

    def write_spiceinit(self):
        """ngspice reads the kit's compiled models from .spiceinit in its folder."""
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
        for name in OSDI:
            path = kit / f"{name}.osdi"
            if not path.is_file():
                raise BenchError(f"no compiled model {path}")
            lines.append(f"osdi {path}")
        (self.run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def body(self, deck):
        """A committed deck without its title and .end, includes made absolute."""
        lines = (BENCHES / deck).read_text().splitlines()[1:]
        out = []
        for line in lines:
            if line.strip().lower() == ".end":
                continue
            match = re.match(r"\.include\s+(\S+)", line, re.I)
            if match:
                line = f".include {(BENCHES / match.group(1)).resolve()}"
            out.append(line)
        return out

    def run(self, name, deck, params=None, control=None):
        """Run one deck in the run folder and return ngspice's output."""
        lines = [f"model bench {name}", f".include {self.header}", f".include {self.netlist}"]
        lines += self.body(deck)
        lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        if control:
            # rshunt puts 1 Tohm from every node to ground: the amplitude
            # loop's onset sample floats at DC once its switch is open, and
            # without a path the operating point failed at ss_cold (model_dc,
            # 5th point); the currents moved by under 1 ppm where both ran.
            lines += [".control", "option method=gear reltol=1e-4 rshunt=1e12", *control,
                      ".endc"]
        lines.append(".end")
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        for stale in [*self.run_dir.glob(f"{name}.txt"), *self.run_dir.glob(f"{name}_*.txt")]:
            stale.unlink()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.run_dir,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.run_dir / f"{name}.log").write_text(text)
        # A singular matrix or a failed gmin stepping is followed by source
        # stepping, so only a failed source stepping, or the transient that
        # ngspice then falls back on, counts as a failed operating point.
        bad = [line for line in text.splitlines()
               if re.search(r"\berror\b|fatal|too small|aborted|source stepping failed|"
                            r"transient op|not converge|no convergence", line, re.I)]
        if result.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice exited {result.returncode}: "
                             + "; ".join(bad[:3]))
        return text

    def table(self, name, blocks, rows_per_block, columns):
        """Numbers that wrdata appended, one block of rows a run."""
        path = self.run_dir / f"{name}.txt"
        if not path.is_file():
            raise BenchError(f"{path}: not written")
        values = np.loadtxt(path, ndmin=2)
        if values.shape != (blocks * rows_per_block, columns):
            raise BenchError(f"{path}: {values.shape} numbers, expected {blocks} blocks of "
                             f"{rows_per_block} rows by {columns}")
        return values.reshape(blocks, rows_per_block, columns)


# ============================================================================
# Transient at mid-tune
# ============================================================================

NODES = ("dlo_p", "dlo_n", "glo_p", "glo_n", "dhi_p", "dhi_n", "ghi_p", "ghi_n",
         "ntail_lo", "ntail_hi", "vg_lo", "vg_hi")


def transient(sim):
    """Tones, their swings on every port and the held bias levels."""
    sim.run("model_tran", "model_tran.sp")
    names = [f"v(xdut.{node})" for node in NODES]
    time, vectors = read_transient(sim.run_dir / "model_tran.raw", names)
    wave = {node: vectors[f"v(xdut.{node})"] for node in NODES}
    diff = {port: wave[f"{port}_p"] - wave[f"{port}_n"] for port in PORTS}

    tones = {}
    for tone in TONES:
        freq, _ = strongest_line(time, diff[f"d{tone}"], BANDS[tone], WINDOW_NS)
        tones[tone] = freq

    # each tone's phasor on every port, each port resampled once
    windows = {port: uniform_window(time, diff[port], WINDOW_NS) for port in PORTS}
    swing = {tone: {port: line_phasor(*windows[port], freq) for port in PORTS}
             for tone, freq in tones.items()}

    last = time >= time[-1] - WINDOW_NS * 1e-9
    level = {node: float(np.mean(wave[node][last])) for node in NODES}
    level["cm_lo"] = float(np.mean((wave["dlo_p"] + wave["dlo_n"])[last] / 2))
    level["cm_hi"] = float(np.mean((wave["dhi_p"] + wave["dhi_n"])[last] / 2))
    peaks = {port: float(np.max(np.abs(diff[port][last]))) for port in PORTS}
    return tones, swing, level, peaks


# ============================================================================
# Block runs
# ============================================================================

def transformer(sim, freqs):
    """Short-circuit admittance of the transformer model's four windings."""
    points = [LOW_HZ, *freqs]
    control = ["set appendwrite"]
    for drive in PORTS:
        control += [f"alter @v{port}{side}[acmag] = {0.5 if port == drive else 0}"
                    for port in PORTS for side in "pn"]
        control += [f"alter @v{port}n[acphase] = 180" for port in PORTS]
        control += [f"ac lin 3 {points[0]:.9g} {points[0] * 1.001:.9g}",
                    *[f"let y{port} = (i(v{port}n) - i(v{port}p))/2" for port in PORTS],
                    "wrdata model_xfmr_low.txt " + " ".join(f"y{port}" for port in PORTS),
                    f"ac lin 3 {freqs[0]:.9g} {freqs[1]:.9g}",
                    *[f"let y{port} = (i(v{port}n) - i(v{port}p))/2" for port in PORTS],
                    "wrdata model_xfmr_tones.txt " + " ".join(f"y{port}" for port in PORTS)]
    sim.run("model_xfmr", "model_xfmr.sp", control=control)

    def matrices(name):
        blocks = sim.table(name, 4, 3, 12)
        # one block a driven winding: rows are frequencies, columns freq re im
        return {row: np.array([[complex(blocks[col, row, 3 * port + 1],
                                        blocks[col, row, 3 * port + 2])
                                for col in range(4)] for port in range(4)])
                for row in (0, 2)}

    low = matrices("model_xfmr_low")[0]
    tones = matrices("model_xfmr_tones")
    return {tone: Transformer.from_admittance(LOW_HZ, low, freq, tones[row])
            for (tone, freq), row in zip(zip(TONES, freqs), (0, 2))}


def source(port, side):
    """Name of a port source inside the assembly's stand-in transformer."""
    return f"v.xdut.xxfmr.v{port}{side}"


def port_currents(name):
    """ngspice lines that write each port's differential current into name.txt."""
    lines = [f"let y{port} = (i({source(port, 'n')}) - i({source(port, 'p')}))/2"
             for port in PORTS]
    return lines + [f"wrdata {name}.txt " + " ".join(f"y{port}" for port in PORTS)]


def core_control(points, freqs, name, gate_drive=True):
    """ngspice lines that measure both cores' 2x2 admittances at each point."""
    control = ["set appendwrite"]
    control += [f"alter @{source(port, 'n')}[acphase] = 180" for port in PORTS]
    for point in points:
        for port, value in point.items():
            control += [f"alter {source(port, side)} dc = {value[side]:.9g}" for side in "pn"]
        for drive in ("d", "g") if gate_drive else ("d",):
            control += [f"alter @{source(port, side)}[acmag] = {0.5 if port[0] == drive else 0}"
                        for port in PORTS for side in "pn"]
            control += [f"ac lin 3 {freqs[0]:.9g} {freqs[1]:.9g}", *port_currents(name)]
    return control


def offsets(level, drain, gate):
    """DC values of the port sources for drain and gate offsets of each core."""
    point = {}
    for tone in TONES:
        cm = level[f"cm_{tone}"]
        point[f"d{tone}"] = {"p": cm + drain[tone] / 2, "n": cm - drain[tone] / 2}
        point[f"g{tone}"] = {"p": gate[tone] / 2, "n": -gate[tone] / 2}
    return point


def core_params(level, code=NOMINAL_CODE, tune=MID_TUNE):
    return {"vtail_lo": level["ntail_lo"], "vtail_hi": level["ntail_hi"],
            "vcm_lo": level["cm_lo"], "vcm_hi": level["cm_hi"],
            "vtune_lo": tune, "vtune_hi": MID_TUNE, "code_lo": code, "code_hi": NOMINAL_CODE}


def admittance_grids(sim, level, peaks, freqs):
    """Each core's 2x2 admittance over a grid of drain and gate offsets."""
    axes = {tone: (GRID_SPAN * peaks[f"d{tone}"] * GRID_STEPS,
                   GRID_SPAN * peaks[f"g{tone}"] * GRID_STEPS) for tone in TONES}
    points = []
    for i in range(len(GRID_STEPS)):
        for j in range(len(GRID_STEPS)):
            drain = {tone: axes[tone][0][i] for tone in TONES}
            gate = {tone: axes[tone][1][j] for tone in TONES}
            points.append(offsets(level, drain, gate))
    sim.run("model_grid", "model_cores.sp", core_params(level),
            core_control(points, freqs, "model_grid"))
    blocks = sim.table("model_grid", 2 * len(points), 3, 12).reshape(len(points), 2, 3, 12)

    grids = {}
    size = len(GRID_STEPS)
    for tone_index, tone in enumerate(TONES):
        values = {}
        for row in (0, 2):
            matrix = np.empty((size, size, 2, 2), dtype=complex)
            for index in range(len(points)):
                i, j = divmod(index, size)
                for drive in (0, 1):
                    for port in (0, 1):
                        column = 3 * (2 * tone_index + port)
                        matrix[i, j, port, drive] = complex(blocks[index, drive, row, column + 1],
                                                            blocks[index, drive, row, column + 2])
            values[row] = AdmittanceGrid(axes[tone][0], axes[tone][1], matrix)
        grids[tone] = {"lo": values[0], "hi": values[2]}
    return grids


def tune_sweeps(sim, level, freqs):
    """Each core's drain admittance against its tune, every code, no offset.

    Also the varactor gates' share of the drain swing, since the drain
    reaches them through the coupling capacitors.
    """
    sweeps, shares = {}, {}
    gates = {tone: f"(v(xdut.x{tone}.vgate_p) - v(xdut.x{tone}.vgate_n))" for tone in TONES}
    for code in CODES:
        name = f"model_tune_{code}"
        params = core_params(level, code)
        params["code_hi"] = code
        control = ["set appendwrite"]
        control += [f"alter @{source(port, 'n')}[acphase] = 180" for port in PORTS]
        control += [f"alter @{source(port, side)}[acmag] = {0.5 if port[0] == 'd' else 0}"
                    for port in PORTS for side in "pn"]
        for tune in TUNE_SWEEP:
            control += [f"alter vtlo dc = {tune:.9g}", f"alter vthi dc = {tune:.9g}",
                        f"ac lin 3 {freqs[0]:.9g} {freqs[1]:.9g}",
                        *[f"let share_{tone} = {gates[tone]}" for tone in TONES],
                        *port_currents(name)[:-1],
                        f"wrdata {name}.txt ydlo ydhi share_lo share_hi"]
        sim.run(name, "model_cores.sp", params, control)
        blocks = sim.table(name, len(TUNE_SWEEP), 3, 12)
        for index, core in enumerate(TONES):
            for tone, row in zip(TONES, (0, 2)):
                sweeps[(core, code, tone)] = np.array([complex(block[row, 3 * index + 1],
                                                               block[row, 3 * index + 2])
                                                       for block in blocks])
            own = 0 if core == "lo" else 2
            share = [complex(block[own, 3 * index + 7], block[own, 3 * index + 8])
                     for block in blocks]
            shares[(core, code)] = float(np.mean(np.abs(share)))
    return sweeps, shares


def varactor_average(sweep, tune, swing, tone, points=64):
    """Drain admittance at a tune with the varactor gates' two-tone swing.

    The varactors' capacitance depends on gate minus well only, so a gate
    swing v reads as the tune moved by -v. swing holds each tone's
    single-ended amplitude on the varactor gates, tone gives the weight.
    """
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    first, second = np.meshgrid(theta, theta, indexing="ij")
    shift = swing[0] * np.cos(first) + swing[1] * np.cos(second)
    weight = 2 * np.sin((first, second)[tone]) ** 2
    at = np.clip(tune - shift, TUNE_SWEEP[0], TUNE_SWEEP[-1])
    return np.mean(weight * CubicSpline(TUNE_SWEEP, sweep)(at))


def varactor_swing(amplitude, shapes, share, core):
    """Each tone's single-ended amplitude on one core's varactor gates."""
    return [share * amplitude[t] * abs(shapes[t][DRAIN[core]]) / 2 for t in TONES]


def pair_transfer(sim, level):
    """Each pair's differential drain current against differential gate voltage."""
    sweep = np.linspace(-1.2, 1.2, 61)
    control = ["set appendwrite"]
    for value in sweep:
        control += [f"alter {source(port, side)} dc = {sign * value / 2:.9g}"
                    for port in ("glo", "ghi") for side, sign in (("p", 1), ("n", -1))]
        control += ["op",
                    f"let ilo = (i({source('dlo', 'n')}) - i({source('dlo', 'p')}))/2",
                    f"let ihi = (i({source('dhi', 'n')}) - i({source('dhi', 'p')}))/2",
                    "wrdata model_dc.txt ilo ihi"]
    sim.run("model_dc", "model_cores.sp", core_params(level), control)
    values = sim.table("model_dc", len(sweep), 1, 4)[:, 0, :]
    return sweep, {"lo": values[:, 1], "hi": values[:, 3]}


def tank_noise(sim, level, freqs):
    """Noise current across each tank at the operating point, with its parts."""
    params = {"vtail_lo": level["ntail_lo"], "vtail_hi": level["ntail_hi"]}
    control = ["set filetype=ascii"]
    for tone, freq in zip(TONES, freqs):
        other = OTHER[tone]
        control += [f"alter @iac_{tone}[acmag] = 1", f"alter @iac_{other}[acmag] = 0",
                    f"noise v(xdut.d{tone}_p, xdut.d{tone}_n) iac_{tone} lin 3 "
                    f"{freq * 0.999:.9g} {freq * 1.001:.9g} 1",
                    "setplot previous", f"write model_noise_{tone}.raw all"]
    sim.run("model_noise", "model_noise.sp", params, control)
    return {tone: noise_parts(sim.run_dir / f"model_noise_{tone}.raw", sim.netlist)
            for tone in TONES}


def ascii_raw(path):
    """Names and real values of an ascii raw file, duplicate names kept."""
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split()[-1])
        start = text.index("Variables:") + 1
        names = [line.split("\t")[2] for line in text[start:start + count]]
        numbers = " ".join(text[text.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable ascii raw file") from error
    if len(numbers) != points * (count + 1):
        raise BenchError(f"{path}: {len(numbers)} numbers for {points} points of {count}")
    values = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return names, values


def poly_resistors(netlist):
    """Instance paths of the cores' rppd resistors in the bench's netlist."""
    paths, cell = set(), None
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif cell in ("core_lo", "core_hi") and "rppd" in words:
            band = "lo" if cell == "core_lo" else "hi"
            paths.add(f"xdut.x{band}.{words[0]}")
    if not paths:
        raise BenchError(f"{netlist}: no rppd in the cores")
    return paths


def noise_parts(path, netlist):
    """Input-referred current density and the shares of its sources (A^2/Hz)."""
    names, values = ascii_raw(path)
    middle = values[len(values) // 2]
    density = dict(zip(names, middle))
    if "inoise_spectrum" not in density or "onoise_spectrum" not in density:
        raise BenchError(f"{path}: no noise spectra")
    current = density["inoise_spectrum"] ** 2
    total = density["onoise_spectrum"] ** 2

    # device totals are the names that others extend with a part's name
    devices = [name for name in names if name.startswith("onoise_")
               and any(other.startswith(name + "_") for other in names)]
    shares = {"windings": 0.0, "poly": 0.0, "cores": 0.0, "other": 0.0}
    poly = poly_resistors(netlist)
    for name in devices:
        power = density[name] ** 2 / total
        path_name = name[len("onoise_"):].lower()
        if ".xxfmr." in path_name:
            shares["windings"] += power
        elif any(f".{resistor}." in path_name + "." for resistor in poly):
            shares["poly"] += power
        elif ".xlo." in path_name or ".xhi." in path_name:
            shares["cores"] += power
        else:
            shares["other"] += power
    if shares["poly"] <= 0:
        raise BenchError(f"{path}: the cores' poly resistors make no noise")
    shares["current_a2hz"] = current
    return shares


# ============================================================================
# Model
# ============================================================================

def mode_shapes(transformer, grids, amplitudes, tones_hz):
    """Describing-function loads and the real mode shapes that set them."""
    shapes = None
    for _ in range(6):
        blocks = {}
        for tone_index, tone in enumerate(TONES):
            per_core = {}
            for core in TONES:
                if shapes is None:
                    drain, gate = [0.0, 0.0], [0.0, 0.0]
                else:
                    drain = [amplitudes[t] * shapes[t][DRAIN[core]] for t in TONES]
                    gate = [amplitudes[t] * shapes[t][GATE[core]] for t in TONES]
                per_core[core] = tone_admittance(grids[core][tone], drain, gate, tone_index)
            blocks[tone] = per_core
        new = {}
        for tone_index, tone in enumerate(TONES):
            passive = place(*(split_gain(blocks[tone][core])[0] for core in TONES))
            load = Load.from_admittance(tones_hz[tone], passive)
            _, vectors = lossless_modes(transformer[tone].inductance,
                                        transformer[tone].capacitance + load.capacitance)
            shape = vectors[:, tone_index] / vectors[DRAIN[tone], tone_index] * 2
            new[tone] = shape
        converged = shapes is not None and all(np.allclose(new[t], shapes[t], atol=1e-4)
                                               for t in TONES)
        shapes = new
        if converged:
            break
    return blocks, shapes


def tone_model(transformer, blocks, tone, freq_guess):
    """Oscillation frequency, gain share, loaded Q and Rp of one tone."""
    parts = [split_gain(blocks[tone][core]) for core in TONES]
    passive_y = place(parts[0][0], parts[1][0])
    gain_y = place(parts[0][1], parts[1][1])
    load = Load.from_admittance(freq_guess, passive_y)
    gain = Load.from_admittance(freq_guess, gain_y)

    def passive(omega):
        return transformer[tone].admittance(omega) + load.admittance(omega)

    def active(omega):
        return gain.admittance(omega)

    freq, share = oscillation(passive, active, freq_guess)
    q, rp = loaded_q(passive, DRAIN[tone], freq)
    return {"freq": freq, "share": share, "q": q, "rp": rp, "passive": passive}


def with_varactors(blocks, sweeps, shares, amplitude, shapes, tunes, codes):
    """Blocks moved from mid-tune and the nominal code, varactor swing included.

    The grid holds the varactors at their small-signal point at mid-tune;
    each core's drain gets the large-signal change to its tune and code.
    """
    moved = {tone: dict(blocks[tone]) for tone in TONES}
    for tone_index, tone in enumerate(TONES):
        for core in TONES:
            swing = varactor_swing(amplitude, shapes, shares[(core, codes[core])], core)
            nominal = sweeps[(core, NOMINAL_CODE, tone)]
            at_mid = CubicSpline(TUNE_SWEEP, nominal)(MID_TUNE)
            change = varactor_average(sweeps[(core, codes[core], tone)], tunes[core], swing,
                                      tone_index) - at_mid
            block = moved[tone][core].copy()
            block[0, 0] += change
            moved[tone][core] = block
    return moved


def tuning_curves(windings, blocks, sweeps, shares, tones_hz, amplitude, shapes):
    """Model frequency of each band against tune, every code, the other band nominal."""
    curves = []
    for tone in TONES:
        for code in CODES:
            for tune in TUNES:
                tunes = {tone: tune, OTHER[tone]: MID_TUNE}
                codes = {tone: code, OTHER[tone]: NOMINAL_CODE}
                moved = with_varactors(blocks, sweeps, shares, amplitude, shapes, tunes, codes)
                try:
                    result = tone_model(windings, moved, tone, tones_hz[tone])
                except ValueError:
                    continue
                curves.append({"band": tone, "code": code, "vtune": tune,
                               "f_hz": result["freq"]})
    return curves


def amplitudes_from_transfer(sweep, transfer, shapes, amplitudes):
    """Pairs' describing-function gain under both tones, from the DC transfer."""
    gains, products = {}, {}
    for core in TONES:
        gate = [amplitudes[t] * shapes[t][GATE[core]] for t in TONES]

        def current(volts, core=core):
            return np.interp(volts, sweep, transfer[core])

        first, second, low_product, high_product = two_tone_lines(current, *gate)
        gains[core] = (first / gate[0], second / gate[1])
        products[core] = (low_product, high_product)
    return gains, products


def intermodulation(windings, blocks, products, tones_hz, amplitude):
    """Weaker tone over the larger third-order product on either drain (dB).

    Each pair's product currents at 2 f_lo - f_hi and 2 f_hi - f_lo drive
    the passive tank at those frequencies, which the loads measured at the
    nearer tone stand for.
    """
    f_lo, f_hi = tones_hz["lo"], tones_hz["hi"]
    largest = 0.0
    for index, freq in enumerate((2 * f_lo - f_hi, 2 * f_hi - f_lo)):
        nearer = "lo" if abs(freq - f_lo) < abs(freq - f_hi) else "hi"
        passive = place(*(split_gain(blocks[nearer][core])[0] for core in TONES))
        load = Load.from_admittance(tones_hz[nearer], passive)
        omega = 2 * np.pi * freq
        injected = np.zeros(4, dtype=complex)
        for core in TONES:
            injected[DRAIN[core]] = -products[core][index]
        volts = np.linalg.solve(windings[nearer].admittance(omega) + load.admittance(omega),
                                injected)
        largest = max(largest, max(abs(volts[DRAIN[core]]) for core in TONES))
    weaker = 2 * min(amplitude.values())
    return 20 * np.log10(weaker / largest)


# ============================================================================
# Figures
# ============================================================================

def figures(sim):
    tones_hz, swing, level, peaks = transient(sim)
    freqs = [tones_hz[tone] for tone in TONES]
    amplitude = {tone: abs(swing[tone][f"d{tone}"]) / 2 for tone in TONES}

    windings = transformer(sim, freqs)
    grids = admittance_grids(sim, level, peaks, freqs)
    grid_blocks, shapes = mode_shapes(windings, grids, amplitude, tones_hz)
    noise = tank_noise(sim, level, freqs)
    sweep, transfer = pair_transfer(sim, level)
    sweeps, shares = tune_sweeps(sim, level, freqs)
    nominal = {tone: NOMINAL_CODE for tone in TONES}
    middle = {tone: MID_TUNE for tone in TONES}
    blocks = with_varactors(grid_blocks, sweeps, shares, amplitude, shapes, middle, nominal)

    temp_k = sim.temp_c + 273.15
    values, record = {}, {}
    for tone in TONES:
        result = tone_model(windings, blocks, tone, tones_hz[tone])
        signal = (2 * amplitude[tone]) ** 2 / (2 * result["rp"])
        factor = noise[tone]["current_a2hz"] / (4 * BOLTZMANN * temp_k / result["rp"])
        pn = float(phase_noise_dbchz(OFFSET_HZ, result["freq"], result["q"], factor, signal,
                                     temp_k))
        error = abs(result["freq"] - tones_hz[tone]) / tones_hz[tone] * 100
        values.update({
            f"pn_{tone}_dbchz":         pn,
            f"f_{tone}_model_ghz":      result["freq"] / 1e9,
            f"f_{tone}_transient_ghz":  tones_hz[tone] / 1e9,
            f"f_{tone}_error_pct":      error,
            f"q_{tone}":                result["q"],
            f"rp_{tone}_ohm":           result["rp"],
            f"noise_factor_{tone}":     factor,
            f"signal_{tone}_uw":        signal * 1e6,
            f"gain_share_{tone}":       result["share"],
            f"amplitude_{tone}_v":      amplitude[tone],
            f"tank_noise_{tone}_pa_rthz": np.sqrt(noise[tone]["current_a2hz"]) * 1e12,
            f"poly_noise_{tone}_pct":   noise[tone]["poly"] * 100,
            f"winding_noise_{tone}_pct": noise[tone]["windings"] * 100,
        })
        record[tone] = {"f_model_hz": result["freq"], "f_transient_hz": tones_hz[tone],
                        "amplitude_v": amplitude[tone], "q_loaded": result["q"],
                        "rp_ohm": result["rp"], "noise_factor": factor, "signal_w": signal,
                        "pn_1mhz_dbchz": pn}
    values["f_error_pct"] = max(values["f_lo_error_pct"], values["f_hi_error_pct"])

    gains, products = amplitudes_from_transfer(sweep, transfer, shapes, amplitude)
    for core in TONES:
        values[f"gm_{core}_own_ms"] = gains[core][TONES.index(core)] * 1e3
        values[f"gm_{core}_other_ms"] = gains[core][1 - TONES.index(core)] * 1e3

        # a pair switching its whole tail current feeds the tank at most
        # (2/pi) I A, with I twice the transfer's largest differential current
        tail = 2 * np.max(np.abs(transfer[core]))
        values[f"signal_{core}_bound_uw"] = 2 / np.pi * tail * 2 * amplitude[core] * 1e6

    values["imd_rejection_db"] = intermodulation(windings, blocks, products, tones_hz, amplitude)

    curves = tuning_curves(windings, grid_blocks, sweeps, shares, tones_hz, amplitude, shapes)
    (sim.run_dir / "model.json").write_text(json.dumps({
        "corner": sim.corner, "temp_c": sim.temp_c, "vdd": sim.vdd,
        "netlist": "extracted cores", "tones": record, "tune": curves}, indent=1))
    return values


def main():
    try:
        sim = Simulator()
        values = figures(sim)
    except (BenchError, MeasureError, ValueError, OSError) as error:
        sys.exit(f"slatone.model.bench: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
