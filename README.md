# JALIR

JALIR is one readout column of a SKY130 infrared focal plane. It holds a
high-impedance photovoltaic detector at its common voltage with a
feedback-enhanced direct injection (FEDI) stage, integrates the photocurrent on
a 200 fF MIM capacitor for 80 us, samples the result and drives it onto a
2 pF column bus. An auto-zero phase stores the amplifier's trip point on C_az,
so the detector bias does not depend on any threshold. Between 1 ms frames the
column powers down. Every block is a hand-written SPICE subcircuit on the
sky130 devices, the input stage is drawn in Magic from the kit's device
generators, and a SystemVerilog sequencer makes the phases.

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
integrated. A 2.6 fF feedforward capacitor from OUT to IN holds the loop's
phase margin at 1.6 nA.

## Results

The channel is judged on transistors at three corners: tt (1.8 V, 27 C),
ss_cold (1.7 V, 0 C, slow passives) and ff_hot (1.9 V, 70 C, fast passives),
with the noise and power-down rows at 70 C. The input stage is simulated from
its extracted layout (capacitance only, `parasitics = "c"`), and the
sample-and-hold, column buffer and bias from their schematics, with junction
areas and estimated wire loads. Every figure below comes from the run
`signoff run signoff/jalir.toml` on commit c355261 (the drawing and circuit
that this README describes), except the three model rows. In that run the
model bench's channel deck ran past its own 20-minute ceiling at tt and
ss_cold on a machine shared with other runs, so those rows gave no value. The
ceiling was raised (commit 61eac17), and the model figures come from
`signoff sim signoff/jalir.toml model --corner C` at each corner on that
commit. Every other row was met, and every planted fault was caught.
`.ci/run` on a clean clone of commit 07dde61, with a fresh venv's python3
first on PATH and an empty HOME, then ended SIGNOFF PASS for both
configurations with every row met (the same figures) and all four planted
faults caught, in 1007 s.
Only a last line of SIGNOFF PASS is signed off. The typical column is the tt
figure of that run, and the next column gives the other corners or the worst
of them. doc/datasheet.rst gives the same figures as min, typ and max.

| Row | Limit | Plan budget | Typical (tt) | Other corners | Met |
|---|---|---|---|---|---|
| Frame swing at 1 nA (frame_typical, frame_corners) | 0.2 to 0.44 V | 0.31 V | 0.305 V | 0.271 V (ss_cold), 0.343 V (ff_hot) | yes |
| Injection efficiency at 20 pA | at least 90% | 95% | 98.1% | 97.5% (ss_cold), 97.1% (ff_hot) | yes |
| Injection efficiency at 5 pA (stretch) | at least 90% | | 93.5% | 91.1% (ss_cold), 90.4% (ff_hot) | yes |
| Detector bias error, \|mean\| + 3 sigma, 20 samples | at most 4 mV | 2.3 mV | 1.30 mV | tt only in CI; 0.81 mV (ss_cold) and 1.78 mV (ff_hot) in `make bias-corners` | yes |
| Detector bias error (stretch) | at most 2 mV | 2.3 mV | 1.30 mV | as above | yes |
| Integration INL, 20 pA to 1.6 nA | at most 1% | 0.5% | 0.07% | 0.12% (ss_cold), 0.13% (ff_hot) | yes |
| Read noise at 20 pA and 70 C | at most 400 e rms | 285 e | 354 e | 359 e (ss_cold), 350 e (ff_hot) | yes |
| Wake-up to 1% of the settled swing at 500 pA | at most 50 us | under 47 us | 26.0 us | 34.0 us (ss_cold), 18.0 us (ff_hot) | yes |
| Active power | at most 25 uW | 18.2 uW | 18.4 uW | tt only | yes |
| Power-down supply current at 70 C, after a 1.6 nA frame | at most 200 nA | 11 nA | 0.39 nA | 0.42 nA (ss_cold), 0.36 nA (ff_hot) | yes |
| Injection loop phase margin, 20 pA to 1.6 nA | at least 45 deg | 60 deg | 66.6 deg | 71.7 deg (ss_cold), 62.0 deg (ff_hot) | yes |
| Model against transistors, COL at the end of the read at 1 nA | at most 10 mV | | 0.01 mV | 0.40 mV (ss_cold), 0.50 mV (ff_hot) | yes |
| Sequencer bench failures, and comparisons made | 0, at least 50 | | 0 of 51073 | RTL, no corner | yes |
| Sequencer outputs unknown after reset | 0 | | 0 | RTL, no corner | yes |
| Sequencer routed, DRC violations | 0 | | 0 | | yes |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | | 797.6 ns (ss_n40C_1v60), 0.135 ns (ff_100C_1v95) | worse corner given | yes |
| Auto-zero loop phase margin (project row) | at least 45 deg | | 85.2 deg | 83.5 deg (ss_cold), 91.0 deg (ff_hot) | yes |
| Hold droop on COL, read cycles 421 to 429 (project row) | at most 2 mV | | 0.01 uV | 0.01 uV (ss_cold), 0.18 uV (ff_hot) | yes |
| Model against transistors, efficiency at 20 pA (project row) | at most 2 points | | 0.07 | 0.08 (ss_cold), 0.33 (ff_hot) | yes |
| Model against transistors, efficiency at 5 pA (project row) | at most 2 points | | 0.17 | 0.21 (ss_cold), 1.17 (ff_hot) | yes |

