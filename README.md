# JALIR

JALIR is one readout column of a SKY130 infrared focal plane. It holds a
high-impedance photovoltaic detector at its common voltage with a
feedback-enhanced direct injection (FEDI) stage, integrates the photocurrent on
a 200 fF MIM capacitor for 80 us, samples the result and drives it onto a
2 pF column bus. An auto-zero phase stores the amplifier's trip point on C_az,
so the detector bias does not depend on any threshold. Between 1 ms frames the
column powers down. Every block is a hand-written SPICE subcircuit on the
sky130 devices, and a SystemVerilog sequencer makes the phases.

```
           VDETCOM                       VRST
              |REF                         |RST
 detector ----+---- IN --+-- pfet injection -- VINT --+-- SF1 --SMP-- HOLD -- SF2 ---- COL (2 pF bus)
 1 GOhm||1 pF            |         ^ GATE             |   (pfet)   C_sh   (native)
 I_ph into IN        C_az|         |                C_int 200 fF
                         G --[cascoded CS]-- OUT
                         |___AZ switch____|
 IBIAS -> jalir_bias -> VBP, VCASN, VBN          PD parks every bias line
```

The amplifier senses IN through C_az and drives the injection gate, which
divides the input impedance by one plus the loop gain (Readout Electronics for
Infrared Sensors, section 5.6.6). After auto-zero the loop settles for 300 us
with RST held, so the residue of the hand-over is dumped into VRST rather than
integrated.

## Results

Every row is judged at three corners: tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C)
and ff_hot (1.9 V, 70 C), with the noise and power-down rows at 70 C. All
figures come from the schematic, simulated with junction areas and estimated
wire loads, in the run `signoff run signoff/jalir.toml` of the commit that
carries this table. The typical column is the tt figure of that run, and the
next column gives the other corners, or the worst of them.

| Row | Limit | Plan budget | Typical | Other corners | Met |
|---|---|---|---|---|---|
| Frame swing at 1 nA (frame_typical, frame_corners) | 0.2 to 0.44 V | 0.31 V | 0.325 V | 0.287 V (ss_cold), 0.369 V (ff_hot) | yes |
| Injection efficiency at 20 pA | at least 90% | 95% | 97.2% | 96.0% at worst (ff_hot) | yes |
| Injection efficiency at 5 pA (stretch) | at least 90% | | 88.4% | 81.7% at worst (ff_hot) | no |
| Detector bias error, \|mean\| + 3 sigma, 20 samples | at most 4 mV | 2.3 mV | 0.31 mV | tt only | yes |
| Detector bias error (stretch) | at most 2 mV | 2.3 mV | 0.31 mV | tt only | yes |
| Integration INL, 20 pA to 1.6 nA | at most 1% | 0.5% | 0.07% | 0.12% at worst (ff_hot) | yes |
| Read noise at 20 pA and 70 C | at most 400 e rms | 285 e | 328 e | 335 e at worst (ss_cold) | yes |
| Wake-up to 1% of the settled swing at 500 pA | at most 50 us | 10 us | 1.0 us | 1.0 us | yes |
| Active power | at most 25 uW | 18.2 uW | 18.4 uW | tt only | yes |
| Power-down supply current at 70 C | at most 200 nA | 11 nA | 0.25 nA | 0.27 nA at worst (ss_cold) | yes |
| Injection loop phase margin, 20 pA to 1.6 nA | at least 45 deg | 60 deg | 86.8 deg | 85.1 deg at worst (ff_hot) | yes |

The plan budget of the bias error adds its finite-gain (1.5 mV), auto-zero
charge (0.3 mV) and mismatch (0.5 mV, 3 sigma) terms. The read noise is over
its budget because the budget left out the 1/f noise of the amplifier and the
bias chain, and the thermal noise of the bus follower. The amplifier's
unit-mirror load puts its gain near 1300 rather than the planned 200, and a
5.4 fF feedforward capacitor from OUT to IN holds the phase margin (see the
design notes).

The wake-up figure is the shortest wake phase that the bench tries (1 us), so
the column may wake faster still. The read noise is an estimate from `.noise`
plus sampled kT/C, because ngspice has no periodic noise analysis. At tt its
terms are the integration window of the input stage (187 e, mostly 1/f noise
of the amplifier input and of the bias chain), the reset kT/C of C_int
(194 e), the sample-and-hold (121 e), the bus (121 e) and the auto-zero
residue through R0 (75 e). The 5 pA efficiency is a stretch row and gates
nothing. The residue of the hand-over still decays at 5 pA when the settle
ends. `make settle-sweep` records how the efficiency moves with the settle
length in doc/records/settle_sweep.csv: at tt the 5 pA figure is 72.8% after
100 cycles, 88.4% after the default 298 and 91.8% after 400, and the 20 pA
figure 91.5%, 97.2% and 98.0%.

Not built yet, and listed in `signoff/pending`: the real-number model and its
agreement row, the sequencer's self-checking bench and reset test, its
OpenROAD flow (which also estimates the sequencer's power-down current on
VDDD), the drawn input stage, and the four planted faults.

![One frame at 1 nA](doc/frame.png)

The plot is made by `make plots` (tools/plot_frame.py) from the frame bench at
tt on the schematic.

## Running

The main job runs one frame of a dark and a 1 nA column at the typical corner
and prints the swing on COL and the active power:

```
make frame
```

The measurement tests:

```
make test
```

`.ci/run` builds everything from source, runs the tests and the whole
`signoff run signoff/jalir.toml`, and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command that judges every row of the
specification at every corner. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. It also
needs ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim with
`ivlng`), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, GNU make and
Python 3 with numpy and pytest (matplotlib for the plot).

## Contents

| Folder | What it holds |
|---|---|
| ip/ | one subcircuit a block: jalir_amp, jalir_injector, jalir_input_stage, jalir_sample_hold, jalir_column_buffer, jalir_bias, and jalir_channel, which joins them |
| rtl/ | jalir_sequencer.sv, the phase sequencer |
| bench/ | the ngspice testbenches, one a figure, and their shared includes (reference, detector fixture, stimulus, phase source) |
| tools/ | the measurements that turn each bench's waveforms or spectra into its figure |
| tests/ | tests of those measurements, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review of the plan, design notes and recorded sweeps |
