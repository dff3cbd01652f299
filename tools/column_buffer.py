"""Column buffer transfer INL: COL against HOLD 9 us after the hold switch opens."""

import re
import sys

import waveform as wf
from linearity import largest_residual, transfer_inl_pct

LEVEL = re.compile(r"^(hold|col)_(\d+)$")

# the read phase ends nine cycles after SMP falls
READ_DELAY = wf.READ_END_CYCLES * wf.CLOCK_PERIOD

LEVELS_NEEDED = 7


def levels(waves):
    """HOLD and COL waveforms paired by level number."""
    holds, cols = {}, {}
    for name, wave in waves.items():
        match = LEVEL.match(name)
        if match:
            kind, number = match.groups()
            (holds if kind == "hold" else cols)[int(number)] = wave
        elif name.startswith(("hold", "col")):
            raise wf.WaveformError(f"column {name} names no level")
    if set(holds) != set(cols):
        unpaired = sorted(set(holds) ^ set(cols))
        raise wf.WaveformError(f"levels {unpaired} lack their HOLD or COL column")
    if len(holds) < LEVELS_NEEDED:
        raise wf.WaveformError(f"{len(holds)} levels, at least {LEVELS_NEEDED} needed")
    return [(holds[number], cols[number]) for number in sorted(holds)]


def read_time(time, smp):
    """End of the read phase: nine cycles after the only fall of SMP."""
    falls = wf.logic_edges(time, smp, "fall")
    if len(falls) != 1:
        raise wf.WaveformError(f"SMP falls {len(falls)} times, once expected")
    read = falls[0] + READ_DELAY
    if read > time[-1]:
        raise wf.WaveformError(f"the run ends before the read at {read * 1e6:.3f} us")
    return read


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "column_buffer.dat"), ("smp",))
    time = waves["time"]
    read = read_time(time, waves["smp"])
    holds, cols = [], []
    for hold, col in levels(waves):
        holds.append(wf.value_at(time, hold, read))
        cols.append(wf.value_at(time, col, read))

    gain, _ = largest_residual(holds, cols)
    swing = gain * (max(holds) - min(holds))
    return [
        ("inl_pct", transfer_inl_pct(holds, cols)),
        ("swing_v", swing),
        ("gain", gain),
    ]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
