#!/usr/bin/env python3
"""Phase margin from Tian's two AC runs: the injection loop (loop bench) or the auto-zero loop (azloop bench)."""

import os
import sys

import numpy as np

import waveform

CURRENTS = ("20p", "1600p")
IN_OFFSET_LIMIT = 5e-3
CURRENT_TOLERANCE = 0.05

# amplifier output range in auto-zero, as the bias bench holds GATE
OUT_LOW = 0.2
OUT_HEADROOM = 0.3


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata file of an AC run with a header line and `columns` numeric columns."""
    try:
        _, table = waveform.read_table(path, "frequency")
    except waveform.WaveformError as error:
        raise MeasurementError(str(error)) from None
    if table.shape[1] != columns:
        raise MeasurementError(f"{path}: expected {columns} columns")
    return table


def loop_gain(voltage_run, current_run):
    """Return ratio T from Tian's runs, with the probe source from OUT (driver) to GATE (load).

    voltage_run columns: frequency, v(out) re/im, v(gate) re/im, with the probe at 1 V.
    current_run columns: frequency, i(vprobe) re/im, with 1 A injected into GATE.
    """
    frequency = voltage_run[:, 0]
    if current_run.shape[0] != frequency.size or not np.allclose(current_run[:, 0], frequency):
        raise MeasurementError("the two runs have different frequencies")
    v_out = voltage_run[:, 1] + 1j * voltage_run[:, 2]
    v_gate = voltage_run[:, 3] + 1j * voltage_run[:, 4]
    i_probe = current_run[:, 1] + 1j * current_run[:, 2]

    # Middlebrook's voltage and current ratios combine into the return ratio
    t_voltage = -v_out / v_gate
    t_current = i_probe / (1 - i_probe)
    return frequency, (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, gain):
    """Margin in degrees at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the first frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise MeasurementError("loop gain never falls through 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError("loop gain is not negative feedback at the first frequency")
    k = falls[0]
    log_magnitude = np.log(magnitude[k:k + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180.0 + crossing_phase


def read_operating_point(path, names=("in_error", "injected", "photocurrent")):
    """Lines `name = value`, returned in the order of names."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: unreadable line {line.strip()!r}")
            if not equals:
                raise MeasurementError(f"{path}: unreadable line {line.strip()!r}")
    try:
        point = [values[name] for name in names]
    except KeyError as error:
        raise MeasurementError(f"{path}: no {error}")
    if not np.all(np.isfinite(point)):
        raise MeasurementError(f"{path}: not a number")
    return point


def check_operating_point(path):
    """Injection loop: IN at VDETCOM and the photocurrent through the injection device."""
    in_error, injected, photocurrent = read_operating_point(path)
    if abs(in_error) > IN_OFFSET_LIMIT:
        raise MeasurementError(f"{path}: IN is {in_error * 1e3:.2f} mV from VDETCOM")
    if photocurrent <= 0 or abs(injected / photocurrent - 1) > CURRENT_TOLERANCE:
        raise MeasurementError(f"{path}: injected {injected:.4g} A against {photocurrent:.4g} A")


def check_autozero_point(path):
    """Auto-zero loop: IN held at VDETCOM by REF, OUT inside the amplifier's range."""
    in_error, out, supply = read_operating_point(path, ("in_error", "out", "supply"))
    if abs(in_error) > IN_OFFSET_LIMIT:
        raise MeasurementError(f"{path}: IN is {in_error * 1e3:.2f} mV from VDETCOM")
    if not OUT_LOW < out < supply - OUT_HEADROOM:
        raise MeasurementError(f"{path}: OUT at {out:.3f} V is outside {OUT_LOW} V to VDDA less {OUT_HEADROOM} V")


# file prefix and operating-point check of each bench
LOOPS = {
    "loop": ("loop", check_operating_point),
    "azloop": ("azloop", check_autozero_point),
}


def least_margin(folder, loop="loop"):
    prefix, check = LOOPS[loop]
    margins = []
    for current in CURRENTS:
        check(os.path.join(folder, f"{prefix}_op_{current}"))
        voltage_run = read_table(os.path.join(folder, f"{prefix}_v_{current}"), 5)
        current_run = read_table(os.path.join(folder, f"{prefix}_i_{current}"), 3)
        margin = phase_margin(*loop_gain(voltage_run, current_run))
        print(f"# margin at {current}A: {margin:.2f} deg")
        margins.append(margin)
    return min(margins)


def main(arguments):
    if len(arguments) > 1 or arguments and arguments[0] not in LOOPS:
        print(f"phase_margin: usage: phase_margin.py [{' | '.join(LOOPS)}]", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phase_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margin = least_margin(folder, *arguments)
    except MeasurementError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
