"""Read noise at the column output, referred to charge on the integration node, in electrons rms."""

import math
import os
import sys

import numpy as np

import waveform

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
INTEGRATION_TIME = 80e-6

# operating point that the noise bench must hold
IN_TOLERANCE_V = 5e-3
INJECTION_TOLERANCE = 0.05

# every spectrum must span this range, and a band integral is trusted only
# if the spectrum has rolled off by its top frequency
LOWEST_START_HZ = 10.0
HIGHEST_END_HZ = 1e9
TAIL_SHARE = 0.01

SPECTRA = {
    "window": "noise_vint.dat",
    "hold": "noise_hold.dat",
    "bus": "noise_bus.dat",
    "autozero": "noise_autozero.dat",
}
TERMS_FILE = "noise_terms.txt"
TERMS = ("temperature_c", "c_int_f", "sh_gain", "buffer_gain", "detector_ohm",
         "photocurrent_a", "injection_a", "in_offset_v")


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequency and power density from an ngspice wrdata file of a noise spectrum (amplitude density)."""
    try:
        names, data = waveform.read_table(path, "frequency")
    except waveform.WaveformError as error:
        raise NoiseError(str(error)) from None
    if len(names) != 2:
        raise NoiseError(f"{path}: header {' '.join(names)!r} is not 'frequency <spectrum>'")
    if len(data) < 10:
        raise NoiseError(f"{path}: fewer than ten points")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency is not positive")
    if frequency[0] > LOWEST_START_HZ or frequency[-1] < HIGHEST_END_HZ:
        raise NoiseError(f"{path}: spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {LOWEST_START_HZ:g} Hz to {HIGHEST_END_HZ:g} Hz")
    if np.any(density < 0):
        raise NoiseError(f"{path}: negative noise density")
    return frequency, density ** 2


def read_terms(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    terms = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise NoiseError(f"{path}:{number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError:
                raise NoiseError(f"{path}:{number}: {fields[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise NoiseError(f"{path}:{number}: {fields[0]} is not finite")
            terms[fields[0]] = value
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return terms


def loglog_interp(x, xp, yp):
    """Power density between the simulated points, straight in log-log; zero density stays zero."""
    floor = np.max(yp) * 1e-30 if np.max(yp) > 0 else 1e-300
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(yp, floor))))


def band_variance(frequency, psd):
    """Integral of a one-sided power density over its frequency range."""
    # trapezoids in log f follow power-law spectra far better than trapezoids in f
    integral = float(np.trapezoid(psd * frequency, np.log(frequency)))
    tail = float(psd[-1] * frequency[-1])
    if integral <= 0:
        raise NoiseError("spectrum integrates to zero")
    if tail > TAIL_SHARE * integral:
        raise NoiseError(f"spectrum has not rolled off by {frequency[-1]:.3g} Hz "
                         f"(tail estimate {tail / integral:.1%} of the total)")
    return integral


def window_variance(frequency, psd, period=INTEGRATION_TIME):
    """Charge variance of a current noise integrated for one period, |H(f)|^2 = (sin(pi f T) / (pi f))^2."""
    split = 50.0 / period
    low_end = min(split, frequency[-1])

    # below the split, the exact window on a grid fine enough for its lobes
    dense = np.arange(frequency[0], low_end, 1.0 / (200.0 * period))
    grid = np.union1d(dense, frequency[frequency <= low_end])
    grid = np.union1d(grid, [low_end])
    window = (period * np.sinc(grid * period)) ** 2
    low = float(np.trapezoid(loglog_interp(grid, frequency, psd) * window, grid))

    # above it, sin^2 averages to one half over each lobe
    high = 0.0
    if frequency[-1] > split:
        upper = np.union1d([split], frequency[frequency > split])
        density = loglog_interp(upper, frequency, psd)
        high = float(np.trapezoid(density / (2 * math.pi ** 2 * upper), np.log(upper)))

    total = low + high
    if total <= 0:
        raise NoiseError("window integral is zero")
    tail = float(psd[-1] / (2 * math.pi ** 2 * frequency[-1]))
    if tail > TAIL_SHARE * total:
        raise NoiseError(f"window integral still grows at {frequency[-1]:.3g} Hz "
                         f"(tail estimate {tail / total:.1%} of the total)")
    return total


def check_operating_point(terms):
    offset = terms["in_offset_v"]
    if abs(offset) > IN_TOLERANCE_V:
        raise NoiseError(f"IN sits {offset * 1e3:.2f} mV from VDETCOM (limit {IN_TOLERANCE_V * 1e3:g} mV)")
    photocurrent = terms["photocurrent_a"]
    if photocurrent <= 0:
        raise NoiseError("photocurrent is not positive")
    error = terms["injection_a"] / photocurrent - 1
    if abs(error) > INJECTION_TOLERANCE:
        raise NoiseError(f"injection current is {error:+.1%} off the photocurrent "
                         f"(limit {INJECTION_TOLERANCE:.0%})")
    for name in ("c_int_f", "sh_gain", "buffer_gain", "detector_ohm"):
        if terms[name] <= 0:
            raise NoiseError(f"{name} is not positive")


def charge_terms(terms, spectra, period=INTEGRATION_TIME):
    """Charge variance of each contribution, in C^2, referred to the integration node."""
    kelvin = terms["temperature_c"] + 273.15
    if kelvin <= 0:
        raise NoiseError("temperature below absolute zero")
    c_int = terms["c_int_f"]
    sh_gain = terms["sh_gain"]
    chain_gain = sh_gain * terms["buffer_gain"]
    return {
        "integration window": window_variance(*spectra["window"], period),
        "reset kT/C": BOLTZMANN * kelvin * c_int,
        "sample-and-hold": band_variance(*spectra["hold"]) * (c_int / sh_gain) ** 2,
        "buffer and bus": band_variance(*spectra["bus"]) * (c_int / chain_gain) ** 2,
        "auto-zero offset through R0": band_variance(*spectra["autozero"]) * (period / terms["detector_ohm"]) ** 2,
    }


def electrons(variance):
    return math.sqrt(variance) / ELECTRON


def measure(folder):
    terms = read_terms(os.path.join(folder, TERMS_FILE))
    check_operating_point(terms)
    spectra = {name: read_spectrum(os.path.join(folder, file)) for name, file in SPECTRA.items()}
    parts = charge_terms(terms, spectra)
    total = electrons(sum(parts.values()))
    if not math.isfinite(total):
        raise NoiseError("total is not finite")
    return parts, total


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        parts, total = measure(folder)
    except (NoiseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, variance in parts.items():
        print(f"{name}: {electrons(variance):.1f} e rms", file=sys.stderr)
    print(f"read_noise_e = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
