import math
import os

import numpy as np
import pytest

import lowflux_mismatch as mismatch
import waveform as wf
from wavefiles import US, time_axis, write

ELECTRON = 1.602176634e-19
CAPACITANCE = 200e-15
PEDESTAL = 5e-3
SETTLE_CHARGE = 500 * ELECTRON
SETTLE_TAU = 5 * US
PHOTOCURRENTS = (0.0, 0.0, 5e-12, 20e-12, 1.6e-9)


def column(dark_pa=1.0, efficiency_5pa=0.9, efficiency_20pa=0.97, offset_mv=-1.0, frames=5):
    """Frames of 1 ms: RST falls at 340 us and SMP falls at 420 us of each.

    The dark current is dark_pa plus a settling charge that decays with a 5 us
    time constant; a lit frame adds its efficiency times its photocurrent. VINT
    holds its sampled level until RST rises.
    """
    t = time_axis(1000 * (frames - 1) + 425)
    rst = np.full_like(t, 1.8)
    smp = np.zeros_like(t)
    vint = np.full_like(t, 0.1)
    for frame in range(frames):
        base = 1000 * frame * US
        elapsed = t - base - 340 * US
        inside = (elapsed > 0) & (elapsed < 90 * US)
        rst[inside] = 0.0
        smp[(t >= base + 415 * US) & (t < base + 420 * US)] = 1.8
        lit = PHOTOCURRENTS[frame] * {2: efficiency_5pa, 3: efficiency_20pa}.get(frame, 1.0)
        # the scale frame settles at once, as a 1.6 nA column does
        settle = SETTLE_CHARGE if frame < 4 else 0.0
        sampled = np.clip(elapsed, 0, 80 * US)
        charge = (dark_pa * 1e-12 + lit) * sampled + settle * (1 - np.exp(-sampled / SETTLE_TAU))
        vint[inside] = 0.1 + PEDESTAL + charge[inside] / CAPACITANCE
    return {"time": t, "rst": rst, "smp": smp, "vint": vint,
            "offset": np.full_like(t, offset_mv * 1e-3)}


def figures(path):
    return dict(mismatch.measure(["measure", str(path)]))


def expected(efficiency, dark_pa=1.0):
    """The scale frame's ramp carries the dark current on top of its 1.6 nA."""
    return 100 * efficiency * 1600 / (1600 + dark_pa)


def test_known_answer(tmp_path):
    result = figures(write(tmp_path / "lowflux_column.dat", column()))
    assert result["efficiency_5pa_pct"] == pytest.approx(expected(0.9), abs=0.06)
    assert result["efficiency_pct"] == pytest.approx(expected(0.97), abs=0.06)
    assert result["offset_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert result["r0_current_pa"] == pytest.approx(1.0, abs=1e-6)
    assert result["end_current_pa"] == pytest.approx(1.0, abs=0.01)

    # from one cycle after RST falls to the sample
    settle = SETTLE_CHARGE * (math.exp(-1 * US / SETTLE_TAU) - math.exp(-80 * US / SETTLE_TAU))
    dark = 1e-12 * 79 * US + settle
    assert result["dark_e"] == pytest.approx(dark / ELECTRON, rel=2e-3)
    assert result["dark_pa"] == pytest.approx(1e12 * dark / (79 * US), rel=2e-3)
    assert result["settle_e"] == pytest.approx(settle / ELECTRON, abs=5)
    level = 0.1 + PEDESTAL + (1e-12 * 80 * US + SETTLE_CHARGE * (1 - math.exp(-16))) / CAPACITANCE
    assert result["dark_level_mv"] == pytest.approx(1e3 * level, abs=2e-3)
    assert result["scale_ff"] == pytest.approx(200 * 1600 / 1601, rel=1e-3)
    first = 1e-12 * US + SETTLE_CHARGE * (1 - math.exp(-1 * US / SETTLE_TAU))
    assert result["pedestal_mv"] == pytest.approx(1e3 * (PEDESTAL + first / CAPACITANCE), abs=5e-3)


@pytest.mark.parametrize("dark_pa", [2.0, 0.5])
def test_efficiency_is_read_against_the_column_own_dark_frame(tmp_path, dark_pa):
    result = figures(write(tmp_path / "lowflux_column.dat", column(dark_pa=dark_pa)))
    assert result["efficiency_5pa_pct"] == pytest.approx(expected(0.9, dark_pa), abs=0.06)
    assert result["efficiency_pct"] == pytest.approx(expected(0.97, dark_pa), abs=0.06)
    assert result["end_current_pa"] == pytest.approx(dark_pa, abs=0.01)


def test_a_forward_offset_draws_current_out_of_the_column(tmp_path):
    result = figures(write(tmp_path / "lowflux_column.dat", column(offset_mv=0.5)))
    assert result["r0_current_pa"] == pytest.approx(-0.5, abs=1e-6)


def test_a_run_short_of_the_scale_frame_fails(tmp_path):
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "lowflux_column.dat", column(frames=4)))


