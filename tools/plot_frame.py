"""Frame plot for the README: the lit column's nodes and the phases (make plots)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveform as wf
from provenance import drawn_cells

SOURCE = "build/signoff/jalir.sim.frame/spec/frame/tt/frame_nodes.dat"
CONFIGURATION = "signoff/jalir.toml"
OUTPUT = "doc/frame.png"


def main():
    waves = wf.read(SOURCE, ("pd", "ref", "az", "rst", "smp", "in", "gate", "vint", "hold", "col_lit"))
    time = waves["time"] * 1e6

    figure, (analog, phases) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    for name, label in (("in", "IN"), ("gate", "GATE"), ("vint", "VINT"), ("hold", "HOLD"), ("col_lit", "COL")):
        analog.plot(time, waves[name], label=label, linewidth=1)
    analog.set_ylabel("V")
    analog.legend(loc="upper left", ncol=5, fontsize=8)
    drawn = [name for name, has_layout in drawn_cells(CONFIGURATION).items() if has_layout]
    netlist = f"{', '.join(drawn)} extracted, other blocks schematic" if drawn else "schematic"
    analog.set_title(f"One frame at 1 nA, tt, 1.8 V, 27 C ({netlist})")
    analog.grid(alpha=0.3)

    for offset, name in enumerate(("pd", "ref", "az", "rst", "smp")):
        phases.plot(time, waves[name] / 1.8 + 1.2 * offset, linewidth=1)
    phases.set_yticks([1.2 * k + 0.5 for k in range(5)], ["PD", "REF", "AZ", "RST", "SMP"])
    phases.set_xlabel("time (us)")
    phases.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
