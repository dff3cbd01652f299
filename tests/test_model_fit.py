import math

import numpy as np
import pytest

import model_fit
import waveform as wf
from wavefiles import US, phase, time_axis, write

# readout case: SF1 0.98 x + 0.51, tau 100 ns, step -0.4 mV, SF2 0.85 x - 0.01
SF1 = (0.98, 0.51)
SF2 = (0.85, -0.01)
TAU = 100e-9
STEP = -0.4e-3
LEVELS = (0.1, 0.22, 0.34, 0.46, 0.58, 0.70)
RAMP_SLOPE = 8e-3 / US


def readout_waves(step=STEP, tau=TAU, samples=8):
    """SMP high from 10 to 15 us of each 20 us window; the last two windows ramp VINT through the sample.

    HOLD tracks SF1's line (lagging a ramp by slope times tau) while SMP is
    high, then keeps its last value plus the step until the next sample.
    """
    time = time_axis(20 * samples, 0.01)
    edges = []
    for window in range(samples):
        edges += [window * 20 + 10, window * 20 + 15]
    smp = phase(time, *edges)

    window = np.minimum((time / (20 * US)).astype(int), samples - 1)
    local = time - window * 20 * US
    ramp = window >= len(LEVELS)
    static_level = np.array(LEVELS + (0.0,) * (samples - len(LEVELS)))[window]
    vint = np.where(ramp, 0.2 + RAMP_SLOPE * local, static_level)

    def tracked(window_index, at):
        if window_index >= len(LEVELS):
            return SF1[1] + SF1[0] * (0.2 + RAMP_SLOPE * (at - tau))
        return SF1[1] + SF1[0] * LEVELS[window_index]

    hold = np.empty_like(time)
    for index, (w, t) in enumerate(zip(window, local)):
        if 10 * US <= t < 15 * US:
            hold[index] = tracked(w, t)
        else:
            last = w if t >= 15 * US else w - 1
            hold[index] = 0.6 if last < 0 else tracked(last, 15 * US) + step
    col = SF2[1] + SF2[0] * hold
    return {"time": time, "smp": smp, "vint": vint, "hold": hold, "col": col}


def test_line_recovers_gain_and_offset():
    gain, offset, residual = model_fit.line([0.1, 0.3, 0.5, 0.7], [0.61, 0.77, 0.93, 1.09], "case")
    assert gain == pytest.approx(0.8)
    assert offset == pytest.approx(0.53)
    assert residual < 1e-9


def test_line_needs_three_spread_points():
    with pytest.raises(model_fit.FitError):
        model_fit.line([0.1, 0.2], [0.5, 0.6], "case")
    with pytest.raises(model_fit.FitError):
        model_fit.line([0.3, 0.3, 0.3], [0.5, 0.6, 0.7], "case")


def test_readout_recovers_lines_step_and_time_constant():
    parameters, residuals = model_fit.readout(readout_waves())
    assert parameters["SF1_GAIN"] == pytest.approx(SF1[0], abs=1e-4)
    assert parameters["SF1_OFFSET"] == pytest.approx(SF1[1], abs=1e-4)
    assert parameters["SF2_GAIN"] == pytest.approx(SF2[0], abs=1e-4)
    assert parameters["SF2_OFFSET"] == pytest.approx(SF2[1], abs=1e-4)
    assert parameters["HOLD_STEP"] == pytest.approx(STEP, rel=0.02)
    assert parameters["HOLD_TAU"] == pytest.approx(TAU, rel=0.05)
    assert residuals["sf1_residual_mv"] < 0.01


def test_readout_keeps_the_sign_of_the_step():
    parameters, _ = model_fit.readout(readout_waves(step=-STEP))
    assert parameters["HOLD_STEP"] == pytest.approx(-STEP, rel=0.02)


def test_readout_time_constant_scales():
    parameters, _ = model_fit.readout(readout_waves(tau=2 * TAU))
    assert parameters["HOLD_TAU"] == pytest.approx(2 * TAU, rel=0.05)


def test_readout_refuses_a_missing_sample():
    with pytest.raises(model_fit.FitError):
        model_fit.readout(readout_waves(samples=7))


