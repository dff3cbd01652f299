import numpy as np
import pytest

import ibias_step
import waveform as wf
from wavefiles import US, phase, time_axis, write


def step_columns(step_us=380.0, in_mv=0.5, gate_mv=10.0, vint_mv=0.1, col_mv=-1.8):
    """A step at step_us moves IN, GATE and VINT of the stepped column; COL differs by col_mv at the read."""
    t = time_axis(436)
    after = (t >= step_us * US).astype(float)
    steady = np.full_like(t, 0.999)
    read = (t >= 420 * US).astype(float)
    col_steady = 0.81 - 0.3 * read
    # before the sample the two buses sit 0.3 mV apart, which the figure must not count
    col_step = col_steady + np.where(read > 0, col_mv * 1e-3, 0.3e-3)
    return {
        "time": t,
        "rst": phase(t, 30, 340),
        "smp": phase(t, 415, 420),
        "nref_steady": np.full_like(t, 0.62),
        "nref_step": 0.62 - 4e-3 * after,
        "vint_steady": 0.1 + 0.0014 * np.clip((t - 340 * US) / US, 0, 80) / 80,
        "vint_step": 0.1 + 0.0014 * np.clip((t - 340 * US) / US, 0, 80) / 80 + vint_mv * 1e-3 * after,
        "in_steady": steady,
        "in_step": steady + 0.2e-3 + in_mv * 1e-3 * after,
        "gate_steady": np.full_like(t, 0.55),
        "gate_step": 0.55 + gate_mv * 1e-3 * after,
        "col_steady": col_steady,
        "col_step": col_step,
    }


def figures(path):
    return dict(ibias_step.measure(["tool", str(path)]))


def test_known_answer(tmp_path):
    result = figures(write(tmp_path / "ibias_step.dat", step_columns()))
    assert result["step_into_integration_us"] == pytest.approx(40.0, abs=0.1)
    assert result["in_step_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["gate_step_mv"] == pytest.approx(10.0, abs=1e-2)
    assert result["vint_step_mv"] == pytest.approx(0.1, abs=1e-3)
    assert result["col_step_mv"] == pytest.approx(-1.8, abs=1e-3)


def test_signs_and_scale_follow_the_step(tmp_path):
    result = figures(write(tmp_path / "ibias_step.dat",
                           step_columns(in_mv=-1.0, gate_mv=-20.0, vint_mv=-0.2, col_mv=3.6)))
    assert result["in_step_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert result["gate_step_mv"] == pytest.approx(-20.0, abs=1e-2)
    assert result["vint_step_mv"] == pytest.approx(-0.2, abs=1e-3)
    assert result["col_step_mv"] == pytest.approx(3.6, abs=1e-3)


def test_the_step_time_comes_from_the_reference(tmp_path):
    result = figures(write(tmp_path / "ibias_step.dat", step_columns(step_us=360.0)))
    assert result["step_into_integration_us"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("step_us", [300.0, 412.0, 425.0])
def test_a_step_outside_the_integration_fails(tmp_path, step_us):
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "ibias_step.dat", step_columns(step_us=step_us)))


def test_no_step_fails(tmp_path):
    columns = step_columns()
    columns["nref_step"] = columns["nref_steady"].copy()
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "ibias_step.dat", columns))


def test_a_missing_column_fails(tmp_path):
    columns = step_columns()
    del columns["col_step"]
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "ibias_step.dat", columns))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(wf.WaveformError):
        figures(tmp_path / "ibias_step.dat")
