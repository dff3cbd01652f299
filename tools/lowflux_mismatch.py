#!/usr/bin/env python3
"""Low-flux efficiency and dark signal on each mismatch sample at tt (make lowflux-mismatch)."""

import os
import re
import statistics
import subprocess
import sys

import numpy as np

import inject
import waveform as wf
from provenance import revision, source_label

CONFIG = "signoff/jalir.toml"
BENCH = "lowflux_column"
CORNER = "tt"
SAMPLES = 20
WORKERS = 2
BUILD = "build/lowflux_mismatch"
RECORD = "doc/records/lowflux_mismatch.csv"

ELECTRON = 1.602176634e-19
DETECTOR_RESISTANCE = 1e9
WINDOW = 80e-6

# frames of the bench, counted from 0; frame 0 starts HOLD from its power-up level
DARK_FRAME, FRAME_5PA, FRAME_20PA, SCALE_FRAME = 1, 2, 3, 4
COLUMNS = ("rst", "smp", "vint", "offset")

# The reset level is read where a reset sample would take it, one cycle after
# RST falls, so RST's own pedestal is not counted as dark signal.
RESET_READ = 1e-6

# SMP's fall kicks VINT by about half a millivolt for some 10 ns, and each
# frame's time steps fall differently on that kick, so VINT is read this long
# before the edge.
SAMPLE_LEAD = 20e-9

# stretch at the end of the window over which the dark current's slope is fitted
END_STRETCH = 20e-6

BENCH_ENTRY = """
[[bench]]
name = "{bench}"
deck = "bench/{bench}.spice"
post = "python3 tools/lowflux_mismatch.py measure"
"""

# a row that only makes signoff run the bench on every sample
SAMPLED_ROW = """
[[spec]]
name = "lowflux_mismatch_samples"
about = "Injection efficiency at 5 pA on one column against its own dark frame (record only)"
figure = "{bench}.efficiency_5pa_pct"
min = 0
unit = "%"
samples = {samples}
statistic = "sigma"
stretch = true
"""

# record columns: figure printed by measure, its column name in the record
FIGURES = (
    ("offset_mv", "offset_mv"),
    ("efficiency_pct", "efficiency_20pa_pct"),
    ("efficiency_5pa_pct", "efficiency_5pa_pct"),
    ("dark_e", "dark_e"),
    ("dark_pa", "dark_pa"),
    ("r0_current_pa", "r0_current_pa"),
    ("end_current_pa", "end_current_pa"),
    ("settle_e", "settle_e"),
    ("pedestal_mv", "pedestal_mv"),
    ("dark_level_mv", "dark_level_mv"),
    ("scale_ff", "scale_ff"),
)

FIGURE = r"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$"


class MismatchError(Exception):
    pass


# one sample's figures

def frame_window(time, rst, smp, frame):
    """Integration window of the frame counted from 0: the fall of RST, and just before the fall of SMP."""
    samples = wf.logic_edges(time, smp, "fall")
    if len(samples) <= frame:
        raise wf.WaveformError(f"the run holds {len(samples)} frames, not frame {frame}")
    end = float(samples[frame]) - SAMPLE_LEAD
    start = wf.last_before(wf.logic_edges(time, rst, "fall"), end, "fall of RST")
    if frame > 0 and start < samples[frame - 1]:
        raise wf.WaveformError(f"frame {frame} has no fall of RST after the previous sample")
    return start, end


