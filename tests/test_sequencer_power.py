import pytest

import sequencer_power as power

GOOD = """ngspice run
frame_cycles = 430.02
pd_least_share = 0.9999
supply_na = 512.5
static_na = 180.25
"""


def test_known_figures():
    found = power.read_figures(GOOD)
    assert found["supply_na"] == 512.5
    assert found["static_na"] == 180.25


@pytest.mark.parametrize("old, new", [
    ("frame_cycles = 430.02", "frame_cycles = 215.01"),
    ("frame_cycles = 430.02", "frame_cycles = 860.04"),
    ("pd_least_share = 0.9999", "pd_least_share = 0.02"),
    ("static_na = 180.25", "static_na = 600"),
    ("static_na = 180.25", "static_na = -3"),
    ("supply_na = 512.5\n", ""),
    ("supply_na = 512.5", "supply_na = 5l2.5"),
    ("static_na = 180.25\n", "static_na = 180.25\nstatic_na = 180.25\n"),
])
def test_a_run_that_did_not_reach_power_down_or_reads_wrong_fails(old, new):
    assert old in GOOD
    with pytest.raises(power.PowerError):
        power.read_figures(GOOD.replace(old, new))


HELD = GOOD.replace("frame_cycles = 430.02\n", "")


def test_a_held_run_needs_no_frame_and_refuses_one():
    assert power.read_figures(HELD, "held")["supply_na"] == 512.5
    with pytest.raises(power.PowerError):
        power.read_figures(GOOD, "held")
    with pytest.raises(power.PowerError):
        power.read_figures(HELD, "frame")


def test_a_held_run_keeps_run_low_and_the_clock_at_1_mhz():
    edges, slow_start = power.clock_edges("held")
    assert slow_start == power.CLOCK_START
    assert all(b - a == pytest.approx(1e-6) for a, b in zip(edges, edges[1:]))
    text = power.deck("seq.spice", "cells.spice", "models.lib", "tt", 1.8, 27, mode="held")
    assert f"vrun run_source 0 pwl(0 0 {power.RUN_START:g} 0 {power.RUN_START + power.EDGE:g} 0)" in text
    assert "pd_fall" not in text


def test_the_clock_runs_fast_into_power_down_and_then_at_1_mhz():
    edges, slow_start = power.clock_edges()
    fast = [b - a for a, b in zip(edges, edges[1:]) if b <= slow_start]
    slow = [b - a for a, b in zip(edges, edges[1:]) if a >= slow_start]
    assert fast and slow
    assert max(fast) == pytest.approx(power.FAST_PERIOD) and min(fast) == pytest.approx(power.FAST_PERIOD)
    assert len(slow) == power.SLOW_CYCLES
    assert all(period == pytest.approx(1e-6) for period in slow)
    # the frame reaches power-down on the fast clock
    assert slow_start > power.RUN_START + (power.POWERDOWN_CYCLE + 2) * power.FAST_PERIOD


def test_the_window_is_whole_periods_of_the_slow_clock_with_a_quiet_stretch_in_the_last():
    edges, slow_start = power.clock_edges()
    start, end, (quiet_start, quiet_end) = power.window()
    assert end == pytest.approx(edges[-1])
    assert (end - start) == pytest.approx(power.WINDOW_CYCLES * 1e-6)
    assert start >= slow_start
    # the quiet stretch lies between the last rising edge and its falling edge
    last_rise = edges[-2]
    assert last_rise < quiet_start < quiet_end < last_rise + 0.5e-6


def test_the_deck_names_the_corner():
    text = power.deck("seq.spice", "cells.spice", "models.lib", "ff", 1.9, 70)
    assert ".lib models.lib ff" in text
    assert ".temp 70" in text
    assert "vddd vddd 0 1.9" in text
    # edges never share a time with reset or run
    edges, _ = power.clock_edges()
    for time in (power.RESET_END, power.RUN_START):
        assert min(abs(edge - time) for edge in edges) > 10e-9


def test_the_deck_follows_the_routed_port_order_and_ties_spare_inputs():
    ports = [("az", "output"), ("cds", "input"), ("clk", "input"), ("pd", "output"),
             ("rst_n", "input"), ("run", "input")]
    text = power.deck("seq.spice", "cells.spice", "models.lib", "tt", 1.8, 27, ports)
    assert "xsequencer vddd 0 az cds clk pd rst_n run jalir_sequencer_routed" in text
    assert "rtie_cds cds 0 1k" in text
    assert "xload_az az 0 0 vbuf vbuf load_az sky130_fd_sc_hd__buf_2" in text
    assert "xload_clk" not in text and "rtie_clk" not in text


def test_a_sequencer_without_its_clock_fails():
    with pytest.raises(power.PowerError):
        power.deck("seq.spice", "cells.spice", "models.lib", "tt", 1.8, 27, [("pd", "output"), ("run", "input")])
