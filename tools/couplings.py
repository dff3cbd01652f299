#!/usr/bin/env python3
"""Coupling capacitances of extracted blocks against their layout budgets."""

import re
import sys

# the AZ complement is the amplifier's inner net, flattened by the extraction
AZ_COMPLEMENT = "xamp_azb"

# name, first net, second net, budget in aF (None: printed only)
# RST falls and VINT and the gate move during integration, and a lit column
# repays what they couple into IN, G, OUT and GATE. The budgets hold the drawing
# near the figures that the low-flux split measured as small.
COUPLINGS = [
    ("rst_in", "RST", "IN", 2.0),
    ("rst_g", "RST", "G", 2.0),
    ("rst_out", "RST", "OUT", None),
    ("rst_gate", "RST", "GATE", None),
    ("vint_in", "VINT", "IN", 500.0),
    ("vint_g", "VINT", "G", None),
    ("vint_out", "VINT", "OUT", None),
    ("vint_gate", "VINT", "GATE", None),
    ("out_in", "OUT", "IN", 450.0),
    ("gate_in", "GATE", "IN", 350.0),
    ("g_out", "G", "OUT", 300.0),
    ("az_g", "AZ", "G", None),
    ("azb_g", AZ_COMPLEMENT, "G", None),
]

# Each sample switch's complement is made by the block's own inverter. A phase's
# fall and its complement's rise kick the hold node in opposite directions, so
# their wiring to the node is drawn to match. VINT goes on integrating through
# the read while HOLD must stand still, and the reset sample is drawn as a copy
# of the signal sample.
SMP_COMPLEMENT = "smpb"
SMPR_COMPLEMENT = "smprb"

SAMPLE_HOLD_COUPLINGS = [
    ("smp_hold", "SMP", "HOLD", None),
    ("smpb_hold", SMP_COMPLEMENT, "HOLD", None),
    ("hold_vint", "HOLD", "VINT", None),
    ("smpr_holdr", "SMPR", "HOLDR", None),
    ("smprb_holdr", SMPR_COMPLEMENT, "HOLDR", None),
    ("holdr_vint", "HOLDR", "VINT", None),
    ("hold_holdr", "HOLD", "HOLDR", None),
    ("smpr_hold", "SMPR", "HOLD", None),
    ("smp_holdr", "SMP", "HOLDR", None),
]

# each block's table, and the pairs of rows whose difference is printed as an imbalance
TABLES = {
    "jalir_input_stage": (COUPLINGS, [("az_imbalance", "az_g", "azb_g", "AZ less its complement at G")]),
    "jalir_sample_hold": (SAMPLE_HOLD_COUPLINGS, [
        ("smp_imbalance", "smp_hold", "smpb_hold", "SMP less its complement at HOLD"),
        ("smpr_imbalance", "smpr_holdr", "smprb_holdr", "SMPR less its complement at HOLDR"),
    ]),
}

PREFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]?)$")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.match(text.lower())
    if not match or match.group(2) not in PREFIXES:
        raise NetlistError(f"unreadable capacitance: {text}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def read_netlist(path):
    """Return (cell, nets, couplings) with couplings keyed by an unordered pair of lower-case nets."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    cells = []
    nets = set()
    couplings = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"line {number}: .subckt names no cell")
                cells.append(fields[1].lower())
                nets.update(field.lower() for field in fields[2:])
            continue
        if head.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"line {number}: capacitor needs two nets and a value: {line}")
            first, second = fields[1].lower(), fields[2].lower()
            value = parse_value(fields[3])
            nets.update((first, second))
            pair = frozenset((first, second))
            couplings[pair] = couplings.get(pair, 0.0) + value
        elif head.startswith(("x", "m", "r", "d")):
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    if len(cells) != 1:
        raise NetlistError(f"{path} holds {len(cells)} subcircuits, not one")
    return cells[0], nets, couplings


def measure(path):
    """Return the cell, [(name, aF, budget)] and its imbalances as [(name, aF, words)]."""
    cell, nets, couplings = read_netlist(path)
    if cell not in TABLES:
        raise NetlistError(f"{path}: no coupling table for {cell}")
    table, imbalances = TABLES[cell]
    rows = []
    for name, first, second, budget in table:
        for net in (first, second):
            if net.lower() not in nets:
                raise NetlistError(f"net {net} is not in {path}")
        value = couplings.get(frozenset((first.lower(), second.lower())), 0.0)
        rows.append((name, value * 1e18, budget))
    values = {name: value for name, value, _ in rows}
    differences = [(imbalance, values[first_row] - values[second_row], words)
                   for imbalance, first_row, second_row, words in imbalances]
    return cell, rows, differences


def main(argv):
    if len(argv) < 2:
        print("usage: couplings.py EXTRACTED_NETLIST...", file=sys.stderr)
        return 2
    try:
        tables = [measure(path) for path in argv[1:]]
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    over = []
    for cell, rows, differences in tables:
        if len(tables) > 1:
            print(f"# {cell}")
        for name, value, budget in rows:
            if budget is None:
                print(f"{name}_af = {value:.2f}")
            else:
                verdict = "within" if value <= budget else "OVER"
                print(f"{name}_af = {value:.2f}  (budget {budget:g} aF, {verdict})")
                if value > budget:
                    over.append(name)
        for imbalance, difference, words in differences:
            print(f"{imbalance}_af = {difference:.2f}  ({words})")
    if over:
        print(f"couplings over budget: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
