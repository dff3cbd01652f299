import os
import tomllib

import pytest

import crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOW_RC = crossings.CROSSINGS[0]
TYPICAL_RC = crossings.CROSSINGS[3]


def test_crossing_corners(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = crossings.write_configuration(str(tmp_path))
    with open(path, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    assert sorted(corners) == sorted(crossing["name"] for crossing in crossings.CROSSINGS)
    for corner in corners.values():
        assert corner["params"]["vddd"] == corner["vdd"]
    assert corners["ss_cold_lowrc"]["res"] == corners["ss_cold_lowrc"]["cap"] == "low"
    assert "res" not in corners["fs_hot"] and corners["fs_hot"]["vdd"] == 1.9


def test_plain_listing():
    stdout = "readout sf_cold: hold_at_0v74=1.4234, col_at_0v1=-0.5\nother sf_cold: x=1\n"
    figures, rows = crossings.parse_figures("readout", "sf_cold", stdout)
    assert figures == {"hold_at_0v74": 1.4234, "col_at_0v1": -0.5}
    assert rows == {}


def test_a_conditioned_label():
    stdout = ("noise fs_hot temp=70: read_noise_e=356.21\n"
              "noise ss_cold_lowrc temp=70: read_noise_e=1\n"
              "row read_noise, met on the schematic: 356.21 e (at most 400) at fs_hot temp=70\n")
    figures, rows = crossings.parse_figures("noise", "fs_hot", stdout)
    assert figures == {"read_noise_e": 356.21}
    assert rows == {"read_noise": ("met", "schematic")}


def test_verdicts():
    stdout = ("loop fs_hot: phase_margin_deg=85.42\n"
              "row loop_stability, missed on the schematic: 85.42 deg (at least 95) at fs_hot\n")
    _, rows = crossings.parse_figures("loop", "fs_hot", stdout)
    assert rows == {"loop_stability": ("missed", "schematic")}


def write_logs(folder, run_log, post_log=""):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(post_log)


SHORTENED = "readout sf_cold: hold_low=0.79593, pedestal_mv=0.901 and 2 more\n"
RUN_LOG = ("hold_low            =  7.959257e-01\n"
           "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
           "supply_bias         =  -2.461915e-06 from=  3.000000e-05 to=  9.000848e-05\n"
           "pedestal_mv = 0.901\n")


def test_shortened_listing_read_from_logs(tmp_path):
    write_logs(tmp_path, RUN_LOG, "# margin\ncol_at_0v1 = 0.6956\n")
    figures, _ = crossings.parse_figures("readout", "sf_cold", SHORTENED, str(tmp_path))
    assert figures == {"hold_low": pytest.approx(0.7959257), "supply_bias": pytest.approx(-2.461915e-06),
                       "pedestal_mv": 0.901, "col_at_0v1": 0.6956}


@pytest.mark.parametrize("run_log", [
    RUN_LOG.replace("pedestal_mv = 0.901\n", ""),
    RUN_LOG.replace("pedestal_mv = 0.901", "pedestal_mv = 0.5"),
    RUN_LOG + "extra = 1\n",
])
def test_shortened_listing_that_the_logs_miss_fails(tmp_path, run_log):
    write_logs(tmp_path, run_log, "col_at_0v1 = 0.6956\n")
    with pytest.raises(crossings.RecordError):
        crossings.parse_figures("readout", "sf_cold", SHORTENED, str(tmp_path))


def test_shortened_listing_without_logs_fails():
    with pytest.raises(crossings.RecordError):
        crossings.parse_figures("readout", "sf_cold", SHORTENED)


def test_garbled_listing_fails():
    with pytest.raises(crossings.RecordError):
        crossings.parse_figures("readout", "sf_cold", "readout sf_cold: hold_low=high, x=1\n")


@pytest.mark.parametrize("value, status", [(1.59, "met"), (1.61, "missed")])
def test_headroom_level(value, status):
    judged = crossings.judge("readout", "hold_at_0v74", value, LOW_RC, {}, {})
    assert judged == [("plan level: HOLD at most VDDA less 0.1 V", "max 1.6", status)]


@pytest.mark.parametrize("value, status", [(0.16, "met"), (0.14, "missed")])
def test_floor_level(value, status):
    assert crossings.judge("readout", "col_at_0v1", value, TYPICAL_RC, {}, {})[0][2] == status


def test_low_capacitance_level_only_at_low_capacitance():
    assert crossings.judge("readout", "hold_at_0v8", 1.7, LOW_RC, {}, {})[0][2] == "missed"
    assert crossings.judge("readout", "hold_at_0v8", 1.7, TYPICAL_RC, {}, {}) == [("no row or level", "", "measured")]


def test_row_verdict_comes_from_signoff():
    rows = {"loop.phase_margin_deg": [{"name": "loop_stability", "figure": "loop.phase_margin_deg", "min": 45}]}
    judged = crossings.judge("loop", "phase_margin_deg", 30.0, TYPICAL_RC, rows, {"loop_stability": ("met", "schematic")})
    assert judged == [("row loop_stability", "min 45", "met")]
    with pytest.raises(crossings.RecordError):
        crossings.judge("loop", "phase_margin_deg", 30.0, TYPICAL_RC, rows, {})


@pytest.mark.parametrize("value, status", [(-1.9, "met"), (2.1, "missed"), (-2.1, "missed")])
def test_mismatch_row_without_verdict_takes_bounds(value, status):
    rows = {"bias.error_mv": [{"name": "bias_error_2mv", "figure": "bias.error_mv", "min": -2, "max": 2,
                               "samples": 20}]}
    assert crossings.judge("bias", "error_mv", value, TYPICAL_RC, rows, {})[0][2] == status


DRAWN = {"jalir_input_stage": True, "jalir_sample_hold": False, "jalir_bias": False}


def test_netlists_follow_the_layout_keys():
    stdout = ("frame tt: swing_v=0.3\n"
              "Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, jalir_bias, jalir_sample_hold; runs in build/x\n")
    crossings.check_netlists(stdout, DRAWN)


def test_a_drawn_block_run_from_its_schematic_fails():
    stdout = "Not a sign-off. Schematic of jalir_bias, jalir_input_stage; runs in build/x\n"
    with pytest.raises(crossings.RecordError):
        crossings.check_netlists(stdout, DRAWN)
    with pytest.raises(crossings.RecordError):
        crossings.check_netlists(stdout, {"jalir_bias": True, "jalir_input_stage": False})


def test_every_block_extracted():
    crossings.check_netlists("sample_hold tt: inl_pct=0.02\nNot a sign-off. Extracted netlists; runs in build/x\n",
                             {"jalir_sample_hold": True})


def test_every_block_from_its_configured_netlist():
    crossings.check_netlists("loop tt: phase_margin_deg=66\nNot a sign-off. Configured netlists; runs in build/x\n",
                             {"jalir_input_stage": True})


def test_a_verdict_without_a_netlist_word():
    stdout = ("sample_hold ss_cold_lowrc: inl_pct=2.18\n"
              "row sample_hold_linearity, missed: 2.17808 % (at most 1) at ss_cold_lowrc\n")
    figures, rows = crossings.parse_figures("sample_hold", "ss_cold_lowrc", stdout)
    assert figures == {"inl_pct": 2.18}
    assert rows["sample_hold_linearity"][0] == "missed"


def test_drawn_blocks_run_from_their_own_configurations(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for block, config in crossings.BLOCKS.items():
        path = crossings.write_configuration(str(tmp_path), config=config)
        with open(path, "rb") as handle:
            written = tomllib.load(handle)
        assert written["include"] == config.replace(".toml", ".limits.toml")
        assert {corner["name"] for corner in written["corner"]} == {c["name"] for c in crossings.CROSSINGS}
    assert {bench for _, bench, _, _, config in crossings.BENCHES if config != crossings.CONFIG} == {
        "sample_hold", "column_buffer", "bias_startup"}


def test_no_word_on_netlists_fails():
    with pytest.raises(crossings.RecordError):
        crossings.check_netlists("frame tt: swing_v=0.3\n", DRAWN)


def test_hot_benches_run_at_the_hot_crossings_only():
    hot_only = [bench for _, bench, _, runs_at, _ in crossings.BENCHES if runs_at is crossings.hot]
    assert sorted(hot_only) == ["noise", "powerdown", "wake"]
    runs = {crossing["name"] for crossing in crossings.CROSSINGS if crossings.hot(crossing)}
    assert runs == {"ff_hot_lowv", "fs_hot"}
    assert all(runs_at(crossing) for _, bench, _, runs_at, _ in crossings.BENCHES if bench == "inject"
               for crossing in crossings.CROSSINGS)
