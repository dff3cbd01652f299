"""Frame figures: swing at 1 nA on COL (lit less dark) and active power from VDDA."""

import sys

import waveform as wf

COLUMNS = ("pd", "smp", "col_dark", "col_lit", "vdda_lit", "i(vdda_lit)")


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "frame.dat"), COLUMNS)
    time = waves["time"]

    # active window: the power-down phase is low
    wake = wf.logic_edges(time, waves["pd"], "fall")[0]
    sleep = wf.first_after(wf.logic_edges(time, waves["pd"], "rise"), wake, "rise of PD")
    sample = wf.first_after(wf.logic_edges(time, waves["smp"], "fall"), wake, "fall of SMP")

    swing = wf.value_at(time, waves["col_lit"], sample) - wf.value_at(time, waves["col_dark"], sample)

    # ngspice counts a supply's delivered current as negative
    power = wf.mean_over(time, -waves["vdda_lit"] * waves["i(vdda_lit)"], wake, sleep)
    if power <= 0:
        raise wf.WaveformError(f"VDDA delivers no power ({power * 1e6:.3f} uW): check the current's sign")
    return [("swing_v", swing), ("active_uw", power * 1e6)]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
