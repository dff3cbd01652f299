"""Waveform reading and the few measurements that the channel benches share."""

import math
import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def plain_name(name):
    """Node voltages are known by the node's name: v(col_dark) is col_dark."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_table(path, scale):
    """Header names and numbers of an ngspice wrdata file whose first column is scale."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = [plain_name(name) for name in lines[0]]
    if names[0] != scale:
        raise WaveformError(f"{path}: first column is {names[0]!r}, not {scale}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: nan or inf in the data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    return names, data


def read(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = read_table(path, "time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names")

    waves = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if plain_name(name) not in waves]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    return waves


def crossings(time, value, level, edge):
    """Times where value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_edges(time, value, edge):
    """Edges of a phase signal at half its own swing."""
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.5:
        raise WaveformError(f"phase signal swings only {high - low:.3f} V")
    return crossings(time, value, 0.5 * (low + high), edge)


def first_after(times, start, what):
    later = [t for t in times if t > start]
    if not later:
        raise WaveformError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def last_before(times, end, what):
    earlier = [t for t in times if t < end]
    if not earlier:
        raise WaveformError(f"no {what} before {end * 1e6:.3f} us")
    return earlier[-1]


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when * 1e6:.3f} us lies outside the run")
    return float(np.interp(when, time, value))


def mean_over(time, value, start, end):
    """Time average of a piecewise-linear waveform over [start, end]."""
    if not (time[0] <= start < end <= time[-1]):
        raise WaveformError(f"window {start * 1e6:.3f} to {end * 1e6:.3f} us lies outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, end)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def run_folder_file(argv, default_name):
    """The data file: the first argument, or default_name in the signoff run folder."""
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("no file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, default_name)


def report(figures):
    for name, number in figures:
        if not math.isfinite(number):
            raise WaveformError(f"{name} is not a finite number")
    for name, number in figures:
        print(f"{name} = {number:.6g}")


def main_guard(measure, argv):
    """Run a measurement; any failure prints the reason and exits non-zero with no figure."""
    try:
        report(measure(argv))
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


CLOCK_PERIOD = 1e-6

# the read phase runs from the fall of SMP (cycle 420) to PD (cycle 430)
READ_END_CYCLES = 9


def read_time(time, pd, smp, wake):
    """Start of cycle 429, the last of the read phase, of the frame that PD's fall at wake starts."""
    sample_end = first_after(logic_edges(time, smp, "fall"), wake, "fall of SMP")
    read = sample_end + READ_END_CYCLES * CLOCK_PERIOD
    sleep = [t for t in logic_edges(time, pd, "rise") if t > wake]
    if sleep and sleep[0] < read:
        raise WaveformError(f"PD rises at {sleep[0] * 1e6:.3f} us, inside the read phase")
    if read > time[-1]:
        raise WaveformError(f"the run ends before the end of the read phase ({read * 1e6:.3f} us)")
    return read
