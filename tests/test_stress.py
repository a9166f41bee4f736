# ----------------------------------------------------------------------------
# test_stress.py  peak gate stress of the core devices
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from slatone.measure import MeasureError
from slatone.measure.stress import (BANK_NODES, CORE_PAIRS, GROUND, core_pairs,
                                    lowest_bank_voltage, peak_stress, vectors_of)

ROOT = Path(__file__).resolve().parents[1]

PHASE = 2 * np.pi * np.linspace(0, 4, 801)


def quiet_record(pairs=CORE_PAIRS, level=0.6):
    """Every core node at one DC level, so every device sees no stress."""
    return {name: np.full(len(PHASE), level) for name in vectors_of(pairs)}


# ============================================================================
# Device list
# ============================================================================

@pytest.mark.parametrize("band", ["lo", "hi"])
def test_core_pairs(band):
    pairs = core_pairs(band)
    devices = [device for device, _, _ in pairs]
    assert len(pairs) == 15
    assert len(set(devices)) == len(devices)
    assert all(device.startswith(f"{band} ") for device in devices)

    table = {device: (gate, terminal) for device, gate, terminal in pairs}
    assert table[f"{band} pair p gate-drain"] == (f"v(xdut.g{band}_p)", f"v(xdut.d{band}_p)")
    assert table[f"{band} pair n gate-source"] == (f"v(xdut.g{band}_n)",
                                                   f"v(xdut.x{band}.tail)")
    assert table[f"{band} varactor n gate-well"] == (f"v(xdut.x{band}.vgate_n)",
                                                     f"v(vtune_{band})")
    assert table[f"{band} varactor p gate-source"] == (f"v(xdut.x{band}.vgate_p)", GROUND)
    assert table[f"{band} switch 1 gate-p"] == (f"v(cb_{band}1)", f"v(xdut.x{band}.b1_p)")
    assert table[f"{band} tail gate-drain"] == (f"v(xdut.ntail_{band})",
                                                f"v(xdut.x{band}.tail)")


def test_vectors_of():
    names = vectors_of(CORE_PAIRS)
    assert names == sorted(set(names))
    assert GROUND not in names
    assert len(names) == 30


def test_tune_bench_saves_every_vector():
    deck = (ROOT / "benches" / "tune.sp").read_text()
    block = re.search(r"^set stress = \(.*\n(?:\+.*\n)*", deck, re.M)
    assert block, "tune.sp sets no stress vectors"
    saved = re.findall(r"v\([^)]*\)", block[0])
    assert sorted(saved) == vectors_of(CORE_PAIRS)


# ============================================================================
# Peak
# ============================================================================

def test_peak_of_gate_against_drain():
    vectors = quiet_record()
    vectors["v(xdut.glo_p)"] = 0.6 + 1.1 * np.sin(PHASE)
    vectors["v(xdut.dlo_p)"] = 0.6 - 0.4 * np.sin(PHASE)
    peak, device = peak_stress(vectors)
    assert peak == pytest.approx(1.5, abs=1e-4)
    assert device == "lo pair p gate-drain"


def test_gate_under_its_terminal():
    vectors = quiet_record()
    vectors["v(xdut.xhi.tail)"] = np.full(len(PHASE), 1.9)
    vectors["v(xdut.ntail_hi)"] = np.full(len(PHASE), 0.5)
    peak, device = peak_stress(vectors)
    assert peak == pytest.approx(1.4)
    assert device == "hi tail gate-drain"


def test_peak_against_ground():
    vectors = quiet_record(level=0.0)
    vectors["v(xdut.xhi.vgate_n)"] = np.full(len(PHASE), 1.3)
    vectors["v(xdut.xhi.vgate_p)"] = np.full(len(PHASE), 0.65)
    vectors["v(vtune_hi)"] = np.full(len(PHASE), 1.3)
    peak, device = peak_stress(vectors)
    assert peak == pytest.approx(1.3)
    assert device == "hi varactor n gate-source"


@pytest.mark.parametrize("lo_swing, hi_swing, device", [
    (1.3, 1.5, "hi switch 0 gate-n"),
    (1.5, 1.3, "lo switch 0 gate-n"),
], ids=["hi_larger", "lo_larger"])
def test_larger_of_two_devices(lo_swing, hi_swing, device):
    vectors = quiet_record()
    vectors["v(xdut.xlo.b0_n)"] = 0.6 + lo_swing * np.cos(PHASE)
    vectors["v(xdut.xhi.b0_n)"] = 0.6 + hi_swing * np.cos(PHASE)
    peak, found = peak_stress(vectors)
    assert (peak, found) == (pytest.approx(max(lo_swing, hi_swing)), device)


def test_own_device_list():
    pairs = [("first", "v(a)", "v(b)"), ("second", "v(c)", GROUND)]
    vectors = {"v(a)": np.array([0.0, 1.0]), "v(b)": np.array([0.0, -0.2]),
               "v(c)": np.array([-1.1, 0.3])}
    assert peak_stress(vectors, pairs) == (pytest.approx(1.2), "first")
    vectors["v(c)"] = np.array([-1.3, 0.3])
    assert peak_stress(vectors, pairs) == (pytest.approx(1.3), "second")


# ============================================================================
# Failures
# ============================================================================

def test_missing_vector():
    vectors = quiet_record()
    del vectors["v(xdut.xhi.b1_p)"]
    with pytest.raises(MeasureError, match=re.escape("v(xdut.xhi.b1_p)")):
        peak_stress(vectors)


@pytest.mark.parametrize("kind", ["empty", "short", "nan", "inf"])
def test_garbled_vector(kind):
    vectors = quiet_record()
    wave = vectors["v(xdut.dhi_n)"]
    vectors["v(xdut.dhi_n)"] = {"empty": wave[:0], "short": wave[:-1],
                                "nan": np.where(PHASE > 3, np.nan, wave),
                                "inf": np.where(PHASE > 3, np.inf, wave)}[kind]
    with pytest.raises(MeasureError, match="hi pair n gate-drain"):
        peak_stress(vectors)


def test_no_device():
    with pytest.raises(MeasureError, match="no device"):
        peak_stress(quiet_record(), [])


# ============================================================================
# Lowest bank-node voltage
# ============================================================================

def test_lowest_bank_voltage_finds_the_node_and_its_minimum():
    time = np.linspace(0, 1e-9, 101)
    vectors = {name: 0.7 + 0.2 * np.sin(2 * np.pi * 5e9 * time) for name in BANK_NODES}
    vectors["v(xdut.xhi.b1_n)"] = 0.7 + 0.95 * np.sin(2 * np.pi * 5e9 * time)
    low, node = lowest_bank_voltage(vectors)
    assert node == "v(xdut.xhi.b1_n)"
    assert low == pytest.approx(-0.25, abs=2e-3)


def test_lowest_bank_voltage_fails_on_a_missing_or_broken_vector():
    vectors = {name: np.full(5, 0.7) for name in BANK_NODES}
    del vectors["v(xdut.xlo.b0_p)"]
    with pytest.raises(MeasureError):
        lowest_bank_voltage(vectors)
    vectors["v(xdut.xlo.b0_p)"] = np.array([0.7, np.nan, 0.7, 0.7, 0.7])
    with pytest.raises(MeasureError):
        lowest_bank_voltage(vectors)
