import os

import numpy as np
import pytest

import sample_hold
import waveform as wf
from wavefiles import US, phase, time_axis, write

CASES = os.path.join(os.path.dirname(__file__), "cases")

# a residual pattern with no part along 1 or the level number, so the fitted
# line is the straight part and the largest residual is exactly its size
PATTERN = np.array([1, -1, -1, 1, 1, -1, -1, 1], dtype=float)
STEP = 0.09
GAIN = 0.9


def columns(residual_mv=0.0, pedestals_mv=None, first_frame_mv=0.0):
    """Two frames; VINT ramps 0.09 V a level from 110 us to just before SMP's
    fall at 190 us, and HOLD follows it at a gain of 0.9 until the switch opens."""
    t = time_axis(200, 0.02)
    smp = phase(t, 85, 90, 185, 190)
    pedestals_mv = np.zeros(8) if pedestals_mv is None else np.asarray(pedestals_mv, dtype=float)
    waves = {"time": t, "smp": smp}
    for k in range(8):
        ramp = np.clip((t - 110 * US) / (79.9 * US), 0, 1)
        vint = 0.1 + STEP * k * ramp
        sampled = 0.1 + STEP * k
        track = 0.7 + GAIN * vint
        held = 0.7 + GAIN * sampled + 1e-3 * (residual_mv * PATTERN[k] + pedestals_mv[k])
        hold = np.where(t < 190.1 * US, track, held)
        # the first frame's held level, which the second sample must replace
        hold = np.where((t >= 90 * US) & (t < 185 * US), 0.7 + 1e-3 * first_frame_mv * PATTERN[k], hold)
        waves[f"vint_{k}"] = vint
        waves[f"hold_{k}"] = hold
    return waves


def figures(path):
    return dict(sample_hold.measure(["tool", str(path)]))


def test_known_inl_swing_and_range(tmp_path):
    result = figures(write(tmp_path / "sample_hold.dat", columns(residual_mv=2.0)))
    # 2 mV against a fitted swing of 0.9 x 0.63 V
    assert result["inl_pct"] == pytest.approx(100 * 2e-3 / (GAIN * 7 * STEP), rel=1e-3)
    assert result["swing_v"] == pytest.approx(GAIN * 7 * STEP, rel=1e-4)
    assert result["vint_low_v"] == pytest.approx(0.1, abs=1e-6)
    assert result["vint_high_v"] == pytest.approx(0.1 + 7 * STEP, abs=1e-4)


def test_straight_transfer_has_no_inl(tmp_path):
    result = figures(write(tmp_path / "sample_hold.dat", columns()))
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["pedestal_mv"] == pytest.approx(0.0, abs=1e-3)


def test_reads_the_second_frame(tmp_path):
    result = figures(write(tmp_path / "sample_hold.dat", columns(first_frame_mv=30.0)))
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-4)


def test_takes_vint_at_the_fall_of_smp_not_its_rise(tmp_path):
    waves = columns()
    waves["smp"] = 1.8 - waves["smp"]
    result = figures(write(tmp_path / "sample_hold.dat", waves))
    assert result["vint_high_v"] != pytest.approx(0.1 + 7 * STEP, abs=1e-3)


@pytest.mark.parametrize("pedestals, worst", [
    ([0, 0, -0.3, 0, 0, 1.2, 0, 0], 1.2),
    ([0, 0, 1.2, 0, 0, -0.3, 0, 0], 1.2),
    ([0, 0, 0.3, 0, 0, -1.2, 0, 0], -1.2),
    ([0, 0, -1.2, 0, 0, 0.3, 0, 0], -1.2),
])
def test_pedestal_is_the_largest_with_its_sign(tmp_path, pedestals, worst):
    result = figures(write(tmp_path / "sample_hold.dat", columns(pedestals_mv=pedestals)))
    assert result["pedestal_mv"] == pytest.approx(worst, abs=0.01)


def test_missing_hold_column_fails(tmp_path):
    waves = columns()
    del waves["hold_3"]
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "sample_hold.dat", waves))


def test_unnumbered_column_fails(tmp_path):
    waves = columns()
    waves["hold_top"] = waves.pop("hold_7")
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "sample_hold.dat", waves))


def test_too_few_levels_fail(tmp_path):
    waves = {name: wave for name, wave in columns().items() if not name[-1].isdigit() or int(name[-1]) < 2}
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "sample_hold.dat", waves))


def test_run_ending_before_the_read_fails(tmp_path):
    waves = columns()
    keep = waves["time"] < 195 * US
    with pytest.raises(wf.WaveformError):
        figures(write(tmp_path / "sample_hold.dat", {name: wave[keep] for name, wave in waves.items()}))


@pytest.mark.parametrize("name", ["garbled_number.dat", "short_row.dat", "absent.dat"])
def test_garbled_and_missing_files_fail(capsys, name):
    assert wf.main_guard(sample_hold.measure, ["tool", os.path.join(CASES, name)]) == 2
    assert "error" in capsys.readouterr().err
