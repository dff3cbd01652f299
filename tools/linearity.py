"""Integration INL: largest distance of COL from its least-squares line, as a share of full scale.

Each column col_<N>p is a frame at N pA. COL is taken at the end of the read
phase (cycle 429), and full scale is the fitted slope times the largest
photocurrent.
"""

import re
import sys

import numpy as np

import waveform as wf

NAME = re.compile(r"^col_(\d+(?:\.\d+)?)p$")


def inl_pct(currents, outputs):
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(currents) < 3 or len(currents) != len(outputs):
        raise wf.WaveformError("an INL fit needs three or more frames")
    slope, offset = np.polyfit(currents, outputs, 1)
    full_scale = abs(slope) * np.max(currents)
    if full_scale <= 0:
        raise wf.WaveformError("the output does not move with the photocurrent")
    residual = outputs - (offset + slope * currents)
    return 100 * float(np.max(np.abs(residual))) / full_scale


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "linearity.dat"), ("pd", "smp"))
    time = waves["time"]
    wake = wf.logic_edges(time, waves["pd"], "fall")[0]
    read = wf.read_time(time, waves["pd"], waves["smp"], wake)

    currents, outputs = [], []
    for name, wave in waves.items():
        match = NAME.match(name)
        if match:
            currents.append(float(match.group(1)) * 1e-12)
            outputs.append(wf.value_at(time, wave, read))
        elif name.startswith("col"):
            raise wf.WaveformError(f"column {name} names no photocurrent")
    return [("inl_pct", inl_pct(currents, outputs))]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