def test_readout_refuses_a_hold_that_does_not_follow():
    waves = readout_waves()
    waves["hold"] = np.full_like(waves["hold"], 0.8)
    with pytest.raises(model_fit.FitError):
        model_fit.readout(waves)


def dark_current(times, c_settle, n_vt, i_start, leak, loop_gain=1000.0, resistance=1e9):
    """The model's dark law integrated finely from I_start at REF's fall."""
    log_i = math.log(i_start)
    out, t, k = [], 0.0, 0
    step = 1e-9
    for target in times:
        while t < target:
            h = min(step * (1 + t / 1e-6), target - t)
            i = math.exp(log_i)
            v_in = n_vt / (1 + loop_gain) * (log_i - math.log(i_start))
            log_i += -(i + v_in / resistance + leak) / (c_settle * n_vt) * h
            t += h
            k += 1
        out.append(math.exp(log_i))
    return np.array(out)


@pytest.mark.parametrize("c_settle, leak", [(6e-15, 0.0), (3e-15, 0.1e-12), (6e-15, -0.1e-12)])
def test_settling_law_recovers_charge_and_leak(c_settle, leak):
    grid = np.arange(5e-6, 296e-6, 1e-6)
    current = dark_current(grid, c_settle, 0.04, 3e-9, leak)
    fitted_c, fitted_leak = model_fit.settling_law(grid, current, 0.04, 1000.0, 3e-9)
    assert fitted_c == pytest.approx(c_settle, rel=0.01, abs=0)
    assert fitted_leak == pytest.approx(leak, abs=0.01e-12)


