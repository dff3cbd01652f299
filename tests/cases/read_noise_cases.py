#!/usr/bin/env python3
"""Writes the read-noise reference case (tests/test_read_noise.py): spectra with known integrals."""

import math
import os

import numpy as np

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "read_noise_reference")
FREQUENCY = np.logspace(0, 10, 501)

# name: (variance in V^2, single-pole corner in Hz); the window spectrum is white current
LORENTZIANS = {
    "noise_autozero.dat": (1e-8, 1e6),
    "noise_hold.dat": (1e-8, 1e7),
    "noise_bus.dat": (4e-9, 5e6),
}
WHITE_CURRENT = 1e-15

TERMS = """temperature_c 70
c_int_f 2e-13
sh_gain 0.98
buffer_gain 0.84
detector_ohm 1e9
photocurrent_a 2e-11
injection_a 1.98e-11
in_offset_v 0.0012
"""


def write_spectrum(name, density):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" frequency       onoise_spectrum\n")
        for frequency, value in zip(FREQUENCY, density):
            handle.write(f" {frequency:.8e}  {value:.8e} \n")


def main():
    os.makedirs(HERE, exist_ok=True)
    for name, (variance, corner) in LORENTZIANS.items():
        low = math.sqrt(2 * variance / (math.pi * corner))
        write_spectrum(name, low / np.sqrt(1 + (FREQUENCY / corner) ** 2))
    write_spectrum("noise_vint.dat", np.full_like(FREQUENCY, WHITE_CURRENT))
    with open(os.path.join(HERE, "noise_terms.txt"), "w") as handle:
        handle.write(TERMS)


if __name__ == "__main__":
    main()
