"""Power-down current of the routed sequencer on VDDD, from its transistors in ngspice.

Usage: sequencer_power.py ROUTED_VERILOG FOLDER [held|frame]
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import flow
import gate_netlist
from provenance import ConfigurationError, revision

ROOT = Path(__file__).resolve().parent.parent

# name, process, supply, temperature: the specification's hot end, the typical
# corner, and the fast Liberty's own conditions for a check against its estimate
CONDITIONS = [("ff_70c", "ff", 1.9, 70), ("tt_27c", "tt", 1.8, 27), ("ff_100c", "ff", 1.95, 100)]

# Two runs of the 1 MHz power-down clock. With run held low the sequencer sits
# in its power-down state from reset on, and a short run reads it. In the
# product's frame it counts through cycles 430 to 999 instead, so a fast clock
# first takes a frame to power-down; that run lasts about an hour on one core,
# because every edge of its 500 fast cycles costs the 1500 transistors some 30 steps.
CLOCK_START = 0.2e-6
RESET_END = 2.125e-6
RUN_START = 2.525e-6
FAST_PERIOD = 50e-9
SLOW_PERIOD = 1e-6
SLOW_CYCLES = 16
WINDOW_CYCLES = 10
POWERDOWN_CYCLE = 430
FAST_MARGIN = 24
EDGE = 2e-9
MODES = ("held", "frame")

DRIVEN = ["clk", "rst_n", "run"]
OUTPUTS = ["pd", "ref_phase", "az", "rst", "smp", "valid"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
TIMEOUT = {"held": 1800, "frame": 4 * 3600}


class PowerError(Exception):
    pass


def fast_cycles(mode, powerdown_cycle):
    """Fast cycles that take a frame from reset past the cycle where PD rises."""
    if mode == "held":
        return 0
    return math.ceil((RUN_START - CLOCK_START) / FAST_PERIOD) + powerdown_cycle + FAST_MARGIN


def clock_edges(mode="frame", powerdown_cycle=POWERDOWN_CYCLE):
    """Times of the clock's rising edges: any fast ones into power-down, then 1 MHz."""
    fast = fast_cycles(mode, powerdown_cycle)
    edges = [CLOCK_START + FAST_PERIOD * index for index in range(fast)]
    slow_start = edges[-1] + FAST_PERIOD if edges else CLOCK_START
    edges += [slow_start + SLOW_PERIOD * index for index in range(SLOW_CYCLES + 1)]
    return edges, slow_start


def clock_pwl(vdd, mode="frame", powerdown_cycle=POWERDOWN_CYCLE):
    """The clock as PWL points, high for the first half of every period."""
    edges, slow_start = clock_edges(mode, powerdown_cycle)
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges[:-1]):
        period = edges[index + 1] - rise
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


def window(mode="frame", powerdown_cycle=POWERDOWN_CYCLE):
    """The last WINDOW_CYCLES whole 1 MHz periods, and a quiet stretch of the last one."""
    edges, _ = clock_edges(mode, powerdown_cycle)
    end = edges[-1]
    start = end - WINDOW_CYCLES * SLOW_PERIOD
    quiet = (end - SLOW_PERIOD + 0.25 * SLOW_PERIOD, end - SLOW_PERIOD + 0.49 * SLOW_PERIOD)
    return start, end, quiet


