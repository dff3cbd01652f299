import numpy as np
import pytest

import plot_model

CASE = "tests/cases/model_sweep_small.csv"


def test_sweep_reads_every_point():
    current, col, efficiency = plot_model.read_sweep(CASE)
    assert list(current) == [20.0, 800.0, 1600.0]
    assert list(col) == [0.51, 0.90, 1.30]
    assert list(efficiency) == [96.0, 99.0, 99.5]


def test_failed_point_fails(tmp_path):
    record = tmp_path / "sweep.csv"
    record.write_text(open(CASE).read().replace('99.0,band,"ran"', '99.0,band,"failed"'))
    with pytest.raises(ValueError, match="800"):
        plot_model.read_sweep(record)


def test_inl_residual_is_a_share_of_full_scale():
    # a 1 mV bump at 800 pA on a line that rises 0.8 V over the range
    current = np.array([10.0, 20.0, 800.0, 1600.0])
    col = 0.5 + 0.5e-3 * current
    col[2] += 1e-3
    inside, residual = plot_model.inl_residual(current, col)
    assert list(inside) == [20.0, 800.0, 1600.0]
    share = (800.0 - 20.0) / (1600.0 - 20.0)
    bow = residual[1] - (residual[0] + share * (residual[2] - residual[0]))
    assert bow == pytest.approx(100 * 1e-3 / 0.8, rel=3e-3)
    assert residual[1] > 0


def test_transistor_figures_need_both_currents(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("efficiency_20pa_transistor_pct = 96.05\nefficiency_5pa_transistor_pct = 85.3\n")
    assert plot_model.read_transistors(log) == {20.0: 96.05, 5.0: 85.3}
    log.write_text("efficiency_20pa_transistor_pct = 96.05\n")
    with pytest.raises(ValueError):
        plot_model.read_transistors(log)
