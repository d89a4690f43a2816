import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hohold import measure

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parent.parent / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_white_noise_over_band():
    frequency = np.logspace(2, 6, 401)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * np.sqrt(1e6 - 1e3)
    assert datasheet.integrated_noise(frequency, density, 1e3) == pytest.approx(expected, rel=1e-3)


def test_single_pole_noise_bandwidth():
    # a single pole at 10 MHz passes pi/2 times its corner
    frequency = np.logspace(3, 12, 2001)
    density = 20e-9 / np.sqrt(1 + (frequency / 10e6) ** 2)
    expected = 20e-9 * np.sqrt(np.pi / 2 * 10e6)
    assert datasheet.integrated_noise(frequency, density, 1e3) == pytest.approx(expected, rel=0.01)


def test_noise_sweep_must_reach_low_end():
    frequency = np.logspace(4, 6, 11)
    with pytest.raises(measure.MeasurementError):
        datasheet.integrated_noise(frequency, np.ones_like(frequency), 1e3)


def test_negative_density_is_refused():
    frequency = np.logspace(3, 6, 11)
    density = np.ones_like(frequency)
    density[4] = -1
    with pytest.raises(measure.MeasurementError):
        datasheet.integrated_noise(frequency, density, 1e3)


def test_sampled_noise_of_one_picofarad():
    # 2kT/C at 27 C on 1 pF each side is 91.0 uV rms differential
    assert 1e6 * datasheet.sampled_noise(27, 1e-12) == pytest.approx(91.04, abs=0.05)
    assert datasheet.sampled_noise(27, 4e-12) == pytest.approx(datasheet.sampled_noise(27, 1e-12) / 2, rel=1e-9)
    assert datasheet.sampled_noise(105, 1e-12) > datasheet.sampled_noise(-20, 1e-12)


def test_noise_estimate_adds_in_power():
    frequency = np.logspace(2, 9, 701)
    density = np.where(frequency < 1e8, 10e-9, 0.0)
    figures = datasheet.noise_estimate(frequency, density, 27)
    hold = figures["hold_output_uv"]
    assert figures["total_uv"] == pytest.approx(np.hypot(hold, 91.04), rel=1e-3)
    assert figures["snr_db"] == pytest.approx(20 * np.log10(0.4950 / (1e-6 * figures["total_uv"])), abs=0.01)


def test_settling_from_the_falling_edge():
    time = np.arange(0, 700e-9, 0.1e-9)
    clock = np.where((time > 100e-9) & (time < 200e-9), 1.8, 0.0)
    since_fall = time - 200e-9
    output = np.where(since_fall > 0, 0.7 * (1 - np.exp(-np.maximum(since_fall, 0) / 20e-9)), 0.0)
    since, error = datasheet.settling(time, clock, output, 480e-9)
    at_read = measure.sample(since, error, [90e-9])[0]
    assert at_read == pytest.approx(-0.7 * np.exp(-4.5), rel=0.01)


def test_core_source(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench hold\n* sh_core, extracted by Magic\n.subckt sh_core VDD VSS\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench hold\n.subckt sh_core VDD VSS\n.ends\n")
    neither = tmp_path / "neither.spice"
    neither.write_text(".subckt bias VDD VSS\n.ends\n")
    assert datasheet.core_source(extracted) == "extracted core"
    assert datasheet.core_source(schematic) == "schematic core"
    with pytest.raises(measure.MeasurementError):
        datasheet.core_source(neither)
    with pytest.raises(measure.MeasurementError):
        datasheet.core_source(tmp_path / "absent.spice")


def test_missing_run_fails(tmp_path):
    arguments = ["--hold", str(tmp_path / "hold"), "--bist", str(tmp_path / "bist"), "--noise", str(tmp_path / "noise"),
                 "--temperature", "27", "--parameters", str(tmp_path / "absent.txt"), "--label", "model",
                 "--work", str(tmp_path / "work"), "--out", str(tmp_path)]
    assert datasheet.main(arguments) == 1
    assert not list(tmp_path.glob("*.png"))
