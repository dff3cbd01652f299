#!/usr/bin/env python3
"""Low-flux efficiency of the channel with each drawn leaf on its schematic, its extraction or edited extractions (make lowflux-split).

Each edited extraction is the input stage's extracted netlist with a group of
its wiring capacitors taken out, or with the AZ dummy's junction counted once,
simulated in place of the schematic. Two more runs put the input stage, or the
other three leaves, on their schematics. Every run keeps the other leaves'
extractions. The inject bench runs on each at tt and ff_hot, and
doc/records/lowflux_split.csv gets every figure, failed runs too.
"""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from provenance import revision, source_label

CONFIG = "signoff/jalir.toml"
CELL = "jalir_input_stage"
BUILD = "build/lowflux_split"
RECORD = "doc/records/lowflux_split.csv"
CORNERS = ("tt", "ff_hot")
WORKERS = 4
FIGURE = re.compile(r"\b(efficiency_pct|efficiency_5pa_pct)=([-+0-9.eE]+)")

# variant, what it takes out of the extraction: a set of nets (every wiring
# capacitor touching one), a set of net pairs, or everything
EVERY = "every"
VARIANTS = (
    ("every coupling", EVERY),
    ("couplings of RST and VINT", {"RST", "VINT"}),
    ("couplings of IN", {"IN"}),
    ("couplings of OUT and GATE", {"OUT", "GATE"}),
    ("couplings of G", {"G"}),
    ("IN to OUT, GATE to IN and G to OUT", {("IN", "OUT"), ("GATE", "IN"), ("G", "OUT")}),
)
DUMMY = "AZ dummy's junction counted once"
OTHER_CELLS = ("jalir_sample_hold", "jalir_column_buffer", "jalir_bias")
OTHERS = "sample-and-hold, column buffer and bias from their schematics"


class SplitError(Exception):
    pass


def wiring_line(fields):
    """Net pair of an extracted wiring capacitor line (Cw...), or None for any other line."""
    if not fields or not fields[0].lower().startswith("cw"):
        return None
    if len(fields) != 4:
        raise SplitError(f"wiring capacitor needs two nets and a value: {' '.join(fields)}")
    return fields[1], fields[2]


def remove_couplings(text, removed):
    """The netlist without the wiring capacitors that removed names; (netlist, count removed).

    Every named net or pair must meet at least one capacitor, so a renamed
    net cannot turn a group into an empty edit.
    """
    kept, count, met = [], 0, set()
    for line in text.splitlines():
        nets = wiring_line(line.split())
        drop = False
        if nets is not None:
            if removed == EVERY:
                drop = True
            else:
                for name in removed:
                    pair = (name,) if isinstance(name, str) else name
                    if (isinstance(name, str) and name in nets) or (
                            not isinstance(name, str) and set(pair) == set(nets)):
                        drop = True
                        met.add(name)
        if drop:
            count += 1
        else:
            kept.append(line)
    if removed != EVERY:
        missing = [str(name) for name in removed if name not in met]
        if missing:
            raise SplitError(f"no wiring capacitor of {', '.join(sorted(missing))} in the netlist")
    if count == 0:
        raise SplitError("the netlist has no wiring capacitor to remove")
    return "\n".join(kept) + "\n", count


SIZE = re.compile(r"^(ad|as|pd|ps)=([-+0-9.eE]+)$", re.IGNORECASE)


def dummy_junction_once(text, net="G"):
    """The netlist with the doubled junction of each device shorted on net set back to its own share.

    ext2spice gives a MOS whose source and drain are one net that net's whole
    junction on one side and its own share on the other. The smaller of ad and
    as (and of pd and ps) is the device's own share, so both sides take it.
    """
    lines, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) >= 6 and "=" not in fields[4] \
                and fields[1] == fields[3] == net and "fet" in fields[5]:
            sizes = {}
            for field in fields[6:]:
                match = SIZE.match(field)
                if match:
                    sizes[match.group(1).lower()] = float(match.group(2))
            if not all(key in sizes for key in ("ad", "as", "pd", "ps")):
                raise SplitError(f"shorted device without junction sizes: {line}")
            own = {"ad": min(sizes["ad"], sizes["as"]), "pd": min(sizes["pd"], sizes["ps"])}
            own.update({"as": own["ad"], "ps": own["pd"]})
            for position in range(6, len(fields)):
                match = SIZE.match(fields[position])
                if match:
                    fields[position] = f"{match.group(1)}={own[match.group(1).lower()]:g}"
            line = " ".join(fields)
            count += 1
        lines.append(line)
    if count == 0:
        raise SplitError(f"the netlist has no device whose source and drain are both {net}")
    return "\n".join(lines) + "\n", count


