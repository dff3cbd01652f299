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

def frame_columns(droop_mv=0.0, pedestal_mv=0.0, rst_step_mv=0.0):
    """1 nA frame: lit ramps 0.31 V from 340 to 420 us, steps at RST's rise (421 us), then moves droop_mv from 422 to 429 us."""
    t = time_axis(440)
    ramp = np.clip((t - 340 * US) / (80 * US), 0, 1)
    hold = np.where(t > 420 * US, pedestal_mv * 1e-3, 0.0)
    hold = hold + np.where(t > 421.01 * US, rst_step_mv * 1e-3, 0.0)
    hold = hold + droop_mv * 1e-3 * np.clip((t - 422 * US) / (7 * US), 0, None)
    lit = np.where(t < 430 * US, 0.5 + 0.31 * ramp + hold, 0.2)
    current = np.where((t >= 10 * US) & (t < 430 * US), -10e-6, -0.1e-6)
    return {
        "time": t,
        "pd": 1.8 - phase(t, 10, 430),
        "smp": phase(t, 415, 420),
        "col_dark": np.full_like(t, 0.5),
        "col_lit": lit,
        "vdda_lit": np.full_like(t, 1.8),
        "i(vdda_lit)": current,
    }


def test_frame_known_answer(tmp_path):
    result = figures(frame, write(tmp_path / "frame.dat", frame_columns()))
    assert result["swing_v"] == pytest.approx(0.31, abs=1e-4)
    assert result["hold_droop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["active_uw"] == pytest.approx(18.0, rel=1e-3)


def test_frame_reads_at_the_end_of_the_read_phase(tmp_path):
    result = figures(frame, write(tmp_path / "frame.dat", frame_columns(droop_mv=5.0)))
    assert result["swing_v"] == pytest.approx(0.315, abs=1e-4)


def test_frame_droop_is_a_magnitude_either_way(tmp_path):
    for droop in (1.5, -1.5):
        result = figures(frame, write(tmp_path / "frame.dat", frame_columns(droop_mv=droop)))
        assert result["hold_droop_mv"] == pytest.approx(1.5, abs=0.01)
    result = figures(frame, write(tmp_path / "frame.dat", frame_columns(droop_mv=0.3)))
    assert result["hold_droop_mv"] == pytest.approx(0.3, abs=0.01)


def test_frame_droop_starts_after_the_rst_edge_not_at_the_sample(tmp_path):
    columns = frame_columns(droop_mv=0.5, pedestal_mv=3.0, rst_step_mv=-0.1)
    result = figures(frame, write(tmp_path / "frame.dat", columns))
    assert result["hold_droop_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["swing_v"] == pytest.approx(0.31 + 0.0034, abs=1e-5)


def test_frame_takes_the_fall_of_smp_not_its_rise(tmp_path):
    columns = frame_columns(droop_mv=5.0)
    columns["smp"] = 1.8 - columns["smp"]
    assert figures(frame, write(tmp_path / "frame.dat", columns))["swing_v"] != pytest.approx(0.315, abs=1e-3)


def test_frame_refuses_pd_inside_the_read_phase(tmp_path):
    columns = frame_columns()
    columns["pd"] = 1.8 - phase(columns["time"], 10, 425)
    with pytest.raises(wf.WaveformError):
        figures(frame, write(tmp_path / "frame.dat", columns))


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

def inject_columns(efficiency_20=0.95, efficiency_5=0.90, first_frame=0.99):
    """Two frames; the first runs at first_frame for both currents, as a kicked first frame might."""
    t = time_axis(1440, 0.02)
    second = t >= 1000 * US
    elapsed = np.clip(t - np.where(second, 1340, 340) * US, 0, 80 * US)
    residue = 0.002 * elapsed / (80 * US)
    at_20 = np.where(second, efficiency_20, first_frame)
    at_5 = np.where(second, efficiency_5, first_frame)
    return {
        "time": t,
        "rst": phase(t, 0, 30, 41, 340, 1000, 1030, 1041, 1340),
        "smp": phase(t, 415, 420, 1415, 1420),
        "vint_0p": 0.1 + residue,
        "vint_5p": 0.1 + residue + at_5 * 5e-12 * elapsed / 200e-15,
        "vint_20p": 0.1 + residue + at_20 * 20e-12 * elapsed / 200e-15,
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
    columns["rst"] = phase(columns["time"], 0, 340, 1000, 1340)
    assert figures(inject, write(tmp_path / "inject.dat", columns))["efficiency_pct"] == pytest.approx(95.0, abs=0.2)
    columns["rst"] = phase(columns["time"], 0, 30, 41, 340, 1000, 1030, 1041, 1300)
    assert figures(inject, write(tmp_path / "inject.dat", columns))["efficiency_pct"] < 90


def test_inject_reads_the_second_frame(tmp_path):
    # the first frame reads 99% and the second 95% and 90%, so reading the first would show
    result = figures(inject, write(tmp_path / "inject.dat", inject_columns(0.95, 0.90, first_frame=0.99)))
    assert result["efficiency_pct"] == pytest.approx(95.0, abs=0.2)
    result = figures(inject, write(tmp_path / "inject.dat", inject_columns(0.99, 0.99, first_frame=0.90)))
    assert result["efficiency_5pa_pct"] == pytest.approx(99.0, abs=0.5)


def test_inject_one_frame_fails(tmp_path):
    columns = inject_columns()
    columns["smp"] = phase(columns["time"], 415, 420)
    with pytest.raises(wf.WaveformError):
        figures(inject, write(tmp_path / "inject.dat", columns))


def scale_ramp(start_level, ringing=0.0, step_us=0.01):
    t = time_axis(440, step_us)
    elapsed = np.clip(t - 340 * US, 0, None)
    ramp = np.where(t < 340 * US, 0.1, start_level + 1.6e-9 * elapsed / 200e-15)
    ramp = ramp + ringing * np.cos(np.pi * elapsed / (0.01 * US)) * (elapsed > 0) * np.exp(-elapsed / (1 * US))
    return t, ramp


def test_inject_scale_ramp_fit():
    t, ramp = scale_ramp(0.097)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.098, 0.106) == pytest.approx(200e-15, rel=1e-3, abs=0)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.092, 0.100) == pytest.approx(200e-15, rel=1e-3, abs=0)
    t, ramp = scale_ramp(0.097, ringing=50e-6)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.097, 0.0987) == pytest.approx(200e-15, rel=0.02, abs=0)
    with pytest.raises(wf.WaveformError):
        inject.capacitance(t, ramp, 340 * US, 420 * US, 0.100, 0.9)


