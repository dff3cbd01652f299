import numpy as np
import pytest

import model_lag
import model_records
import waveform as wf
from wavefiles import US, phase, time_axis

C_INT = 200e-15


def sweep_waves(currents, shares):
    """One product frame; column 0 is dark (0.1 pA) and column k integrates currents[k-1] x shares[k-1]."""
    time = time_axis(440, 0.05)
    waves = {"time": time, "pd": 1.8 - phase(time, 2.5, 432.5), "ref": phase(time, 0, 44.5),
             "rst": phase(time, 0, 32.5, 43.5, 342.5), "smp": phase(time, 417.5, 422.5)}
    integrating = np.clip(time - 342.475 * US, 0, 80.025 * US)
    waves["vint_0"] = 0.095 + 0.1e-12 / C_INT * integrating
    waves["col_0"] = 0.3 + 0.85 * waves["vint_0"]
    for index, (current, share) in enumerate(zip(currents, shares), start=1):
        waves[f"vint_{index}"] = waves["vint_0"] + current * share / C_INT * integrating
        waves[f"col_{index}"] = 0.3 + 0.85 * waves[f"vint_{index}"]
    return waves


def test_sweep_efficiency_and_swing():
    currents = [5e-12, 20e-12, 1.6e-9]
    rows = model_records.sweep_rows(sweep_waves(currents, [0.9, 0.95, 1.0]), currents)
    assert [row[4] for row in rows] == ["ran"] * 3
    assert [row[5] for row in rows] == ["band", "band", "whole ramp"]
    assert rows[2][3] == pytest.approx(100.0, abs=0.2)
    assert rows[0][3] == pytest.approx(90.0, abs=0.2)
    assert rows[1][3] == pytest.approx(95.0, abs=0.2)
    assert rows[1][2] == pytest.approx(0.85 * 20e-12 * 0.95 * 80e-6 / C_INT, rel=0.01)


def test_sweep_records_a_column_below_dark_as_a_failure():
    currents = [5e-12, 20e-12, 1.6e-9]
    rows = model_records.sweep_rows(sweep_waves(currents, [-0.5, 0.95, 1.0]), currents)
    assert rows[0][3] is None and rows[0][4] != "ran"
    assert rows[1][4] == "ran"


def test_sweep_needs_the_scale_current_last():
    currents = [5e-12, 1.6e-9, 20e-12]
    with pytest.raises(wf.WaveformError):
        model_records.sweep_rows(sweep_waves(currents, [1, 1, 1]), currents)


def test_sweep_inl_uses_only_the_specified_range():
    currents = [1e-12, 20e-12, 200e-12, 800e-12, 1.6e-9]
    rows = [(current, 0.3 + 250e6 * current) for current in currents]
    rows[0] = (1e-12, 5.0)
    assert model_records.sweep_inl(rows) == pytest.approx(0.0, abs=1e-6)
    rows[3] = (800e-12, 0.3 + 250e6 * 800e-12 + 0.004)
    assert 0.5 < model_records.sweep_inl(rows) < 1.0


def alternating_waves(frames, lit_col=0.9, dark_col=0.5, carried=0.002):
    """Frames of 1 ms; odd frames lit. The alternating column's dark frame keeps `carried` of the lit level."""
    time = time_axis(1000 * (frames - 1) + 440, 0.1)
    edges, smp_edges = [], []
    for frame in range(frames):
        edges += [1000 * frame + 2.5, 1000 * frame + 432.5]
        smp_edges += [1000 * frame + 417.5, 1000 * frame + 422.5]
    awake = phase(time, *edges)
    waves = {"time": time, "pd": 1.8 - awake, "smp": phase(time, *smp_edges)}
    frame_of = np.minimum((time / (1000 * US)).astype(int), frames - 1)
    lit = frame_of % 2 == 0
    waves["col_0"] = np.full_like(time, dark_col)
    waves["col_1"] = np.where(lit, lit_col, dark_col + carried)
    return waves


def test_model_lag_rows():
    rows = model_records.lag_rows(alternating_waves(model_records.LAG_FRAMES))
    assert rows[0][1] == model_records.LIT and rows[1][1] == 0.0
    assert rows[0][3] == pytest.approx(0.4)
    assert rows[1][3] == pytest.approx(0.002)


def test_model_lag_needs_every_frame():
    with pytest.raises(wf.WaveformError):
        model_records.lag_rows(alternating_waves(model_records.LAG_FRAMES - 1))


def test_lag_record_reads_both_frames_of_both_columns():
    waves = alternating_waves(2, carried=-0.003)
    waves["col_lit"], waves["col_dark"] = waves.pop("col_1"), waves.pop("col_0")
    values = model_lag.reads(waves, ("col_lit", "col_dark"))
    assert values[0] == pytest.approx([0.9, 0.5])
    assert values[1] == pytest.approx([0.497, 0.5])
    rows = model_lag.rows(values, [[0.91, 0.5], [0.5, 0.5]])
    assert rows[0][5] == pytest.approx(10.0)
    assert rows[2][5] == pytest.approx(3.0)


def test_lag_record_needs_two_frames():
    with pytest.raises(wf.WaveformError):
        model_lag.reads(alternating_waves(3), ("col_1", "col_0"))
