import os

import pytest

import bias_corners


def write_log(folder, corner, sample, text):
    path = os.path.join(folder, "spec", "bias", f"{corner}_sample_{sample}")
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(text)


def test_summary_known_answer():
    bound, mean, sigma, failed = bias_corners.summary([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)
    assert bound == pytest.approx(5.0)
    assert failed == 0


def test_summary_takes_the_magnitude_of_a_negative_mean():
    bound, mean, _, _ = bias_corners.summary([-1.0, -2.0, -3.0])
    assert mean == pytest.approx(-2.0)
    assert bound == pytest.approx(5.0)


def test_summary_counts_failed_samples_and_needs_two():
    assert bias_corners.summary([1.0, None, 3.0])[3] == 1
    assert bias_corners.summary([1.0, None])[0] is None


def test_sample_figures_read_each_log(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_corners, "SAMPLES", 4)
    folder = str(tmp_path)
    write_log(folder, "ff_hot", 1, "GATE 0.59 V\nerror_mv = -0.5\n")
    write_log(folder, "ff_hot", 2, "error_mv = 0.25\n")
    write_log(folder, "ff_hot", 3, "no figure: GATE left the range\n")
    write_log(folder, "ff_hot", 4, "error_mv = nan-ish\n")
    assert bias_corners.sample_figures(folder, "ff_hot") == [-0.5, 0.25, None, None]
