"""Sample-and-hold transfer: INL of HOLD against VINT at the sample, the swing and the pedestal."""

import re
import sys

import numpy as np

import linearity
import waveform as wf

LEVEL = re.compile(r"^(vint|hold)_(\d+)$")

# the pedestal is the step from just before SMP falls to the held level soon after
PEDESTAL_BEFORE = 5e-9
PEDESTAL_AFTER = 0.5e-6


def levels(waves):
    """Pairs of (VINT, HOLD) waves, one a level, in the order of their numbers."""
    found = {}
    for name, wave in waves.items():
        match = LEVEL.match(name)
        if match:
            found.setdefault(int(match.group(2)), {})[match.group(1)] = wave
        elif name.startswith(("vint", "hold")):
            raise wf.WaveformError(f"column {name} names no level")
    pairs = []
    for number in sorted(found):
        if set(found[number]) != {"vint", "hold"}:
            raise wf.WaveformError(f"level {number} lacks its VINT or HOLD column")
        pairs.append((found[number]["vint"], found[number]["hold"]))
    if len(pairs) < 3:
        raise wf.WaveformError(f"{len(pairs)} levels, three or more are needed")
    return pairs


def worst_pedestal(pedestals):
    """The pedestal of largest size, with its sign."""
    pedestals = np.asarray(pedestals, dtype=float)
    return float(pedestals[np.argmax(np.abs(pedestals))])


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "sample_hold.dat"), ("smp",))
    time = waves["time"]

    # the last sample of the run is the one judged
    sample = wf.logic_edges(time, waves["smp"], "fall")
    if len(sample) == 0:
        raise wf.WaveformError("SMP never falls")
    sample = sample[-1]
    read = sample + wf.READ_END_CYCLES * wf.CLOCK_PERIOD
    if read > time[-1]:
        raise wf.WaveformError(f"the run ends before the read at {read * 1e6:.3f} us")

    inputs, outputs, pedestals = [], [], []
    for vint, hold in levels(waves):
        inputs.append(wf.value_at(time, vint, sample))
        outputs.append(wf.value_at(time, hold, read))
        pedestals.append(wf.value_at(time, hold, sample + PEDESTAL_AFTER)
                         - wf.value_at(time, hold, sample - PEDESTAL_BEFORE))

    low, high = int(np.argmin(inputs)), int(np.argmax(inputs))
    return [
        ("inl_pct", linearity.transfer_inl_pct(inputs, outputs)),
        ("swing_v", outputs[high] - outputs[low]),
        ("vint_low_v", inputs[low]),
        ("vint_high_v", inputs[high]),
        ("pedestal_mv", worst_pedestal(pedestals) * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
