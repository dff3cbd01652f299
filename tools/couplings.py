#!/usr/bin/env python3
"""Coupling capacitances of the extracted input stage against their layout budgets."""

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
    """Return (nets, couplings) with couplings keyed by an unordered pair of lower-case nets."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    nets = set()
    couplings = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head.startswith("."):
            if head == ".subckt":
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
    return nets, couplings


def measure(path):
    """Return [(name, aF, budget)] and the AZ imbalance in aF."""
    nets, couplings = read_netlist(path)
    rows = []
    for name, first, second, budget in COUPLINGS:
        for net in (first, second):
            if net.lower() not in nets:
                raise NetlistError(f"net {net} is not in {path}")
        value = couplings.get(frozenset((first.lower(), second.lower())), 0.0)
        rows.append((name, value * 1e18, budget))
    values = {name: value for name, value, _ in rows}
    return rows, values["az_g"] - values["azb_g"]


def main(argv):
    if len(argv) != 2:
        print("usage: couplings.py EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        rows, imbalance = measure(argv[1])
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    over = []
    for name, value, budget in rows:
        if budget is None:
            print(f"{name}_af = {value:.2f}")
        else:
            verdict = "within" if value <= budget else "OVER"
            print(f"{name}_af = {value:.2f}  (budget {budget:g} aF, {verdict})")
            if value > budget:
                over.append(name)
    print(f"az_imbalance_af = {imbalance:.2f}  (AZ less its complement at G)")
    if over:
        print(f"couplings over budget: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
