# ----------------------------------------------------------------------------
# test_rawfile.py  raw file reader on ngspice output
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from slatone.measure import MeasureError
from slatone.measure.rawfile import RawFileError, read_ac, read_transient

RC_DECK = """\
* rc step for the raw file reader
V1 in 0 PULSE(0 1 1n 10p 10p 5n 20n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 12n
write rc_binary.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder


def last_point(body):
    """Offset of the last point's first line in an ascii raw file."""
    end = len(body)
    for _ in range(3):
        end = body.rindex(b"\n", 0, end)
    return end + 1


def data_offset(data):
    marker = b"Binary:\n"
    return data.index(marker) + len(marker)


# ============================================================================
# Good files
# ============================================================================

@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_rc_step(raw_dir, name):
    time, vectors = read_transient(raw_dir / name, ["v(in)", "v(out)"])
    assert time[0] == 0
    assert time[-1] == pytest.approx(12e-9)
    assert set(vectors) == {"v(in)", "v(out)"}

    # charge through 1k into 1p from 1.01 ns, 5 time constants at 6.01 ns
    out = np.interp([2.01e-9, 6.01e-9], time, vectors["v(out)"])
    assert out == pytest.approx(1 - np.exp([-1.0, -5.0]), abs=5e-3)
    assert np.max(vectors["v(in)"]) == pytest.approx(1.0)


def test_binary_and_ascii_agree(raw_dir):
    time_binary, binary = read_transient(raw_dir / "rc_binary.raw", ["v(out)"])
    time_ascii, ascii = read_transient(raw_dir / "rc_ascii.raw", ["v(out)"])
    assert np.allclose(time_binary, time_ascii, rtol=1e-12, atol=0)
    assert np.allclose(binary["v(out)"], ascii["v(out)"], rtol=1e-12, atol=1e-15)


# ============================================================================
# Bad files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        read_transient(tmp_path / "absent.raw", ["v(out)"])


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_transient(tmp_path / "empty.raw", ["v(out)"])


def test_missing_vector(raw_dir):
    with pytest.raises(RawFileError, match="v\\(mid\\)"):
        read_transient(raw_dir / "rc_binary.raw", ["v(out)", "v(mid)"])


def test_error_is_a_measure_error():
    assert issubclass(RawFileError, MeasureError)


@pytest.mark.parametrize("cut", ["header", "half", "one_point", "one_byte"])
def test_truncated_binary(raw_dir, tmp_path, cut):
    data = (raw_dir / "rc_binary.raw").read_bytes()
    record = 3 * 8
    keep = {"header": data_offset(data) - 20,
            "half": len(data) // 2,
            "one_point": len(data) - record,
            "one_byte": len(data) - 1}[cut]
    (tmp_path / "cut.raw").write_bytes(data[:keep])
    with pytest.raises(RawFileError):
        read_transient(tmp_path / "cut.raw", ["v(out)"])


@pytest.mark.parametrize("cut", ["half", "one_point", "inside_value"])
def test_truncated_ascii(raw_dir, tmp_path, cut):
    data = (raw_dir / "rc_ascii.raw").read_bytes()
    body = data.rstrip(b"\n")
    keep = {"half": len(data) // 2,
            "one_point": last_point(body),
            "inside_value": len(body) - 1}[cut]
    (tmp_path / "cut.raw").write_bytes(data[:keep])
    with pytest.raises(RawFileError):
        read_transient(tmp_path / "cut.raw", ["v(out)"])


def test_header_claims_more_points(raw_dir, tmp_path):
    data = (raw_dir / "rc_binary.raw").read_bytes()
    points = int(data.split(b"No. Points:")[1].split(b"\n")[0])
    data = data.replace(f"No. Points: {points}".encode(),
                        f"No. Points: {points + 1}".encode(), 1)
    (tmp_path / "long.raw").write_bytes(data)
    with pytest.raises(RawFileError):
        read_transient(tmp_path / "long.raw", ["v(out)"])


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_not_finite_value(raw_dir, tmp_path, value):
    data = bytearray((raw_dir / "rc_binary.raw").read_bytes())
    point, variable = 40, 2
    start = data_offset(data) + (3 * point + variable) * 8
    data[start:start + 8] = np.float64(value).tobytes()
    (tmp_path / "bad.raw").write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="NaN or inf"):
        read_transient(tmp_path / "bad.raw", ["v(out)"])


# ============================================================================
# AC runs
# ============================================================================

def ac_raw(folder, sweep="ac lin 11 0.5meg 1.5meg"):
    """RC low-pass with its corner at 1 MHz, as an ngspice AC raw file."""
    deck = folder / "rc.sp"
    deck.write_text("* RC low-pass for the AC reader test\n"
                    "vin in 0 dc 0 ac 1\n"
                    "r1 in out 1k\n"
                    f"c1 out 0 {1 / (2 * np.pi * 1e3 * 1e6):.6e}\n"
                    ".control\n"
                    f"{sweep}\n"
                    "write rc.raw v(in) v(out)\n"
                    "quit\n"
                    ".endc\n"
                    ".end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder / "rc.raw"


def test_ac_corner(tmp_path):
    freqs, vectors = read_ac(ac_raw(tmp_path), ["v(in)", "v(out)"])
    assert freqs[0] == pytest.approx(0.5e6) and freqs[-1] == pytest.approx(1.5e6)
    ratio = vectors["v(out)"] / vectors["v(in)"]
    corner = np.argmin(np.abs(freqs - 1e6))
    assert abs(ratio[corner]) == pytest.approx(2**-0.5, rel=1e-4)
    assert np.degrees(np.angle(ratio[corner])) == pytest.approx(-45.0, abs=0.01)


def test_ac_missing_vector(tmp_path):
    with pytest.raises(RawFileError, match=r"v\(mid\)"):
        read_ac(ac_raw(tmp_path), ["v(mid)"])


def test_transient_file_is_no_ac_run(tmp_path):
    path = ac_raw(tmp_path, sweep="tran 1u 10u")
    with pytest.raises(RawFileError, match="AC plot"):
        read_ac(path, ["v(out)"])
