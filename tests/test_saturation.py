import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "saturation_margins.txt")
TOOL = os.path.join(ROOT, "tools", "saturation.py")

import saturation  # noqa: E402


def run_tool(folder):
    result = subprocess.run([sys.executable, TOOL], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line and not line.startswith("#")]
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def case(tmp_path):
    shutil.copy(CASE, tmp_path / saturation.TABLE)
    return tmp_path


def test_known_margins(case):
    # xin 30 mV at 20 pA, xinj 40 mV at 1.6 nA, xcp2 -10 mV (triode) at 1.6 nA; xsf1 825 mV
    code, stdout = run_tool(case)
    assert code == 0
    assert figures(stdout) == {"devices_near_edge": 3, "least_margin_mv": pytest.approx(-10.0, abs=0.05)}
    assert "near the edge: xinput.xamp.xin, 30.0 mV at 20pA" in stdout
    assert "near the edge: xinput.xinjector.xinj, 40.0 mV at 1600pA" in stdout


def test_currents_in_the_other_order(case):
    lines = (case / saturation.TABLE).read_text().splitlines()
    (case / saturation.TABLE).write_text("\n".join([lines[0]] + lines[5:] + lines[1:5]) + "\n")
    code, stdout = run_tool(case)
    assert code == 0
    assert figures(stdout) == {"devices_near_edge": 3, "least_margin_mv": pytest.approx(-10.0, abs=0.05)}


def test_pfet_sign_is_ignored():
    margins = saturation.read_margins(CASE)
    assert margins["20p"]["xsample.xsf1"] == pytest.approx(0.825)


def test_edge_is_exclusive():
    margins = {"20p": {"a": 0.0499, "b": 0.0501}, "1600p": {"a": 0.2, "b": 0.2}}
    assert [device for _, device, _ in saturation.near_edge(margins)] == ["a"]


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("current device vds vdsat\n", ""),
    lambda text: text.replace("0.090 0.060", "0.090 oops"),
    lambda text: text.replace("0.090 0.060", "0.090"),
    lambda text: text.replace("0.090 0.060", "nan 0.060"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("1600p")) + "\n",
    lambda text: "\n".join(line for line in text.splitlines() if "1600p xbias" not in line) + "\n",
    lambda text: text + "20p xinput.xamp.xin.msky130_fd_pr__nfet_01v8 0.3 0.06\n",
])
def test_garbled_table_fails(case, edit):
    path = case / saturation.TABLE
    path.write_text(edit(path.read_text()))
    code, stdout = run_tool(case)
    assert code != 0
    assert "devices_near_edge" not in stdout


def test_missing_table_fails(tmp_path):
    code, stdout = run_tool(tmp_path)
    assert code != 0
    assert "devices_near_edge" not in stdout
