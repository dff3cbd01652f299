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


# dark settle case: 0.25 fC per e-fold, d = 0.5 mV at 1 pA, 40 uV per e-fold, C_az 0.5 pF, M = 3
SETTLE_CHARGE = 0.25e-15
OFFSET = 0.5e-3
IN_SLOPE = 40e-6
C_AZ = 0.5e-12
G_TO_IN = 3.0


def dark_settle(times, settle_charge=SETTLE_CHARGE, offset=OFFSET, slope=IN_SLOPE, g_leak=0.0, i_start=3e-9):
    """The model's dark law integrated finely from I_start at REF's fall: current and IN less VDETCOM.

    C n V_T d(ln i)/dt = -i - v_in / R0 + M I_G, v_in = -d + s ln(i / 1 pA) - I_G t / C_az.
    """
    log_i, t = math.log(i_start), 0.0
    currents, inputs = [], []
    for target in times:
        while t < target:
            h = min(1e-9 * (1 + t / 1e-6), target - t)
            v_in = -offset + slope * (log_i - math.log(1e-12)) - g_leak * t / C_AZ
            log_i += (-math.exp(log_i) - v_in / 1e9 + G_TO_IN * g_leak) / settle_charge * h
            t += h
        currents.append(math.exp(log_i))
        inputs.append(-offset + slope * (log_i - math.log(1e-12)) - g_leak * t / C_AZ)
    return np.array(currents), np.array(inputs)


SETTLE_GRID = np.arange(5e-6, 296e-6, 1e-6)


@pytest.mark.parametrize("settle_charge, g_leak", [(0.25e-15, 0.0), (0.5e-15, 0.0), (0.25e-15, -0.2e-12)])
def test_settling_law_recovers_the_charge_per_e_fold(settle_charge, g_leak):
    current, v_in = dark_settle(SETTLE_GRID, settle_charge, g_leak=g_leak)
    fitted = model_fit.settling_law(SETTLE_GRID, current, v_in, G_TO_IN * g_leak)
    assert fitted == pytest.approx(settle_charge, rel=0.01, abs=0)


def test_settling_law_needs_the_sign_of_the_leak_at_g():
    current, v_in = dark_settle(SETTLE_GRID, g_leak=-0.2e-12)
    wrong = model_fit.settling_law(SETTLE_GRID, current, v_in, -G_TO_IN * -0.2e-12)
    assert abs(wrong / SETTLE_CHARGE - 1) > 0.1


def test_settling_law_refuses_a_rising_or_negative_current():
    grid = np.arange(5e-6, 100e-6, 1e-6)
    flat = np.zeros_like(grid)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_law(grid, 1e-12 + grid * 1e-8, flat)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_law(grid, -np.ones_like(grid) * 1e-12, flat)
    with pytest.raises(model_fit.FitError):
        model_fit.settling_law(grid[:5], np.ones(5) * 1e-12, flat[:5])


@pytest.mark.parametrize("offset, g_leak", [(0.5e-3, 0.0), (0.25e-3, 0.0), (-0.2e-3, 0.0), (0.5e-3, -0.2e-12)])
def test_stored_offset_and_slope_of_a_dark_column(offset, g_leak):
    current, v_in = dark_settle(SETTLE_GRID, offset=offset, g_leak=g_leak)
    fitted_offset, fitted_slope = model_fit.stored_offset(SETTLE_GRID, current, v_in, g_leak, C_AZ)
    assert fitted_offset == pytest.approx(offset, abs=0.2e-6)
    assert fitted_slope == pytest.approx(IN_SLOPE, rel=0.01)


def test_stored_offset_counts_the_charge_that_g_loses():
    # G losing 0.2 pA moves IN up by 0.11 mV over the settle, which must not read as offset or slope
    current, v_in = dark_settle(SETTLE_GRID, g_leak=-0.2e-12)
    blind = model_fit.stored_offset(SETTLE_GRID, current, v_in)
    assert abs(blind[1] / IN_SLOPE - 1) > 0.2


def test_stored_offset_refuses_an_input_node_that_falls_with_current():
    current, v_in = dark_settle(SETTLE_GRID)
    with pytest.raises(model_fit.FitError):
        model_fit.stored_offset(SETTLE_GRID, current, -v_in)
    with pytest.raises(model_fit.FitError):
        model_fit.stored_offset(SETTLE_GRID, np.full_like(current, 1e-12), v_in)


