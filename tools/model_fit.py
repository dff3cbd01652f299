"""Parameters of the real-number model from transistor runs of its blocks."""

import math

import numpy as np

import inject
import waveform as wf

PARAMETERS = ("C_INT", "C_SETTLE", "N_VT", "I_START", "V_RST", "V_PEDESTAL", "GATE_EDGE", "AMP_TAU",
              "STORED_OFFSET", "IN_SLOPE", "C_IN", "C_AZ", "G_LEAK", "C_GATE_VINT",
              "RST_SWING", "C_RST_IN", "C_RST_G", "C_VINT_IN", "C_VINT_G",
              "SF1_GAIN", "SF1_OFFSET", "HOLD_TAU", "HOLD_STEP", "SF2_GAIN", "SF2_OFFSET")
READOUT_COLUMNS = ("smp", "vint", "hold", "col")
CHANNEL_COLUMNS = ("pd", "ref", "rst", "smp", "detcom", "vint_0p", "vint_1600p", "in_0p", "g_0p", "gate_0p",
                   "gate_20p", "reset_0p")

# the stage deck's table: G's junction current and the capacitances, per frequency
STAGE_COLUMNS = ("g_leak", "c_in", "c_az", "c_rst_in", "c_rst_g", "c_vint_in", "c_vint_g", "c_gate_in", "c_gate_vint")

# the readout deck's sample windows: six static levels, then two ramps
STATIC_SAMPLES = 6
RAMP_SAMPLES = 2

# read at the end of the read phase, as the channel benches do
READ_DELAY = wf.READ_END_CYCLES * wf.CLOCK_PERIOD
BEFORE_EDGE = 50e-9
RAMP_WINDOW = 1e-6

SCALE_CURRENT = 1.6e-9

# the benches' detector, 1 GOhm in parallel with 1 pF
DETECTOR_RESISTANCE = 1e9
DETECTOR_CAPACITANCE = 1e-12

# the stored offset is given at this current
ONE_PICOAMP = 1e-12

# the stage deck's frequencies must give the same capacitance within this share, or 0.1 aF
STAGE_AGREEMENT = 0.01
STAGE_FLOOR = 1e-19

# the pedestal is read once the reset edge has rung out
PEDESTAL_DELAY = 1e-6
BEFORE_RESET = 200e-9

# the gate's step at RST's fall is read once the edge's own coupling has passed
# The edge is read from 10 ns after RST's fall, because during the 2 ns edge itself
# the gate dips further for a few ns.
EDGE_WINDOW = (10e-9, 0.1e-6)
KICK_WINDOW = (0.1e-6, 1e-6)

# the settling law is fitted from this long after REF opens to this long before RST falls
SETTLE_FROM = 5e-6
SETTLE_MARGIN = 2e-6
SETTLE_GRID = 1e-6

# I_start is read after VINT has been pulled down from IN by RST's rise at cycle 41
HANDOVER_WINDOW = (0.3e-6, 0.05e-6)


class FitError(wf.WaveformError):
    pass


