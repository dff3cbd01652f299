#!/usr/bin/env python3
"""Writes the loop bench files of two synthetic two-pole loops (tests/test_phase_margin.py)."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def two_pole_loop(frequency, unity_hz, second_pole_hz):
    """T(s) = T0 / ((1 + s/p1)(1 + s/p2)) with T0 p1 = 2 pi unity_hz and p1 at 10 Hz."""
    s = 2j * np.pi * frequency
    first_pole = 2 * np.pi * 10.0
    dc_gain = 2 * np.pi * unity_hz / first_pole
    return dc_gain / ((1 + s / first_pole) * (1 + s / (2 * np.pi * second_pole_hz)))


def tian_runs(frequency, loop):
    """What the bench reads for a driver of 1 kOhm output impedance into a 1 kOhm load.

    The driver is an ideal source -G v(GATE) behind Z_out, the load Z_in, so that
    T = G Z_in / (Z_in + Z_out). Equal impedances make the voltage ratio alone wrong by 2.
    """
    z_out = np.full(frequency.shape, 1e3, dtype=complex)
    z_in = np.full(frequency.shape, 1e3, dtype=complex)
    drive = loop * (z_in + z_out) / z_in

    # voltage injection: V(GATE) - V(OUT) = 1
    v_gate = 1 / (1 + drive + z_out / z_in)
    v_out = v_gate - 1

    # current injection: 1 A into GATE, probe current from GATE to OUT
    node = 1 / (1 / z_in + (1 + drive) / z_out)
    i_probe = (1 + drive) * node / z_out
    return v_out, v_gate, i_probe


def write_runs(folder, prefix, current, unity_hz, second_pole_hz, driver="out", load="gate"):
    os.makedirs(folder, exist_ok=True)
    frequency = np.logspace(2, 9, 141)
    v_out, v_gate, i_probe = tian_runs(frequency, two_pole_loop(frequency, unity_hz, second_pole_hz))
    with open(os.path.join(folder, f"{prefix}_v_{current}"), "w") as handle:
        handle.write(f" frequency v({driver}) v({driver}) v({load}) v({load})\n")
        for row in zip(frequency, v_out.real, v_out.imag, v_gate.real, v_gate.imag):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    with open(os.path.join(folder, f"{prefix}_i_{current}"), "w") as handle:
        handle.write(" frequency i(vprobe) i(vprobe)\n")
        for row in zip(frequency, i_probe.real, i_probe.imag):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def write_case(folder, current, unity_hz, second_pole_hz, in_error=1e-4, injected_ratio=1.0):
    write_runs(folder, "loop", current, unity_hz, second_pole_hz)
    photocurrent = {"20p": 20e-12, "1600p": 1.6e-9}[current]
    with open(os.path.join(folder, f"loop_op_{current}"), "w") as handle:
        handle.write(f"in_error = {in_error:e}\n")
        handle.write(f"injected = {photocurrent * injected_ratio:e}\n")
        handle.write(f"photocurrent = {photocurrent:e}\n")


def write_autozero_case(folder, current, unity_hz, second_pole_hz, in_error=1e-4, out=0.57, supply=1.8):
    """The auto-zero loop bench's files: the probe sits between the replica switch and G."""
    write_runs(folder, "azloop", current, unity_hz, second_pole_hz, driver="replica", load="g")
    with open(os.path.join(folder, f"azloop_op_{current}"), "w") as handle:
        handle.write(f"in_error = {in_error:e}\n")
        handle.write(f"out = {out:e}\n")
        handle.write(f"supply = {supply:e}\n")


def main():
    # 51.83 deg at 20 pA, 65.53 deg at 1.6 nA
    write_case(os.path.join(HERE, "phase_margin_two_pole"), "20p", 1e5, 1e5)
    write_case(os.path.join(HERE, "phase_margin_two_pole"), "1600p", 1e5, 2e5)

    # the other order: 65.53 deg at 20 pA, 51.83 deg at 1.6 nA
    write_autozero_case(os.path.join(HERE, "phase_margin_autozero"), "20p", 1e5, 2e5)
    write_autozero_case(os.path.join(HERE, "phase_margin_autozero"), "1600p", 1e5, 1e5)


if __name__ == "__main__":
    main()