def test_injection_current_takes_out_what_the_gate_puts_on_vint():
    # the gate rising 1 mV/us through 0.6 fF adds 0.6 pA to what RST carries
    time = np.arange(0, 50e-6, 1e-6)
    gate = 0.6 + 1e3 * time
    current = model_fit.injection_current(time, np.full_like(time, 2e-12), gate, 0.6e-15)
    assert current == pytest.approx(np.full_like(time, 1.4e-12), rel=1e-9, abs=0)
    falling = model_fit.injection_current(time, np.full_like(time, 2e-12), -gate, 0.6e-15)
    assert falling == pytest.approx(np.full_like(time, 2.6e-12), rel=1e-9, abs=0)


def test_subthreshold_slope_of_a_known_device():
    current = np.geomspace(50e-12, 1e-12, 40)
    assert model_fit.subthreshold_slope(current, 0.3 + 0.035 * np.log(current / 1e-12)) == pytest.approx(0.035)
    assert model_fit.subthreshold_slope(current, 0.3 + 0.070 * np.log(current / 1e-12)) == pytest.approx(0.070)
    with pytest.raises(model_fit.FitError):
        model_fit.subthreshold_slope(current, 0.3 - 0.035 * np.log(current / 1e-12))
    with pytest.raises(model_fit.FitError):
        model_fit.subthreshold_slope(np.linspace(1.0e-12, 1.5e-12, 40), np.linspace(0.3, 0.31, 40))


# stage case: a coupling at 6 aF from RST to IN and 2 aF to G, 1.8 fF from VINT to IN, 0.6 fF from the gate to VINT
def stage_waves(**changes):
    values = {"g_leak": -0.24e-12, "c_in": 0.56e-12, "c_az": 0.52e-12, "c_rst_in": 6e-18, "c_rst_g": 2e-18,
              "c_vint_in": 1.8e-15, "c_vint_g": 0.0, "c_gate_in": 5.4e-15, "c_gate_vint": 0.6e-15}
    values.update(changes)
    waves = {"frequency": np.array([1e6, 1.5e6, 2e6])}
    waves.update({name: np.full(3, value) for name, value in values.items()})
    return waves


def test_stage_parameters():
    parameters, checks = model_fit.stage(stage_waves())
    assert parameters["G_LEAK"] == pytest.approx(-0.24e-12, rel=1e-9, abs=0)
    assert parameters["C_IN"] == pytest.approx(1.04e-12, rel=1e-9, abs=0)
    assert parameters["C_AZ"] == pytest.approx(0.52e-12, rel=1e-9, abs=0)
    assert parameters["C_RST_IN"] == pytest.approx(6e-18, rel=1e-9, abs=0)
    assert parameters["C_RST_G"] == pytest.approx(2e-18, rel=1e-9, abs=0)
    assert parameters["C_VINT_IN"] == pytest.approx(1.8e-15, rel=1e-9, abs=0)
    assert parameters["C_GATE_VINT"] == pytest.approx(0.6e-15, rel=1e-9, abs=0)
    assert checks["C_GATE_IN"] == pytest.approx(5.4e-15, rel=1e-9, abs=0)


def test_stage_without_couplings_is_a_schematic():
    parameters, _ = model_fit.stage(stage_waves(c_rst_in=0.0, c_rst_g=0.0))
    assert parameters["C_RST_IN"] == 0.0 and parameters["C_RST_G"] == 0.0


def test_stage_refuses_a_coupling_that_is_not_a_capacitance():
    waves = stage_waves()
    waves["c_rst_in"] = np.array([6e-18, 9e-18, 12e-18])
    with pytest.raises(model_fit.FitError):
        model_fit.stage(waves)


def test_stage_refuses_a_missing_or_wrong_capacitance():
    waves = stage_waves()
    del waves["c_gate_vint"]
    with pytest.raises(model_fit.FitError):
        model_fit.stage(waves)
    with pytest.raises(model_fit.FitError):
        model_fit.stage(stage_waves(c_az=-0.52e-12))
    with pytest.raises(model_fit.FitError):
        model_fit.stage(stage_waves(c_in=0.4e-12))
    waves = stage_waves()
    waves = {name: values[:1] for name, values in waves.items()}
    with pytest.raises(model_fit.FitError):
        model_fit.stage(waves)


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


def test_gate_without_an_edge_rises_towards_the_kick():
    # a schematic has no coupling from RST to the gate, only the kick of the charge taken from IN
    time, gate, start = gate_waves(edge=0.0, kick=1e-3)
    edge, tau = model_fit.gate_edge(time, gate, start, 1e-3)
    assert edge == pytest.approx(0.0, abs=1e-6)
    assert tau == pytest.approx(0.1e-6, rel=0.05)
    _, slower = model_fit.gate_edge(*gate_waves(edge=0.0, kick=1e-3, tau=0.2e-6), 1e-3)
    assert slower == pytest.approx(0.2e-6, rel=0.05)


