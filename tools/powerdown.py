"""Power-down supply current: VDDA current averaged over the last 100 us, PD high throughout."""

import sys

import numpy as np

import waveform as wf

WINDOW = 100e-6


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "powerdown.dat"), ("pd", "vdda", "i(vdda)"))
    time = waves["time"]
    end = time[-1]
    start = end - WINDOW

    pd = waves["pd"][time >= start]
    if np.min(pd) < 0.9 * np.max(waves["vdda"]):
        raise wf.WaveformError("PD is not high throughout the window")

    # ngspice counts a supply's delivered current as negative
    current = wf.mean_over(time, -waves["i(vdda)"], start, end)
    if current <= 0:
        raise wf.WaveformError(f"VDDA delivers no current ({current * 1e9:.3f} nA): check the sign")
    return [("supply_na", current * 1e9)]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
