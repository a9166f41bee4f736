# ----------------------------------------------------------------------------
# test_model.py  model equations on cases with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from slatone.model import bench
from slatone.model.describing import AdmittanceGrid, tone_admittance, two_tone_lines
from slatone.model.leeson import phase_noise_dbchz
from slatone.model.tank import (Load, Transformer, loaded_q, lossless_modes, oscillation,
                                place, split_gain)

F0 = 1 / (2 * np.pi * np.sqrt(1e-9 * 1e-12))


# ============================================================================
# Tank
# ============================================================================

def test_single_tank_resonates_at_one_over_root_lc():
    freqs, _ = lossless_modes(np.array([[1e-9]]), np.array([[1e-12]]))
    assert freqs[0] == pytest.approx(F0, rel=1e-9)
    assert F0 == pytest.approx(5.0329e9, rel=1e-4)


def test_two_equal_tanks_split_by_their_coupling():
    k = 0.3
    inductance = 1e-9 * np.array([[1, k], [k, 1]])
    freqs, shapes = lossless_modes(inductance, 1e-12 * np.eye(2))
    assert freqs[0] == pytest.approx(F0 / np.sqrt(1 + k), rel=1e-9)
    assert freqs[1] == pytest.approx(F0 / np.sqrt(1 - k), rel=1e-9)
    # the lower mode moves both tanks together, the upper one against
    assert shapes[0, 0] * shapes[1, 0] > 0
    assert shapes[0, 1] * shapes[1, 1] < 0


def parallel_rlc(resistance, inductance=1e-9, capacitance=1e-12):
    def admittance(omega):
        return np.array([[1 / resistance + 1j * omega * capacitance
                          + 1 / (1j * omega * inductance)]])
    return admittance


def test_loaded_q_of_a_parallel_rlc():
    resistance = 300.0
    q, rp = loaded_q(parallel_rlc(resistance), 0, F0)
    assert q == pytest.approx(resistance * np.sqrt(1e-12 / 1e-9), rel=1e-4)
    assert rp == pytest.approx(resistance, rel=1e-6)


def test_oscillation_of_a_tank_with_negative_conductance():
    resistance, transconductance = 300.0, 1 / 150.0
    freq, share = oscillation(parallel_rlc(resistance),
                              lambda omega: np.array([[-transconductance]]), 1.05 * F0)
    assert freq == pytest.approx(F0, rel=1e-6)
    assert share == pytest.approx(0.5, rel=1e-6)


def test_transformer_is_recovered_from_its_admittance():
    resistance = np.diag([3.0, 16.0])
    inductance = 1e-9 * np.array([[1.0, -1.5], [-1.5, 5.33]])
    lead = np.diag([10e-15, 12e-15])
    model = Transformer(resistance, inductance, lead)
    low, high = 0.5e9, 5e9
    found = Transformer.from_admittance(low, model.admittance(2 * np.pi * low),
                                        high, model.admittance(2 * np.pi * high))
    assert np.allclose(found.inductance, inductance, rtol=1e-3)
    assert np.allclose(found.resistance, resistance, rtol=1e-3, atol=1e-3)
    assert np.allclose(found.capacitance, lead, rtol=1e-3, atol=1e-17)


def test_split_gain_keeps_the_reciprocal_part():
    core = np.array([[1e-3 + 2e-2j, 5e-3 - 1e-4j], [-1e-5 - 1e-4j, 2e-3j]])
    passive, gain = split_gain(core)
    assert passive[0, 1] == core[1, 0]
    assert gain[0, 1] == pytest.approx(5e-3 + 1e-5)
    assert np.allclose(passive + gain, core)
    assert place(passive, gain).shape == (4, 4)


def test_load_takes_capacitance_from_the_imaginary_part():
    load = Load.from_admittance(5e9, np.array([[1e-3 + 2j * np.pi * 5e9 * 0.7e-12]]))
    assert load.capacitance[0, 0] == pytest.approx(0.7e-12)
    assert load.admittance(2 * np.pi * 10e9)[0, 0].imag == pytest.approx(
        2 * np.pi * 10e9 * 0.7e-12)


# ============================================================================
# Describing functions
# ============================================================================

G1, G3 = 1e-2, 2e-2


def cubic(volts):
    return G1 * volts - G3 * volts**3


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_two_tone_lines_of_a_cubic(first, second):
    own, other, low, high = two_tone_lines(cubic, first, second)
    assert own == pytest.approx(G1 * first - G3 * (0.75 * first**3 + 1.5 * first * second**2))
    assert other == pytest.approx(G1 * second - G3 * (0.75 * second**3
                                                      + 1.5 * second * first**2))
    assert low == pytest.approx(-0.75 * G3 * first**2 * second)
    assert high == pytest.approx(-0.75 * G3 * second**2 * first)