def test_gate_edge_refuses_a_gate_that_does_not_move():
    time, gate, start = gate_waves(edge=0.0, kick=0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.gate_edge(time, gate, start, 0.0)


# channel case: the product frame's phases with known levels
FRAME = {"opened": 44.5, "start": 342.5, "end": 422.5}


def one_frame(settle_charge=SETTLE_CHARGE, n_vt=0.035, offset=OFFSET, g_leak=0.0, c_gate_vint=0.6e-15, kick=3e-3,
              c_int=210e-15, smp_kick=0.0):
    # 5 ns steps through RST's fall, as ngspice takes them at an edge
    time = np.union1d(time_axis(440, 0.05), (FRAME["start"] + np.arange(0.001, 2, 0.005)) * US)
    pd = 1.8 - phase(time, 2.5, 432.5)
    ref = phase(time, 0, FRAME["opened"])
    rst = phase(time, 0, 32.5, 43.5, FRAME["start"])
    smp = phase(time, 417.5, FRAME["end"])
    detcom = np.full_like(time, 1.0)

    # a phase edge between two samples reads as their midpoint
    integrating = np.clip(time - (FRAME["start"] - 0.025) * US, 0, None)
    sampling = np.where(time > (FRAME["end"] - 5) * US, smp_kick, 0.0)
    vint_1600p = np.where(time < FRAME["start"] * US, 0.1, 0.095 + 1.6e-9 / c_int * integrating) + sampling
    vint_0p = np.where(time < FRAME["start"] * US, 0.1, 0.095) + sampling

    # RST's edge pulls the gate 5 mV down, the amplifier takes it back in 0.1 us towards the kick,
    # and the kick decays at the 20 pA column's pace
    gate_20p = 0.6 + disturbance(time - FRAME["start"] * US, 5e-3, kick, 0.1 * US, 10 * US)

    # the dark column settles by the law from I_start; its gate moves n V_T per e-fold and pushes
    # charge onto VINT, which RST carries away with the device's own current
    i_start = 3e-9
    settle = (time > FRAME["opened"] * US) & (time < FRAME["start"] * US)
    current = np.full_like(time, i_start)
    in_0p = np.zeros_like(time)
    current[settle], in_0p[settle] = dark_settle(time[settle] - FRAME["opened"] * US, settle_charge,
                                                 offset, IN_SLOPE, g_leak, i_start)
    after = time >= FRAME["start"] * US
    current[after], in_0p[after] = current[settle][-1], in_0p[settle][-1]
    gate_0p = detcom + in_0p - (0.3 + n_vt * np.log(current / 1e-12))
    reset = current + c_gate_vint * np.gradient(gate_0p, time)
    reset[~settle] = 0.0
    handover = (time > (FRAME["opened"] - 1) * US) & (time <= FRAME["opened"] * US)
    reset[handover] = i_start
    g_0p = np.full_like(time, 0.55)
    return {"time": time, "pd": pd, "ref": ref, "rst": rst, "smp": smp, "detcom": detcom, "vint_0p": vint_0p,
            "vint_1600p": vint_1600p, "in_0p": in_0p, "g_0p": g_0p, "gate_0p": gate_0p, "gate_20p": gate_20p,
            "reset_0p": -reset}


def channel_waves(*settings, **changes):
    """Two frames 1 ms apart, the second as one_frame gives it.

    The first has other values throughout and carries a 66 mV kick from SMP's
    rise, so a fit that reads it is caught.
    """
    first = one_frame(settle_charge=0.4e-15, n_vt=0.045, offset=2 * OFFSET, kick=1e-3, c_int=230e-15,
                      smp_kick=66e-3)
    second = one_frame(*settings, **changes)
    return {name: np.concatenate((first[name], second[name] + (1000 * US if name == "time" else 0.0)))
            for name in second}


def stage_parameters(g_leak=0.0, c_gate_vint=0.6e-15):
    return {"G_LEAK": g_leak, "C_IN": C_AZ * (G_TO_IN - 1), "C_AZ": C_AZ, "C_RST_IN": 6e-18, "C_RST_G": 0.0,
            "C_VINT_IN": 1.8e-15, "C_VINT_G": 0.0, "C_GATE_VINT": c_gate_vint}


def test_input_stage_parameters():
    parameters, checks = model_fit.input_stage(channel_waves(), stage_parameters())
    assert parameters["C_INT"] == pytest.approx(210e-15, rel=1e-3, abs=0)
    assert parameters["V_RST"] == pytest.approx(0.1, abs=1e-6)
    assert parameters["V_PEDESTAL"] == pytest.approx(-5e-3, abs=1e-6)
    assert parameters["RST_SWING"] == pytest.approx(1.8, abs=1e-6)
    assert parameters["N_VT"] == pytest.approx(0.035, rel=1e-3)
    assert parameters["I_START"] == pytest.approx(3e-9, rel=1e-3, abs=0)
    assert parameters["STORED_OFFSET"] == pytest.approx(OFFSET, abs=0.5e-6)
    assert parameters["IN_SLOPE"] == pytest.approx(IN_SLOPE, rel=0.01)
    assert parameters["C_SETTLE"] * parameters["N_VT"] == pytest.approx(SETTLE_CHARGE, rel=0.02, abs=0)
    assert parameters["C_GATE_VINT"] == pytest.approx(0.6e-15, rel=1e-9, abs=0)
    assert parameters["GATE_EDGE"] == pytest.approx(5e-3, rel=0.05)
    assert parameters["AMP_TAU"] == pytest.approx(0.1e-6, rel=0.25)
    assert checks["GATE_KICK"] == pytest.approx(3e-3, rel=0.1)


def test_input_stage_reads_a_slower_slope_and_a_larger_charge():
    parameters, _ = model_fit.input_stage(channel_waves(settle_charge=0.5e-15, n_vt=0.05), stage_parameters())
    assert parameters["N_VT"] == pytest.approx(0.05, rel=1e-3)
    assert parameters["C_SETTLE"] * parameters["N_VT"] == pytest.approx(0.5e-15, rel=0.02, abs=0)


def test_input_stage_takes_the_gate_off_the_reset_current():
    # read blind to the gate's coupling onto VINT, the settle's charge comes out about 6% high
    waves = channel_waves()
    blind, _ = model_fit.input_stage(waves, stage_parameters(c_gate_vint=0.0))
    seeing, _ = model_fit.input_stage(waves, stage_parameters())
    assert seeing["C_SETTLE"] * seeing["N_VT"] == pytest.approx(SETTLE_CHARGE, rel=0.02, abs=0)
    assert blind["C_SETTLE"] * blind["N_VT"] > 1.04 * SETTLE_CHARGE


def test_input_stage_with_leakage_at_g():
    parameters, _ = model_fit.input_stage(channel_waves(g_leak=-0.2e-12), stage_parameters(g_leak=-0.2e-12))
    assert parameters["STORED_OFFSET"] == pytest.approx(OFFSET, abs=0.5e-6)
    assert parameters["C_SETTLE"] * parameters["N_VT"] == pytest.approx(SETTLE_CHARGE, rel=0.02, abs=0)
    assert parameters["G_LEAK"] == pytest.approx(-0.2e-12, rel=1e-9, abs=0)


def test_input_stage_refuses_an_input_node_that_falls_with_current():
    waves = channel_waves()
    waves["in_0p"] = -waves["in_0p"]
    with pytest.raises(model_fit.FitError):
        model_fit.input_stage(waves, stage_parameters())


def test_input_stage_refuses_a_reset_current_of_the_wrong_sign():
    waves = channel_waves()
    waves["reset_0p"] = -waves["reset_0p"]
    with pytest.raises(model_fit.FitError):
        model_fit.input_stage(waves, stage_parameters())


def test_stage_levels_of_the_dark_column():
    levels = model_fit.stage_levels(channel_waves())
    waves = channel_waves()
    assert levels["level_in"] == pytest.approx(1.0 + waves["in_0p"][-1], abs=1e-9)
    assert levels["level_g"] == pytest.approx(0.55)
    assert levels["level_gate"] == pytest.approx(waves["gate_0p"][-1], abs=1e-9)
    assert levels["level_vint"] == pytest.approx(0.095)
    assert levels["level_vrst"] == pytest.approx(0.1)


def test_first_frame_alone_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.input_stage(one_frame(), stage_parameters())
    with pytest.raises(model_fit.FitError):
        model_fit.stage_levels(one_frame())


def test_frame_times_of_each_frame():
    waves = channel_waves()
    first = model_fit.frame_times(waves)
    second = model_fit.frame_times(waves, 1)
    assert np.array(first) / US == pytest.approx([44.5, 342.5, 422.5, 431.5], abs=0.03)
    assert np.array(second) / US == pytest.approx([1044.5, 1342.5, 1422.5, 1431.5], abs=0.03)
    with pytest.raises(model_fit.FitError):
        model_fit.frame_times(waves, 2)


def test_channel_table_with_a_missing_column_fails(tmp_path):
    waves = channel_waves()
    del waves["gate_0p"]
    path = write(tmp_path / "channel.dat", waves)
    with pytest.raises(wf.WaveformError):
        wf.read(path, model_fit.CHANNEL_COLUMNS)
