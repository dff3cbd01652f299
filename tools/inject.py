"""Injection efficiency over a dark frame, with the charge scale of the 1.6 nA frame.

Each column runs two frames and the second is read. The charge that a
photocurrent adds over the dark frame is its final VINT less the dark frame's,
times the integration capacitance that the 1.6 nA frame shows
over the same voltage range (1.6 nA times the time its ramp takes per volt
there), or just above it where the 1.6 nA ramp is still recovering from the
reset edge. Dividing by I_ph times the integration time gives the efficiency.
"""

import sys

import numpy as np

import waveform as wf

SCALE_CURRENT = 1.6e-9

# RST's fall kicks the injection gate, and the loop takes about 1 us at 1.6 nA
# to work the kick off, so the ramp runs off its slope there (224 fF in its
# first 0.7 us at tt against 216 fF after 1 us). The slope is read from 2 us on.
RECOVERY = 2e-6

# The 5 pA increment is under 2 mV, which the 1.6 nA ramp crosses in about four
# of the bench's 50 ns steps, so the band is never narrower than 5 mV. The
# capacitance is flat to well under 0.1% over so small a range.
SHORTEST_BAND = 5e-3
COLUMNS = ("rst", "smp", "vint_0p", "vint_5p", "vint_20p", "vint_1600p")

# HOLD starts the first frame from its power-up level, so SMP's rise kicks VINT
# there as no frame of a running array does. The second frame is read.
READ_FRAME = 1


def capacitance(time, ramp, start, end, low, high):
    """Capacitance that the scale ramp shows between levels low and high.

    The slope is a least-squares fit over the band, read only once the loop
    has recovered from the reset switch's edge. Where the ramp is already
    inside the band by then, the band keeps its width and moves up.
    """
    inside = (time >= start) & (time <= end)
    t, v = time[inside], ramp[inside]
    bottom = int(np.argmin(v))
    settled = t >= t[bottom] + RECOVERY
    if not np.any(settled):
        raise wf.WaveformError("the 1.6 nA ramp has no samples after the loop's recovery from the reset edge")
    t, v = t[settled], v[settled]

    band_low = max(low, v[0])
    band_high = band_low + max(high - low, SHORTEST_BAND)
    if band_high > v[-1]:
        raise wf.WaveformError("the 1.6 nA ramp ends below the lit level")
    band = (v >= band_low) & (v <= band_high)
    if np.count_nonzero(band) < 5:
        raise wf.WaveformError("too few samples of the 1.6 nA ramp in the band")
    slope = np.polyfit(t[band], v[band], 1)[0]
    if slope <= 0:
        raise wf.WaveformError("the 1.6 nA ramp does not rise")
    return SCALE_CURRENT / slope


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "inject.dat"), COLUMNS)
    time = waves["time"]

    samples = wf.logic_edges(time, waves["smp"], "fall")
    if len(samples) <= READ_FRAME:
        raise wf.WaveformError("the run holds no second frame")
    end = samples[READ_FRAME]
    start = wf.last_before(wf.logic_edges(time, waves["rst"], "fall"), end, "fall of RST")
    dark = wf.value_at(time, waves["vint_0p"], end)

    figures = []
    for name, column, current in (("efficiency_pct", "vint_20p", 20e-12),
                                  ("efficiency_5pa_pct", "vint_5p", 5e-12)):
        lit = wf.value_at(time, waves[column], end)
        if lit <= dark:
            raise wf.WaveformError(f"{column} ends at or below the dark frame")
        charge = (lit - dark) * capacitance(time, waves["vint_1600p"], start, end, dark, lit)
        figures.append((name, 100 * charge / (current * (end - start))))
    return figures


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