def line(x, y, what):
    """Least-squares gain and offset of y against x, with the largest residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise FitError(f"{what}: a line needs three or more points")
    if np.ptp(x) <= 0:
        raise FitError(f"{what}: the points do not spread")
    gain, offset = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (offset + gain * x))))
    return float(gain), float(offset), residual


def readout(waves):
    """SF1's line, HOLD's time constant and step at SMP's fall, and SF2's line."""
    time = waves["time"]
    falls = wf.logic_edges(time, waves["smp"], "fall")
    if len(falls) != STATIC_SAMPLES + RAMP_SAMPLES:
        raise FitError(f"the readout run has {len(falls)} samples, expected {STATIC_SAMPLES + RAMP_SAMPLES}")

    def at(name, when):
        return wf.value_at(time, waves[name], when)

    static = falls[:STATIC_SAMPLES]
    vint = [at("vint", fall - BEFORE_EDGE) for fall in static]
    held = [at("hold", fall - BEFORE_EDGE) for fall in static]
    read_hold = [at("hold", fall + READ_DELAY) for fall in static]
    read_col = [at("col", fall + READ_DELAY) for fall in static]

    sf1_gain, sf1_offset, sf1_residual = line(vint, held, "SF1")
    sf2_gain, sf2_offset, sf2_residual = line(read_hold, read_col, "SF2")
    if not (0.5 < sf1_gain < 1.2 and 0.5 < sf2_gain < 1.2):
        raise FitError(f"follower gains {sf1_gain:.3f} and {sf2_gain:.3f} are not a follower's")
    step = float(np.mean(np.subtract(read_hold, held)))

    # A follower that tracks a ramp lags it by slope times its time constant.
    taus = []
    for fall in falls[STATIC_SAMPLES:]:
        end = fall - BEFORE_EDGE
        slope = (at("vint", end) - at("vint", end - RAMP_WINDOW)) / RAMP_WINDOW
        if slope <= 0:
            raise FitError("VINT does not rise through a ramp sample")
        lag = sf1_offset + sf1_gain * at("vint", end) - at("hold", end)
        taus.append(lag / (sf1_gain * slope))
    tau = float(np.mean(taus))
    if not 0 < tau < 2.5e-6:
        raise FitError(f"HOLD's time constant {tau * 1e6:.3f} us is outside 0 to 2.5 us")

    return {"SF1_GAIN": sf1_gain, "SF1_OFFSET": sf1_offset, "HOLD_TAU": tau, "HOLD_STEP": step,
            "SF2_GAIN": sf2_gain, "SF2_OFFSET": sf2_offset}, {"sf1_residual_mv": sf1_residual * 1e3,
                                                             "sf2_residual_mv": sf2_residual * 1e3}


def frame_times(waves, frame=0):
    """REF's fall, the start and end of integration and the end of the read phase of one frame, the first at 0."""
    time = waves["time"]
    wakes = wf.logic_edges(time, waves["pd"], "fall")
    if len(wakes) <= frame:
        raise FitError(f"the run holds {len(wakes)} frames, and frame {frame + 1} is read")
    wake = wakes[frame]
    opened = wf.first_after(wf.logic_edges(time, waves["ref"], "fall"), wake, "fall of REF")
    end = wf.first_after(wf.logic_edges(time, waves["smp"], "fall"), wake, "fall of SMP")
    start = wf.last_before(wf.logic_edges(time, waves["rst"], "fall"), end, "fall of RST")
    if not wake < opened < start < end:
        raise FitError("the phases are out of order")
    read = wf.read_time(time, waves["pd"], waves["smp"], wake)
    return opened, start, end, read


def capacitance(time, ramp, start, end, current=SCALE_CURRENT):
    """Integration capacitance from a ramp's least-squares slope, leaving out its first microsecond."""
    inside = (time >= start + PEDESTAL_DELAY) & (time <= end)
    if np.count_nonzero(inside) < 5:
        raise FitError("too few samples of the scale ramp")
    slope = np.polyfit(time[inside], ramp[inside], 1)[0]
    if slope <= 0:
        raise FitError("the scale ramp does not rise")
    return current / slope


def settling_law(time, current, v_in, drive=0.0, resistance=DETECTOR_RESISTANCE):
    """C_settle n V_T, the charge per e-fold of the injection current, from a dark column's settle.

    With the input node and G's drive known, the law C n V_T d(ln i)/dt = drive - v_in / R0 - i
    gives d(1/i)/dt = (1 + (v_in / R0 - drive) / i) / (C n V_T), with one unknown.
    """
    time, current, v_in = (np.asarray(values, dtype=float) for values in (time, current, v_in))
    if len(time) < 10 or len(current) != len(time) or len(v_in) != len(time):
        raise FitError("too few samples of the dark settle")
    if np.any(current <= 0):
        raise FitError("the dark column's injection current is not positive through the settle")
    if current[-1] >= current[0]:
        raise FitError("the dark column's injection current does not fall through the settle")
    slope = np.gradient(1 / current, time)
    basis = 1 + (v_in / resistance - drive) / current
    rate = float(np.dot(basis, slope) / np.dot(basis, basis))
    if rate <= 0:
        raise FitError("the dark current does not fall as the settling law has it")
    return 1 / rate


def injection_current(time, reset, gate, c_gate_vint):
    """The injection device's own current in a dark settle, from the current that RST carries into VRST.

    As the gate rises it pushes charge onto VINT through C_gate_vint, and RST carries that away too.
    """
    time, reset, gate = (np.asarray(values, dtype=float) for values in (time, reset, gate))
    if len(time) < 3 or len(reset) != len(time) or len(gate) != len(time):
        raise FitError("too few samples of the dark settle")
    return reset - c_gate_vint * np.gradient(gate, time)


