# ----------------------------------------------------------------------------
# test_plots.py  datasheet curves from run folders
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from tests.records import write_raw
from tests.signals import tones, uneven_time

from slatone.measure import MeasureError
from slatone.model.leeson import phase_noise_dbchz
from slatone.plots import (default_label, loop_plot, output_spectrum, phase_noise_plot,
                           screen_tones, spectrum_plot, startup_plot, tune_plot)

PNG = b"\x89PNG\r\n\x1a\n"


def loop_log(folder, gain_min=True):
    lines = []
    for tag, own, other in (("0p05", 3.0, 2.9), ("0p6", 1.4, 1.8), ("1p2", 0.8, 1.1)):
        lines += [f"gain_hi_at_{tag} = {own}", f"gain_lo_against_hi_{tag} = {other}",
                  f"gain_lo_at_{tag} = {own}", f"gain_hi_against_lo_{tag} = {other}"]
    if gain_min:
        lines.append("gain_min = 1.5")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_loop_plot_writes_a_png(tmp_path):
    loop_log(tmp_path)
    target = tmp_path / "loop.png"
    loop_plot(tmp_path, target, "tt, schematic")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_loop_plot_without_figures_fails(tmp_path):
    loop_log(tmp_path, gain_min=False)
    with pytest.raises(MeasureError):
        loop_plot(tmp_path, tmp_path / "loop.png", "tt, schematic")


def test_startup_plot_without_records_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_plot(tmp_path, tmp_path / "startup.png", "tt, schematic")


# ============================================================================
# Output spectrum
# ============================================================================

F_LO = 4.9e9
F_HI = 6.8e9


def main_record(folder, stop_ns=30.0):
    time = uneven_time(stop_ns, seed=5)
    vectors = {"v(load_lo_p)": tones(time, [(F_LO, 0.2, 0.1), (F_HI, 0.02, 0.7)], offset=0.6),
               "v(load_hi_p)": tones(time, [(F_HI, 0.15, 0.4), (F_LO, 0.05, 1.9)], offset=0.6)}
    write_raw(folder / "main.raw", time, vectors)
    return time, vectors


def peak_near(freqs, power, freq):
    near = np.abs(freqs - freq) < 100e6
    index = np.argmax(np.where(near, power, -np.inf))
    return freqs[index], power[index]


def test_spectrum_reads_each_line_power(tmp_path):
    time, vectors = main_record(tmp_path)
    freqs, power = output_spectrum(time, vectors["v(load_hi_p)"])
    for freq, amplitude in ((F_HI, 0.15), (F_LO, 0.05)):
        found, level = peak_near(freqs, power, freq)
        assert found == pytest.approx(freq, abs=10e6)
        assert level == pytest.approx(10 * np.log10(amplitude**2 / 100 / 1e-3), abs=0.1)


def test_spectrum_plot_writes_a_png(tmp_path):
    main_record(tmp_path)
    target = tmp_path / "spectrum.png"
    spectrum_plot(tmp_path, target, "main bench, tt, schematic")
    assert target.read_bytes()[:8] == PNG


def test_spectrum_plot_of_short_record_fails(tmp_path):
    main_record(tmp_path, stop_ns=12.0)
    with pytest.raises(MeasureError, match="shorter than the 20.0 ns window"):
        spectrum_plot(tmp_path, tmp_path / "spectrum.png", "main bench, tt, schematic")


def test_spectrum_plot_without_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        spectrum_plot(tmp_path, tmp_path / "spectrum.png", "main bench, tt, schematic")


# ============================================================================
# Model records
# ============================================================================

CONFIG = """\
include = "signoff/small.limits.toml"

[[cell]]
name      = "core_lo"
extracted = "core_lo.spice"

[[cell]]
name      = "core_hi"
extracted = "core_hi.spice"
"""

LIMITS = """\
[[corner]]
name   = "tt"
temp   = 27
params = { vtune_max = 1.2 }

[[corner]]
name   = "ff_cold"
temp   = -20
params = { vtune_max = 1.2 }

[[spec]]
name   = "pn_lo"
figure = "model.pn_lo_dbchz"
max    = -100
unit   = "dBc/Hz"
about  = "estimated phase noise of the low tone"

[[spec]]
name    = "pn_lo_stretch"
figure  = "model.pn_lo_dbchz"
max     = -105
unit    = "dBc/Hz"
about   = "the same, stretch"
stretch = true

[[spec]]
name   = "pn_hi"
figure = "model.pn_hi_dbchz"
max    = -97
unit   = "dBc/Hz"
about  = "estimated phase noise of the high tone"
"""

TONES = {"lo": (4.9e9, 8.0, 3.0, 2.5e-4), "hi": (6.8e9, 9.0, 2.5, 2.0e-4)}