def test_a_lit_frame_below_the_dark_frame_fails(tmp_path):
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "lowflux_column.dat", column(dark_pa=6.0, efficiency_5pa=-0.5)))


def test_a_missing_column_fails(tmp_path):
    columns = column()
    del columns["offset"]
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "lowflux_column.dat", columns))


def test_a_garbled_file_fails():
    with pytest.raises(wf.WaveformError):
        figures(os.path.join(os.path.dirname(__file__), "cases", "garbled_number.dat"))


# the record over samples

def write_log(folder, sample, text):
    path = os.path.join(folder, "spec", mismatch.BENCH, f"tt_sample_{sample}")
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write(text)


def log_text(offset, at_20, at_5, dark_pa, dark_level=95.0):
    return (f"efficiency_pct = {at_20}\nefficiency_5pa_pct = {at_5}\noffset_mv = {offset}\n"
            f"dark_e = {dark_pa * 79e-18 / ELECTRON}\ndark_pa = {dark_pa}\nr0_current_pa = {-offset}\n"
            f"end_current_pa = {dark_pa * 0.9}\nsettle_e = 40\npedestal_mv = 5.1\n"
            f"dark_level_mv = {dark_level}\nscale_ff = 200\n")


def test_each_sample_reads_its_own_log(tmp_path):
    folder = str(tmp_path)
    write_log(folder, 1, log_text(-1.25, 98.5, 91.0, 1.3))
    write_log(folder, 2, log_text(-0.75, 97.5, 93.0, 0.8))
    rows = mismatch.sample_rows(folder, samples=2)
    assert [sample for sample, _ in rows] == [1, 2]
    assert rows[0][1]["offset_mv"] == -1.25 and rows[1][1]["offset_mv"] == -0.75
    assert rows[0][1]["efficiency_20pa_pct"] == 98.5 and rows[1][1]["efficiency_5pa_pct"] == 93.0
    assert rows[1][1]["dark_pa"] == 0.8


def test_a_missing_run_is_recorded_as_none(tmp_path):
    folder = str(tmp_path)
    write_log(folder, 1, "offset_mv = -1.0\n")
    rows = mismatch.sample_rows(folder, samples=2)
    assert rows[0][1]["offset_mv"] == -1.0 and rows[0][1]["dark_pa"] is None
    assert all(value is None for value in rows[1][1].values())


def test_a_garbled_figure_is_not_read(tmp_path):
    write_log(str(tmp_path), 1, "dark_pa = minus one\n")
    assert mismatch.sample_rows(str(tmp_path), samples=1)[0][1]["dark_pa"] is None


