"""Sequencer testbench and reset test: compile and run both in Icarus, then print their figures.

Usage: logic_bench.py [FOLDER], where FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the short reset test first, so that a broken one stops the bench early
BENCHES = [
    ("jalir_sequencer_reset_tb",
     ["rtl/jalir_sequencer.sv", "bench/logic/jalir_sequencer_reset_tb.sv"],
     ["unknown_outputs"]),
    ("jalir_sequencer_tb",
     ["rtl/jalir_sequencer.sv", "rtl/jalir_model.sv", "bench/logic/jalir_frame_checker.sv",
      "bench/logic/jalir_sequencer_tb.sv"],
     ["errors", "checks"]),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^(0|[1-9][0-9]*)$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """The count printed under each name, exactly once, as a whole number."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{name} is printed twice")
            if not COUNT.match(value):
                raise BenchError(f"{name} is not a count: {value!r}")
            found[name] = int(value)
        elif any(re.match(re.escape(name) + r"\b", stripped) for name in names):
            raise BenchError(f"unreadable figure line: {stripped!r}")

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return found


def without_figures(text):
    """The text with every line that reads like a figure taken out."""
    return "\n".join(line for line in text.splitlines() if not FIGURE.match(line))


def run_bench(top, sources, folder):
    """Compile one testbench into folder, run it and return what it printed."""
    image = os.path.join(folder, top + ".vvp")
    paths = [os.path.join(ROOT, source) for source in sources]

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + paths,
                                  capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog did not start: {error}") from error
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top} (exit {compiled.returncode}):\n"
                         + without_figures(compiled.stdout + compiled.stderr))

    try:
        ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"vvp did not start: {error}") from error
    if ran.returncode != 0:
        raise BenchError(f"{top} stopped with exit {ran.returncode}:\n"
                         + without_figures(ran.stdout + ran.stderr))
    return ran.stdout


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)

    # Figures reach the output only once both benches have run and every line is
    # read, and each exactly once: signoff names it BENCH.NAME from "NAME = number".
    outputs = []
    try:
        for top, sources, names in BENCHES:
            output = run_bench(top, sources, folder)
            read_figures(output, names)
            outputs.append(output)
        read_figures("".join(outputs), [name for _, _, names in BENCHES for name in names])
    except BenchError as error:
        print("\n".join(without_figures(output) for output in outputs))
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print("".join(outputs), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
