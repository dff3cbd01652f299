"""Wake-up time: the shortest wake phase after which the 500 pA swing is within 1% of a long wake's.

Channel k has its own PD, pd_<k>, and output col_<k>; the wake phase is
measured from its PD fall to the rise of AZ. The channel with the longest wake
phase is the reference, and col_dark (dark, longest wake) gives its swing.
"""

import re
import sys

import waveform as wf

TOLERANCE = 0.01
PD_NAME = re.compile(r"^pd_(\w+)$")


def wake_time(wakes, errors):
    """Shortest wake after which every longer one is within tolerance too."""
    pairs = sorted(zip(wakes, errors))
    if len(pairs) < 2:
        raise wf.WaveformError("a wake-up search needs two or more wake phases")
    shortest = pairs[-1][0]
    for wake, error in reversed(pairs):
        if error > TOLERANCE:
            break
        shortest = wake
    return shortest


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "wake.dat"), ("az", "smp", "col_dark"))
    time = waves["time"]
    auto_zero = wf.logic_edges(time, waves["az"], "rise")[0]
    sample = wf.first_after(wf.logic_edges(time, waves["smp"], "fall"), auto_zero, "fall of SMP")

    wakes, outputs = [], []
    for name, wave in waves.items():
        match = PD_NAME.match(name)
        if not match:
            continue
        column = f"col_{match.group(1)}"
        if column not in waves:
            raise wf.WaveformError(f"{name} has no {column}")
        wake = auto_zero - wf.last_before(wf.logic_edges(time, wave, "fall"), auto_zero, f"fall of {name}")
        wakes.append(wake)
        outputs.append(wf.value_at(time, waves[column], sample))
    if not wakes:
        raise wf.WaveformError("no wake-phase channels")

    reference = outputs[wakes.index(max(wakes))]
    swing = reference - wf.value_at(time, waves["col_dark"], sample)
    if swing <= 0:
        raise wf.WaveformError(f"the reference swing is {swing:.4f} V")
    errors = [abs(output - reference) / swing for output in outputs]
    return [("wake_time_us", wake_time(wakes, errors) * 1e6)]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
