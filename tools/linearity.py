"""Integration INL: largest distance from the least-squares line, as a share of full scale.

Each column col_<N>p is a frame at N pA. COL is taken at the end of the read
phase (cycle 429), and full scale is the fitted slope times the largest
photocurrent.
"""

import re
import sys

import numpy as np

import waveform as wf

NAME = re.compile(r"^col_(\d+(?:\.\d+)?)p$")


def largest_residual(inputs, outputs):
    """Slope of the least-squares line and the largest distance of an output from it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise wf.WaveformError("an INL fit needs three or more points, one output each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise wf.WaveformError("an INL fit needs finite inputs and outputs")
    slope, offset = np.polyfit(inputs, outputs, 1)
    residual = outputs - (offset + slope * inputs)
    return slope, float(np.max(np.abs(residual)))


def inl_pct(currents, outputs):
    """INL of frames at each photocurrent; full scale runs from 0 to the largest current."""
    slope, residual = largest_residual(currents, outputs)
    full_scale = abs(slope) * np.max(np.asarray(currents, dtype=float))
    if full_scale <= 0:
        raise wf.WaveformError("the output does not move with the photocurrent")
    return 100 * residual / full_scale


def transfer_inl_pct(inputs, outputs):
    """INL of a block's transfer; full scale is the fitted swing over the inputs' range."""
    slope, residual = largest_residual(inputs, outputs)
    inputs = np.asarray(inputs, dtype=float)
    full_scale = abs(slope) * (np.max(inputs) - np.min(inputs))
    # a flat output fits a slope of rounding error, not zero
    if full_scale <= 1e-9 * np.max(np.abs(outputs)):
        raise wf.WaveformError("the output does not move with the input")
    return 100 * residual / full_scale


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