def test_inject_scale_skips_the_loops_recovery_from_the_reset_edge():
    # the current runs 5% low over the first 0.7 us, as the loop works off RST's kick
    t, ramp = scale_ramp(0.097)
    elapsed = np.clip(t - 340 * US, 0, None)
    ramp = ramp - 0.05 * 1.6e-9 * np.minimum(elapsed, 0.7 * US) / 200e-15
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.098, 0.103) == pytest.approx(200e-15, rel=1e-3, abs=0)


def test_inject_narrow_band_on_the_bench_step():
    t, ramp = scale_ramp(0.097, step_us=0.05)
    assert inject.capacitance(t, ramp, 340 * US, 420 * US, 0.0975, 0.0992) == pytest.approx(200e-15, rel=1e-3, abs=0)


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


def test_transfer_inl_known_answer():
    inputs = np.array([0.1, 0.26, 0.42, 0.58, 0.74])
    outputs = 0.7 + 0.95 * inputs + np.array([0, 0, 3.04e-3, 0, 0])
    # swing 0.95 x 0.64 = 0.608 V; the bump sits 0.8 x 3.04 mV from the line
    assert linearity.transfer_inl_pct(inputs, outputs) == pytest.approx(0.4, rel=1e-6)


def test_transfer_inl_full_scale_is_the_input_range_not_its_top():
    inputs = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    outputs = 0.9 * inputs + np.array([0, 0, 1.8e-3, 0, 0])
    # an origin-based full scale would read 0.18%, a quarter of the answer
    assert linearity.transfer_inl_pct(inputs, outputs) == pytest.approx(0.4, rel=1e-6)


