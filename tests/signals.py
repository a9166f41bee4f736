# ----------------------------------------------------------------------------
# signals.py  synthetic records and post-script runner for the tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def uneven_time(stop_ns, seed):
    """Uneven steps of 0.5 to 2 ps, as a transient solver leaves them."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2.0e-12, int(stop_ns / 1.2e-3))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop_ns * 1e-9]


def tones(time, lines, offset=0.0):
    """Sum of cosines, each given as (frequency, amplitude, phase)."""
    return offset + sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
                        for freq, amplitude, phase in lines)


def run_post(script, folder, *args):
    """A post script run as signoff runs it, on folder as $SIGNOFF_DIR."""
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"slatone.post.{script}", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(number)
    return values


def assert_fails(result, message):
    """A post script that stopped with message and printed no figure."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
