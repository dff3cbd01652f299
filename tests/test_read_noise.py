import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import read_noise as rn

CASES = os.path.join(os.path.dirname(__file__), "cases")
REFERENCE = os.path.join(CASES, "read_noise_reference")
GARBLED = os.path.join(CASES, "read_noise_garbled")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "read_noise.py")

KELVIN = 343.15
C_INT = 2e-13
SH_GAIN = 0.98
BUFFER_GAIN = 0.84
PERIOD = 80e-6


def run_tool(folder):
    result = subprocess.run([sys.executable, TOOL, str(folder)], capture_output=True, text=True)
    return result.returncode, result.stdout


def copy_reference(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(REFERENCE, folder)
    return folder


def set_term(folder, name, value):
    path = folder / rn.TERMS_FILE
    lines = [line for line in path.read_text().splitlines() if line.split()[0] != name]
    lines.append(f"{name} {value}")
    path.write_text("\n".join(lines) + "\n")


# integration window

def test_white_current_through_window_is_s_t_over_2():
    frequency = np.logspace(0, 10, 501)
    density = 1e-30
    variance = rn.window_variance(frequency, np.full_like(frequency, density), PERIOD)
    assert variance == pytest.approx(density * PERIOD / 2, rel=2e-3, abs=0)


def test_window_scales_with_period():
    frequency = np.logspace(0, 10, 501)
    psd = np.full_like(frequency, 1e-30)
    short = rn.window_variance(frequency, psd, 40e-6)
    long = rn.window_variance(frequency, psd, 80e-6)
    assert long / short == pytest.approx(2.0, rel=2e-3)


def test_window_passes_low_frequency_whole():
    # a band far below 1/T sees the full integrator, |H|^2 = T^2
    frequency = np.logspace(0, 4, 401)
    psd = np.where(frequency < 100, 1e-28, 1e-40)
    expected = 1e-28 * (100 - 1) * PERIOD ** 2
    assert rn.window_variance(frequency, psd, PERIOD) == pytest.approx(expected, rel=0.03, abs=0)


def test_band_variance_of_lorentzian():
    frequency = np.logspace(0, 10, 501)
    corner = 1e6
    psd = 1e-14 / (1 + (frequency / corner) ** 2)
    assert rn.band_variance(frequency, psd) == pytest.approx(1e-14 * corner * math.pi / 2, rel=2e-3, abs=0)


def test_band_variance_refuses_a_spectrum_that_has_not_rolled_off():
    frequency = np.logspace(0, 10, 501)
    with pytest.raises(rn.NoiseError):
        rn.band_variance(frequency, np.full_like(frequency, 1e-16))


# the whole estimate, unequal terms

def test_reference_case_terms_and_total():
    parts, total = rn.measure(REFERENCE)
    k_t = rn.BOLTZMANN * KELVIN
    expected = {
        "integration window": 1e-30 * PERIOD / 2,
        "reset kT/C": k_t * C_INT,
        "sample-and-hold": 1e-8 * (C_INT / SH_GAIN) ** 2,
        "buffer and bus": 4e-9 * (C_INT / (SH_GAIN * BUFFER_GAIN)) ** 2,
        "auto-zero offset through R0": 1e-8 * (PERIOD / 1e9) ** 2,
    }
    for name, variance in expected.items():
        assert parts[name] == pytest.approx(variance, rel=5e-3, abs=0), name
    assert total == pytest.approx(math.sqrt(sum(expected.values())) / rn.ELECTRON, rel=5e-3)


def test_follower_gains_refer_each_term_through_its_own_path(tmp_path):
    folder = copy_reference(tmp_path)
    set_term(folder, "buffer_gain", 0.5)
    parts, _ = rn.measure(folder)
    reference, _ = rn.measure(REFERENCE)
    assert parts["sample-and-hold"] == pytest.approx(reference["sample-and-hold"], rel=1e-9, abs=0)
    assert parts["buffer and bus"] == pytest.approx(reference["buffer and bus"] * (0.84 / 0.5) ** 2, rel=1e-9, abs=0)


def test_reference_case_prints_one_figure():
    code, out = run_tool(REFERENCE)
    assert code == 0
    lines = [line for line in out.splitlines() if "=" in line]
    assert len(lines) == 1 and lines[0].startswith("read_noise_e = ")


# inputs that must fail

def test_missing_spectrum_fails(tmp_path):
    folder = copy_reference(tmp_path)
    os.remove(folder / "noise_bus.dat")
    code, out = run_tool(folder)
    assert code != 0 and "read_noise_e" not in out


def test_missing_term_fails(tmp_path):
    folder = copy_reference(tmp_path)
    path = folder / rn.TERMS_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("c_int_f")))
    code, out = run_tool(folder)
    assert code != 0 and "read_noise_e" not in out


def test_garbled_spectrum_fails(tmp_path):
    folder = copy_reference(tmp_path)
    shutil.copy(os.path.join(GARBLED, "noise_hold.dat"), folder / "noise_hold.dat")
    code, out = run_tool(folder)
    assert code != 0 and "read_noise_e" not in out


def test_truncated_spectrum_fails(tmp_path):
    folder = copy_reference(tmp_path)
    path = folder / "noise_vint.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    code, out = run_tool(folder)
    assert code != 0 and "read_noise_e" not in out


def test_nan_term_fails(tmp_path):
    folder = copy_reference(tmp_path)
    set_term(folder, "sh_gain", "nan")
    code, out = run_tool(folder)
    assert code != 0 and "read_noise_e" not in out


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, TOOL], capture_output=True, text=True, env=env)
    assert result.returncode != 0 and "read_noise_e" not in result.stdout


# operating point

@pytest.mark.parametrize("offset", [0.0051, -0.0051])
def test_input_off_detector_common_fails(tmp_path, offset):
    folder = copy_reference(tmp_path)
    set_term(folder, "in_offset_v", offset)
    code, out = run_tool(folder)
    assert code != 0 and "read_noise_e" not in out


@pytest.mark.parametrize("injection, passes", [(2.09e-11, True), (2.11e-11, False), (1.91e-11, True), (1.89e-11, False)])
def test_injection_current_within_five_percent(tmp_path, injection, passes):
    folder = copy_reference(tmp_path)
    set_term(folder, "injection_a", injection)
    code, out = run_tool(folder)
    assert (code == 0) == passes
    assert ("read_noise_e" in out) == passes


def test_window_refuses_a_current_spectrum_still_rising_at_the_top():
    frequency = np.logspace(0, 10, 501)
    with pytest.raises(rn.NoiseError):
        rn.window_variance(frequency, 1e-50 * frequency ** 2, PERIOD)
