import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "phase_margin.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, CASES)

import phase_margin  # noqa: E402
import phase_margin_cases  # noqa: E402

# Two poles, unity-gain frequency of the first alone f_u, second pole at f_u and at 2 f_u.
# With x = f_c / f_u, x^2 (1 + x^2) = 1 gives x^2 = (sqrt(5) - 1) / 2, and
# x^2 (1 + x^2 / 4) = 1 gives x^2 = 2 (sqrt(2) - 1). The first pole at 10 Hz takes 0.007 deg.
MARGIN_20P = 90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))) - 0.007
MARGIN_1600P = 90 - math.degrees(math.atan(math.sqrt(2 * (math.sqrt(2) - 1)) / 2)) - 0.007


def run_tool(folder):
    result = subprocess.run([sys.executable, TOOL], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def figure(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("phase_margin_deg = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(os.path.join(CASES, "phase_margin_two_pole"), folder)
    return folder


def test_hand_margins():
    assert MARGIN_20P == pytest.approx(51.83, abs=0.01)
    assert MARGIN_1600P == pytest.approx(65.52, abs=0.01)


@pytest.mark.parametrize("current, expected", [("20p", MARGIN_20P), ("1600p", MARGIN_1600P)])
def test_two_pole_margin(current, expected):
    folder = os.path.join(CASES, "phase_margin_two_pole")
    voltage_run = phase_margin.read_table(os.path.join(folder, f"loop_v_{current}"), 5)
    current_run = phase_margin.read_table(os.path.join(folder, f"loop_i_{current}"), 3)
    assert phase_margin.phase_margin(*phase_margin.loop_gain(voltage_run, current_run)) == \
        pytest.approx(expected, abs=0.2)


def test_least_margin_in_both_orders(case, tmp_path):
    code, stdout = run_tool(case)
    assert code == 0
    assert figure(stdout) == pytest.approx(MARGIN_20P, abs=0.2)

    swapped = tmp_path / "swapped"
    swapped.mkdir()
    for kind in ("v", "i"):
        shutil.copy(case / f"loop_{kind}_20p", swapped / f"loop_{kind}_1600p")
        shutil.copy(case / f"loop_{kind}_1600p", swapped / f"loop_{kind}_20p")
    for current in ("20p", "1600p"):
        shutil.copy(case / f"loop_op_{current}", swapped / f"loop_op_{current}")
    code, stdout = run_tool(swapped)
    assert code == 0
    assert figure(stdout) == pytest.approx(MARGIN_20P, abs=0.2)


def test_voltage_ratio_alone_differs():
    # the case loads its driver, so a tool that skipped the current run would read high
    frequency = np.logspace(2, 9, 141)
    loop = phase_margin_cases.two_pole_loop(frequency, 1e5, 1e5)
    v_out, v_gate, _ = phase_margin_cases.tian_runs(frequency, loop)
    voltage_only = -v_out / v_gate
    assert phase_margin.phase_margin(frequency, voltage_only) > MARGIN_20P + 5


def test_positive_feedback_fails(case):
    frequency = np.logspace(2, 9, 141)
    loop = -phase_margin_cases.two_pole_loop(frequency, 1e5, 1e5)
    v_out, v_gate, i_probe = phase_margin_cases.tian_runs(frequency, loop)
    with pytest.raises(phase_margin.MeasurementError):
        phase_margin.phase_margin(*phase_margin.loop_gain(
            np.column_stack([frequency, v_out.real, v_out.imag, v_gate.real, v_gate.imag]),
            np.column_stack([frequency, i_probe.real, i_probe.imag])))


@pytest.mark.parametrize("name", ["loop_v_1600p", "loop_i_20p", "loop_op_20p"])
def test_missing_file_fails(case, name):
    os.remove(case / name)
    code, stdout = run_tool(case)
    assert code != 0
    assert "phase_margin_deg" not in stdout


@pytest.mark.parametrize("name, text", [
    ("loop_v_20p", " frequency v(out)\n 1.0e+02 garbled\n"),
    ("loop_i_1600p", " frequency i(vprobe) i(vprobe)\n 1.0e+02 nan 0.0\n 2.0e+02 1.0 0.0\n"),
    ("loop_i_20p", " frequency i(vprobe)\n 1.0e+02 1.0\n 2.0e+02 1.0\n"),
    ("loop_v_20p", ""),
    ("loop_op_1600p", "in_error = 1e-4\ninjected = 1.6e-9\n"),
    ("loop_op_20p", "in_error = 1e-4\ninjected = oops\nphotocurrent = 2e-11\n"),
])
def test_garbled_file_fails(case, name, text):
    (case / name).write_text(text)
    code, stdout = run_tool(case)
    assert code != 0
    assert "phase_margin_deg" not in stdout


@pytest.mark.parametrize("in_error, ratio", [(6e-3, 1.0), (-6e-3, 1.0), (1e-4, 0.94), (1e-4, 1.06)])
def test_wrong_operating_point_fails(tmp_path, in_error, ratio):
    folder = tmp_path / "case"
    phase_margin_cases.write_case(str(folder), "20p", 1e5, 1e5, in_error, ratio)
    phase_margin_cases.write_case(str(folder), "1600p", 1e5, 2e5)
    code, stdout = run_tool(folder)
    assert code != 0
    assert "phase_margin_deg" not in stdout


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, TOOL], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


# auto-zero loop (azloop bench)

def run_autozero(folder, *arguments):
    result = subprocess.run([sys.executable, TOOL, *arguments], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    return result.returncode, result.stdout


@pytest.fixture
def autozero_case(tmp_path):
    folder = tmp_path / "autozero"
    shutil.copytree(os.path.join(CASES, "phase_margin_autozero"), folder)
    return folder


def test_autozero_least_margin(autozero_case):
    code, stdout = run_autozero(autozero_case, "azloop")
    assert code == 0
    assert figure(stdout) == pytest.approx(MARGIN_20P, abs=0.2)
    assert "margin at 20pA: 65.5" in stdout


def test_autozero_files_are_not_the_injection_loop(autozero_case, case):
    # each bench reads its own prefix, so either tool call on the other's files fails
    assert run_autozero(autozero_case)[0] != 0
    assert run_autozero(case, "azloop")[0] != 0


@pytest.mark.parametrize("in_error, out", [(6e-3, 0.57), (-6e-3, 0.57), (1e-4, 0.15), (1e-4, 1.55)])
def test_autozero_wrong_operating_point_fails(tmp_path, in_error, out):
    folder = tmp_path / "autozero"
    phase_margin_cases.write_autozero_case(str(folder), "20p", 1e5, 2e5, in_error, out)
    phase_margin_cases.write_autozero_case(str(folder), "1600p", 1e5, 1e5)
    code, stdout = run_autozero(folder, "azloop")
    assert code != 0
    assert "phase_margin_deg" not in stdout


@pytest.mark.parametrize("name, text", [
    ("azloop_op_1600p", "in_error = 1e-4\nout = 0.57\n"),
    ("azloop_op_20p", "in_error = 1e-4\nout = low\nsupply = 1.8\n"),
])
def test_autozero_garbled_operating_point_fails(autozero_case, name, text):
    (autozero_case / name).write_text(text)
    code, stdout = run_autozero(autozero_case, "azloop")
    assert code != 0
    assert "phase_margin_deg" not in stdout


def test_unknown_loop_fails(autozero_case):
    code, stdout = run_autozero(autozero_case, "noloop")
    assert code != 0
    assert "phase_margin_deg" not in stdout
