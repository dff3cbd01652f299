import numpy as np
import pytest

import frame
import inject
import linearity
import powerdown
import wake
import waveform as wf
from wavefiles import US, phase, time_axis, write

CASES = __import__("os").path.join(__import__("os").path.dirname(__file__), "cases")


def figures(module, path):
    return dict(module.measure(["tool", str(path)]))


# frame

def frame_columns():
    t = time_axis(440)
    ramp = np.clip((t - 340 * US) / (80 * US), 0, None)
    current = np.where((t >= 10 * US) & (t < 430 * US), -10e-6, -0.1e-6)
    return {
        "time": t,
        "pd": 1.8 - phase(t, 10, 430),
        "smp": phase(t, 415, 420),
        "col_dark": np.full_like(t, 0.5),
        "col_lit": 0.5 + 0.31 * ramp,
        "vdda_lit": np.full_like(t, 1.8),
        "i(vdda_lit)": current,
    }


def test_frame_known_answer(tmp_path):
    result = figures(frame, write(tmp_path / "frame.dat", frame_columns()))
    assert result["swing_v"] == pytest.approx(0.31, abs=1e-4)
    assert result["active_uw"] == pytest.approx(18.0, rel=1e-3)


def test_frame_takes_the_fall_of_smp_not_its_rise(tmp_path):
    columns = frame_columns()
    columns["smp"] = 1.8 - columns["smp"]
    assert figures(frame, write(tmp_path / "frame.dat", columns))["swing_v"] != pytest.approx(0.31, abs=0.01)


def test_frame_refuses_a_supply_that_sinks(tmp_path):
    columns = frame_columns()
    columns["i(vdda_lit)"] = -columns["i(vdda_lit)"]
    with pytest.raises(wf.WaveformError):
        figures(frame, write(tmp_path / "frame.dat", columns))


def test_frame_missing_column_fails(tmp_path):
    columns = frame_columns()
    del columns["col_dark"]
    path = write(tmp_path / "frame.dat", columns)
    assert wf.main_guard(frame.measure, ["tool", path]) == 2


def test_garbled_and_missing_files_fail(capsys):
    for name in ("garbled_number.dat", "short_row.dat", "no_such_file.dat"):
        assert wf.main_guard(frame.measure, ["tool", f"{CASES}/{name}"]) == 2
    assert "=" not in capsys.readouterr().out


# inject

def inject_columns(efficiency_20=0.95, efficiency_5=0.90):
    t = time_axis(440, 0.02)
    elapsed = np.clip(t - 340 * US, 0, 80 * US)
    residue = 0.002 * elapsed / (80 * US)
    return {
        "time": t,
        "rst": phase(t, 0, 30, 41, 340),
        "smp": phase(t, 415, 420),
        "vint_0p": 0.1 + residue,
        "vint_5p": 0.1 + residue + efficiency_5 * 5e-12 * elapsed / 200e-15,
        "vint_20p": 0.1 + residue + efficiency_20 * 20e-12 * elapsed / 200e-15,
        "vint_1600p": 0.1 + 1.6e-9 * elapsed / 200e-15,
    }


def test_inject_known_answer(tmp_path):
    result = figures(inject, write(tmp_path / "inject.dat", inject_columns()))
    assert result["efficiency_pct"] == pytest.approx(95.0, abs=0.2)
    assert result["efficiency_5pa_pct"] == pytest.approx(90.0, abs=0.5)


def test_inject_keeps_the_two_currents_apart(tmp_path):
    result = figures(inject, write(tmp_path / "inject.dat", inject_columns(0.80, 0.97)))
    assert result["efficiency_pct"] == pytest.approx(80.0, abs=0.2)
    assert result["efficiency_5pa_pct"] == pytest.approx(97.0, abs=0.5)


def test_inject_dark_frame_above_lit_fails(tmp_path):
    columns = inject_columns()
    columns["vint_0p"], columns["vint_20p"] = columns["vint_20p"], columns["vint_0p"]
    with pytest.raises(wf.WaveformError):
        figures(inject, write(tmp_path / "inject.dat", columns))


def test_inject_starts_at_the_last_fall_of_rst(tmp_path):
    columns = inject_columns()
    columns["rst"] = phase(columns["time"], 0, 340)
    assert figures(inject, write(tmp_path / "inject.dat", columns))["efficiency_pct"] == pytest.approx(95.0, abs=0.2)
    columns["rst"] = phase(columns["time"], 0, 30, 41, 300)
    assert figures(inject, write(tmp_path / "inject.dat", columns))["efficiency_pct"] < 90


def scale_ramp(start_level, ringing=0.0, step_us=0.01):
    t = time_axis(440, step_us)
    elapsed = np.clip(t - 340 * US, 0, None)
    ramp = np.where(t < 340 * US, 0.1, start_level + 1.6e-9 * elapsed / 200e-15)
    ramp = ramp + ringing * np.cos(np.pi * elapsed / (0.01 * US)) * (elapsed > 0) * np.exp(-elapsed / (1 * US))
    return t, ramp


def test_inject_scale_ramp_fit():
    t, ramp = scale_ramp(0.097)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.098, 0.106) == pytest.approx(200e-15, rel=1e-3)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.092, 0.100) == pytest.approx(200e-15, rel=1e-3)
    t, ramp = scale_ramp(0.097, ringing=50e-6)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.097, 0.0987) == pytest.approx(200e-15, rel=0.02)
    with pytest.raises(wf.WaveformError):
        inject.capacitance(t, ramp, 340 * US, 420 * US, 0.100, 0.9)


