"""Transfer, INL and efficiency plots for the datasheet, from the model sweep record (make plots)."""

import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RECORD = "doc/records/model_sweep.csv"
TRANSISTORS = "build/model_fit/spec/model/tt/command.log"
TRANSFER = "doc/transfer.png"
EFFICIENCY = "doc/efficiency.png"
INL_RANGE = (20.0, 1600.0)  # pA
TRANSISTOR_LINE = re.compile(r"^efficiency_(20pa|5pa)_transistor_pct = ([0-9.eE+-]+)$")


def read_sweep(path):
    """Photocurrent (pA), COL and efficiency of every point of the sweep; a failed point fails."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no points")
    failed = [row["photocurrent_pa"] for row in rows if row["status"] != "ran"]
    if failed:
        raise ValueError(f"{path}: points {', '.join(failed)} did not run")
    current = np.array([float(row["photocurrent_pa"]) for row in rows])
    col = np.array([float(row["col_v"]) for row in rows])
    efficiency = np.array([float(row["efficiency_pct"]) for row in rows])
    return current, col, efficiency


def inl_residual(current, col):
    """Distance from the least-squares line over the INL range, as a share of full scale (%)."""
    inside = (current >= INL_RANGE[0] * 0.999) & (current <= INL_RANGE[1] * 1.001)
    slope, offset = np.polyfit(current[inside], col[inside], 1)
    full_scale = abs(slope) * np.max(current[inside])
    return current[inside], 100 * (col[inside] - offset - slope * current[inside]) / full_scale


def read_transistors(path):
    """The transistors' efficiencies at 20 and 5 pA from the model bench's log at tt."""
    found = {}
    with open(path) as log:
        for line in log:
            match = TRANSISTOR_LINE.match(line.strip())
            if match:
                found[match[1]] = float(match[2])
    if set(found) != {"20pa", "5pa"}:
        raise ValueError(f"{path}: no transistor efficiency at 20 and 5 pA")
    return {20.0: found["20pa"], 5.0: found["5pa"]}


def main():
    current, col, efficiency = read_sweep(RECORD)
    transistors = read_transistors(TRANSISTORS)

    figure, (transfer, inl) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    transfer.plot(current / 1e3, col, marker=".", linewidth=1)
    transfer.set_ylabel("COL at end of read (V)")
    transfer.set_title("Transfer at tt, model fitted to the transistors", fontsize=10)
    transfer.grid(alpha=0.3)
    inside, residual = inl_residual(current, col)
    inl.plot(inside / 1e3, residual, marker=".", linewidth=1)
    inl.set_ylabel("INL (% of full scale)")
    inl.set_xlabel("photocurrent (nA)")
    inl.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(TRANSFER, dpi=90)

    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.semilogx(current, efficiency, marker=".", linewidth=1, label="model, tt")
    axes.semilogx(list(transistors), list(transistors.values()), "s", label="transistors, tt")
    axes.axhline(90, color="tab:red", linewidth=1, label="specification at 20 pA, 90%")
    axes.set_xlabel("photocurrent (pA)")
    axes.set_ylabel("injection efficiency (%)")
    axes.set_title("Injection efficiency over a dark frame", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(EFFICIENCY, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
