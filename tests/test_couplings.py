import os

import pytest

import couplings

CASE = os.path.join(os.path.dirname(__file__), "cases", "couplings_small.spice")
SAMPLE_HOLD = os.path.join(os.path.dirname(__file__), "cases", "couplings_sample_hold.spice")


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split("=")
        values[name.strip()] = float(value.split()[0])
    return values


def run(path, capsys, *more):
    code = couplings.main(["couplings.py", str(path), *map(str, more)])
    out = capsys.readouterr().out
    return code, out


def variant(tmp_path, old, new):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def test_known_couplings(capsys):
    code, out = run(CASE, capsys)
    values = figures(out)
    assert code == 0
    # both orders of RST and IN add up; the AZ to RST coupling goes to neither row
    assert values["rst_in_af"] == pytest.approx(1.2, abs=0)
    assert values["rst_g_af"] == pytest.approx(0.3, abs=0)
    assert values["vint_in_af"] == pytest.approx(450.0, abs=0)
    assert values["out_in_af"] == pytest.approx(300.0, abs=0)
    assert values["gate_in_af"] == pytest.approx(200.0, abs=0)
    assert values["vint_out_af"] == pytest.approx(100.0, abs=0)
    assert values["rst_out_af"] == 0.0
    # G to OUT in both orders; OUT to AZ goes to no row
    assert values["g_out_af"] == pytest.approx(190.0)
    assert values["az_g_af"] == pytest.approx(50.0)
    assert values["azb_g_af"] == pytest.approx(70.0)
    assert values["az_imbalance_af"] == pytest.approx(-20.0)


def test_imbalance_sign_follows_the_larger_side(tmp_path, capsys):
    path = variant(tmp_path, "Cw3 AZ G 5.0e-17", "Cw3 AZ G 9.0e-17")
    code, out = run(path, capsys)
    assert code == 0
    assert figures(out)["az_imbalance_af"] == pytest.approx(20.0)


def test_absent_pair_is_zero(tmp_path, capsys):
    path = variant(tmp_path, "Cw2 G RST 0.3a\n", "")
    code, out = run(path, capsys)
    assert code == 0
    assert figures(out)["rst_g_af"] == 0.0


def test_g_out_follows_its_capacitors(tmp_path, capsys):
    path = variant(tmp_path, "Cw7 OUT G 0.15f\n", "")
    code, out = run(path, capsys)
    assert code == 0
    assert figures(out)["g_out_af"] == pytest.approx(40.0)


@pytest.mark.parametrize("old, new", [
    ("Cw1 IN RST 0.8e-18", "Cw1 IN RST 1.7e-18"),
    ("Cw2 G RST 0.3a", "Cw2 G RST 2.1a"),
    ("Cw7 OUT G 0.15f", "Cw7 OUT G 0.29f"),
    ("Cw10 VINT IN 0.45f", "Cw10 VINT IN 0.51f"),
    ("Cw11 IN OUT 300a", "Cw11 IN OUT 460a"),
    ("Cw12 GATE IN 2e-16", "Cw12 GATE IN 3.6e-16"),
])
def test_over_budget_fails(tmp_path, capsys, old, new):
    code, out = run(variant(tmp_path, old, new), capsys)
    assert code == 1
    assert "OVER" in out


def test_missing_file_fails(tmp_path, capsys):
    code, _ = run(tmp_path / "absent.spice", capsys)
    assert code == 1


def test_missing_net_fails(tmp_path, capsys):
    text = "".join(line for line in open(CASE, encoding="utf-8").readlines(True) if "xamp_azb" not in line)
    path = tmp_path / "no_complement.spice"
    path.write_text(text)
    code, _ = run(path, capsys)
    assert code == 1


@pytest.mark.parametrize("old, new", [
    ("Cw5 G VSSA 7f", "Cw5 G VSSA 7.x"),
    ("Cw5 G VSSA 7f", "Cw5 G VSSA"),
    ("Cw5 G VSSA 7f", "Cw5 G VSSA 7meg"),
])
def test_garbled_capacitor_fails(tmp_path, capsys, old, new):
    code, _ = run(variant(tmp_path, old, new), capsys)
    assert code == 1


# sample-and-hold table