def subthreshold_slope(current, source_gate):
    """n V_T of the injection device, its Vsg per e-fold of its current over the dark settle."""
    current, source_gate = np.asarray(current, dtype=float), np.asarray(source_gate, dtype=float)
    if len(current) < 10 or len(source_gate) != len(current):
        raise FitError("too few samples of the dark column's gate")
    if np.any(current <= 0):
        raise FitError("the dark column's injection current is not positive through the settle")
    if np.ptp(np.log(current)) < 1:
        raise FitError("the dark column's current spans too little to give n V_T")
    n_vt = float(np.polyfit(np.log(current), source_gate, 1)[0])
    if not 0.02 < n_vt < 0.08:
        raise FitError(f"n V_T of {n_vt * 1e3:.1f} mV is not a weak-inversion slope")
    return n_vt


def stored_offset(time, current, v_in, g_leak=0.0, c_az=1.0):
    """The stored offset d at 1 pA and IN's slope per e-fold of the injection current, from a dark column.

    IN less VDETCOM is -d + s ln(i / 1 pA) - q_G / C_az, where q_G = G_LEAK t is the
    charge that G has gained since REF opened (time counts from there).
    """
    time, current, v_in = (np.asarray(values, dtype=float) for values in (time, current, v_in))
    if len(time) < 10 or len(current) != len(time) or len(v_in) != len(time):
        raise FitError("too few samples of the dark column's input node")
    if np.any(current <= 0):
        raise FitError("the dark column's injection current is not positive through the settle")
    if np.ptp(np.log(current)) < 1:
        raise FitError("the dark column's current spans too little to give IN's slope")
    slope, intercept = np.polyfit(np.log(current / ONE_PICOAMP), v_in + g_leak * time / c_az, 1)
    if slope <= 0:
        raise FitError("the dark column's IN does not fall with its current")
    return float(-intercept), float(slope)


def stage(waves):
    """G's junction current, C_in, C_az and the couplings that RST's fall acts through, from the stage deck.

    The deck drives IN and the gate together, RST, VINT and the gate in turn, and
    gives the charge that reaches the held pins per volt at several frequencies,
    which must agree. C_in is what IN carries to every net that stays put, with
    the detector.
    """
    values = {}
    for name in STAGE_COLUMNS:
        if name not in waves:
            raise FitError(f"the stage run has no {name}")
        column = np.asarray(waves[name], dtype=float)
        if len(column) < 2:
            raise FitError(f"the stage run gives {name} at fewer than two frequencies")
        if np.max(np.abs(column - column[0])) > max(STAGE_AGREEMENT * abs(column[0]), STAGE_FLOOR):
            raise FitError(f"{name} differs between the stage run's frequencies, so it is not a capacitance")
        values[name] = float(column[0])
    if values["c_az"] <= 0 or values["c_in"] <= values["c_az"]:
        raise FitError("the stage run gives no capacitance from IN to G, or less at IN than to G alone")
    return {"G_LEAK": values["g_leak"], "C_IN": DETECTOR_CAPACITANCE + values["c_in"] - values["c_az"],
            "C_AZ": values["c_az"], "C_RST_IN": values["c_rst_in"], "C_RST_G": values["c_rst_g"],
            "C_VINT_IN": values["c_vint_in"], "C_VINT_G": values["c_vint_g"],
            "C_GATE_VINT": values["c_gate_vint"]}, {"C_GATE_IN": values["c_gate_in"]}


def stage_levels(waves):
    """The dark column's levels at the end of integration, at which the stage deck holds the input stage."""
    time = waves["time"]

    # the inject bench's frame, because SMP's rise in the first frame kicks VINT
    _, start, end, _ = frame_times(waves, inject.READ_FRAME)
    settled = end - BEFORE_EDGE

    def at(name, when=settled):
        return wf.value_at(time, waves[name], when)

    detcom = at("detcom")
    return {"level_in": detcom + at("in_0p"), "level_g": at("g_0p"), "level_gate": at("gate_0p"),
            "level_vint": at("vint_0p"), "level_detcom": detcom, "level_vrst": at("vint_0p", start - BEFORE_RESET)}