def end_slope(time, value, end):
    """Least-squares slope of value over the last END_STRETCH before end."""
    inside = (time >= end - END_STRETCH) & (time <= end)
    if np.count_nonzero(inside) < 5:
        raise wf.WaveformError("too few samples at the end of the dark window")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, f"{BENCH}.dat"), COLUMNS)
    time, vint = waves["time"], waves["vint"]

    windows = {frame: frame_window(time, waves["rst"], waves["smp"], frame)
               for frame in (DARK_FRAME, FRAME_5PA, FRAME_20PA, SCALE_FRAME)}
    dark_start, dark_end = windows[DARK_FRAME]
    scale_start, scale_end = windows[SCALE_FRAME]
    dark = wf.value_at(time, vint, dark_end)

    # efficiencies against this column's own dark frame
    figures = []
    for name, frame, current in (("efficiency_pct", FRAME_20PA, 20e-12),
                                 ("efficiency_5pa_pct", FRAME_5PA, 5e-12)):
        start, end = windows[frame]
        lit = wf.value_at(time, vint, end)
        if lit <= dark:
            raise wf.WaveformError(f"frame {frame} ends at or below the dark frame")
        charge = (lit - dark) * inject.capacitance(time, vint, scale_start, scale_end, dark, lit)
        figures.append((name, 100 * charge / (current * (end - start))))

    # dark signal from the reset level to the sample, on the scale at its own level
    reset_at = dark_start + RESET_READ
    reset = wf.value_at(time, vint, reset_at)
    capacitance = inject.capacitance(time, vint, scale_start, scale_end, reset, max(dark, reset))
    dark_charge = (dark - reset) * capacitance
    dark_current = dark_charge / (dark_end - reset_at)
    end_current = end_slope(time, vint, dark_end) * capacitance

    # the stored offset drives (VDETCOM - IN) / R0 into IN
    offset = wf.mean_over(time, waves["offset"], dark_start, dark_end)
    pedestal = reset - wf.value_at(time, vint, dark_start - 0.1e-6)

    figures += [
        ("offset_mv", 1e3 * offset),
        ("dark_e", dark_charge / ELECTRON),
        ("dark_pa", 1e12 * dark_current),
        ("r0_current_pa", -1e12 * offset / DETECTOR_RESISTANCE),
        ("end_current_pa", 1e12 * end_current),
        ("settle_e", (dark_charge - end_current * (dark_end - reset_at)) / ELECTRON),
        ("pedestal_mv", 1e3 * pedestal),
        ("dark_level_mv", 1e3 * dark),
        ("scale_ff", 1e15 * inject.capacitance(time, vint, scale_start, scale_end, dark,
                                               wf.value_at(time, vint, windows[FRAME_20PA][1]))),
    ]
    return figures


# the record over samples

def configuration(folder):
    with open(CONFIG) as handle:
        text = handle.read()
    path = os.path.join(folder, "jalir_mismatch.toml")
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/lowflux_mismatch.py from {CONFIG}\n" + text
                     + BENCH_ENTRY.format(bench=BENCH)
                     + SAMPLED_ROW.format(bench=BENCH, samples=SAMPLES))
    return path


def figure(path, name):
    """The one value printed under name in a run's log, or None where there is none."""
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        found = re.findall(FIGURE.format(name=re.escape(name)), handle.read(), re.MULTILINE)
    if len(found) > 1:
        raise MismatchError(f"{path} prints {name} {len(found)} times")
    return float(found[0]) if found else None


def sample_rows(folder, corner=CORNER, samples=SAMPLES):
    """(sample, {record column: value or None}) for each sample."""
    rows = []
    for sample in range(1, samples + 1):
        log = os.path.join(folder, "spec", BENCH, f"{corner}_sample_{sample}", "post.log")
        rows.append((sample, {column: figure(log, name) for name, column in FIGURES}))
    return rows


def spread(values):
    """(least, mean, sigma, greatest) of the values that were made."""
    made = [value for value in values if value is not None]
    if len(made) < 2:
        raise MismatchError("fewer than two samples printed a figure")
    return min(made), statistics.fmean(made), statistics.stdev(made), max(made)


def correlation(first, second):
    """Pearson correlation over the samples where both values were made."""
    pairs = [(a, b) for a, b in zip(first, second) if a is not None and b is not None]
    if len(pairs) < 3:
        raise MismatchError("fewer than three samples printed both figures")
    a, b = zip(*pairs)
    if statistics.pstdev(a) == 0 or statistics.pstdev(b) == 0:
        raise MismatchError("a figure does not vary over the samples")
    return statistics.correlation(a, b)