def test_sample_hold_known_couplings(capsys):
    code, out = run(SAMPLE_HOLD, capsys)
    values = figures(out)
    assert code == 0
    # SMP to HOLD in both orders; SMP to its complement goes to no row
    assert values["smp_hold_af"] == pytest.approx(90.0)
    assert values["smpb_hold_af"] == pytest.approx(70.0)
    assert values["hold_vint_af"] == pytest.approx(1.5)
    assert values["smp_imbalance_af"] == pytest.approx(20.0)
    assert "az_g_af" not in values


def test_reset_sample_known_couplings(capsys):
    code, out = run(SAMPLE_HOLD, capsys)
    values = figures(out)
    assert code == 0
    # SMPR to HOLDR in both orders; the reset phase's coupling to HOLD goes to its own row
    assert values["smpr_holdr_af"] == pytest.approx(60.0)
    assert values["smprb_holdr_af"] == pytest.approx(110.0)
    assert values["smpr_imbalance_af"] == pytest.approx(-50.0)
    assert values["hold_holdr_af"] == pytest.approx(3.0)
    assert values["smpr_hold_af"] == pytest.approx(0.5)
    assert values["smp_holdr_af"] == 0.0
    assert values["holdr_vint_af"] == 0.0


def test_reset_imbalance_sign_follows_the_larger_side(tmp_path, capsys):
    text = open(SAMPLE_HOLD).read().replace("Cw9 smprb HOLDR 0.11f", "Cw9 smprb HOLDR 0.02f")
    path = tmp_path / "sample_hold.spice"
    path.write_text(text)
    code, out = run(path, capsys)
    assert code == 0
    values = figures(out)
    assert values["smpr_imbalance_af"] == pytest.approx(40.0)
    assert values["smp_imbalance_af"] == pytest.approx(20.0)


def test_missing_reset_complement_fails(tmp_path, capsys):
    text = "".join(line for line in open(SAMPLE_HOLD).readlines(True) if "smprb" not in line)
    path = tmp_path / "no_reset_complement.spice"
    path.write_text(text)
    code, _ = run(path, capsys)
    assert code == 1


def test_sample_hold_imbalance_sign_follows_the_larger_side(tmp_path, capsys):
    text = open(SAMPLE_HOLD).read().replace("Cw2 smpb HOLD 0.07f", "Cw2 smpb HOLD 0.13f")
    path = tmp_path / "sample_hold.spice"
    path.write_text(text)
    code, out = run(path, capsys)
    assert code == 0
    assert figures(out)["smp_imbalance_af"] == pytest.approx(-40.0)


def test_several_netlists_each_by_its_own_table(capsys):
    code, out = run(CASE, capsys, SAMPLE_HOLD)
    assert code == 0
    assert "# jalir_input_stage" in out and "# jalir_sample_hold" in out
    values = figures(out)
    assert values["az_imbalance_af"] == pytest.approx(-20.0)
    assert values["smp_imbalance_af"] == pytest.approx(20.0)
    assert values["rst_in_af"] == pytest.approx(1.2, abs=0)


def test_one_block_over_budget_fails_the_lot(tmp_path, capsys):
    path = variant(tmp_path, "Cw1 IN RST 0.8e-18", "Cw1 IN RST 1.7e-18")
    code, out = run(SAMPLE_HOLD, capsys, path)
    assert code == 1
    assert "OVER" in out


def test_missing_complement_fails(tmp_path, capsys):
    text = "".join(line for line in open(SAMPLE_HOLD).readlines(True) if "smpb" not in line)
    path = tmp_path / "no_complement.spice"
    path.write_text(text)
    code, _ = run(path, capsys)
    assert code == 1


def test_cell_without_a_table_fails(tmp_path, capsys):
    path = tmp_path / "other.spice"
    path.write_text(open(SAMPLE_HOLD).read().replace("jalir_sample_hold", "jalir_other"))
    code, _ = run(path, capsys)
    assert code == 1


def test_netlist_without_a_subcircuit_fails(tmp_path, capsys):
    path = tmp_path / "flat.spice"
    path.write_text("".join(line for line in open(SAMPLE_HOLD).readlines(True) if not line.startswith(".")))
    code, _ = run(path, capsys)
    assert code == 1


def test_missing_second_file_fails(tmp_path, capsys):
    code, _ = run(SAMPLE_HOLD, capsys, tmp_path / "absent.spice")
    assert code == 1
