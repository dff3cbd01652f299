"""Frame figures: swing at 1 nA on COL (lit less dark), hold droop and active power from VDDA."""

import sys

import waveform as wf

COLUMNS = ("pd", "smp", "col_dark", "col_lit", "vdda_lit", "i(vdda_lit)")

# The droop runs from cycle 422 to the last read cycle (429). RST rises at the
# start of 421 and VINT's fall steps HOLD by about 0.1 mV through the open
# sample switch, which is a held offset and not droop.
DROOP_FROM_CYCLES = 2


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "frame.dat"), COLUMNS)
    time = waves["time"]

    # active window: the power-down phase is low
    wake = wf.logic_edges(time, waves["pd"], "fall")[0]
    sleep = wf.first_after(wf.logic_edges(time, waves["pd"], "rise"), wake, "rise of PD")
    read = wf.read_time(time, waves["pd"], waves["smp"], wake)

    lit = wf.value_at(time, waves["col_lit"], read)
    swing = lit - wf.value_at(time, waves["col_dark"], read)

    droop_start = read - (wf.READ_END_CYCLES - DROOP_FROM_CYCLES) * wf.CLOCK_PERIOD
    droop = abs(lit - wf.value_at(time, waves["col_lit"], droop_start))

    # ngspice counts a supply's delivered current as negative
    power = wf.mean_over(time, -waves["vdda_lit"] * waves["i(vdda_lit)"], wake, sleep)
    if power <= 0:
        raise wf.WaveformError(f"VDDA delivers no power ({power * 1e6:.3f} uW): check the current's sign")
    return [("swing_v", swing), ("hold_droop_mv", droop * 1e3), ("active_uw", power * 1e6)]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