signoff's own table marks the transistor rows "on the schematic" because the
three blocks that are not drawn still run from their schematics. Its notes
for the same run list the blocks simulated from SPICE, and jalir_input_stage
is not among them. The wake-up figure moves in the steps of the short frames
that the bench tries (18, 26, 34, 40 and 46 us from PD's fall), so 26.0 us at
tt means that the 18 us frame missed 1% and the 26 us frame met it. At tt the
read noise is made of the integration window of the input stage (216 e,
mostly 1/f noise of the amplifier input and of the bias chain), the reset
kT/C of C_int (201 e), the sample-and-hold (129 e), the bus (129 e) and the
auto-zero residue through R0 (72 e).

The hold droop, the auto-zero loop margin and the model's efficiency rows are
the project's own rows. The plan budget of the bias error adds its
finite-gain (1.5 mV), auto-zero charge (0.3 mV) and mismatch (0.5 mV,
3 sigma) terms. The bias error is now mostly a deliberate forward offset: the
AZ switch's dummy leaves IN about 1.05 mV below VDETCOM at tt (mean of the 20
samples), with a sigma of 0.08 mV. The read noise is over its budget because
the budget left out the 1/f noise of the amplifier and the bias chain, and the
thermal noise of the bus follower. It is an estimate from `.noise` plus
sampled kT/C, because ngspice has no periodic noise analysis. The amplifier's
unit-mirror load puts its gain near 1300 rather than the planned 200, and a
2.6 fF feedforward capacitor from OUT to IN holds the phase margin (see the
design notes).

The wake-up figure is the time from PD's fall to the start of integration in
the shortest short frame whose 500 pA swing lies within 1% of the product
frame's, with every longer short frame passing too. The dark column's settle
after the hand-over sets it, not the bias start-up, which is done about 5 us
after PD falls. The power-down current is averaged over the power-down phase
that follows a 1.6 nA frame, from 20 us after PD rises, and is mostly the bus
charging through SF2 in weak inversion. It counts VDDA and IBIAS only. The
sequencer, which serves every column of an array from VDDD, draws 1442 nA in
power-down at the fast Liberty (ff_100C_1v95, 699 nA of it leakage) and
660 nA at the typical one, estimated by the flow bench from its routed netlist
with the activity of the power-down cycles in the same run. That is over
the plan's 200 nA, and the figure stands on the pending list (see the design
notes).

## Low flux

The efficiency is the charge that a photocurrent adds over a dark column in
the same frame, divided by I_ph times 80 us, with the charge scale taken from
the 1.6 nA ramp from 2 us after RST falls. The inject bench runs two frames
and reads the second, because HOLD starts the first from its power-up level
and SMP's rise then kicks VINT (66 mV at ff_hot), which no frame of a running
array sees. At 5 pA the whole signal is 400 aC. Three changes bring it to
90% at every corner on the extraction:

- The AZ dummy went from l = 0.25 to 0.42, so IN settles about 1 mV below
  VDETCOM and R0 drives about 1 pA through every column, dark ones too. A
  dark column then repays the charge that RST's fall, VINT's pedestal and the
  moving gate put on IN as a lit one does, and the subtraction cancels it.
- The injection device went from w = 2 to w = 1, which halves its gate
  capacitance to its channel and well (both IN), a capacitance that the loop
  adds to C_ff in a dark column's settling tail.
- The drawing shields IN from the nets that move during integration (see The
  drawn input stage).