def deck(netlist, library, models, process, vdd, temp, ports=None, mode="frame", powerdown_cycle=POWERDOWN_CYCLE):
    """The deck of one condition and mode; ports are the routed module's (node, direction) in its order."""
    ports = ports or [(name, "input") for name in DRIVEN] + [(name, "output") for name in OUTPUTS]
    names = [name for name, _ in ports]
    missing = [name for name in DRIVEN + ["pd"] if name not in names]
    if missing:
        raise PowerError(f"the routed sequencer has no port {', '.join(missing)}")
    start, end, (quiet_start, quiet_end) = window(mode, powerdown_cycle)
    run_level = vdd if mode == "frame" else 0
    frame_measures = "* run stays low, so PD never falls"
    if mode == "frame":
        frame_measures = "\n".join([f"meas tran pd_fall when v(pd)={vdd / 2} fall=1",
                                    f"meas tran pd_rise when v(pd)={vdd / 2} rise=1",
                                    f"let frame_cycles = (pd_rise - pd_fall) / {FAST_PERIOD:g}",
                                    'echo "frame_cycles = $&frame_cycles"'])

    # every output drives a phase buffer, and an input that the bench does not drive is tied low
    loads = "\n".join(f"xload_{name} {name} 0 0 vbuf vbuf load_{name} sky130_fd_sc_hd__buf_2"
                      for name, direction in ports if direction == "output")
    ties = "\n".join(f"rtie_{name} {name} 0 1k" for name, direction in ports
                     if direction == "input" and name not in DRIVEN)
    return f"""* JALIR sequencer, routed, in power-down on its transistors
.lib {models} {process}
.include {library}
.include {netlist}
.temp {temp}
.option gmin=1e-15

* supplies; the phase buffers that load the outputs sit on their own
vddd vddd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock, reset and run through 1 kOhm with 2 ns edges
vclk clk_source 0 pwl({clock_pwl(vdd, mode, powerdown_cycle)})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + EDGE:g} {vdd})
rrst rst_source rst_n 1k
vrun run_source 0 pwl(0 0 {RUN_START:g} 0 {RUN_START + EDGE:g} {run_level})
rrun run_source run 1k

xsequencer vddd 0 {' '.join(names)} jalir_sequencer_routed
{loads}
{ties}

.control
set num_threads=1
save v(pd) i(vddd)
tran 2n {end:.9g}
{frame_measures}
meas tran pd_least min v(pd) from={start if mode == "frame" else RESET_END:.9g} to={end:.9g}
meas tran supply avg i(vddd) from={start:.9g} to={end:.9g}
meas tran static avg i(vddd) from={quiet_start:.9g} to={quiet_end:.9g}
let supply_na = -supply * 1e9
let static_na = -static * 1e9
let pd_least_share = pd_least / {vdd}
echo "pd_least_share = $&pd_least_share"
echo "supply_na = $&supply_na"
echo "static_na = $&static_na"
.endc
.end
"""


def read_figures(text, mode="frame", powerdown_cycle=POWERDOWN_CYCLE):
    """The run's figures, each once, and a check that it reached power-down and stayed there."""
    names = ["pd_least_share", "supply_na", "static_na"] + (["frame_cycles"] if mode == "frame" else [])
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names + ["frame_cycles"]:
            name, value = match.groups()
            if name in found:
                raise PowerError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise PowerError(f"unreadable {name}: {value!r}") from None
    for name in names:
        if name not in found:
            raise PowerError(f"no {name} in the run")
    if mode == "frame" and abs(found["frame_cycles"] - powerdown_cycle) > 1.5:
        raise PowerError(f"PD stayed low for {found['frame_cycles']:.1f} cycles, not {powerdown_cycle}")
    if mode == "held" and "frame_cycles" in found:
        raise PowerError("a run with run held low printed a frame")
    if found["pd_least_share"] < 0.9:
        raise PowerError("PD left the power-down state inside the window")
    if not found["static_na"] > 0 or found["supply_na"] < found["static_na"]:
        raise PowerError(f"the supply current ({found['supply_na']:.4g} nA) is less than "
                         f"its static part ({found['static_na']:.4g} nA)")
    return found


