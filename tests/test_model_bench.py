import math
import shutil

import numpy as np
import pytest

import model_bench
import model_fit
import waveform as wf
from wavefiles import US, phase, time_axis, write

CURRENTS = model_bench.CURRENTS_PA

# A k = 1100, and IN sits at VDETCOM at 100 nA
def offset_law(loop_gain, i_zero):
    slope = 0.034 / (1 + loop_gain)
    return {"IN_SLOPE": slope, "STORED_OFFSET": slope * math.log(i_zero / 1e-12)}


TEXTBOOK = {
    "C_INT": 200e-15, "C_SETTLE": 1e-17, "N_VT": 0.034, "I_START": 1e-7, "V_RST": 0.1, "V_PEDESTAL": 0.0,
    "GATE_EDGE": 0.0, "AMP_TAU": 0.1e-6, **offset_law(1100.0, 1e-7),
    "C_IN": 1e-12, "C_AZ": 0.5e-12, "G_LEAK": 0.0, "RST_SWING": 1.8, "C_RST_IN": 0.0, "C_RST_G": 0.0,
    "C_VINT_IN": 0.0, "C_VINT_G": 0.0, "C_GATE_VINT": 0.0,
    "SF1_GAIN": 1.0, "SF1_OFFSET": 0.5, "HOLD_TAU": 0.1e-6, "HOLD_STEP": 0.0, "SF2_GAIN": 0.85,
    "SF2_OFFSET": 0.0,
}


FRAME_US = 1000.0


def frame_table(col_1000p=0.8, increments_mv=(0.3, 1.9, 7.4, 0.0, 586.0), frames=2,
                first_col_1000p=0.7, first_increments_mv=(0.3, 4.0, 10.0, 0.0, 586.0)):
    """Product frames 1 ms apart: VINT of each column ramps by its increment through integration.

    The last frame has the given levels and the earlier ones the first frame's,
    as a first frame kicked by SMP's rise would.
    """
    time = time_axis(FRAME_US * (frames - 1) + 440, 0.05)

    def each_frame(*edges):
        return phase(time, *(edge + frame * FRAME_US for frame in range(frames) for edge in edges))

    waves = {"time": time, "pd": 1.8 - each_frame(2.5, 432.5), "ref": each_frame(0, 44.5),
             "rst": each_frame(0, 32.5, 43.5, 342.5), "smp": each_frame(417.5, 422.5)}
    last = time >= FRAME_US * (frames - 1) * US
    local = time - np.floor(time / (FRAME_US * US)) * FRAME_US * US
    share = np.clip((local - 342.5 * US) / (80 * US), 0, 1)
    for current, increment, first in zip(CURRENTS, increments_mv, first_increments_mv):
        waves[f"vint_{current}p"] = 0.095 + np.where(last, increment, first) * 1e-3 * share
    waves["col_1000p"] = np.where(local > 422.5 * US, np.where(last, col_1000p, first_col_1000p), 0.4)
    return waves


