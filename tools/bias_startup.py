"""Bias start-up: time from PD's fall until VBN, VBP and VCASN all stay within 1% of their settled levels."""

import sys

import numpy as np

import waveform as wf

LINES = ("vbn", "vbp", "vcasn")
TOLERANCE = 0.01

# The run's end gives the settled levels, so its last stretch must already be
# still: a line that moves by more than a tenth of the band there has not settled.
QUIET = 50e-6
QUIET_TOLERANCE = 0.001


def settle_time(time, value, start):
    """Last time after start at which value lies outside TOLERANCE of its level at the end of the run."""
    final = float(value[-1])
    band = TOLERANCE * abs(final)
    if band <= 0:
        raise wf.WaveformError("a bias line ends at 0 V")
    if time[-1] - start <= QUIET:
        raise wf.WaveformError(f"the run ends less than {QUIET * 1e6:.0f} us after PD's fall")

    quiet = time >= time[-1] - QUIET
    drift = float(np.max(np.abs(value[quiet] - final)))
    if drift > QUIET_TOLERANCE * abs(final):
        raise wf.WaveformError(
            f"still moving by {drift * 1e3:.3f} mV over the last {QUIET * 1e6:.0f} us of the run")

    error = np.abs(value - final) - band
    outside = np.nonzero((error > 0) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # error is positive at last and not at last + 1, which the quiet check guarantees exists
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "bias_startup.dat"), ("pd",) + LINES)
    time = waves["time"]
    release = wf.logic_edges(time, waves["pd"], "fall")
    if len(release) != 1:
        raise wf.WaveformError(f"PD falls {len(release)} times, not once")
    if wf.logic_edges(time, waves["pd"], "rise").size:
        raise wf.WaveformError("PD rises during the run")

    figures = []
    for line in LINES:
        try:
            figures.append((f"settle_{line}_us", 1e6 * settle_time(time, waves[line], release[0])))
        except wf.WaveformError as error:
            raise wf.WaveformError(f"{line.upper()}: {error}") from None
    figures.append(("settle_us", max(number for _, number in figures)))
    return figures


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