def against_other_columns(rows):
    """Each sample's efficiencies read against the next sample's dark frame, as two columns with their own draws.

    This is how a lit column reads against a dark column elsewhere in the
    array, so the difference in their reset pedestals and dark currents shows
    as efficiency. Samples are taken in a ring; those with a figure missing
    are left out.
    """
    made = [values for _, values in rows if None not in values.values()]
    if len(made) < 2:
        raise MismatchError("fewer than two samples printed every figure")
    crossed = {"efficiency_5pa_pct": [], "efficiency_20pa_pct": []}
    for index, values in enumerate(made):
        other = made[(index + 1) % len(made)]
        shift = (values["dark_level_mv"] - other["dark_level_mv"]) * 1e-3 * values["scale_ff"] * 1e-15
        for column, current in (("efficiency_5pa_pct", 5e-12), ("efficiency_20pa_pct", 20e-12)):
            crossed[column].append(values[column] + 100 * shift / (current * WINDOW))
    return crossed


def summary(rows):
    """Lines that state the spread of each figure and what the dark signal moves with."""
    columns = {column: [values[column] for _, values in rows] for _, column in FIGURES}
    lines = []
    for _, column in FIGURES:
        low, mean, sigma, high = spread(columns[column])
        lines.append(f"{column}: {low:.3f} to {high:.3f}, mean {mean:.3f}, sigma {sigma:.3f}")
    for other in ("r0_current_pa", "end_current_pa", "offset_mv"):
        lines.append(f"correlation of dark_pa with {other}: {correlation(columns['dark_pa'], columns[other]):.2f}")
    lines.append("correlation of efficiency_5pa_pct with efficiency_20pa_pct: "
                 f"{correlation(columns['efficiency_5pa_pct'], columns['efficiency_20pa_pct']):.2f}")
    crossed = against_other_columns(rows)
    for column, values in crossed.items():
        low, mean, sigma, high = spread(values)
        lines.append(f"{column} against the next sample's dark frame: {low:.3f} to {high:.3f}, "
                     f"mean {mean:.3f}, sigma {sigma:.3f}")
    return lines


def write_record(path, rows, made_by, source, lines):
    with open(path, "w") as handle:
        handle.write(f"# generated by make lowflux-mismatch (tools/lowflux_mismatch.py) at commit {made_by}: "
                     f"{source}, corner {CORNER}, {len(rows)} mismatch samples, "
                     "each one column through a dark, a 5 pA, a 20 pA and a 1.6 nA frame\n")
        for line in lines:
            handle.write(f"# {line}\n")
        handle.write("sample," + ",".join(column for _, column in FIGURES) + ",status\n")
        for sample, values in rows:
            cells = ["" if values[column] is None else f"{values[column]:.4f}" for _, column in FIGURES]
            status = "no figure" if None in values.values() else "ran"
            handle.write(f"{sample},{','.join(cells)},{status}\n")


def main():
    os.makedirs(BUILD, exist_ok=True)
    made_by, source = revision(ignore=(RECORD,)), source_label(CONFIG)
    path = configuration(BUILD)
    out = os.path.join(BUILD, "run")
    result = subprocess.run(["signoff", "sim", path, BENCH, "--corner", CORNER,
                             "--samples", str(SAMPLES), "-j", str(WORKERS), "--out", out],
                            capture_output=True, text=True)
    rows = sample_rows(out)
    failed = [sample for sample, values in rows if None in values.values()]
    try:
        lines = summary(rows)
    except MismatchError as error:
        lines = [f"no summary: {error}"]

    write_record(RECORD, rows, made_by, source, lines)
    for line in lines:
        print(line)
    if failed:
        output = (result.stdout + result.stderr).strip().splitlines()
        print(f"samples with no figure: {failed}; {output[-1] if output else f'exit {result.returncode}'}")
    return 1 if failed or lines[0].startswith("no summary") else 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["measure"]:
        sys.exit(wf.main_guard(measure, sys.argv[1:]))
    try:
        sys.exit(main())
    except (OSError, MismatchError) as error:
        print(f"lowflux_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