def test_inject_narrow_band_on_the_bench_step():
    t, ramp = scale_ramp(0.097, step_us=0.05)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.0975, 0.0992) == pytest.approx(200e-15, rel=1e-3)


def test_inject_charge_scale_follows_the_capacitance(tmp_path):
    columns = inject_columns()
    columns["vint_1600p"] = 0.1 + (columns["vint_1600p"] - 0.1) / 2
    assert figures(inject, write(tmp_path / "inject.dat", columns))["efficiency_pct"] == pytest.approx(190.0, abs=0.5)


# linearity

def test_inl_known_answer():
    currents = np.array([0, 400, 800, 1200, 1600]) * 1e-12
    outputs = 0.2 + 0.4e9 * currents + np.array([0, 0, 6.4e-3, 0, 0])
    assert linearity.inl_pct(currents, outputs) == pytest.approx(0.8, rel=1e-6)


def test_inl_is_a_share_of_full_scale_not_of_the_offset():
    currents = np.array([0, 400, 800, 1200, 1600]) * 1e-12
    outputs = 5.0 + 0.4e9 * currents + np.array([0, 0, 6.4e-3, 0, 0])
    assert linearity.inl_pct(currents, outputs) == pytest.approx(0.8, rel=1e-6)
    assert linearity.inl_pct(currents, -outputs) == pytest.approx(0.8, rel=1e-6)


def test_inl_reads_currents_from_column_names_at_the_fall_of_smp(tmp_path):
    t = time_axis(440)
    columns = {"time": t, "smp": phase(t, 415, 420)}
    currents = np.array([20, 60, 200, 500, 1000, 1600])
    settled = 0.3 + 0.2e-3 * currents
    settled[3] += 3.2e-3
    for current, level in zip(currents, settled):
        columns[f"col_{current}p"] = np.where(t < 417 * US, 0.3, level)
    expected = linearity.inl_pct(currents * 1e-12, settled)
    assert 0.3 < expected < 1.0
    result = figures(linearity, write(tmp_path / "linearity.dat", columns))
    assert result["inl_pct"] == pytest.approx(expected, rel=1e-6)


def test_inl_unnamed_column_fails(tmp_path):
    t = time_axis(440)
    columns = {"time": t, "smp": phase(t, 415, 420), "col_a": t, "col_20p": t, "col_60p": t, "col_99p": t}
    with pytest.raises(wf.WaveformError):
        figures(linearity, write(tmp_path / "linearity.dat", columns))


# wake

def test_wake_time_known_answer_in_both_orders():
    wakes = [2e-6, 5e-6, 10e-6, 30e-6, 200e-6]
    errors = [0.05, 0.02, 0.005, 0.002, 0.0]
    assert wake.wake_time(wakes, errors) == 10e-6
    assert wake.wake_time(wakes[::-1], errors[::-1]) == 10e-6


def test_wake_time_needs_every_longer_wake_within_tolerance():
    assert wake.wake_time([2e-6, 5e-6, 10e-6, 200e-6], [0.002, 0.03, 0.002, 0.0]) == 10e-6


def wake_columns(errors):
    t = time_axis(700)
    auto_zero = 230
    columns = {"time": t, "az": phase(t, auto_zero, auto_zero + 10), "smp": phase(t, 645, 650)}
    columns["col_dark"] = np.full_like(t, 0.40)
    for wake_us, error in errors.items():
        columns[f"pd_w{wake_us}"] = 1.8 - phase(t, auto_zero - wake_us, 660)
        columns[f"col_w{wake_us}"] = np.full_like(t, 0.40 + 0.20 * (1 + error))
    return columns


def test_wake_measures_the_phase_from_the_waveforms(tmp_path):
    columns = wake_columns({4: 0.04, 8: 0.015, 12: 0.004, 30: 0.001, 200: 0.0})
    assert figures(wake, write(tmp_path / "wake.dat", columns))["wake_time_us"] == pytest.approx(12, abs=0.1)


def test_wake_without_dark_reference_fails(tmp_path):
    columns = wake_columns({4: 0.04, 200: 0.0})
    del columns["col_dark"]
    with pytest.raises(wf.WaveformError):
        figures(wake, write(tmp_path / "wake.dat", columns))


# powerdown

def powerdown_columns():
    t = time_axis(300, 0.1)
    return {
        "time": t,
        "pd": np.full_like(t, 1.8),
        "vdda": np.full_like(t, 1.8),
        "i(vdda)": np.where(t < 200 * US, -1e-6, -50e-9),
    }


def test_powerdown_known_answer(tmp_path):
    assert figures(powerdown, write(tmp_path / "pd.dat", powerdown_columns()))["supply_na"] == pytest.approx(50, rel=1e-3)


def test_powerdown_needs_pd_high_in_the_window(tmp_path):
    columns = powerdown_columns()
    columns["pd"] = phase(columns["time"], 0, 250)
    with pytest.raises(wf.WaveformError):
        figures(powerdown, write(tmp_path / "pd.dat", columns))


# shared reader

def test_crossings_interpolate_and_keep_edge_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(wf.crossings(t, v, 0.25, "rise")) == pytest.approx([0.25, 2.25])
    assert list(wf.crossings(t, v, 0.25, "fall")) == pytest.approx([1.75])


def test_mean_over_a_ramp():
    t = np.linspace(0, 1, 11)
    assert wf.mean_over(t, t, 0.0, 1.0) == pytest.approx(0.5)
    assert wf.mean_over(t, t, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(wf.WaveformError):
        wf.mean_over(t, t, 0.5, 1.5)
