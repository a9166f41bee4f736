# ----------------------------------------------------------------------------
# test_resonance.py  tank modes and beta against ngspice AC
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from slatone.resonance import CAPACITANCE, Transformer, competition, modes

ROOT = Path(__file__).resolve().parents[1]

# Lossy windings move the impedance peaks a little off the lossless modes.
MODE_TOLERANCE = 0.015
BETA_TOLERANCE = 0.01


def test_beta_and_turns_ratio():
    transformer = Transformer()
    assert transformer.feedback_ratio() == pytest.approx(1.5, rel=1e-9)
    assert transformer.ratio == pytest.approx(5.3254, rel=1e-4)


def test_matrix_must_be_positive_definite():
    with pytest.raises(ValueError):
        Transformer(kdd=0.9, kgg=0.9).matrix()


def test_operating_modes_in_band():
    freqs, _ = modes(Transformer())
    assert 4.9e9 < freqs[0] < 5.3e9
    assert 6.6e9 < freqs[1] < 7.2e9


def run_ac(tmp_path, drive, probes, fstart, fstop):
    """Impedance magnitude at probes with a differential AC current into drive."""
    caps = "\n".join(f"c{name} {name}_p {name}_n {value}" for name, value in CAPACITANCE.items())
    deck = f"""xfmr modes
.include {ROOT / 'spice' / 'xfmr.sp'}
x1 dlo_p dlo_n 0 glo_p glo_n 0 dhi_p dhi_n 0 ghi_p ghi_n 0 xfmr clead=0
{caps}
iac {drive}_n {drive}_p dc 0 ac 1
.control
set num_threads=1
ac lin 4001 {fstart} {fstop}
wrdata {tmp_path / 'ac.txt'} {' '.join(f'mag(v({p}_p)-v({p}_n))' for p in probes)}
.endc
.end
"""
    (tmp_path / "ac.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "ac.txt")
    return data[:, 0], data[:, 1::2]


def test_modes_against_ngspice(tmp_path):
    freqs, _ = modes(Transformer())
    frequency, magnitude = run_ac(tmp_path, "dlo", ["dlo", "dhi"], 3e9, 9e9)
    lo_peak = frequency[np.argmax(magnitude[:, 0] * (frequency < 6e9))]
    hi_peak = frequency[np.argmax(magnitude[:, 1] * (frequency > 6e9))]
    assert lo_peak == pytest.approx(freqs[0], rel=MODE_TOLERANCE)
    assert hi_peak == pytest.approx(freqs[1], rel=MODE_TOLERANCE)


def test_beta_against_ngspice(tmp_path):
    # At 6 GHz each winding has its Q of 12, so the series loss takes only
    # 0.35% of the drive from the drain's inductance.
    deck = f"""xfmr beta
.include {ROOT / 'spice' / 'xfmr.sp'}
x1 dlo_p dlo_n 0 glo_p glo_n 0 dhi_p dhi_n 0 ghi_p ghi_n 0 xfmr clead=0
vd dlo_p dlo_n dc 0 ac 1
rref dlo_n 0 1g
.control
set num_threads=1
ac lin 1 6e9 6e9
print mag(v(glo_p)-v(glo_n)) ph(v(glo_p)-v(glo_n))
.endc
.end
"""
    (tmp_path / "beta.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "beta.sp"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if "= " in line and "v(glo_p)" in line]
    assert done.returncode == 0 and len(lines) == 2, done.stdout + done.stderr
    beta = float(lines[0].split("=")[1])
    phase = np.degrees(float(lines[1].split("=")[1]))
    assert beta == pytest.approx(1.5, rel=BETA_TOLERANCE)
    # the gate winding is wound against its drain
    assert abs(phase) > 170


def test_competition_separates_plan_from_design():
    plan = Transformer(ld_lo=1.0e-9, ld_hi=0.6e-9)
    plan_caps = {"dlo": 0.80e-12, "glo": 25e-15, "dhi": 0.99e-12, "ghi": 30e-15}
    assert competition(plan, plan_caps) == pytest.approx(1.876, rel=0.01)
    assert competition(Transformer()) == pytest.approx(0.098, rel=0.02)
