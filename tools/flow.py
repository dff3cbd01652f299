"""Phase sequencer through the stock OpenROAD flow on sky130hd: route, slack and power-down current."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SOURCES = ROOT / "flow"
DESIGN = "jalir_sequencer"

SLOW_LIBERTY = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIBERTY = "sky130_fd_sc_hd__ff_100C_1v95.lib"
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# The flow takes about three minutes on two cores, the rest seconds.
FLOW_TIMEOUT = 900
STEP_TIMEOUT = 300

# ORFS runs its own steps in parallel; two cores leave room for the simulations beside it.
FLOW_CORES = 2

# The power-down window runs from the cycle after PD rises to cycle 999, counted on
# rising edges; PD rises when the read of N_COLUMNS slots ends (cds low).
FRAME_CYCLES = 1000
READ_START = 420
SEQUENCER_DEFAULTS = {"N_COLUMNS": 1, "SLOT_CYCLES": 10}


class FlowError(Exception):
    pass


# drc report and route metrics

DRC_PATTERNS = (
    re.compile(r"\s*violation type: (.+)"),
    re.compile(r"\s*srcs: .*"),
    re.compile(r"\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S+"),
)


def count_drc_report(path):
    """Violations listed in detailed route's DRC report, three lines each."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no detailed-route DRC report at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) % len(DRC_PATTERNS):
        raise FlowError(f"{path}: {len(lines)} lines do not make whole violations")
    for number, line in enumerate(lines):
        if not DRC_PATTERNS[number % len(DRC_PATTERNS)].fullmatch(line):
            raise FlowError(f"{path}: unreadable line {number + 1}: {line!r}")
    return len(lines) // len(DRC_PATTERNS)


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file at {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(drc_report, route_metrics):
    """DRC count of the routed design; the report and the route step's metrics must agree."""
    listed = count_drc_report(drc_report)
    counted = read_metric(route_metrics, "detailedroute__route__drc_errors")
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the route metrics count {counted}")
    return listed


# timing and power reports

def read_tagged(text, names):
    """Figures printed by the flow's Tcl as 'jalir NAME VALUE', each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("jalir "):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in names:
            continue
        if words[1] in found:
            raise FlowError(f"{words[1]} is printed twice")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"unreadable value in {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{words[1]} is {words[2]}")
        found[words[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the timing report")
    return found


def check_setup_clean(text):
    """check_setup prints nothing between its markers unless something is unconstrained or unclocked."""
    match = re.search(r"^jalir check_setup begin\n(.*?)^jalir check_setup end$", text, re.S | re.M)
    if not match:
        raise FlowError("the timing report has no check_setup section")
    if match.group(1).strip():
        raise FlowError("check_setup reports:\n" + match.group(1).strip())


def worst(by_corner, name):
    """Least value of one figure over the corners, with the corner that gave it."""
    if not by_corner:
        raise FlowError(f"no corner gave {name}")
    corner = min(by_corner, key=lambda key: by_corner[key][name])
    return by_corner[corner][name], corner


def total_power(path):
    """Total and leakage power of report_power's JSON, in watts."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no power report at {path}")
    try:
        report = json.loads(path.read_text())
        values = [report["Total"][key] for key in ("total", "leakage")]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no total power ({error})") from None
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FlowError(f"{path}: power is {value!r}")
    if values[1] > values[0]:
        raise FlowError(f"{path}: leakage {values[1]} W exceeds the total {values[0]} W")
    return values


def nominal_voltage(liberty):
    with open(liberty) as file:
        head = file.read(20000)
    match = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", head, re.M)
    if not match:
        raise FlowError(f"{liberty} gives no nom_voltage")
    return float(match.group(1))


def check_vcd(path):
    """The power window must hold no unknown value, or read_vcd would count it as activity."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no VCD at {path}")
    in_values = False
    changes = 0
    for line in path.read_text().splitlines():
        if line.startswith("$enddefinitions"):
            in_values = True
            continue
        if not in_values or not line or line[0] in "#$":
            continue
        if line[0] in "xXzZ" or (line[0] == "b" and re.search(r"[xXzZ]", line.split()[0])):
            raise FlowError(f"{path}: unknown value {line!r}")
        changes += 1
    if not in_values or not changes:
        raise FlowError(f"{path} holds no value changes")


# sequencer parameters

def top_parameters(config):
    """The sequencer's parameters: its defaults, overridden by VERILOG_TOP_PARAMS in the flow config."""
    config = Path(config)
    if not config.is_file():
        raise FlowError(f"no flow config at {config}")
    lines = re.findall(r"^\s*export\s+VERILOG_TOP_PARAMS\s*=(.*)$", config.read_text(), re.M)
    if len(lines) != 1:
        raise FlowError(f"{config} sets VERILOG_TOP_PARAMS {len(lines)} times, not once")
    words = lines[0].split()
    if not words or len(words) % 2:
        raise FlowError(f"{config}: VERILOG_TOP_PARAMS is not name and value pairs: {lines[0].strip()!r}")
    parameters = dict(SEQUENCER_DEFAULTS)
    for name, value in zip(words[::2], words[1::2]):
        if name not in SEQUENCER_DEFAULTS:
            raise FlowError(f"{config}: the sequencer has no parameter {name}")
        if not re.fullmatch(r"[1-9][0-9]*", value):
            raise FlowError(f"{config}: {name} is {value!r}, not a whole number")
        parameters[name] = int(value)
    return parameters


def powerdown_window(parameters):
    """Rising edges from the cycle after PD rises to the frame's last cycle, in a frame without CDS."""
    powerdown_start = READ_START + parameters["N_COLUMNS"] * parameters["SLOT_CYCLES"]
    window = FRAME_CYCLES - 1 - powerdown_start
    if window < 1:
        raise FlowError(f"a read of {parameters['N_COLUMNS']} x {parameters['SLOT_CYCLES']} cycles "
                        "leaves no power-down window")
    return window


# steps

def run(command, log, timeout, env=None):
    started = time.monotonic()
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s (log {log})") from None
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed") from None
    if result.returncode:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed with code {result.returncode} (log {log})")
    return time.monotonic() - started


def require_env(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def main(argv):
    if len(argv) != 2:
        raise FlowError("usage: flow.py OUTPUT_FOLDER")
    out = Path(argv[1]).resolve()
    flow_home = Path(require_env("FLOW_HOME"))
    liberty_dir = Path(require_env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    liberty = {"slow": liberty_dir / "lib" / SLOW_LIBERTY, "fast": liberty_dir / "lib" / FAST_LIBERTY}
    typical = liberty_dir / "lib" / TYPICAL_LIBERTY
    for path in (*liberty.values(), typical):
        if not path.is_file():
            raise FlowError(f"no Liberty at {path}")

    parameters = top_parameters(FLOW_SOURCES / "config.mk")
    window_cycles = powerdown_window(parameters)

    # a fresh run, so that every report comes from this RTL
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)
    flow_seconds = run(
        ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_SOURCES / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}", "finish"],
        out / "orfs.log", FLOW_TIMEOUT)

    results = work / "results/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    figures = [("route_violations", route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json"))]

    for name in ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    env = dict(os.environ,
               JALIR_ODB=str(results / "6_final.odb"),
               JALIR_SPEF=str(results / "6_final.spef"),
               JALIR_SDC_FILE=str(FLOW_SOURCES / "constraint.sdc"))

    # slack, one session per corner
    slack = {}
    for corner, path in liberty.items():
        log = out / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_SOURCES / "sta.tcl")],
            log, STEP_TIMEOUT, dict(env, JALIR_LIBERTY=str(path)))
        text = log.read_text()
        check_setup_clean(text)
        slack[corner] = read_tagged(text, ("setup_slack_ns", "hold_slack_ns"))
    setup, setup_corner = worst(slack, "setup_slack_ns")
    hold, hold_corner = worst(slack, "hold_slack_ns")
    figures += [("setup_slack_ns", setup), ("hold_slack_ns", hold)]

    # power-down activity from the routed netlist on the kit's cell models
    models = liberty_dir / "verilog"
    currents = {}
    for label, run_level in (("run_high", 1), ("run_low", 0)):
        simulation = out / f"power_tb_{label}.vvp"
        vcd = out / f"powerdown_{label}.vcd"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_tb",
             f"-Ppower_tb.RUN={run_level}", f"-Ppower_tb.WINDOW_CYCLES={window_cycles}",
             f"-Ppower_tb.N_COLUMNS={parameters['N_COLUMNS']}",
             "-o", str(simulation), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
             str(results / "6_final.v"), str(FLOW_SOURCES / "power_tb.v")],
            out / f"iverilog_{label}.log", STEP_TIMEOUT)
        log = out / f"vvp_{label}.log"
        run(["vvp", "-n", str(simulation), f"+vcd={vcd}"], log, STEP_TIMEOUT)
        if f"power_tb: window of {window_cycles} cycles" not in log.read_text():
            raise FlowError(f"the power simulation did not finish its window (log {log})")
        check_vcd(vcd)

        # the fast Liberty for the figure, the typical one beside it for the run with run high
        corners = [("fast", liberty["fast"])] + ([("typical", typical)] if run_level else [])
        for corner, path in corners:
            report = out / f"power_{label}_{corner}.json"
            if report.exists():
                report.unlink()
            run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_SOURCES / "power.tcl")],
                out / f"power_{label}_{corner}.log", STEP_TIMEOUT,
                dict(env, JALIR_LIBERTY=str(path), JALIR_VCD=str(vcd), JALIR_POWER_JSON=str(report)))
            currents[label, corner] = [power / nominal_voltage(path) for power in total_power(report)]
    figures += [("powerdown_current_na", currents["run_high", "fast"][0] * 1e9),
                ("powerdown_leakage_na", currents["run_high", "fast"][1] * 1e9),
                ("powerdown_run_low_current_na", currents["run_low", "fast"][0] * 1e9),
                ("powerdown_typical_current_na", currents["run_high", "typical"][0] * 1e9)]

    final = logs / "6_report.json"
    figures += [("cells", read_metric(final, "finish__design__instance__count")),
                ("area_um2", read_metric(final, "finish__design__instance__area")),
                ("die_area_um2", read_metric(final, "finish__design__die__area")),
                ("flow_minutes", flow_seconds / 60)]

    print(f"# worst setup slack at the {setup_corner} Liberty, worst hold slack at the {hold_corner} Liberty")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