def test_a_figure_printed_twice_fails(tmp_path):
    write_log(str(tmp_path), 1, "dark_pa = 1.0\ndark_pa = 2.0\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_rows(str(tmp_path), samples=1)


def test_the_record_marks_a_sample_with_no_figure(tmp_path):
    folder = str(tmp_path)
    write_log(folder, 1, log_text(-1.0, 98.0, 92.0, 1.0))
    rows = mismatch.sample_rows(folder, samples=2)
    record = tmp_path / "record.csv"
    mismatch.write_record(str(record), rows, "abc1234", "extracted layout", ["a line"])
    lines = record.read_text().splitlines()
    assert lines[1] == "# a line"
    assert lines[3].startswith("1,-1.0000,98.0000,92.0000,") and lines[3].endswith(",ran")
    assert lines[4] == "2," + "," * len(mismatch.FIGURES) + "no figure"


@pytest.mark.parametrize("values", [[90.0, 94.0, None, 92.0], [92.0, None, 94.0, 90.0]])
def test_spread_in_either_order(values):
    low, mean, sigma, high = mismatch.spread(values)
    assert (low, high) == (90.0, 94.0)
    assert mean == pytest.approx(92.0, abs=0)
    assert sigma == pytest.approx(2.0, abs=0)


def test_spread_needs_two_samples():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([91.0, None])


def test_correlation_has_its_sign():
    assert mismatch.correlation([1.0, 2.0, 4.0, None], [2.0, 4.0, 8.0, 5.0]) == pytest.approx(1.0)
    assert mismatch.correlation([1.0, 2.0, 4.0], [8.0, 4.0, 2.0]) < -0.9


def test_correlation_needs_three_pairs_and_a_spread():
    with pytest.raises(mismatch.MismatchError):
        mismatch.correlation([1.0, 2.0, None], [1.0, 2.0, 3.0])
    with pytest.raises(mismatch.MismatchError):
        mismatch.correlation([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("levels", [(95.0, 95.1), (95.1, 95.0)])
def test_against_other_columns_counts_the_dark_level_difference(tmp_path, levels):
    folder = str(tmp_path)
    for sample, level in enumerate(levels, start=1):
        write_log(folder, sample, log_text(-1.0, 98.0, 90.0, 1.0, dark_level=level))
    write_log(folder, 3, "offset_mv = -1.0\n")
    crossed = mismatch.against_other_columns(mismatch.sample_rows(folder, samples=3))
    # 0.1 mV on 200 fF is 20 aC, 5 points of a 5 pA frame and 1.25 of a 20 pA frame
    assert sorted(crossed["efficiency_5pa_pct"]) == [pytest.approx(85.0), pytest.approx(95.0)]
    assert sorted(crossed["efficiency_20pa_pct"]) == [pytest.approx(96.75), pytest.approx(99.25)]
    higher = levels.index(95.1)
    assert crossed["efficiency_5pa_pct"][higher] == pytest.approx(95.0)


def test_against_other_columns_needs_two_whole_samples(tmp_path):
    folder = str(tmp_path)
    write_log(folder, 1, log_text(-1.0, 98.0, 90.0, 1.0))
    write_log(folder, 2, "offset_mv = -1.0\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.against_other_columns(mismatch.sample_rows(folder, samples=2))


def test_summary_states_the_dark_signal_spread_and_its_correlations(tmp_path):
    folder = str(tmp_path)
    for sample, (offset, dark_pa) in enumerate([(-1.0, 1.0), (-1.2, 1.3), (-0.8, 0.6)], start=1):
        write_log(folder, sample, log_text(offset, 97.0 + sample, 90.0 + sample, dark_pa))
    lines = mismatch.summary(mismatch.sample_rows(folder, samples=3))
    assert "dark_pa: 0.600 to 1.300, mean 0.967, sigma 0.351" in lines
    assert any(line.startswith("efficiency_5pa_pct against the next sample's dark frame") for line in lines)
    correlations = {line.split(": ")[0]: float(line.split(": ")[1]) for line in lines if line.startswith("correlation")}
    assert correlations["correlation of dark_pa with r0_current_pa"] > 0.95
    assert correlations["correlation of dark_pa with offset_mv"] < -0.95