def gate_edge(time, gate, start, kick):
    """How far RST's edge pulls the gate down, and the time constant with which the amplifier takes it back.

    The gate falls by the edge with RST, stays there for a few ns and then
    rises towards the kick as kick - (edge + kick) exp(-t / tau), counted from
    its lowest point, so it is halfway tau ln 2 later. Without a coupling from
    RST to the gate (a schematic) there is no edge, and the gate rises towards
    the kick from the last moment it sits at its old level.
    """
    before = wf.value_at(time, gate, start - BEFORE_RESET)
    window = (time >= start + EDGE_WINDOW[0]) & (time <= start + EDGE_WINDOW[1])
    if np.count_nonzero(window) < 2:
        raise FitError("too few samples at RST's fall")
    edge = before - float(np.min(gate[window]))
    if edge > 0:
        levels = gate[window]
        lowest = time[window][len(levels) - 1 - int(np.argmin(levels[::-1]))]
    else:
        edge = 0.0
        if kick <= 0:
            raise FitError("RST's fall moves the injection gate neither down nor up")
        held = (time >= start) & (time <= start + EDGE_WINDOW[1]) & (gate <= before)
        lowest = float(time[held][-1]) if np.any(held) else start
    later = time >= lowest
    halfway = wf.crossings(time[later], gate[later], before + (kick - edge) / 2, "rise")
    if len(halfway) == 0 or halfway[0] > start + KICK_WINDOW[1]:
        raise FitError("the injection gate does not recover from RST's fall")
    return edge, (halfway[0] - lowest) / math.log(2)


def input_stage(waves, stage_parameters):
    """C_int, VRST, the pedestal, RST's swing and edge on the gate, the amplifier's time constant, I_start,
    and from the dark settle n V_T, the stored offset and C_settle, with the stage deck's parameters;
    also the 20 pA gate's kick, for comparison with the couplings' law."""
    time = waves["time"]

    # the inject bench's frame, because the scale ramp and the levels at SMP of the first carry SMP's kick
    opened, start, end, _ = frame_times(waves, inject.READ_FRAME)

    def at(name, when):
        return wf.value_at(time, waves[name], when)

    c_int = capacitance(time, waves["vint_1600p"], start, end)
    v_rst = at("vint_0p", start - BEFORE_RESET)
    pedestal = at("vint_0p", start + PEDESTAL_DELAY) - v_rst
    swing = at("rst", start - BEFORE_RESET) - at("rst", start + PEDESTAL_DELAY)
    if swing <= 0:
        raise FitError("RST does not fall at the start of integration")

    # RST's edge first couples GATE down, then the charge it took from IN leaves GATE high
    before = at("gate_20p", start - BEFORE_RESET)
    window = (time > start + KICK_WINDOW[0]) & (time < start + KICK_WINDOW[1])
    if np.count_nonzero(window) < 2:
        raise FitError("too few samples after RST's fall")
    gate_kick = float(np.max(waves["gate_20p"][window])) - before

    # RST carries the dark column's current into VRST; ngspice counts it negative
    reset = -waves["reset_0p"]
    window = (time > opened - HANDOVER_WINDOW[0]) & (time < opened - HANDOVER_WINDOW[1])
    if np.count_nonzero(window) < 2:
        raise FitError("too few samples in the hand-over")
    i_start = float(np.mean(reset[window]))
    if i_start <= 0:
        raise FitError("the injection device carries no current in the hand-over")

    # the dark settle: the device's current, its Vsg, its input node and then the law's charge
    g_leak, c_az = stage_parameters["G_LEAK"], stage_parameters["C_AZ"]
    g_to_in = (stage_parameters["C_IN"] + c_az) / c_az
    grid = np.arange(opened + SETTLE_FROM, start - SETTLE_MARGIN, SETTLE_GRID)
    v_in, gate = np.interp(grid, time, waves["in_0p"]), np.interp(grid, time, waves["gate_0p"])
    current = injection_current(grid, np.interp(grid, time, reset), gate, stage_parameters["C_GATE_VINT"])
    n_vt = subthreshold_slope(current, np.interp(grid, time, waves["detcom"]) + v_in - gate)
    offset, in_slope = stored_offset(grid - opened, current, v_in, g_leak, c_az)
    law_v_in = -offset + in_slope * np.log(current / ONE_PICOAMP) - g_leak * (grid - opened) / c_az
    c_settle = settling_law(grid, current, law_v_in, g_to_in * g_leak) / n_vt

    edge, amp_tau = gate_edge(time, waves["gate_20p"], start, gate_kick)

    parameters = {"C_INT": c_int, "V_RST": v_rst, "V_PEDESTAL": pedestal, "RST_SWING": swing, "N_VT": n_vt,
                  "I_START": i_start, "GATE_EDGE": edge, "AMP_TAU": amp_tau, "STORED_OFFSET": offset,
                  "IN_SLOPE": in_slope, "C_SETTLE": c_settle}
    parameters.update(stage_parameters)
    return parameters, {"GATE_KICK": gate_kick}
