#!/usr/bin/env python3
"""Devices within 50 mV of Vdsat at the integration point (saturation bench)."""

import math
import os
import sys

EDGE_V = 0.05
CURRENTS = ("20p", "1600p")
TABLE = "saturation_margins.txt"


class MeasurementError(Exception):
    pass


def instance(device):
    """xinput.xamp.xin.msky130_fd_pr__nfet_01v8 is the schematic's xinput.xamp.xin."""
    head, _, model = device.rpartition(".")
    return head if model.startswith("msky130_fd_pr__") else device


def read_margins(path):
    """{current: {device: |Vds| - |Vdsat|}} from the bench's table."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["current", "device", "vds", "vdsat"]:
        raise MeasurementError(f"{path}: no header line")

    margins = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected 4")
        current, device = fields[0], instance(fields[1])
        try:
            vds, vdsat = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasurementError(f"{path}:{number}: not a number")
        if device in margins.setdefault(current, {}):
            raise MeasurementError(f"{path}:{number}: {device} twice at {current}A")
        margins[current][device] = abs(vds) - abs(vdsat)

    if sorted(margins) != sorted(CURRENTS):
        raise MeasurementError(f"{path}: currents {sorted(margins)}, expected {list(CURRENTS)}")
    devices = [sorted(margins[current]) for current in CURRENTS]
    if any(listed != devices[0] for listed in devices) or not devices[0]:
        raise MeasurementError(f"{path}: the currents list different devices")
    return margins


def near_edge(margins):
    """Each device's least margin over the currents, for those under the edge, least first."""
    least = {}
    for current, listed in margins.items():
        for device, margin in listed.items():
            if device not in least or margin < least[device][0]:
                least[device] = (margin, current)
    return sorted((margin, device, current) for device, (margin, current) in least.items() if margin < EDGE_V)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("saturation: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margins = read_margins(os.path.join(folder, TABLE))
    except MeasurementError as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1

    for current in CURRENTS:
        for device, margin in sorted(margins[current].items(), key=lambda item: item[1]):
            print(f"# {current}A {device}: {margin * 1e3:.1f} mV")
    edge = near_edge(margins)
    for margin, device, current in edge:
        print(f"# near the edge: {device}, {margin * 1e3:.1f} mV at {current}A")
    least = min(margin for listed in margins.values() for margin in listed.values())
    print(f"devices_near_edge = {len(edge)}")
    print(f"least_margin_mv = {least * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