def test_transfer_inl_does_not_depend_on_order_or_sign():
    inputs = np.array([0.1, 0.26, 0.42, 0.58, 0.74])
    outputs = 0.2 + 0.8 * inputs + np.array([0, -2e-3, 0, 1e-3, 0])
    forward = linearity.transfer_inl_pct(inputs, outputs)
    assert linearity.transfer_inl_pct(inputs[::-1], outputs[::-1]) == pytest.approx(forward, rel=1e-9)
    assert linearity.transfer_inl_pct(inputs, -outputs) == pytest.approx(forward, rel=1e-9)
    assert forward > 0.25


@pytest.mark.parametrize("inputs, outputs", [
    ([0.1, 0.4], [0.2, 0.5]),
    ([0.1, 0.4, 0.7], [0.2, 0.5]),
    ([0.1, 0.4, 0.7], [0.2, float("nan"), 0.8]),
    ([0.1, 0.4, 0.7], [0.3, 0.3, 0.3]),
])
def test_transfer_inl_refuses_a_bad_sweep(inputs, outputs):
    with pytest.raises(wf.WaveformError):
        linearity.transfer_inl_pct(inputs, outputs)


def test_inl_reads_currents_from_column_names_at_the_end_of_the_read_phase(tmp_path):
    t = time_axis(440)
    columns = {"time": t, "pd": 1.8 - phase(t, 10, 430), "smp": phase(t, 415, 420)}
    currents = np.array([20, 60, 200, 500, 1000, 1600])
    read = 0.3 + 0.2e-3 * currents
    read[3] += 3.2e-3
    for current, level in zip(currents, read):
        sampled = 0.3 + 0.2e-3 * current
        columns[f"col_{current}p"] = np.where(t < 417 * US, 0.3, np.where(t < 425 * US, sampled, level))
    expected = linearity.inl_pct(currents * 1e-12, read)
    assert 0.3 < expected < 1.0
    result = figures(linearity, write(tmp_path / "linearity.dat", columns))
    assert result["inl_pct"] == pytest.approx(expected, rel=1e-6)


def test_inl_refuses_a_run_that_ends_inside_the_read_phase(tmp_path):
    t = time_axis(427)
    columns = {"time": t, "pd": 1.8 - phase(t, 10, 430), "smp": phase(t, 415, 420)}
    for current in (20, 200, 1600):
        columns[f"col_{current}p"] = np.full_like(t, 0.3 + 0.2e-3 * current)
    with pytest.raises(wf.WaveformError, match="read phase"):
        figures(linearity, write(tmp_path / "linearity.dat", columns))


def test_inl_unnamed_column_fails(tmp_path):
    t = time_axis(440)
    columns = {"time": t, "pd": 1.8 - phase(t, 10, 430), "smp": phase(t, 415, 420), "col_a": t, "col_20p": t, "col_60p": t, "col_99p": t}
    with pytest.raises(wf.WaveformError):
        figures(linearity, write(tmp_path / "linearity.dat", columns))


# wake

def test_wake_time_known_answer_in_both_orders():
    times = [17e-6, 22e-6, 28e-6, 36e-6, 48e-6]
    errors = [0.05, 0.02, 0.005, 0.002, 0.001]
    assert wake.wake_time(times, errors) == 28e-6
    assert wake.wake_time(times[::-1], errors[::-1]) == 28e-6


def test_wake_time_needs_every_longer_frame_within_tolerance():
    assert wake.wake_time([17e-6, 22e-6, 28e-6, 48e-6], [0.002, 0.03, 0.002, 0.0]) == 28e-6


