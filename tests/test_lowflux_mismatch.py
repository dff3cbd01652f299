import os

import pytest

import lowflux_mismatch as mismatch


def write(folder, bench, sample, log, text):
    path = os.path.join(folder, "spec", bench, f"tt_sample_{sample}")
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, log), "w") as handle:
        handle.write(text)


def test_each_sample_reads_its_own_logs(tmp_path):
    folder = str(tmp_path)
    write(folder, "bias", 1, "run.log", "error_mv = -1.25\n")
    write(folder, "inject", 1, "post.log", "efficiency_pct = 98.5\nefficiency_5pa_pct = 91.0\n")
    write(folder, "bias", 2, "run.log", "error_mv = -0.75\n")
    write(folder, "inject", 2, "post.log", "efficiency_pct = 97.5\nefficiency_5pa_pct = 93.0\n")
    rows = mismatch.sample_rows(folder, samples=2)
    assert rows == [(1, -1.25, 98.5, 91.0), (2, -0.75, 97.5, 93.0)]


def test_a_missing_run_is_recorded_as_none(tmp_path):
    folder = str(tmp_path)
    write(folder, "bias", 1, "run.log", "error_mv = -1.0\n")
    rows = mismatch.sample_rows(folder, samples=2)
    assert rows[0] == (1, -1.0, None, None)
    assert rows[1] == (2, None, None, None)


def test_a_garbled_figure_is_not_read(tmp_path):
    folder = str(tmp_path)
    write(folder, "bias", 1, "run.log", "error_mv = minus one\n")
    assert mismatch.sample_rows(folder, samples=1)[0][1] is None


def test_a_figure_printed_twice_fails(tmp_path):
    folder = str(tmp_path)
    write(folder, "bias", 1, "run.log", "error_mv = -1.0\nerror_mv = -2.0\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_rows(folder, samples=1)


@pytest.mark.parametrize("values", [[90.0, 94.0, None, 92.0], [92.0, None, 94.0, 90.0]])
def test_spread_in_either_order(values):
    low, mean, sigma, high = mismatch.spread(values)
    assert (low, high) == (90.0, 94.0)
    assert mean == pytest.approx(92.0, abs=0)
    assert sigma == pytest.approx(2.0, abs=0)


def test_spread_needs_two_samples():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([91.0, None])
