# ----------------------------------------------------------------------------
# test_post_main.py  main bench post script on ngspice-made tones
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests import signals
from tests.signals import assert_fails, parse

ROOT = Path(__file__).resolve().parents[1]

F_LO = 5.1037e9
F_HI = 6.8791e9
IMD_21 = 2 * F_LO - F_HI
IMD_12 = 2 * F_HI - F_LO

POWER_DB = 0.05
FREQ_GHZ = 1e-4


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


# ============================================================================
# Synthetic bench
# ============================================================================
# Each output carries its own tone, a leak of the other tone and both
# products, as {frequency: amplitude in V}. The weaker output of each band
# and the output with the largest product swap sides between the two cases.

HI_WEAKER = {
    "lo_p": {F_LO: 0.25, F_HI: 0.010, IMD_21: 1.0e-3, IMD_12: 0.3e-3},
    "lo_n": {F_LO: 0.20, F_HI: 0.012, IMD_21: 0.8e-3, IMD_12: 0.2e-3},
    "hi_p": {F_HI: 0.15, F_LO: 0.011, IMD_21: 0.5e-3, IMD_12: 0.4e-3},
    "hi_n": {F_HI: 0.18, F_LO: 0.009, IMD_21: 0.6e-3, IMD_12: 2.0e-3},
}

LO_WEAKER = {
    "lo_p": {F_LO: 0.15, F_HI: 0.010, IMD_21: 2.0e-3, IMD_12: 0.3e-3},
    "lo_n": {F_LO: 0.18, F_HI: 0.012, IMD_21: 0.8e-3, IMD_12: 0.6e-3},
    "hi_p": {F_HI: 0.25, F_LO: 0.011, IMD_21: 0.5e-3, IMD_12: 0.4e-3},
    "hi_n": {F_HI: 0.20, F_LO: 0.009, IMD_21: 0.6e-3, IMD_12: 1.0e-3},
}


def write_deck(folder, outputs, stop_ns=40, names=None):
    lines = ["* synthetic main bench outputs for the post script test"]
    for number, (output, components) in enumerate(outputs.items()):
        terms = " + ".join(f"{amplitude:g}*cos(2*pi*{freq:.6e}*time + {0.7 * index + number:.2f})"
                           for index, (freq, amplitude) in enumerate(components.items()))
        lines += [f"B_{output} load_{output} 0 V = {terms}",
                  f"R_{output} load_{output} 0 50"]
    names = names or [f"v(load_{output})" for output in outputs]
    lines += [".control",
              "set num_threads=1",
              f"tran 1p {stop_ns}n 0 1p",
              f"write main.raw {' '.join(names)}",
              "quit",
              ".endc",
              ".end"]
    (folder / "main.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "main.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=300)


def run_post(folder):
    return signals.run_post("main", folder)


# ============================================================================
# Figures
# ============================================================================
# The expected figures are worked by hand: the weaker tone, the weaker output
# of each band and the largest product move between the two cases.

@pytest.mark.parametrize("outputs, weaker, lo_weaker, hi_weaker, product, spur", [
    (HI_WEAKER, 0.15, 0.20, 0.15, 2.0e-3, IMD_12),
    (LO_WEAKER, 0.15, 0.15, 0.20, 2.0e-3, IMD_21),
], ids=["hi_weaker", "lo_weaker"])
def test_figures(tmp_path, outputs, weaker, lo_weaker, hi_weaker, product, spur):
    write_deck(tmp_path, outputs)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)

    assert set(values) == {"f_lo_ghz", "f_hi_ghz", "weaker_tone_dbm",
                           "tone_diff_db", "imd_rejection_db", "spur_rejection_db",
                           "spur_ghz"}
    assert values["f_lo_ghz"] == pytest.approx(F_LO / 1e9, abs=FREQ_GHZ)
    assert values["f_hi_ghz"] == pytest.approx(F_HI / 1e9, abs=FREQ_GHZ)
    assert values["weaker_tone_dbm"] == pytest.approx(dbm(weaker), abs=POWER_DB)
    assert values["tone_diff_db"] == pytest.approx(abs(dbm(lo_weaker) - dbm(hi_weaker)),
                                                   abs=POWER_DB)
    assert values["imd_rejection_db"] == pytest.approx(dbm(weaker) - dbm(product),
                                                       abs=POWER_DB)

    # the largest product is also the strongest spur
    assert values["spur_rejection_db"] == pytest.approx(dbm(weaker) - dbm(product),
                                                        abs=POWER_DB)
    assert values["spur_ghz"] == pytest.approx(spur / 1e9, abs=FREQ_GHZ)


# ============================================================================
# Failures
# ============================================================================

def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_no_raw_file(tmp_path):
    assert_fails(run_post(tmp_path), "no such raw file")


def test_missing_output(tmp_path):
    names = ["v(load_lo_p)", "v(load_lo_n)", "v(load_hi_p)"]
    write_deck(tmp_path, HI_WEAKER, names=names)
    assert_fails(run_post(tmp_path), "v(load_hi_n)")


def test_short_record(tmp_path):
    write_deck(tmp_path, HI_WEAKER, stop_ns=30)
    assert_fails(run_post(tmp_path), "needs 40")


def test_truncated_raw_file(tmp_path):
    write_deck(tmp_path, HI_WEAKER)
    raw = tmp_path / "main.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path), "unreadable raw file")