def test_wake_time_plan_review_case():
    # 0.8, 1.6, 1.3 and 1.2% at 15, 25, 35 and 48 us: the 48 us frame misses 1% too,
    # so no frame qualifies; a shortest-passing rule would have said 15 us
    times = [15e-6, 25e-6, 35e-6, 48e-6]
    with pytest.raises(wf.WaveformError):
        wake.wake_time(times, [0.008, 0.016, 0.013, 0.012])
    assert wake.wake_time(times, [0.008, 0.016, 0.013, 0.009]) == 48e-6
    assert wake.wake_time(times[::-1], [0.009, 0.013, 0.016, 0.008]) == 48e-6


def test_wake_time_fails_when_no_frame_passes():
    with pytest.raises(wf.WaveformError):
        wake.wake_time([17e-6, 48e-6], [0.02, 0.011])
    with pytest.raises(wf.WaveformError):
        wake.wake_time([], [])


def frame_phases(t, wake_cycles, settle_cycles):
    """PD, RST and SMP of one frame by the sequencer's table, with cycle 0 at 2.5 us."""
    start = 2.5
    integrate = start + wake_cycles + 12 + settle_cycles
    pd = 1.8 - phase(t, start, integrate + 90)
    rst = phase(t, 0, start + wake_cycles, start + wake_cycles + 11, integrate)
    smp = phase(t, integrate + 75, integrate + 80)
    return pd, rst, smp, integrate


def wake_columns(frames):
    """frames: name -> (wake cycles, settle cycles, swing error); the 500 pA swing is 0.2 V."""
    t = time_axis(440)
    columns = {"time": t}
    for number, (name, (wake_cycles, settle_cycles, error)) in enumerate(frames.items()):
        pd, rst, smp, integrate = frame_phases(t, wake_cycles, settle_cycles)
        dark = 0.40 + 0.01 * number
        # the swing is right only in the last read cycles; elsewhere it is 0.1 V
        read = (t >= (integrate + 85) * US) & (t < (integrate + 90) * US)
        columns[f"pd_{name}"] = pd
        columns[f"rst_{name}"] = rst
        columns[f"smp_{name}"] = smp
        columns[f"col_{name}"] = dark + np.where(read, 0.20 * (1 + error), 0.10)
        columns[f"dark_{name}"] = np.full_like(t, dark)
    return columns


def short_frames(errors):
    """Frames at 15, 25, 35 and 48 us from PD fall to integration, beside the product frame."""
    lengths = {"a": (2, 1), "b": (4, 9), "c": (4, 19), "d": (4, 32)}
    frames = {"product": (30, 298, 0.0)}
    for (name, (wake_cycles, settle_cycles)), error in zip(lengths.items(), errors):
        frames[name] = (wake_cycles, settle_cycles, error)
    return frames


def test_wake_measures_from_pd_fall_to_integration(tmp_path):
    columns = wake_columns(short_frames([0.04, 0.015, 0.004, 0.001]))
    assert figures(wake, write(tmp_path / "wake.dat", columns))["wake_time_us"] == pytest.approx(35, abs=0.01)


def test_wake_takes_the_last_fall_of_rst_before_smp(tmp_path):
    t = time_axis(440)
    pd, rst, smp, integrate = frame_phases(t, 4, 19)
    wake_at, integrate_at, read_at = wake.frame_timing(t, pd, rst, smp)
    assert integrate_at - wake_at == pytest.approx(35 * US, abs=1e-9)
    assert read_at == pytest.approx((integrate + 89) * US, abs=0.05 * US)


def test_wake_plan_review_case_from_waveforms(tmp_path):
    path = write(tmp_path / "wake.dat", wake_columns(short_frames([0.008, 0.016, 0.013, 0.012])))
    assert wf.main_guard(wake.measure, ["tool", path]) == 2
    columns = wake_columns(short_frames([0.008, 0.016, 0.013, 0.009]))
    assert figures(wake, write(tmp_path / "wake.dat", columns))["wake_time_us"] == pytest.approx(48, abs=0.01)


