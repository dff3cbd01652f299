"""Power-down supply current: VDDA current averaged over the power-down phase that follows a frame.

The window starts SETTLING after PD rises, once the edges of the power-down
have passed, and ends where PD falls again or the run ends.
"""

import sys

import waveform as wf

# The bias lines park and the phase charge settles within a few us of PD's
# rise, so 20 us clears the edges while the slow tail of COL charging the bus
# through SF2 stays in the average, where it belongs.
SETTLING = 20e-6

# least window that still averages the bus tail
MINIMUM_WINDOW = 100e-6


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "powerdown.dat"), ("pd", "vdda", "i(vdda)"))
    time = waves["time"]

    wake = wf.logic_edges(time, waves["pd"], "fall")[0]
    sleep = wf.first_after(wf.logic_edges(time, waves["pd"], "rise"), wake, "rise of PD")
    start = sleep + SETTLING
    later_wakes = [t for t in wf.logic_edges(time, waves["pd"], "fall") if t > sleep]
    end = later_wakes[0] if later_wakes else time[-1]
    if end - start < MINIMUM_WINDOW:
        raise wf.WaveformError(f"the power-down window is only {(end - start) * 1e6:.1f} us")

    # ngspice counts a supply's delivered current as negative
    current = wf.mean_over(time, -waves["i(vdda)"], start, end)
    if current <= 0:
        raise wf.WaveformError(f"VDDA delivers no current ({current * 1e9:.3f} nA): check the sign")
    return [("supply_na", current * 1e9)]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