def test_settling_law_refuses_a_rising_or_negative_current():
    grid = np.arange(5e-6, 100e-6, 1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_law(grid, 1e-12 + grid * 1e-8, 0.04, 1000.0, 3e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_law(grid, -np.ones_like(grid) * 1e-12, 0.04, 1000.0, 3e-9)


def test_capacitance_of_a_known_ramp():
    time = time_axis(100)
    ramp = 0.1 + 1.6e-9 / 200e-15 * np.clip(time - 10 * US, 0, None)
    assert model_fit.capacitance(time, ramp, 10 * US, 90 * US) == pytest.approx(200e-15, rel=1e-4, abs=0)
    with pytest.raises(model_fit.FitError):
        model_fit.capacitance(time, 0.7 - (ramp - 0.1), 10 * US, 90 * US)


def disturbance(after, edge, kick, tau, kick_decay=1.0):
    """RST's edge on the gate: down by edge for 20 ns, then back towards the kick with tau."""
    delay = 20e-9
    recovering = np.clip(after - delay, 0, None)
    return np.where(after > 0, kick * np.exp(-after / kick_decay) - (edge + kick) * np.exp(-recovering / tau), 0.0)


def gate_waves(edge=5e-3, kick=3e-3, tau=0.1e-6):
    time = time_axis(20, 0.005)
    start = 10 * US
    return time, 0.6 + disturbance(time - start, edge, kick, tau), start


def test_gate_edge_and_amplifier_time_constant():
    time, gate, start = gate_waves()
    edge, tau = model_fit.gate_edge(time, gate, start, 3e-3)
    assert edge == pytest.approx(5e-3, rel=0.01)
    assert tau == pytest.approx(0.1e-6, rel=0.05)
    _, slower = model_fit.gate_edge(*gate_waves(tau=0.2e-6), 3e-3)
    assert slower == pytest.approx(0.2e-6, rel=0.05)


def test_gate_edge_refuses_a_gate_that_rises_with_rst():
    time, gate, start = gate_waves(edge=-5e-3, kick=8e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.gate_edge(time, gate, start, 8e-3)


# channel case: the product frame's phases with known levels
FRAME = {"opened": 44.5, "start": 342.5, "end": 422.5}


def channel_waves(c_settle=6e-15, leak=0.0, n_vt=0.04, loop_gain=800.0, kick=3e-3):
    # 5 ns steps through RST's fall, as ngspice takes them at an edge
    time = np.union1d(time_axis(440, 0.05), (FRAME["start"] + np.arange(0.001, 2, 0.005)) * US)
    pd = 1.8 - phase(time, 2.5, 432.5)
    ref = phase(time, 0, FRAME["opened"])
    rst = phase(time, 0, 32.5, 43.5, FRAME["start"])
    smp = phase(time, 417.5, FRAME["end"])

    # a phase edge between two samples reads as their midpoint
    integrating = np.clip(time - (FRAME["start"] - 0.025) * US, 0, None)
    vint_1600p = np.where(time < FRAME["start"] * US, 0.1, 0.095 + 1.6e-9 / 210e-15 * integrating)
    vint_0p = np.where(time < FRAME["start"] * US, 0.1, 0.095)

    sg_20p = 0.30
    sg_1600p = sg_20p + n_vt * math.log(80)
    in_20p = np.full_like(time, -0.3e-3)
    in_1600p = in_20p + n_vt * math.log(80) / (1 + loop_gain)
    # RST's edge pulls the gate 5 mV down, the amplifier takes it back in 0.1 us towards the kick,
    # and the kick decays at the 20 pA column's pace
    gate_20p = 1.0 + in_20p - sg_20p + disturbance(time - FRAME["start"] * US, 5e-3, kick, 0.1 * US, 10 * US)
    gate_1600p = 1.0 + in_1600p - sg_1600p

    i_start = 3e-9
    reset = np.zeros_like(time)
    handover = (time > (FRAME["opened"] - 1) * US) & (time <= FRAME["opened"] * US)
    reset[handover] = i_start
    settle = (time > FRAME["opened"] * US) & (time < FRAME["start"] * US)
    reset[settle] = dark_current(time[settle] - FRAME["opened"] * US, c_settle, n_vt, i_start, leak, loop_gain)
    return {"time": time, "pd": pd, "ref": ref, "rst": rst, "smp": smp, "vint_0p": vint_0p,
            "vint_1600p": vint_1600p, "in_20p": in_20p, "in_1600p": in_1600p, "gate_20p": gate_20p,
            "gate_1600p": gate_1600p, "reset_0p": -reset}


def test_input_stage_parameters():
    parameters = model_fit.input_stage(channel_waves())
    assert parameters["C_INT"] == pytest.approx(210e-15, rel=1e-3, abs=0)
    assert parameters["V_RST"] == pytest.approx(0.1, abs=1e-6)
    assert parameters["V_PEDESTAL"] == pytest.approx(-5e-3, abs=1e-6)
    assert parameters["N_VT"] == pytest.approx(0.04, rel=1e-3)
    assert parameters["LOOP_GAIN"] == pytest.approx(800, rel=0.01)
    assert parameters["I_START"] == pytest.approx(3e-9, rel=1e-3, abs=0)
    assert parameters["GATE_KICK"] == pytest.approx(3e-3, rel=0.1)
    assert parameters["C_SETTLE"] == pytest.approx(6e-15, rel=0.02, abs=0)
    assert parameters["I_LEAK"] == pytest.approx(0.0, abs=0.02e-12)
    assert parameters["GATE_EDGE"] == pytest.approx(5e-3, rel=0.05)
    assert parameters["AMP_TAU"] == pytest.approx(0.1e-6, rel=0.25)


def test_input_stage_reads_a_slower_slope_and_a_larger_charge():
    parameters = model_fit.input_stage(channel_waves(c_settle=12e-15, n_vt=0.05))
    assert parameters["N_VT"] == pytest.approx(0.05, rel=1e-3)
    assert parameters["C_SETTLE"] == pytest.approx(12e-15, rel=0.02, abs=0)


def test_input_stage_refuses_an_input_node_that_falls_with_current():
    waves = channel_waves()
    waves["in_1600p"] = waves["in_20p"] - 1e-4
    with pytest.raises(model_fit.FitError):
        model_fit.input_stage(waves)


def test_input_stage_refuses_a_reset_current_of_the_wrong_sign():
    waves = channel_waves()
    waves["reset_0p"] = -waves["reset_0p"]
    with pytest.raises(model_fit.FitError):
        model_fit.input_stage(waves)


def test_channel_table_with_a_missing_column_fails(tmp_path):
    waves = channel_waves()
    del waves["gate_20p"]
    path = write(tmp_path / "channel.dat", waves)
    with pytest.raises(wf.WaveformError):
        wf.read(path, model_fit.CHANNEL_COLUMNS)
