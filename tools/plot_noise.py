"""Read-noise terms against the plan's budget, from the noise bench's log (make plots)."""

import math
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SOURCE = "build/signoff/jalir.sim.noise/spec/noise/tt_temp_70/post.log"
OUTPUT = "doc/noise.png"

# term as tools/read_noise.py names it, label, budget in e rms (None where the plan has none)
TERMS = (
    ("integration window", "integration\nwindow", 45),
    ("reset kT/C", "reset kT/C", 199),
    ("sample-and-hold", "sample-and-\nhold", 177),
    ("buffer and bus", "buffer and\nbus", 84),
    ("auto-zero offset through R0", "auto-zero\nresidue", 10),
)
TERM_LINE = re.compile(r"^(?P<name>[^:]+): (?P<value>[0-9.]+) e rms$")
TOTAL_LINE = re.compile(r"^read_noise_e = (?P<value>[0-9.eE+-]+)$")


def read_terms(path):
    """Each term's electrons and the total, from the log; a term missing or unparsed fails."""
    terms, total = {}, None
    with open(path) as log:
        for line in log:
            line = line.strip()
            term = TERM_LINE.match(line)
            if term:
                terms[term["name"]] = float(term["value"])
            elif TOTAL_LINE.match(line):
                total = float(TOTAL_LINE.match(line)["value"])
    missing = [name for name, _, _ in TERMS if name not in terms]
    if missing or total is None:
        raise ValueError(f"{path}: no line for {', '.join(missing) or 'the total'}")
    if not math.isclose(math.sqrt(sum(value ** 2 for value in terms.values())), total, rel_tol=1e-3):
        raise ValueError(f"{path}: the terms do not add up to the total in quadrature")
    return terms, total


def main():
    terms, total = read_terms(SOURCE)
    labels = [label for _, label, _ in TERMS] + ["total"]
    values = [terms[name] for name, _, _ in TERMS] + [total]
    budgets = [budget for _, _, budget in TERMS] + [285]

    figure, axes = plt.subplots(figsize=(7, 3.6))
    positions = range(len(labels))
    axes.bar([p - 0.2 for p in positions], values, width=0.4, label="noise bench, tt, 70 C")
    axes.bar([p + 0.2 for p in positions], budgets, width=0.4, label="plan budget", color="0.7")
    axes.axhline(400, color="tab:red", linewidth=1, label="specification, 400 e")
    axes.set_xticks(list(positions), labels, fontsize=8)
    axes.set_ylabel("e rms")
    axes.set_title("Read noise at 20 pA, input stage extracted", fontsize=10)
    axes.legend(fontsize=8, loc="upper center")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