`make lowflux-split` records the inject bench on the schematic, the
extraction and edited extractions at tt and ff_hot (doc/records/lowflux_split.csv).
On commit c355261 the schematic reads 97.7% and 98.1% at 5 pA at tt and ff_hot
and the extraction 93.5% and 90.4%, so the drawing still costs 4.2 and 7.7
points, against the plan's 2 (and 1.2 and 2.2 points at 20 pA, against 0.5).
IN to OUT, GATE to IN and G to OUT account for 2.5 and 11.7 points of it, and
the AZ dummy's doubled junction for 3.3 at ff_hot. This gap stands on the
pending list. `make lowflux-mismatch` records the efficiency on each of the
bias bench's 20 mismatch samples at tt (doc/records/lowflux_mismatch.csv).
Each column of the bench draws its own mismatch, so the lit and dark columns
differ in their stored offset (about 1 pA per millivolt through R0) and in
their settling, and over those samples the 5 pA figure spreads from 82.1% to 110.8% (mean
93.6%, sigma 8.2 points) and the 20 pA figure from 94.5% to 104.2% (sigma
2.3 points), with the bias error at -1.06 mV mean and 0.08 mV sigma (commit
54d1f02). The record does not split the spread among those causes. At the crossings (`make crossings`) the 5 pA figure is 94.0%
(ss, 0 C, low passives) and 92.5% (sf, 0 C), but 86.7% (ff, 70 C, 1.7 V) and
88.4% (fs, 70 C, 1.9 V). `make settle-sweep` records the efficiency against
the settle length; its record (doc/records/settle_sweep.csv, commit c256085)
is of the input stage before the redraw and of the first frame.

## The drawn input stage

![jalir_input_stage](doc/jalir_input_stage.png)

layout/jalir_input_stage.tcl draws the amplifier, the injection device, the
reset and reference switches and the three MIM capacitors from the kit's Magic
device generators in one device row, with C_az, C_ff and C_int north of it on
a VSSA plate. The AZ switch's two halves and its dummy share one diffusion, so
G carries the least junction. `signoff run signoff/jalir_input_stage.toml`
passes DRC in the kit's KLayout deck and in Magic's full rules, LVS, and the
loop margin on the block alone, and catches the planted layout fault.

At 5 pA the whole signal is 400 aC, so every attocoulomb that a moving net
couples into IN, G or the gate during integration shows. The drawing keeps
those nets apart with VSSA shields: IN comes down from the plates on metal 4
over a VSSA metal 3 sleeve, a VSSA metal 1 line parts IN's and OUT's tracks
under the injector, RST's rise is covered on metal 3 and walled off from OUT's
crossing on metal 2, and VINT reaches C_int without crossing IN. `make layout`
draws the cell, extracts it and prints every coupling of IN, G, OUT and GATE
to RST, VINT and the gate from the extracted netlist (commit c355261):

| Coupling | Extracted | Budget |
|---|---|---|
| RST to IN, RST to G | 1.4 aF, 0.0 aF | at most 2 aF each |
| VINT to IN | 480 aF | at most 500 aF |
| OUT to IN, GATE to IN | 402 aF, 298 aF | at most 450 aF, 350 aF |
| G to OUT | 286 aF | at most 300 aF |
| RST to OUT, VINT to OUT | 13 aF, 312 aF | none |
| AZ to G, AZ complement to G | 153.1 aF, 162.3 aF | none |

`make lowflux-split` (doc/records/lowflux_split.csv) runs the inject bench at
tt and ff_hot on the schematic, on the extraction, and on the extraction with
groups of couplings removed, which is how the shields and the circuit changes
below were chosen. The drawing still loses more than the plan's 2 points at
5 pA (and 0.5 at 20 pA) against the schematic: most of G to OUT is the AZ
switch's own stripes across its 0.15 um gate, and C_ff's share of OUT to IN is
the kit's plate term below.

Two effects of the extraction are the kit's and the tool's rather than the
drawing's, and were left as they are. The kit's Magic tech file counts a
metal 4 to metal 3 plate term across every MIM on top of the device model,
which adds 9.2 fF to C_int and about 0.3 fF to C_ff. ext2spice gives the AZ
dummy, whose source and drain are both G, the whole net's junction on one side
as well as its own, which doubles G's leakage when hot. No drawing of a
shorted dummy avoids it, so the extracted figures at ff_hot carry it as a
pessimism, which the split's variant with the dummy's junction counted once
measures.

## Records

Runs too long for CI are make targets whose results are committed in
doc/records/ with the commit and the netlists that made them, failures too.

