import os

import numpy as np
import pytest

import bias_startup
import waveform as wf
from wavefiles import US, phase, time_axis, write

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(time, start, end, release_us, ramp_us):
    """start until release_us, then a straight line to end over ramp_us, then end."""
    share = np.clip((time - release_us * US) / (ramp_us * US), 0, 1)
    return start + (end - start) * share


def columns(release_us=20.0, vbn_us=2.0, vbp_us=4.0, vcasn_us=3.0, end_us=220.0):
    """PD parks the lines until release_us; VBN and VCASN rise from 0 V, VBP falls from VDDA."""
    t = time_axis(end_us)
    return {
        "time": t,
        # a straight 50 ns edge whose midpoint is at release_us
        "pd": ramp(t, 1.8, 0.0, release_us - 0.025, 0.05),
        "vbn": ramp(t, 0.0, 0.74, release_us, vbn_us),
        "vbp": ramp(t, 1.8, 0.5, release_us, vbp_us),
        "vcasn": ramp(t, 0.0, 0.83, release_us, vcasn_us),
    }


def figures(path):
    return dict(bias_startup.measure(["tool", str(path)]))


def test_known_answer(tmp_path):
    result = figures(write(tmp_path / "startup.dat", columns()))
    # each line is outside 1% until it is 99% of the way along its ramp, VBP 1.295 V of 1.3 V
    assert result["settle_vbn_us"] == pytest.approx(1.98, abs=1e-3)
    assert result["settle_vbp_us"] == pytest.approx(4.0 * 1.295 / 1.3, abs=1e-3)
    assert result["settle_vcasn_us"] == pytest.approx(2.97, abs=1e-3)
    assert result["settle_us"] == pytest.approx(4.0 * 1.295 / 1.3, abs=1e-3)


def test_counts_from_the_fall_of_pd(tmp_path):
    result = figures(write(tmp_path / "startup.dat", columns(release_us=35.0)))
    assert result["settle_vbn_us"] == pytest.approx(1.98, abs=1e-3)


@pytest.mark.parametrize("slowest", ["vbn", "vbp", "vcasn"])
def test_the_slowest_line_sets_the_figure(tmp_path, slowest):
    lengths = {"vbn_us": 2.0, "vbp_us": 2.0, "vcasn_us": 2.0}
    lengths[f"{slowest}_us"] = 10.0
    result = figures(write(tmp_path / "startup.dat", columns(**lengths)))
    assert result["settle_us"] == pytest.approx(9.9 if slowest != "vbp" else 10.0 * 1.295 / 1.3, abs=1e-3)
    assert result[f"settle_{slowest}_us"] == result["settle_us"]


def test_a_late_excursion_counts(tmp_path):
    data = columns()
    # VBN is back inside 1% at 22 us, then kicked 5% up from 40 to 40.5 us
    data["vbn"] = data["vbn"] + 0.037 * phase(data["time"], 40.0, 40.5) / 1.8
    result = figures(write(tmp_path / "startup.dat", data))
    assert 20.4 < result["settle_vbn_us"] < 20.6
    assert result["settle_us"] == result["settle_vbn_us"]


def test_a_line_that_never_leaves_its_level_settles_at_once(tmp_path):
    data = columns()
    data["vcasn"] = np.full_like(data["time"], 0.83)
    assert figures(write(tmp_path / "startup.dat", data))["settle_vcasn_us"] == 0.0


def test_refuses_a_line_still_moving_at_the_end(tmp_path):
    with pytest.raises(wf.WaveformError, match="VCASN"):
        figures(write(tmp_path / "startup.dat", columns(vcasn_us=250.0)))


def test_refuses_a_slow_drift_inside_the_band(tmp_path):
    data = columns()
    # inside 1% throughout, but still creeping by 0.5% over the last 100 us
    data["vbp"] = data["vbp"] + 0.0025 * np.clip((data["time"] - 120 * US) / (100 * US), 0, 1)
    with pytest.raises(wf.WaveformError, match="VBP"):
        figures(write(tmp_path / "startup.dat", data))


def test_refuses_a_run_that_ends_too_soon(tmp_path):
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "startup.dat", columns(release_us=20.0, end_us=60.0)))


def test_refuses_pd_that_rises_instead(tmp_path):
    data = columns()
    data["pd"] = 1.8 - data["pd"]
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "startup.dat", data))


@pytest.mark.parametrize("missing", ["pd", "vbn", "vbp", "vcasn"])
def test_refuses_a_missing_column(tmp_path, missing):
    data = columns()
    del data[missing]
    with pytest.raises(wf.WaveformError, match="missing"):
        figures(write(tmp_path / "startup.dat", data))


def test_refuses_a_garbled_file():
    with pytest.raises(wf.WaveformError):
        figures(os.path.join(CASES, "garbled_number.dat"))


def test_refuses_no_file(tmp_path):
    with pytest.raises(wf.WaveformError):
        figures(tmp_path / "absent.dat")


def test_failure_prints_no_figure(tmp_path, capsys):
    data = columns()
    del data["vbp"]
    path = write(tmp_path / "startup.dat", data)
    assert bias_startup.wf.main_guard(bias_startup.measure, ["tool", path]) != 0
    assert "settle_us" not in capsys.readouterr().out