def test_wake_broken_short_frame_fails_though_the_product_frame_passes(tmp_path, capsys):
    path = write(tmp_path / "wake.dat", wake_columns(short_frames([0.001, 0.001, 0.001, 0.5])))
    assert wf.main_guard(wake.measure, ["tool", path]) == 2
    assert "=" not in capsys.readouterr().out


def test_wake_uses_each_frame_s_own_dark_twin(tmp_path):
    columns = wake_columns(short_frames([0.001, 0.001, 0.001, 0.001]))
    columns["dark_d"] = columns["dark_product"]
    path = write(tmp_path / "wake.dat", columns)
    assert wf.main_guard(wake.measure, ["tool", path]) == 2


def test_wake_without_product_frame_or_dark_twin_fails(tmp_path):
    columns = wake_columns(short_frames([0.04, 0.001]))
    del columns["dark_a"]
    with pytest.raises(wf.WaveformError):
        figures(wake, write(tmp_path / "wake.dat", columns))
    frames = short_frames([0.04, 0.001])
    frames["spare"] = frames.pop("product")
    with pytest.raises(wf.WaveformError):
        figures(wake, write(tmp_path / "wake.dat", wake_columns(frames)))


# powerdown

def powerdown_columns(edge_na=1000.0):
    """1 ms frame: 10 uA while active, edge_na for 7.5 us after PD rises at 432.5 us, then 50 nA."""
    t = time_axis(1002, 0.1)
    pd = 1.8 - phase(t, 2.5, 432.5)
    current = np.where((t >= 2.5 * US) & (t < 432.5 * US), 10e-6, 50e-9)
    current = np.where((t >= 432.5 * US) & (t < 440 * US), edge_na * 1e-9, current)
    return {"time": t, "pd": pd, "vdda": np.full_like(t, 1.8), "i(vdda)": -current}


def test_powerdown_known_answer(tmp_path):
    assert figures(powerdown, write(tmp_path / "pd.dat", powerdown_columns()))["supply_na"] == pytest.approx(50, rel=1e-3)


def test_powerdown_window_skips_the_edges_but_not_a_tail(tmp_path):
    columns = powerdown_columns()
    t = columns["time"]
    tail = np.where(t > 432.5 * US, 100e-9 * np.exp(-(t - 432.5 * US) / (100 * US)), 0.0)
    columns["i(vdda)"] = columns["i(vdda)"] - tail
    window = (t >= 452.5 * US)
    expected = 50 + 1e9 * np.trapezoid(tail[window], t[window]) / (t[-1] - 452.5 * US)
    assert expected > 60
    assert figures(powerdown, write(tmp_path / "pd.dat", columns))["supply_na"] == pytest.approx(expected, rel=1e-3)


def test_powerdown_window_ends_where_the_next_frame_wakes(tmp_path):
    columns = powerdown_columns()
    t = columns["time"]
    columns["pd"] = np.where(t >= 980 * US, 0.0, columns["pd"])
    columns["i(vdda)"] = np.where(t >= 980.2 * US, -10e-6, columns["i(vdda)"])
    assert figures(powerdown, write(tmp_path / "pd.dat", columns))["supply_na"] == pytest.approx(50, rel=1e-3)


def test_powerdown_needs_a_frame_and_a_window(tmp_path):
    columns = powerdown_columns()
    columns["pd"] = 1.8 - phase(columns["time"], 2.5, 1002)
    with pytest.raises(wf.WaveformError):
        figures(powerdown, write(tmp_path / "pd.dat", columns))
    columns = powerdown_columns()
    columns["pd"] = 1.8 - phase(columns["time"], 2.5, 900)
    with pytest.raises(wf.WaveformError):
        figures(powerdown, write(tmp_path / "pd.dat", columns))


def test_powerdown_refuses_a_supply_that_sinks(tmp_path):
    columns = powerdown_columns()
    columns["i(vdda)"] = -columns["i(vdda)"]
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