def tone_of(band, temp_c):
    carrier, q_loaded, noise_factor, signal_w = TONES[band]
    return {"f_model_hz": carrier, "f_transient_hz": carrier * 1.01, "amplitude_v": 0.25,
            "q_loaded": q_loaded, "rp_ohm": 300.0, "noise_factor": noise_factor,
            "signal_w": signal_w,
            "pn_1mhz_dbchz": float(phase_noise_dbchz(1e6, carrier, q_loaded, noise_factor,
                                                     signal_w, temp_c + 273.15))}


def model_run(folder, corners=("tt", "ff_cold"), change=None):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "small.toml").write_text(CONFIG)
    (folder / "signoff" / "small.limits.toml").write_text(LIMITS)
    run = folder / "run"
    for corner, temp_c in (("tt", 27.0), ("ff_cold", -20.0)):
        if corner not in corners:
            continue
        data = {"corner": corner, "temp_c": temp_c, "vdd": 1.2, "netlist": "extracted cores",
                "tones": {band: tone_of(band, temp_c) for band in TONES},
                "tune": [{"band": band, "code": code, "vtune": vtune,
                          "f_hz": base * (1 - 0.04 * code) * (1 + 0.12 * vtune)}
                         for band, base in (("lo", 4.6e9), ("hi", 6.4e9))
                         for code in range(4) for vtune in (0.0, 0.4, 0.8, 1.2)]}
        if change:
            change(data)
        path = run / "spec" / "model" / corner / "model.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(data))

    log = run / "spec" / "tune" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("slatone.post.tune: a note\nscreen_1_lo1_hi1_lo_min_f_lo_ghz = 4.41\n"
                   "screen_1_lo1_hi1_lo_max_f_lo_ghz = 4.94\n"
                   "screen_2_lo0_hi2_hi_min_f_hi_ghz = 5.89\nlo_cover_mhz = 12.5\n")
    return run, folder / "signoff" / "small.toml"


def test_screen_tones_by_band_code_and_end(tmp_path):
    run, _ = model_run(tmp_path)
    assert screen_tones(run, "tt") == {("lo", 1, "min"): [4.41e9], ("lo", 1, "max"): [4.94e9],
                                       ("hi", 2, "min"): [5.89e9]}
    assert screen_tones(run, "ff_cold") == {}


def test_tune_plot_writes_a_png(tmp_path, monkeypatch):
    run, config = model_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    target = tmp_path / "tune.png"
    tune_plot(run, target, "sign-off run run", config)
    assert target.read_bytes()[:8] == PNG


def test_tune_plot_needs_every_corner(tmp_path, monkeypatch):
    run, config = model_run(tmp_path, corners=("tt",))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="no model.json of the model bench at ff_cold"):
        tune_plot(run, tmp_path / "tune.png", "sign-off run run", config)


def test_tune_plot_needs_every_code(tmp_path, monkeypatch):
    def drop(data):
        data["tune"] = [point for point in data["tune"]
                        if not (point["band"] == "hi" and point["code"] == 3)]
    run, config = model_run(tmp_path, change=drop)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="0 tune points for hi code 3"):
        tune_plot(run, tmp_path / "tune.png", "sign-off run run", config)


def test_phase_noise_plot_writes_a_png(tmp_path, monkeypatch):
    run, config = model_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    target = tmp_path / "phase_noise.png"
    phase_noise_plot(run, target, "sign-off run run", config)
    assert target.read_bytes()[:8] == PNG


def test_phase_noise_plot_against_its_own_figure_fails(tmp_path, monkeypatch):
    def shift(data):
        data["tones"]["hi"]["pn_1mhz_dbchz"] += 3.0
    run, config = model_run(tmp_path, change=shift)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="tt hi: Leeson gives"):
        phase_noise_plot(run, tmp_path / "phase_noise.png", "sign-off run run", config)


def test_phase_noise_plot_of_garbled_record_fails(tmp_path, monkeypatch):
    run, config = model_run(tmp_path, change=lambda data: data["tones"]["lo"].pop("signal_w"))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="tone lo has no signal_w"):
        phase_noise_plot(run, tmp_path / "phase_noise.png", "sign-off run run", config)


def test_spectrum_label_names_run_and_netlist(tmp_path, monkeypatch):
    model_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert default_label("spectrum", "small/spec/main/tt", None) == (
        "main bench at tt, extracted cores, sign-off run small")
    with pytest.raises(MeasureError, match="give --label"):
        default_label("spectrum", "small/main/tt", None)


def test_screen_tones_of_garbled_log_fail(tmp_path):
    run, _ = model_run(tmp_path)
    log = run / "spec" / "tune" / "tt" / "post.log"
    log.write_text(log.read_text().replace("= 4.41", "= 4.41GHz"))
    with pytest.raises(MeasureError, match="not a number"):
        screen_tones(run, "tt")