def configuration(schematics):
    """A copy of the channel's configuration that simulates each named cell from the given netlist.

    The cells that schematics does not name keep their layout keys, so they run
    from their extractions as in the channel's own runs.
    """
    with open(CONFIG) as handle:
        text = handle.read()
    for cell, netlist in schematics.items():
        entry = re.search(r'\[\[cell\]\]\nname = "%s"\n(?:[a-z]+ = .*\n)+' % cell, text)
        if not entry:
            raise SplitError(f"{CONFIG} has no [[cell]] entry for {cell}")
        text = text.replace(entry.group(0), f'[[cell]]\nname = "{cell}"\nschematic = "{netlist}"\n')
    return f"# generated by tools/lowflux_split.py from {CONFIG}\n" + text


def write_configuration(name, schematics):
    path = os.path.join(BUILD, f"{name}.toml")
    with open(path, "w") as handle:
        handle.write(configuration(schematics))
    return path


def prepare(extracted):
    """(name, configuration path, count of edits) for every run.

    Every run simulates the extractions of the leaves it does not name, so a
    figure against "extracted" is what that leaf's drawing costs.
    """
    os.makedirs(BUILD, exist_ok=True)
    with open(extracted) as handle:
        text = handle.read()
    jobs = [("schematic", write_configuration("schematic", {CELL: f"ip/{CELL}.spice"}), ""),
            ("extracted", CONFIG, ""),
            (OTHERS, write_configuration("others", {cell: f"ip/{cell}.spice" for cell in OTHER_CELLS}), "")]
    edits = [(name, *remove_couplings(text, removed)) for name, removed in VARIANTS]
    edits.append((DUMMY, *dummy_junction_once(text)))
    for index, (name, netlist, count) in enumerate(edits):
        netlist_path = os.path.join(BUILD, f"variant{index}.spice")
        with open(netlist_path, "w") as handle:
            handle.write(netlist)
        jobs.append((name, write_configuration(f"variant{index}", {CELL: netlist_path}), str(count)))
    return jobs


def run(job):
    (name, config, count), corner, index = job
    out = os.path.join(BUILD, "runs", f"{index}_{corner}")
    result = subprocess.run(["signoff", "sim", config, "inject", "--corner", corner, "--out", out, "-j", "1"],
                            capture_output=True, text=True)
    figures = dict(FIGURE.findall(result.stdout))
    if len(figures) != 2:
        lines = (result.stdout + result.stderr).strip().splitlines()
        reasons = [line for line in lines if re.search(r"error|exited|fail", line, re.IGNORECASE)] or lines
        return None, None, (reasons[0] if reasons else f"exit {result.returncode}").replace('"', "'")
    return float(figures["efficiency_5pa_pct"]), float(figures["efficiency_pct"]), "ran"


def main(argv):
    extracted = argv[1] if len(argv) > 1 else f"build/extracted/{CELL}.spice"
    workers = int(argv[2]) if len(argv) > 2 else WORKERS
    made_by, source = revision(ignore=(RECORD,)), source_label(CONFIG)
    jobs = prepare(extracted)
    runs = [(job, corner, index) for index, job in enumerate(jobs) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, runs))

    base = {corner: result for (job, corner, index), result in zip(runs, results) if job[0] == "extracted"}
    with open(RECORD, "w", newline="") as handle:
        handle.write(f"# generated by make lowflux-split (tools/lowflux_split.py) at commit {made_by}: "
                     f"inject bench; every leaf that a variant does not name as in {CONFIG} ({source})\n")
        writer = csv.writer(handle)
        writer.writerow(["variant", "corner", "capacitors_removed", "efficiency_5pa_pct", "efficiency_20pa_pct",
                         "gain_5pa_pts", "gain_20pa_pts", "status"])
        for (job, corner, index), (at_5, at_20, status) in zip(runs, results):
            reference = base[corner]
            gains = ["", ""]
            if job[0] != "extracted" and at_5 is not None and reference[0] is not None:
                gains = [f"{at_5 - reference[0]:.2f}", f"{at_20 - reference[1]:.2f}"]
            cells = ["" if value is None else f"{value:.2f}" for value in (at_5, at_20)]
            writer.writerow([job[0], corner, job[2], *cells, *gains, status])
            print(f"{job[0]:45s} {corner:7s} 5 pA {cells[0]:>6s}  20 pA {cells[1]:>6s}  {status}")
    return 0 if all(result[2] == "ran" for result in results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, SplitError) as error:
        print(f"lowflux_split: {error}", file=sys.stderr)
        sys.exit(1)