def run_condition(folder, netlist, library, models, ports, powerdown_cycle, job):
    (name, process, vdd, temp), mode = job
    path = folder / f"sequencer_power_{mode}_{name}.spice"
    path.write_text(deck(netlist, library, models, process, vdd, temp, ports, mode, powerdown_cycle))
    try:
        ran = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=TIMEOUT[mode])
    except subprocess.TimeoutExpired:
        raise PowerError(f"ngspice ran past {TIMEOUT[mode]} s on {path}") from None
    (folder / f"sequencer_power_{mode}_{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise PowerError(f"ngspice failed on {path} (exit {ran.returncode})")
    return (name, mode), read_figures(ran.stdout, mode, powerdown_cycle)


def write_record(path, design, jobs, results, made_by):
    """Append this run's figures to the record, one line a condition and mode."""
    new = not os.path.exists(path)
    with open(path, "a", newline="") as handle:
        if new:
            handle.write("# generated by make sequencer-power (tools/sequencer_power.py): the routed sequencer's "
                         "VDDD current in power-down, on the kit's standard-cell transistor netlists\n")
        writer = csv.writer(handle)
        if new:
            writer.writerow(["design", "mode", "condition", "process", "vdd", "temp", "cycles",
                             "supply_na", "static_na", "commit"])
        for (name, process, vdd, temp), mode in jobs:
            figures = results[name, mode]
            writer.writerow([design, mode, name, process, vdd, temp, WINDOW_CYCLES,
                             f"{figures['supply_na']:.4g}", f"{figures['static_na']:.4g}", made_by])


def main(argv):
    parser = argparse.ArgumentParser(description="Power-down current of the routed sequencer on its transistors.")
    parser.add_argument("routed_verilog")
    parser.add_argument("folder")
    parser.add_argument("mode", nargs="?", choices=MODES)
    parser.add_argument("--record", help="CSV record to append the figures to")
    parser.add_argument("--design", default="product", help="the design's name in the record")
    parser.add_argument("--config", default=str(ROOT / "flow" / "config.mk"),
                        help="flow config whose VERILOG_TOP_PARAMS set the read's length")
    parser.add_argument("--condition", action="append", choices=[name for name, *_ in CONDITIONS],
                        help="run only this condition (may be given more than once)")
    arguments = parser.parse_args(argv[1:])
    modes = [arguments.mode] if arguments.mode else list(MODES)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("sequencer_power: PDK_ROOT is not set", file=sys.stderr)
        return 2
    library = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    models = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "jalir_sequencer_routed.spice"
    conditions = [condition for condition in CONDITIONS
                  if not arguments.condition or condition[0] in arguments.condition]
    jobs = [(condition, mode) for mode in modes for condition in conditions]

    try:
        made_by = revision(ignore=(arguments.record,)) if arguments.record else ""
        for path in (library, models):
            if not path.is_file():
                raise PowerError(f"no {path}")
        parameters = flow.top_parameters(arguments.config)
        powerdown_cycle = flow.READ_START + parameters["N_COLUMNS"] * parameters["SLOT_CYCLES"]
        with open(arguments.routed_verilog) as source:
            verilog = source.read()
        netlist.write_text(gate_netlist.convert(verilog, gate_netlist.read_cells(library), "jalir_sequencer_routed"))
        ports = gate_netlist.port_directions(verilog)
        with ThreadPoolExecutor(len(jobs)) as pool:
            results = dict(pool.map(
                lambda job: run_condition(folder, netlist, library, models, ports, powerdown_cycle, job), jobs))
    except (OSError, PowerError, gate_netlist.NetlistError, ConfigurationError, flow.FlowError) as error:
        print(f"sequencer_power: {error}", file=sys.stderr)
        return 1

    for (name, _, vdd, temp), mode in jobs:
        state = "run held low" if mode == "held" else "counting through the frame's power-down"
        print(f"# {name}, {state}: {vdd} V, {temp} C, {WINDOW_CYCLES} cycles of the 1 MHz clock")
        print(f"powerdown_{mode}_{name}_na = {results[name, mode]['supply_na']:.6g}")
        print(f"powerdown_{mode}_{name}_static_na = {results[name, mode]['static_na']:.6g}")
    if arguments.record:
        write_record(arguments.record, arguments.design, jobs, results, made_by)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