def test_eoi_error_is_absolute_in_both_orders():
    # the second frames agree, so reading them would give no error
    low, high = frame_table(first_col_1000p=0.800), frame_table(first_col_1000p=0.805)
    assert model_bench.compare(low, high)["eoi_error_mv"] == pytest.approx(5.0, abs=1e-6)
    assert model_bench.compare(high, low)["eoi_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_eoi_reads_the_end_of_the_read_phase_of_the_first_frame():
    waves = frame_table()
    late = (waves["time"] > 431.0 * US) & (waves["time"] < 440.0 * US)
    waves["col_1000p"] = np.where(late, 0.9, waves["col_1000p"])
    assert model_bench.end_of_read(waves, "col_1000p") == pytest.approx(0.9)
    assert model_bench.compare(frame_table(), waves)["col_model_v"] == pytest.approx(0.9)
    assert model_bench.end_of_read(waves, "col_1000p", 1) == pytest.approx(0.8)
    with pytest.raises(wf.WaveformError):
        model_bench.end_of_read(frame_table(frames=1), "col_1000p", 1)


def test_efficiency_errors_in_both_orders(tmp_path):
    # 586 mV for 1.6 nA over 80 us makes C = 218.4 fF; 20 pA then needs 7.33 mV above dark
    lower = frame_table(increments_mv=(0.3, 1.9, 7.4, 0.0, 586.0))
    higher = frame_table(increments_mv=(0.3, 2.1, 7.6, 0.0, 586.0))
    ahead = model_bench.efficiency_figures(str(tmp_path), lower, higher)
    behind = model_bench.efficiency_figures(str(tmp_path), higher, lower)
    scale = 1.6e-9 * 80e-6 / 0.586 / (20e-12 * 80e-6) * 100
    assert ahead["efficiency_20pa_transistor_pct"] == pytest.approx(7.1e-3 * scale, rel=1e-3)
    assert ahead["efficiency_5pa_transistor_pct"] == pytest.approx(1.6e-3 * scale * 4, rel=1e-3)
    assert ahead["efficiency_20pa_error_pts"] == pytest.approx(0.2e-3 * scale, rel=1e-3)
    assert behind["efficiency_20pa_error_pts"] == pytest.approx(ahead["efficiency_20pa_error_pts"])
    assert ahead["efficiency_5pa_error_pts"] == pytest.approx(0.2e-3 * scale * 4, rel=1e-3)
    assert behind["efficiency_5pa_error_pts"] == pytest.approx(ahead["efficiency_5pa_error_pts"])


def test_efficiency_reads_the_second_frame(tmp_path):
    # equal second frames and unequal first ones read no error
    kicked = frame_table(first_increments_mv=(0.3, 2.5, 9.0, 0.0, 586.0))
    figures = model_bench.efficiency_figures(str(tmp_path), frame_table(), kicked)
    assert figures["efficiency_20pa_error_pts"] == pytest.approx(0.0, abs=1e-9)
    assert figures["efficiency_5pa_error_pts"] == pytest.approx(0.0, abs=1e-9)


def test_efficiency_of_a_single_frame_fails(tmp_path):
    with pytest.raises(wf.WaveformError):
        model_bench.efficiency_figures(str(tmp_path), frame_table(frames=1), frame_table(frames=1))
    with pytest.raises(wf.WaveformError):
        model_bench.efficiency_figures(str(tmp_path), frame_table(), frame_table(frames=1))


def test_efficiency_fails_when_a_lit_column_is_dark(tmp_path):
    dark = frame_table(increments_mv=(0.3, 0.2, 7.4, 0.0, 586.0))
    with pytest.raises(wf.WaveformError):
        model_bench.efficiency_figures(str(tmp_path), dark, frame_table())


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(model_bench.parameter_text(TEXTBOOK))
    assert model_bench.read_parameters(str(path)) == pytest.approx(TEXTBOOK, rel=1e-8, abs=0)


def test_parameters_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(model_bench.parameter_text(TEXTBOOK).replace("C_INT = ", "C_INT = x"))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(str(path))
    text = "".join(line for line in model_bench.parameter_text(TEXTBOOK).splitlines(True)
                   if not line.startswith("N_VT"))
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(str(tmp_path / "none.txt"))


def test_model_table_needs_every_column(tmp_path):
    waves = frame_table()
    table = {"time": waves["time"], "pd": waves["pd"], "ref": waves["ref"], "rst": waves["rst"],
             "smp": waves["smp"], "vint_0": waves["vint_0p"], "col_0": waves["col_1000p"]}
    path = write(tmp_path / "model.dat", table)
    assert "vint_0p" in model_bench.model_table(path, (0,))
    with pytest.raises(model_bench.BenchError):
        model_bench.model_table(path, (0, 5))


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@pytest.fixture(scope="module")
def textbook_run(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's own tests")
    folder = tmp_path_factory.mktemp("model")
    currents = (0, 20, 21, 1000)
    loose = dict(TEXTBOOK, I_START=20.5e-12, **offset_law(10.0, 20.5e-12))
    tight = model_bench.model_run(str(folder), "tight", TEXTBOOK, [[c * 1e-12 for c in currents]], 440.0)
    loose = model_bench.model_run(str(folder), "loose", loose, [[c * 1e-12 for c in currents]], 440.0)
    return model_bench.model_table(tight, currents), model_bench.model_table(loose, currents)


def integrated(waves, column):
    _, start, end, _ = model_fit.frame_times(waves)
    time = waves["time"]
    return wf.value_at(time, waves[column], end) - wf.value_at(time, waves[column], start + 0.1 * US)


def test_model_integrates_one_nanoamp_on_c_int(textbook_run):
    tight, _ = textbook_run
    swing = integrated(tight, "vint_1000p")
    assert swing == pytest.approx(1e-9 * 79.9e-6 / 200e-15, rel=0.01)


def test_model_follows_the_textbook_injection_efficiency(textbook_run):
    # small-signal efficiency between 20 and 21 pA is g'R0 / (1 + g'R0), g' = (I / n V_T)(1 + A k)
    for waves, gain in zip(textbook_run, (1100.0, 10.0)):
        step = integrated(waves, "vint_21p") - integrated(waves, "vint_20p")
        efficiency = step * 200e-15 / (1e-12 * 79.9e-6)
        g_r0 = 20.5e-12 / 0.034 * (1 + gain) * 1e9
        assert efficiency == pytest.approx(g_r0 / (1 + g_r0), abs=0.01)


def test_model_sequencer_sets_the_read_level(textbook_run):
    # COL is SF2 of HOLD, which holds SF1 of VINT at SMP's fall: 0.85 (0.5 + 0.1 + swing)
    tight, _ = textbook_run
    read = model_fit.frame_times(tight)[3]
    _, _, end, _ = model_fit.frame_times(tight)
    vint = wf.value_at(tight["time"], tight["vint_1000p"], end)
    assert wf.value_at(tight["time"], tight["col_1000p"], read) == pytest.approx(0.85 * (0.5 + vint), abs=1e-3)


# The low-flux laws on a 1 nA column with 5 fF of settling capacitance, whose loop follows
# every slow change within 0.2 us. Each variant differs from the first in one law, and
# VINT's swing shows its charge.
LAWS = {
    "settled": {},
    "leak_at_g": {"G_LEAK": -0.1e-12},
    "rst_to_in": {"C_RST_IN": 10e-18},
    "rst_to_g": {"C_RST_G": 10e-18},
    "pedestal_to_in": {"V_PEDESTAL": -5e-3, "C_VINT_IN": 2e-15},
    "pedestal_alone": {"V_PEDESTAL": -5e-3},
    "gate_to_vint": {"C_RST_IN": 10e-18, "C_GATE_VINT": 1e-15},
}


@pytest.fixture(scope="module")
def law_runs(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's own tests")
    folder = tmp_path_factory.mktemp("laws")
    swings = {}
    for name, change in LAWS.items():
        table = model_bench.model_run(str(folder), name, dict(TEXTBOOK, C_SETTLE=5e-15, **change), [[1e-9]], 440.0)
        waves = model_bench.model_table(table, (1000,))
        opened, start, end, _ = model_fit.frame_times(waves)
        time = waves["time"]
        swings[name] = (wf.value_at(time, waves["vint_1000p"], end) - 0.1, opened, start, end)
    return swings


def charge_lost(runs, name, reference="settled"):
    return (runs[name][0] - runs[reference][0]) * 200e-15


def test_leak_at_g_costs_its_share_times_m(law_runs):
    # M = 3, and IN rising at I_G / C_az lowers d / R0 by I_G t / (C_az R0) as well
    _, opened, start, end = law_runs["settled"]
    first, last = start - opened, end - opened
    expected = -0.1e-12 * (3 * (last - first) + (last ** 2 - first ** 2) / (2 * 0.5e-12 * 1e9))
    assert charge_lost(law_runs, "leak_at_g") == pytest.approx(expected, rel=0.01, abs=0)


def test_rst_charge_on_in_is_repaid_by_the_lit_column(law_runs):
    assert charge_lost(law_runs, "rst_to_in") == pytest.approx(-18e-18, rel=0.01, abs=0)


def test_rst_charge_on_g_costs_m_times_over(law_runs):
    # 18 aC off G costs 54 aC at once, and IN, 36 uV higher, draws 36 fA less from R0 through the window
    _, _, start, end = law_runs["settled"]
    expected = -54e-18 - 18e-18 / 0.5e-12 / 1e9 * (end - start)
    assert charge_lost(law_runs, "rst_to_g") == pytest.approx(expected, rel=0.01, abs=0)


def test_pedestal_reaches_in_through_its_coupling(law_runs):
    assert charge_lost(law_runs, "pedestal_to_in", "pedestal_alone") == pytest.approx(-10e-18, rel=0.01, abs=0)


def test_gate_returning_from_the_kick_pulls_vint(law_runs):
    # the kick is 10 aF x 1.8 V over C_settle, 3.6 mV, which the gate gives back through 1 fF
    assert charge_lost(law_runs, "gate_to_vint", "rst_to_in") == pytest.approx(-3.6e-18, rel=0.01, abs=0)
