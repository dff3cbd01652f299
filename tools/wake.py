"""Wake-up time: PD fall to integration of the shortest frame whose 500 pA swing is within 1% of the product frame's.

Frame F has phases pd_F, rst_F and smp_F, a lit column col_F and a dark twin
dark_F. The frame named product is the reference and never a candidate.
"""

import re
import sys

import waveform as wf

TOLERANCE = 0.01
REFERENCE = "product"
PD_NAME = re.compile(r"^pd_(\w+)$")


def frame_timing(time, pd, rst, smp):
    """PD fall, the RST fall that starts integration, and the read time of one frame."""
    wake = wf.logic_edges(time, pd, "fall")[0]
    sample = wf.first_after(wf.logic_edges(time, smp, "rise"), wake, "rise of SMP")

    # RST also falls when auto-zero starts, so integration starts at its last fall before SMP
    integrate = wf.last_before(wf.logic_edges(time, rst, "fall"), sample, "fall of RST")
    if integrate < wake:
        raise wf.WaveformError("RST does not fall between PD's fall and SMP's rise")
    return wake, integrate, wf.read_time(time, pd, smp, wake)


def wake_time(times, errors):
    """Shortest time whose frame passes, with every longer frame passing too."""
    pairs = sorted(zip(times, errors))
    if not pairs:
        raise wf.WaveformError("no short frames")
    shortest = None
    for time, error in reversed(pairs):
        if error > TOLERANCE:
            break
        shortest = time
    if shortest is None:
        raise wf.WaveformError(
            f"the longest short frame ({pairs[-1][0] * 1e6:.1f} us) is {100 * pairs[-1][1]:.2f}% off the product frame")
    return shortest


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "wake.dat"))
    time = waves["time"]

    swings, times = {}, {}
    for name in waves:
        match = PD_NAME.match(name)
        if not match:
            continue
        frame = match.group(1)
        needed = [f"rst_{frame}", f"smp_{frame}", f"col_{frame}", f"dark_{frame}"]
        missing = [column for column in needed if column not in waves]
        if missing:
            raise wf.WaveformError(f"frame {frame} has no {', '.join(missing)}")
        wake, integrate, read = frame_timing(time, waves[name], waves[f"rst_{frame}"], waves[f"smp_{frame}"])
        times[frame] = integrate - wake
        swings[frame] = wf.value_at(time, waves[f"col_{frame}"], read) - wf.value_at(time, waves[f"dark_{frame}"], read)

    if REFERENCE not in swings:
        raise wf.WaveformError(f"no {REFERENCE} frame")
    reference = swings.pop(REFERENCE)
    times.pop(REFERENCE)
    if reference <= 0:
        raise wf.WaveformError(f"the product frame's swing is {reference:.4f} V")

    frames = sorted(swings, key=times.get)
    errors = [abs(swings[frame] - reference) / reference for frame in frames]
    for frame, error in zip(frames, errors):
        print(f"{frame}: {times[frame] * 1e6:.2f} us to integration, swing {swings[frame]:.5f} V, "
              f"{100 * error:.3f}% off {reference:.5f} V", file=sys.stderr)
    return [("wake_time_us", wake_time([times[frame] for frame in frames], errors) * 1e6)]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