@pytest.mark.parametrize("tone", [0, 1])
def test_tone_admittance_of_a_cubic_conductance(tone):
    axis = np.linspace(-1, 1, 9)
    drain, _ = np.meshgrid(axis, axis, indexing="ij")
    values = np.zeros((9, 9, 2, 2), dtype=complex)
    values[:, :, 0, 0] = G1 - 3 * G3 * drain**2
    amplitudes = [0.3, 0.2]
    own, other = amplitudes[tone], amplitudes[1 - tone]
    found = tone_admittance(AdmittanceGrid(axis, axis, values), amplitudes, [0, 0], tone)
    assert found[0, 0].real == pytest.approx(G1 - G3 * (0.75 * own**2 + 1.5 * other**2))


# ============================================================================
# Leeson
# ============================================================================

def test_leeson_at_known_q_and_noise_factor():
    assert phase_noise_dbchz(1e6, 5e9, 10, 2, 1e-3, 300) == pytest.approx(-119.848, abs=0.01)
    assert phase_noise_dbchz(1e5, 7e9, 8, 3, 2e-4, 350) == pytest.approx(-85.568, abs=0.01)


def test_leeson_falls_20_db_a_decade_inside_the_tank_bandwidth():
    levels = phase_noise_dbchz(np.array([1e5, 1e6]), 5e9, 10, 2, 1e-3, 300)
    assert levels[0] - levels[1] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("arguments", [(1e6, 5e9, 0, 2, 1e-3, 300), (1e6, 5e9, 10, 0.5, 1e-3, 300),
                                       (1e6, 5e9, 10, 2, np.nan, 300), (0, 5e9, 10, 2, 1e-3, 300)])
def test_leeson_refuses_unusable_parameters(arguments):
    with pytest.raises(ValueError):
        phase_noise_dbchz(*arguments)


# ============================================================================
# Bench inputs
# ============================================================================

def test_simulator_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Simulator()


NOISE_RAW = """Title: probe
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_r.xdut.xxfmr.rdlop\tvoltage-density
\t3\tonoise_r.xdut.xxfmr.rdlop_thermal\tvoltage-density
\t4\tonoise_n.xdut.xlo.x97.nr1\tvoltage-density
\t5\tonoise_n.xdut.xlo.x97.nr1_body thermal noise\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
 0\t5e9
\t2e-11
\t3e-9
\t3e-9
\t4e-9
\t4e-9
\t5e-9
"""

NETLIST = """.subckt core_lo d_p d_n
X97 vgate_n vvar vss rppd l=38.65u w=0.5u
.ends
"""


def test_noise_parts_split_windings_and_poly(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text(NOISE_RAW.replace("No. Variables: 6", "No. Variables: 7"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    parts = bench.noise_parts(raw, netlist)
    assert parts["current_a2hz"] == pytest.approx(4e-22)
    assert parts["windings"] == pytest.approx(0.36)
    assert parts["poly"] == pytest.approx(0.64)


def test_garbled_noise_file_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text(NOISE_RAW)
    with pytest.raises(bench.BenchError):
        bench.ascii_raw(raw)
    with pytest.raises(bench.BenchError):
        bench.ascii_raw(tmp_path / "missing.raw")


def test_cores_without_poly_resistors_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core_lo a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.poly_resistors(netlist)


def test_varactor_average_of_a_quadratic_c_v():
    # C(tune) = c0 + c2 (tune - 0.6)^2 read through a two-tone gate swing
    c0, c2 = 1e-3, 4e-3
    sweep = c0 + c2 * (bench.TUNE_SWEEP - 0.6) ** 2 + 0j
    for tone, (own, other) in ((0, (0.2, 0.1)), (1, (0.1, 0.2))):
        swing = [own, other] if tone == 0 else [other, own]
        found = bench.varactor_average(sweep, 0.6, swing, tone)
        assert found.real == pytest.approx(c0 + c2 * (own**2 / 4 + other**2 / 2), rel=1e-3)


def test_noise_parts_fail_when_poly_makes_no_noise(tmp_path):
    raw = tmp_path / "noise.raw"
    text = NOISE_RAW.replace("No. Variables: 6", "No. Variables: 7")
    lines = text.splitlines()
    values = lines.index("Values:")
    lines[values + 4] = "\t0"
    lines[values + 5] = "\t0"
    raw.write_text("\n".join(lines) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(bench.BenchError):
        bench.noise_parts(raw, netlist)
