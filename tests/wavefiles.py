"""Synthetic wrdata files for the measurement tests."""

import numpy as np

US = 1e-6


def phase(time, *edges):
    """0/1.8 V phase, high between each pair of edges (in us)."""
    level = np.zeros_like(time)
    for rise, fall in zip(edges[0::2], edges[1::2]):
        level[(time >= rise * US) & (time < fall * US)] = 1.8
    return level


def time_axis(end_us, step_us=0.05):
    return np.arange(0, end_us + step_us / 2, step_us) * US


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)
