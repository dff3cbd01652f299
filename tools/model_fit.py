"""Parameters of the real-number model from transistor runs of its blocks."""

import math

import numpy as np

import waveform as wf

PARAMETERS = ("C_INT", "C_SETTLE", "N_VT", "LOOP_GAIN", "I_START", "I_LEAK", "V_RST", "V_PEDESTAL", "GATE_KICK",
              "GATE_EDGE", "AMP_TAU",
              "SF1_GAIN", "SF1_OFFSET", "HOLD_TAU", "HOLD_STEP", "SF2_GAIN", "SF2_OFFSET")
READOUT_COLUMNS = ("smp", "vint", "hold", "col")
CHANNEL_COLUMNS = ("pd", "ref", "rst", "smp", "vint_0p", "vint_1600p", "in_20p", "in_1600p",
                   "gate_20p", "gate_1600p", "reset_0p")

# the readout deck's sample windows: six static levels, then two ramps
STATIC_SAMPLES = 6
RAMP_SAMPLES = 2

# read at the end of the read phase, as the channel benches do
READ_DELAY = wf.READ_END_CYCLES * wf.CLOCK_PERIOD
BEFORE_EDGE = 50e-9
RAMP_WINDOW = 1e-6

SCALE_CURRENT = 1.6e-9
LOW_CURRENT = 20e-12
DETECTOR_RESISTANCE = 1e9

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


def frame_times(waves):
    """REF's fall, the start and end of integration and the end of the read phase of the first frame."""
    time = waves["time"]
    wake = wf.logic_edges(time, waves["pd"], "fall")[0]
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


def settling_law(time, current, n_vt, loop_gain, i_start, resistance=DETECTOR_RESISTANCE):
    """C_settle and the leakage out of IN from a dark column's injection current.

    With no photocurrent the model's law is C n V_T d(ln i)/dt = -(i + v_in / R0 + I_leak),
    so d(1/i)/dt = a (1 + v_in / (R0 i)) + a I_leak / i with a = 1 / (C n V_T),
    which is linear in a and a I_leak.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if len(time) < 10:
        raise FitError("too few samples of the dark settle")
    if np.any(current <= 0):
        raise FitError("the dark column's injection current is not positive through the settle")
    if current[-1] >= current[0]:
        raise FitError("the dark column's injection current does not fall through the settle")
    inverse = 1 / current
    slope = np.gradient(inverse, time)
    v_in = n_vt / (1 + loop_gain) * np.log(current / i_start)
    basis = np.column_stack([1 + v_in / (resistance * current), inverse])
    (rate, rate_leak), *_ = np.linalg.lstsq(basis, slope, rcond=None)
    if rate <= 0:
        raise FitError("the dark current does not fall as the settling law has it")
    return 1 / (rate * n_vt), rate_leak / rate


def gate_edge(time, gate, start, kick):
    """How far RST's edge pulls the gate down, and the time constant with which the amplifier takes it back.

    The gate falls by the edge with RST, stays there for a few ns and then
    rises towards the kick as kick - (edge + kick) exp(-t / tau), counted from
    its lowest point, so it is halfway tau ln 2 later.
    """
    before = wf.value_at(time, gate, start - BEFORE_RESET)
    window = (time >= start + EDGE_WINDOW[0]) & (time <= start + EDGE_WINDOW[1])
    if np.count_nonzero(window) < 2:
        raise FitError("too few samples at RST's fall")
    edge = before - float(np.min(gate[window]))
    if edge <= 0:
        raise FitError("RST's fall does not pull the injection gate down")
    levels = gate[window]
    lowest = time[window][len(levels) - 1 - int(np.argmin(levels[::-1]))]
    later = time >= lowest
    halfway = wf.crossings(time[later], gate[later], before + (kick - edge) / 2, "rise")
    if len(halfway) == 0 or halfway[0] > start + KICK_WINDOW[1]:
        raise FitError("the injection gate does not recover from RST's fall")
    return edge, (halfway[0] - lowest) / math.log(2)


def input_stage(waves):
    """C_int, VRST, the pedestal, the gate's edge and kick, the amplifier's time constant, n V_T, A k, I_start, C_settle and the leakage out of IN."""
    time = waves["time"]
    opened, start, end, _ = frame_times(waves)

    def at(name, when):
        return wf.value_at(time, waves[name], when)

    c_int = capacitance(time, waves["vint_1600p"], start, end)
    v_rst = at("vint_0p", start - BEFORE_RESET)
    pedestal = at("vint_0p", start + PEDESTAL_DELAY) - v_rst

    # the injection device's Vsg and IN, both columns settled at the end of integration
    settled = end - BEFORE_EDGE
    sg_low = at("in_20p", settled) - at("gate_20p", settled)
    sg_high = at("in_1600p", settled) - at("gate_1600p", settled)
    decades = math.log(SCALE_CURRENT / LOW_CURRENT)
    n_vt = (sg_high - sg_low) / decades
    if not 0.02 < n_vt < 0.08:
        raise FitError(f"n V_T of {n_vt * 1e3:.1f} mV is not a weak-inversion slope")
    rise = at("in_1600p", settled) - at("in_20p", settled)
    if rise <= 0:
        raise FitError("IN does not rise with the photocurrent, so the loop gain cannot be read")
    loop_gain = n_vt * decades / rise - 1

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

    grid = np.arange(opened + SETTLE_FROM, start - SETTLE_MARGIN, SETTLE_GRID)
    c_settle, i_leak = settling_law(grid, np.interp(grid, time, reset), n_vt, loop_gain, i_start)

    edge, amp_tau = gate_edge(time, waves["gate_20p"], start, gate_kick)

    return {"C_INT": c_int, "V_RST": v_rst, "V_PEDESTAL": pedestal, "N_VT": n_vt,
            "LOOP_GAIN": loop_gain, "I_START": i_start, "GATE_KICK": gate_kick,
            "GATE_EDGE": edge, "AMP_TAU": amp_tau, "C_SETTLE": c_settle, "I_LEAK": i_leak}
