"""How far IN, GATE and COL move when the reference current steps within integration."""

import sys

import numpy as np

import waveform as wf

COLUMNS = ("rst", "smp", "nref_steady", "nref_step", "vint_steady", "vint_step", "in_steady", "in_step",
           "gate_steady", "gate_step", "col_steady", "col_step")

# The two columns differ by a few microvolts of solver noise before the step,
# so each difference is taken against its mean over this stretch before it.
BASELINE = 5e-6

# the baseline ends this long before the step, to keep the edge out of it
GUARD = 1e-6

# The step must leave the loop this long to settle before the sample.
LEAST_AFTER_STEP = 10e-6


def step_time(time, steady, stepped):
    """When the stepped reference's gate leaves the steady one's: half its final departure."""
    departure = stepped - steady
    final = departure[-1] - departure[0]
    if abs(final) < 1e-6:
        raise wf.WaveformError("the stepped reference's gate never leaves the steady one's")
    moved = np.nonzero(np.abs(departure - departure[0]) > 0.5 * abs(final))[0]
    return float(time[moved[0]])


def shift(time, steady, stepped, start, when):
    """Stepped less steady at when, less its mean over the baseline before start."""
    before = wf.mean_over(time, stepped - steady, start - GUARD - BASELINE, start - GUARD)
    return wf.value_at(time, stepped - steady, when) - before


def measure(argv):
    waves = wf.read(wf.run_folder_file(argv, "ibias_step.dat"), COLUMNS)
    time = waves["time"]

    start = step_time(time, waves["nref_steady"], waves["nref_step"])
    end = wf.first_after(wf.logic_edges(time, waves["smp"], "fall"), start, "fall of SMP after the step")
    integrate = wf.last_before(wf.logic_edges(time, waves["rst"], "fall"), start, "fall of RST before the step")
    if end - start < LEAST_AFTER_STEP:
        raise wf.WaveformError(f"the step comes {(end - start) * 1e6:.1f} us before the sample")
    if start - integrate < GUARD + BASELINE:
        raise wf.WaveformError("the step comes too soon after RST falls for a baseline")

    # Before the first sample HOLD floats at its power-up level, which is not the
    # same on both columns (0.33 mV apart at tt), so COL is compared at the read
    # as it is.
    read = end + wf.READ_END_CYCLES * wf.CLOCK_PERIOD

    return [
        ("step_into_integration_us", (start - integrate) * 1e6),
        ("in_step_mv", 1e3 * shift(time, waves["in_steady"], waves["in_step"], start, end)),
        ("gate_step_mv", 1e3 * shift(time, waves["gate_steady"], waves["gate_step"], start, end)),
        ("vint_step_mv", 1e3 * shift(time, waves["vint_steady"], waves["vint_step"], start, end)),
        ("col_step_mv", 1e3 * wf.value_at(time, waves["col_step"] - waves["col_steady"], read)),
    ]


if __name__ == "__main__":
    sys.exit(wf.main_guard(measure, sys.argv))
