import os

import pytest

import lowflux_split as split

CASES = os.path.join(os.path.dirname(__file__), "cases")


def netlist():
    with open(os.path.join(CASES, "lowflux_netlist.spice")) as handle:
        return handle.read()


def wiring(text):
    return {line.split()[0] for line in text.splitlines() if line.startswith("Cw")}


def test_every_coupling_leaves_the_devices():
    edited, count = split.remove_couplings(netlist(), split.EVERY)
    assert count == 7
    assert wiring(edited) == set()
    assert sum(line.startswith("X") for line in edited.splitlines()) == 4


def test_a_net_takes_every_capacitor_that_touches_it():
    edited, count = split.remove_couplings(netlist(), {"RST", "VINT"})
    assert count == 3
    assert wiring(edited) == {"Cw2", "Cw3", "Cw4", "Cw6"}


def test_a_pair_takes_only_that_pair_in_either_order():
    edited, count = split.remove_couplings(netlist(), {("IN", "OUT"), ("IN", "GATE")})
    assert count == 2
    assert wiring(edited) == {"Cw0", "Cw1", "Cw4", "Cw5", "Cw6"}


def test_a_net_with_no_capacitor_fails():
    with pytest.raises(split.SplitError, match="NOSUCH"):
        split.remove_couplings(netlist(), {"IN", "NOSUCH"})


def test_a_garbled_capacitor_fails():
    with pytest.raises(split.SplitError):
        split.remove_couplings(netlist().replace("Cw1 IN VINT 6.8e-16", "Cw1 IN 6.8e-16"), {"IN"})


def test_the_dummy_keeps_its_own_share_only():
    edited, count = split.dummy_junction_once(netlist())
    assert count == 1
    dummy = next(line for line in edited.splitlines() if line.startswith("X0 "))
    assert "ad=0.0609 pd=0.71 as=0.0609 ps=0.71" in dummy
    # the shorted load dummy on VDDA and every other device are left alone
    assert "as=2.5 ps=23.7" in edited
    assert "X1 OUT AZ G VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71" in edited


def test_the_larger_side_is_taken_down_whichever_it_is():
    swapped = netlist().replace("ad=0.0609 pd=0.71 as=0.2436 ps=2.84", "ad=0.2436 pd=2.84 as=0.0609 ps=0.71")
    edited, _ = split.dummy_junction_once(swapped)
    dummy = next(line for line in edited.splitlines() if line.startswith("X0 "))
    assert "ad=0.0609 pd=0.71 as=0.0609 ps=0.71" in dummy


def test_no_dummy_fails():
    with pytest.raises(split.SplitError):
        split.dummy_junction_once(netlist().replace("X0 G xamp_azb G", "X0 G xamp_azb OUT"))


def test_a_dummy_without_sizes_fails():
    with pytest.raises(split.SplitError):
        split.dummy_junction_once(netlist().replace(" as=0.2436 ps=2.84", ""))


def test_the_configuration_names_the_edited_netlist_as_the_schematic():
    text = split.configuration({"jalir_input_stage": "build/lowflux_split/variant0.spice"})
    assert 'schematic = "build/lowflux_split/variant0.spice"' in text
    entry = text[text.index('name = "jalir_input_stage"'):]
    assert "layout" not in entry.split("[", 1)[0]
    # the leaves it does not name keep their drawings
    for cell in split.OTHER_CELLS:
        entry = text[text.index(f'name = "{cell}"'):]
        assert f'layout = "build/layout/{cell}.gds"' in entry.split("[", 1)[0]


def test_the_other_leaves_on_their_schematics():
    text = split.configuration({cell: f"ip/{cell}.spice" for cell in split.OTHER_CELLS})
    for cell in split.OTHER_CELLS:
        entry = text[text.index(f'name = "{cell}"'):].split("[", 1)[0]
        assert f'schematic = "ip/{cell}.spice"' in entry and "layout" not in entry
    entry = text[text.index('name = "jalir_input_stage"'):].split("[", 1)[0]
    assert 'layout = "build/layout/jalir_input_stage.gds"' in entry


def test_a_cell_without_an_entry_fails():
    with pytest.raises(split.SplitError):
        split.configuration({"jalir_nothing": "x.spice"})
