import os

import numpy as np
import pytest

import column_buffer
import linearity
import waveform as wf
from wavefiles import US, phase, time_axis, write

CASES = os.path.join(os.path.dirname(__file__), "cases")

HOLDS = 0.6 + 0.125 * np.arange(7)
GAIN = 0.85


def columns(bumps, order=range(1, 8), smp=(1, 5), bow_from=13.0):
    """Seven levels held from SMP's fall. COL is a straight line of HOLD until
    bow_from, and carries the bumps (V, one a level) from then on."""
    t = time_axis(15, 0.01)
    waves = {"time": t, "smp": phase(t, *smp)}
    for number in order:
        hold = HOLDS[number - 1]
        line = 0.1 + GAIN * hold
        waves[f"hold_{number}"] = np.full_like(t, hold)
        waves[f"col_{number}"] = np.where(t < bow_from * US, line, line + bumps[number - 1])
    return waves


def figures(path):
    return dict(column_buffer.measure(["tool", str(path)]))


def bump_at(level, size):
    bumps = np.zeros(7)
    bumps[level - 1] = size
    return bumps


def test_known_answer(tmp_path):
    # a middle bump leaves the slope alone and sits 6/7 of itself off the line;
    # 3.71875 mV is then 0.5% of the 0.6375 V swing
    result = figures(write(tmp_path / "column_buffer.dat", columns(bump_at(4, 3.71875e-3))))
    assert result["inl_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert result["swing_v"] == pytest.approx(0.6375, rel=1e-6)


def test_reads_nine_us_after_the_fall_of_smp(tmp_path):
    bumps = bump_at(4, 3.71875e-3)
    # the rise of SMP plus 9 us, or the fall plus half of it, lands before the bow
    assert figures(write(tmp_path / "late.dat", columns(bumps, bow_from=13.9)))["inl_pct"] > 0.4
    assert figures(write(tmp_path / "early.dat", columns(bumps, bow_from=14.1)))["inl_pct"] < 1e-6


def test_pairs_levels_by_number_not_by_column_order(tmp_path):
    bumps = bump_at(2, 2e-3)
    forward = figures(write(tmp_path / "forward.dat", columns(bumps)))
    scrambled = figures(write(tmp_path / "scrambled.dat", columns(bumps, order=[7, 2, 5, 1, 6, 3, 4])))
    assert scrambled == pytest.approx(forward, rel=1e-9)


@pytest.mark.parametrize("small, large", [(2, 6), (6, 2)])
def test_takes_the_worst_level_either_way(tmp_path, small, large):
    bumps = bump_at(small, 1e-3) + bump_at(large, -2.5e-3)
    result = figures(write(tmp_path / "column_buffer.dat", columns(bumps)))["inl_pct"]
    expected = linearity.transfer_inl_pct(HOLDS, 0.1 + GAIN * HOLDS + bumps)
    assert result == pytest.approx(expected, rel=1e-6)
    assert result > figures(write(tmp_path / "small.dat", columns(bump_at(small, 1e-3))))["inl_pct"]


def test_refuses_a_missing_or_unpaired_level(tmp_path):
    waves = columns(np.zeros(7))
    del waves["col_4"]
    with pytest.raises(wf.WaveformError, match="lack"):
        figures(write(tmp_path / "unpaired.dat", waves))

    waves = columns(np.zeros(7), order=range(1, 7))
    with pytest.raises(wf.WaveformError, match="at least 7"):
        figures(write(tmp_path / "six.dat", waves))

    waves = columns(np.zeros(7))
    waves["col_top"] = waves["col_7"]
    with pytest.raises(wf.WaveformError, match="names no level"):
        figures(write(tmp_path / "unnamed.dat", waves))


def test_refuses_a_bad_sample_phase(tmp_path):
    waves = columns(np.zeros(7))
    del waves["smp"]
    with pytest.raises(wf.WaveformError, match="smp"):
        figures(write(tmp_path / "no_smp.dat", waves))

    with pytest.raises(wf.WaveformError, match="falls 2 times"):
        figures(write(tmp_path / "twice.dat", columns(np.zeros(7), smp=(1, 3, 4, 5))))

    with pytest.raises(wf.WaveformError, match="ends before the read"):
        figures(write(tmp_path / "short.dat", columns(np.zeros(7), smp=(1, 7))))


def test_garbled_and_missing_files_fail(capsys):
    for name in ("garbled_number.dat", "short_row.dat", "no_such_file.dat"):
        assert wf.main_guard(column_buffer.measure, ["tool", f"{CASES}/{name}"]) == 2
    assert "=" not in capsys.readouterr().out