| Target | Record | What it holds |
|---|---|---|
| `make lowflux-split` | lowflux_split.csv | the inject bench at tt and ff_hot on the input stage's schematic, its extraction, and the extraction with groups of couplings removed or the AZ dummy's junction counted once (commit c355261) |
| `make lowflux-mismatch` | lowflux_mismatch.csv | the bias error and the 5 and 20 pA efficiency on each of the bias bench's 20 mismatch samples at tt |
| `make crossings` | crossings.csv | each block's shortest bench, and inject, at ss 0 C 1.7 V with low passives, ff 70 C 1.7 V, sf 0 C 1.7 V and fs 70 C 1.9 V, with noise, wake and power-down at the two hot ones (commit c355261); every binding row and plan level met, the 5 pA stretch row missed at ff 70 C 1.7 V (86.7%) and fs 70 C (88.4%) |
| `make saturation` | saturation.csv | devices within 50 mV of Vdsat at the integration point at 20 pA and 1.6 nA, at every corner and crossing (schematic, because it reads devices by name, commit 77ab01b); none, least margin 78.8 mV (cascode at sf, 0 C) |
| `make bias-corners` | bias_corners.csv | bias error with 20 mismatch samples at ss_cold (0.81 mV) and ff_hot (1.78 mV), commit c355261 |
| `make settle-sweep` | settle_sweep.csv | efficiency at 5 and 20 pA against the settle length (tt, extracted input stage, first frame, commit c256085, before the redraw): 84.7% at 5 pA after the default 298 cycles, 87.8% after 400 |
| `make lag` | lag.csv | a dark frame after a 1.6 nA frame on transistors and on the model at tt; the transistors carry 0.004 mV over (commit bcb7960, with the model of that commit) |
| `make model-sweep` | model_sweep.csv | the model at tt from 1 pA to 1.6 nA: COL, lit less dark and efficiency; INL 0.005% (model of commit ed5cc36) |
| `make model-lag` | model_lag.csv | the model at tt over ten frames alternating between 1.6 nA and dark (model of commit bcb7960) |

The settle-sweep, lag and model records were made before the model's low-flux
laws and the redraw, and were not remade with them.

## Model and sequencer

rtl/jalir_model.sv is a real-number model of one column. After REF opens, its
injection current follows the loop's large-signal law, falling as
C_settle n V_T / t until it meets I_ph and then carrying I_ph g'R0 / (1 + g'R0).
A dark column settles to the current d / R0 that the stored offset drives into
IN. RST's fall puts charge on IN and G through the couplings, which a lit
column repays, the gate's moves reach VINT through its own coupling, and
junction leakage at G costs the detector (C_in + C_az) / C_az times its
current. VINT integrates the injected current on C_int from VRST, and SF1 and
SF2 are straight lines. It also carries RST's kick on the injection gate and
the hold's settling, which is what one frame could leave to the next. The
model bench (`signoff sim signoff/jalir.toml model --corner C`) fits every
parameter at its corner from transistor runs of the blocks, reads the
couplings, C_az, C_in and G's leakage from an operating point and AC run of
the simulated input stage (bench/model/stage.spice), then runs the model in
Icarus beside the transistor channel over two frames. The datasheet has its
figures.

The sequencer's testbench (bench/logic/) runs it around the model in Icarus
over eight frames with run dropped and reset asserted mid-frame. It checks
every output on every cycle against the frame table, the AZ, RST, REF order,
the valid window, the power-down state and COL against the integration law,
and a second testbench checks that no output is unknown after reset. The flow
bench takes the sequencer through the stock OpenROAD flow on sky130hd
(flow/, `make flow`).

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

`make plots` remakes the datasheet's pictures from the frame, noise and model
benches at tt, the model sweep record and both layouts. `make logic` and
`make flow` run the sequencer's testbenches and its flow into build/.

`.ci/run` builds everything from source (the sequencer for d_cosim and the
drawn input stage with its extraction), runs the tests, runs `signoff run` on
signoff/jalir_input_stage.toml and signoff/jalir.toml, and prints
`signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command that judges every row of the
specification at every corner. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. It also
needs ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim with
`ivlng`), Icarus Verilog 13, Magic 8.3, Netgen and KLayout (for the drawn
input stage), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and
Yosys (for the sequencer's flow), the sky130A PDK under `$PDK_ROOT`, GNU make,
patch, and Python 3.11 or later with numpy, pytest and matplotlib (for the
plots and their tests), which `.ci/run` installs with pip, and KLayout's Python
module (`$PYTHON_EXE`) for the layout pictures.

## Contents

| Folder | What it holds |
|---|---|
| ip/ | one subcircuit a block: jalir_amp, jalir_injector, jalir_input_stage, jalir_sample_hold, jalir_column_buffer, jalir_bias, and jalir_channel, which joins them |
| layout/ | jalir_input_stage.tcl, the Magic script that draws the input stage |
| rtl/ | jalir_sequencer.sv, the phase sequencer, and jalir_model.sv, the column's real-number model |
| bench/ | the ngspice testbenches, one a figure, their shared includes (reference, detector fixture, stimulus, phase source), the co-simulation wrappers, the model bench's decks and Icarus testbench (bench/model/) and the sequencer's testbenches (bench/logic/) |
| flow/ | the sequencer's OpenROAD flow settings, constraints and timing and power scripts |
| tools/ | the measurements that turn each bench's waveforms or spectra into its figure, and the generators of the records and plots |
| tests/ | tests of those measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | the datasheet, the design review of the plan, design notes, plots and the records of long runs |
