"""Model bench: fit the real-number model from block runs at one corner and compare it with the transistors.

Run by signoff once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST beside it. Every figure is printed only once all runs and
fits have passed.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import inject
import model_fit
import waveform as wf

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECKS = os.path.join(ROOT, "bench", "model")
SEQUENCER = os.path.join(ROOT, "build", "rtl", "jalir_sequencer.vvp")
MODEL_SOURCES = [os.path.join(ROOT, name) for name in
                 ("rtl/jalir_sequencer.sv", "rtl/jalir_model.sv", "bench/model/jalir_model_tb.sv")]
PHASES = "bench/include/jalir_phases.spice"
PARAMETERS = "model_parameters.txt"
LEVELS = "levels.spice"

# the channel deck's columns, in pA, and the one the 1 nA figure reads
CURRENTS_PA = (0, 5, 20, 1000, 1600)
EOI_COLUMN = 3

# Both sides run two frames, as the inject bench does, and the efficiencies are
# read in its frame. The model runs to the channel deck's stop time.
FRAMES = inject.READ_FRAME + 1
STOP_US = 1440.0

# COL at 1 nA is read in the first frame, because SMP's kick on VINT has died
# away before SMP falls and the two frames agree to 20 uV at ff_hot.
EOI_FRAME = 0

# The two-frame channel deck takes about 6 minutes alone and three times that on
# a machine shared with the other benches, so the ceiling only catches a hang.
NGSPICE_MINUTES = 80
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such vector|Unable to open|is not a valid|"
                           r"^Undefined parameter|^Too (few|many) parameters", re.M)


class BenchError(Exception):
    pass


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    return path


def prepare(run_folder):
    """The run folder's own copies of the kit header, the cells and the sequencer's phase source.

    ngspice lowers the case of a d_cosim path, so the sequencer build is linked
    into the run folder and named from there.
    """
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not os.path.isfile(path):
            raise BenchError(f"{name} names no file")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = os.path.join(run_folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copyfile(source, target)

    if not os.path.isfile(SEQUENCER):
        raise BenchError(f"{SEQUENCER} is missing; run make first")
    link = os.path.join(run_folder, "sequencer.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(SEQUENCER, link)
    with open(os.path.join(ROOT, PHASES)) as handle:
        phases = handle.read()
    if "$ROOT/build/rtl/jalir_sequencer.vvp" not in phases:
        raise BenchError(f"{PHASES} no longer loads $ROOT/build/rtl/jalir_sequencer.vvp")
    with open(os.path.join(run_folder, "phases.spice"), "w") as handle:
        handle.write(phases.replace("$ROOT/build/rtl/jalir_sequencer.vvp", "./sequencer.vvp"))


def ngspice(run_folder, deck, output):
    """Run one deck of bench/model in the run folder; any ngspice error or a missing table fails."""
    with open(os.path.join(DECKS, deck)) as handle:
        text = handle.read()
    text = text.replace(f".include {PHASES}", ".include phases.spice")
    path = os.path.join(run_folder, deck)
    with open(path, "w") as handle:
        handle.write(text)
    table = os.path.join(run_folder, output)
    if os.path.exists(table):
        os.remove(table)
    log = os.path.join(run_folder, deck.replace(".spice", ".log"))
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run_folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran out of time") from None
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    problem = NGSPICE_ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {done.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({reason}); see {log}")
    if not os.path.isfile(table):
        raise BenchError(f"{deck} wrote no {output}")
    return table


def model_run(run_folder, name, parameters, schedule, stop_us, sample_ns=50.0):
    """Run the model columns under the sequencer in Icarus; schedule holds one list of currents per frame."""
    run_folder = os.path.abspath(run_folder)
    columns = len(schedule[0])
    if any(len(frame) != columns for frame in schedule):
        raise BenchError("every frame of the schedule needs a current for each column")
    schedule_path = os.path.join(run_folder, f"{name}_schedule.txt")
    with open(schedule_path, "w") as handle:
        for frame in schedule:
            handle.write(" ".join(f"{current:.6e}" for current in frame) + "\n")

    settings = {"COLUMNS": columns, "FRAMES": len(schedule), "STOP_US": stop_us, "SAMPLE_NS": sample_ns}
    settings.update(parameters)
    overrides = []
    for key, value in settings.items():
        overrides += ["-P", f"jalir_model_tb.{key}={value:d}" if isinstance(value, int) else
                      f"jalir_model_tb.{key}={value:.9e}"]
    program = os.path.join(run_folder, f"{name}.vvp")
    table = os.path.join(run_folder, f"{name}.dat")
    if os.path.exists(table):
        os.remove(table)
    steps = (["iverilog", "-g2012", "-s", "jalir_model_tb", *overrides, "-o", program, *MODEL_SOURCES],
             ["vvp", "-n", program, f"+schedule={schedule_path}", f"+table={table}"])
    for command in steps:
        done = subprocess.run(command, cwd=run_folder, capture_output=True, text=True, timeout=1800)
        text = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|: error:", text):
            raise BenchError(f"{command[0]} failed: {text.strip()[:300]}")
    if not os.path.isfile(table):
        raise BenchError(f"the model run {name} wrote no table")
    return table


def parameter_text(parameters):
    return "".join(f"{key} = {value:.9e}\n" for key, value in parameters.items())


def read_parameters(path):
    """The model parameters that a model bench run wrote."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    parameters = {}
    with open(path) as handle:
        for number, text in enumerate(handle, start=1):
            match = re.fullmatch(r"\s*([A-Z_0-9]+)\s*=\s*(\S+)\s*", text)
            if not match:
                raise BenchError(f"{path}:{number}: not a parameter line")
            try:
                parameters[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number") from None
    missing = sorted(set(model_fit.PARAMETERS) - set(parameters))
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    return parameters


def model_table(path, currents_pa):
    """The model's table with columns named as the channel deck names them (vint_20p, col_1000p)."""
    waves = wf.read(path, ("pd", "ref", "rst", "smp"))
    for index, current in enumerate(currents_pa):
        for kind in ("vint", "col"):
            key = f"{kind}_{index}"
            if key not in waves:
                raise BenchError(f"{path}: no column {key}")
            waves[f"{kind}_{current}p"] = waves.pop(key)
    return waves


def write_table(path, waves, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(waves["time"], *(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def efficiencies(run_folder, waves, name):
    """Efficiency at 20 and 5 pA by the inject bench's rule, on a table of that bench's shape."""
    path = write_table(os.path.join(run_folder, f"{name}_inject.dat"), waves, inject.COLUMNS)
    return dict(inject.measure([None, path]))


def end_of_read(waves, column, frame=EOI_FRAME):
    read = model_fit.frame_times(waves, frame)[3]
    return wf.value_at(waves["time"], waves[column], read)


def compare(transistor, model):
    """The model bench's figures from the transistor and model tables."""
    column = f"col_{CURRENTS_PA[EOI_COLUMN]}p"
    col_transistor = end_of_read(transistor, column)
    col_model = end_of_read(model, column)
    return {
        "col_transistor_v": col_transistor,
        "col_model_v": col_model,
        "eoi_error_mv": abs(col_model - col_transistor) * 1e3,
    }


def efficiency_figures(run_folder, transistor, model):
    measured = efficiencies(run_folder, transistor, "transistor")
    modelled = efficiencies(run_folder, model, "model")
    figures = {}
    for key, label in (("efficiency_pct", "20pa"), ("efficiency_5pa_pct", "5pa")):
        figures[f"efficiency_{label}_transistor_pct"] = measured[key]
        figures[f"efficiency_{label}_model_pct"] = modelled[key]
        figures[f"efficiency_{label}_error_pts"] = abs(modelled[key] - measured[key])
    return figures


def stage_table(path):
    """The stage deck's table, one column per name, over its frequencies."""
    names, data = wf.read_table(path, "frequency")
    return {name: data[:, index] for index, name in enumerate(names)}


def write_levels(run_folder, levels):
    """The stage deck's levels as parameters it includes."""
    with open(os.path.join(run_folder, LEVELS), "w") as handle:
        handle.write("* levels of the dark column at the end of integration, from channel.dat\n")
        for key, value in levels.items():
            handle.write(f".param {key} = {value:.9e}\n")


def fit(run_folder):
    """The readout and channel runs two at a time, then the stage run at the channel's levels, and the model's parameters."""
    prepare(run_folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        readout = pool.submit(ngspice, run_folder, "readout.spice", "readout.dat")
        channel = pool.submit(ngspice, run_folder, "channel.spice", "channel.dat")
        readout_path, channel_path = readout.result(), channel.result()
    followers, residuals = model_fit.readout(wf.read(readout_path, model_fit.READOUT_COLUMNS))
    channel_waves = wf.read(channel_path, model_fit.CHANNEL_COLUMNS + ("vint_5p", "vint_20p", "col_1000p"))

    write_levels(run_folder, model_fit.stage_levels(channel_waves))
    stage_path = ngspice(run_folder, "stage.spice", "stage.dat")
    stage_parameters, stage_checks = model_fit.stage(stage_table(stage_path))

    parameters, checks = model_fit.input_stage(channel_waves, stage_parameters)
    parameters.update(followers)
    with open(os.path.join(run_folder, PARAMETERS), "w") as handle:
        handle.write(parameter_text(parameters))
    return parameters, {**residuals, **checks, **stage_checks}, channel_waves


def shown(parameters, checks):
    """Fitted parameters in readable units, printed beside the figures.

    The gate's kick from the couplings is what the model's law gives; the
    measured kick of the 20 pA column is printed beside it.
    """
    g_to_in = (parameters["C_IN"] + parameters["C_AZ"]) / parameters["C_AZ"]
    rst_charge_in = -parameters["C_RST_IN"] * parameters["RST_SWING"] + parameters["C_VINT_IN"] * parameters["V_PEDESTAL"]
    rst_charge_g = -parameters["C_RST_G"] * parameters["RST_SWING"] + parameters["C_VINT_G"] * parameters["V_PEDESTAL"]
    rst_charge = rst_charge_in + g_to_in * rst_charge_g
    return {
        "c_int_ff": parameters["C_INT"] * 1e15,
        "c_settle_ff": parameters["C_SETTLE"] * 1e15,
        "c_gate_in_ff": checks["C_GATE_IN"] * 1e15,
        "n_vt_mv": parameters["N_VT"] * 1e3,
        "i_start_na": parameters["I_START"] * 1e9,
        "stored_offset_mv": parameters["STORED_OFFSET"] * 1e3,
        "in_slope_uv": parameters["IN_SLOPE"] * 1e6,
        "c_in_ff": parameters["C_IN"] * 1e15,
        "c_az_ff": parameters["C_AZ"] * 1e15,
        "g_to_in": g_to_in,
        "g_leak_pa": parameters["G_LEAK"] * 1e12,
        "c_rst_in_af": parameters["C_RST_IN"] * 1e18,
        "c_rst_g_af": parameters["C_RST_G"] * 1e18,
        "c_vint_in_af": parameters["C_VINT_IN"] * 1e18,
        "c_vint_g_af": parameters["C_VINT_G"] * 1e18,
        "c_gate_vint_af": parameters["C_GATE_VINT"] * 1e18,
        "rst_swing_v": parameters["RST_SWING"],
        "v_rst_v": parameters["V_RST"],
        "pedestal_mv": parameters["V_PEDESTAL"] * 1e3,
        "rst_charge_ac": rst_charge * 1e18,
        "rst_kick_mv": -rst_charge / parameters["C_SETTLE"] * 1e3,
        "gate_kick_mv": checks["GATE_KICK"] * 1e3,
        "gate_edge_mv": parameters["GATE_EDGE"] * 1e3,
        "amp_tau_ns": parameters["AMP_TAU"] * 1e9,
        "sf1_gain": parameters["SF1_GAIN"],
        "sf1_offset_v": parameters["SF1_OFFSET"],
        "hold_tau_ns": parameters["HOLD_TAU"] * 1e9,
        "hold_step_mv": parameters["HOLD_STEP"] * 1e3,
        "sf2_gain": parameters["SF2_GAIN"],
        "sf2_offset_v": parameters["SF2_OFFSET"],
        "sf1_residual_mv": checks["sf1_residual_mv"],
        "sf2_residual_mv": checks["sf2_residual_mv"],
    }


def main():
    try:
        run_folder = folder()
        parameters, checks, transistor = fit(run_folder)
        table = model_run(run_folder, "model", parameters, [[current * 1e-12 for current in CURRENTS_PA]] * FRAMES,
                          STOP_US)
        model = model_table(table, CURRENTS_PA)
        figures = shown(parameters, checks)
        figures.update(compare(transistor, model))
        figures.update(efficiency_figures(run_folder, transistor, model))
        wf.report(list(figures.items()))
    except (BenchError, wf.WaveformError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
