# JALIR

JALIR is one readout column of a SKY130 infrared focal plane. It holds a
high-impedance photovoltaic detector at its common voltage with a
feedback-enhanced direct injection (FEDI) stage, integrates the photocurrent on
a 200 fF MIM capacitor for 80 us, samples the result and drives it onto a
2 pF column bus. An auto-zero phase stores the amplifier's trip point on C_az,
so the detector bias does not depend on any threshold. Between 1 ms frames the
column powers down. Every block is a hand-written SPICE subcircuit on the
sky130 devices, every leaf block is drawn in Magic from the kit's device
generators and simulated from its extraction, and a SystemVerilog sequencer
makes the phases. For an array, a column can share its bus and an ADC with
other columns through a select switch, and can sample its reset level for
correlated double sampling (CDS).

```
           VDETCOM                       VRST
              |REF                         |RST                 C_sh       RDR&SEL
 detector ----+---- IN --+-- pfet injection -- VINT --+-- SF1 --+--SMP--- HOLD ---+
 1 GOhm||1 pF            |         ^ GATE             |  (pfet) |                  +-- SF2 --SEL-- COL (2 pF bus)
 I_ph into IN        C_az|         |                C_int       +--SMPR-- HOLDR --+  (native)  |
                         G --[cascoded CS]-- OUT   200 fF                C_shr              4 uA sink (SINK)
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
with the noise and power-down rows at 70 C. Every leaf block, the input stage,
the sample-and-hold, the column buffer and the bias, is simulated from its
extracted layout (capacitance only, `parasitics = "c"`), and the benches run
the default mode (SEL and SINK high, SMPR and RDR low). Every figure below
comes from `.ci/run` on a clean clone of commit 497c689, run with a fresh
venv's python3 first on PATH, an empty HOME and a copy of shared/ beside the
clone, in 2636 s on a machine shared with other runs. It ended SIGNOFF PASS
for all five configurations: the channel with 21 of 21 rows met and 4 of 4
planted faults caught, and each drawn block with its DRC, LVS and own row.
Only a last line of SIGNOFF PASS is signed off. The typical column is the tt
figure of that run, and the next column gives the other corners.
doc/datasheet.rst gives the same figures as min, typ and max.

| Row | Limit | Plan budget | Typical (tt) | Other corners | Met |
|---|---|---|---|---|---|
| Frame swing at 1 nA (frame_typical, frame_corners) | 0.2 to 0.44 V | 0.31 V | 0.303 V | 0.267 V (ss_cold), 0.342 V (ff_hot) | yes |
| Injection efficiency at 20 pA | at least 90% | 95% | 98.0% | 97.5% (ss_cold), 97.1% (ff_hot) | yes |
| Injection efficiency at 5 pA (stretch), four columns on each phase buffer | at least 90% | | 93.4% | 91.1% (ss_cold), 90.4% (ff_hot); fails at 70 C at ff with 1.7 V and at fs (86.6% and 88.5% in `make crossings`), and at ss and tt in runs not among the records | at the three corners only |
| Detector bias error, \|mean\| + 3 sigma, 20 samples | at most 4 mV | 2.3 mV | 1.33 mV | tt only in CI; 0.81 mV (ss_cold) and 1.78 mV (ff_hot) in `make bias-corners`, before the other blocks were drawn | yes |
| Detector bias error (stretch) | at most 2 mV | 2.3 mV | 1.33 mV | as above | yes |
| Integration INL at 20, 60, 200, 500, 1000 and 1600 pA | at most 1% | 0.5% | 0.035% | 0.012% (ss_cold), 0.12% (ff_hot); a point between 1 and 1.6 nA reads higher at ss_cold in a sweep not among the records, still under 1% | yes |
| Read noise at 20 pA and 70 C | at most 400 e rms | 285 e | 353 e | 363 e (ss_cold), 348 e (ff_hot) | yes |
| Wake-up to 1% of the settled swing at 500 pA | at most 50 us | under 47 us | 34.0 us | 34.0 us (ss_cold), 18.0 us (ff_hot) | yes |
| Active power | at most 25 uW | 18.2 uW | 18.4 uW | tt only | yes |
| Power-down supply current at 70 C, after a 1.6 nA frame | at most 200 nA | 11 nA | 0.41 nA | 0.45 nA (ss_cold), 0.38 nA (ff_hot) | yes |
| Injection loop phase margin, 20 pA to 1.6 nA | at least 45 deg | 60 deg | 66.6 deg | 71.7 deg (ss_cold), 62.0 deg (ff_hot) | yes |
| Model against transistors, COL at the end of the read at 1 nA | at most 10 mV | | 0.21 mV | 0.17 mV (ss_cold), 0.42 mV (ff_hot) | yes |
| Sequencer bench failures, and comparisons made | 0, at least 50 | | 0 of 255,712 | RTL, no corner | yes |
| Sequencer outputs unknown after reset | 0 | | 0 | RTL, no corner | yes |
| Sequencer routed (N_COLUMNS = 8), DRC violations | 0 | | 0 | | yes |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | | 293.7 ns, 0.125 ns | worse corner of each, both the slow Liberty | yes |
| Auto-zero loop phase margin (project row) | at least 45 deg | | 85.3 deg | 83.6 deg (ss_cold), 91.0 deg (ff_hot) | yes |
| Hold droop on COL, read cycles 422 to 429 (project row) | at most 2 mV | | 0.004 uV | 0.31 uV (ss_cold), 1.35 uV (ff_hot) | yes |
| Model against transistors, efficiency at 20 pA (project row) | at most 2 points | | 0.05 | 0.06 (ss_cold), 0.37 (ff_hot) | yes |
| Model against transistors, efficiency at 5 pA (project row) | at most 2 points | | 0.14 | 0.20 (ss_cold), 1.21 (ff_hot) | yes |

signoff's own table still marks the transistor rows "on the schematic",
because the phase buffers are the kit's sky130_fd_sc_hd__buf_2, which runs
from the kit's netlist. Its notes for the same run name that cell alone as
simulated from SPICE; no analog block of the column is among them. The
wake-up figure moves in the steps of the short frames that the bench tries
(18, 26, 34, 40 and 46 us from PD's fall). At tt the 26 us frame now misses
by a hair (1.000% off the settled swing), where it met 1% before the mode
switches were added, so the figure is the 34 us frame; the shift was not
split further. At
tt the read noise is made of the integration window of the input stage
(214 e, mostly 1/f noise of the amplifier input and of the bias chain), the
reset kT/C of C_int (201 e), the sample-and-hold (126 e), the bus (133 e,
which the two-way switch at SF2's gate raised from 129 e) and the auto-zero
residue through R0 (71 e).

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
charging through SF2 in weak inversion. It counts VDDA and IBIAS only; the
sequencer's own current is under Model and sequencer.

## Low flux

The efficiency is the charge that a photocurrent adds over a dark column in
the same frame, divided by I_ph times 80 us, with the charge scale taken from
the 1.6 nA ramp from 2 us after RST falls. The inject bench runs two frames
and reads the second, because HOLD starts the first from its power-up level
and SMP's rise then kicks VINT (66 mV at ff_hot), which no frame of a running
array sees. At 5 pA the whole signal is 400 aC. Three changes bring it to
90% at the three corners on the extraction, though not across the whole
range at 70 C (see Results):

- The AZ dummy went from l = 0.25 to 0.42, so IN settles about 1 mV below
  VDETCOM and R0 drives about 1 pA through every column, dark ones too. A
  dark column then repays the charge that RST's fall, VINT's pedestal and the
  moving gate put on IN as a lit one does, and the subtraction cancels it.
- The injection device went from w = 2 to w = 1, which halves its gate
  capacitance to its channel and well (both IN), a capacitance that the loop
  adds to C_ff in a dark column's settling tail.
- The drawing shields IN from the nets that move during integration (see The
  drawn input stage).

`make lowflux-split` records the inject bench on the schematics, the
extractions and edited extractions at tt and ff_hot
(doc/records/lowflux_split.csv, commit 50c9c7a). With the four leaves
extracted it reads 93.4% and 90.3% at 5 pA at tt and ff_hot (98.0% and 97.0%
at 20 pA). With the input stage on its schematic and the other three
extracted it reads 97.6% and 98.0%, so the input stage's drawing still costs
4.2 and 7.7 points, against the plan's 2 (and 1.2 and 2.2 points at 20 pA,
against 0.5). IN to OUT, GATE to IN and G to OUT account for 2.5 and 11.6
points of it, and the AZ dummy's doubled junction for 3.3 at ff_hot. This gap
stands on the pending list. With the sample-and-hold, column buffer and bias
on their schematics and the input stage extracted it reads 93.5% and 90.4%,
so their drawings cost 0.09 and 0.12 points at 5 pA and 0.08 and 0.11 at
20 pA, within the 1 and 0.5 points that they may.

`make lowflux-mismatch` runs one column on each of 20 mismatch samples at tt
through a dark, a 5 pA, a 20 pA and a 1.6 nA frame, and reads each sample's
efficiency against its own dark frame (doc/records/lowflux_mismatch.csv,
commit aefaf4c, on the four extractions before the mode switches were
added). The 5 pA figure spreads from 93.2% to 94.4% (sigma 0.38 points) and
the 20 pA figure from 97.9% to 98.2% (sigma 0.10 points). The dark current
spreads across columns by 0.062 pA one sigma around 1.33 pA (DSNU 31 e around
655 e over 79 us), and it is the stored offset driving current through R0.
The wider spread of the earlier record, which read each lit column against
another column's dark frame, was mostly RST's pedestal on VINT, which
differs between columns by 0.10 mV one sigma (about 135 e). A dark frame on
the same column, or CDS, removes it. `make settle-sweep` records the
efficiency against the settle length; its record
(doc/records/settle_sweep.csv, commit c256085) is of the input stage before
the redraw and of the first frame.

## The drawn blocks

Each leaf block is drawn by one short Magic script in layout/ from the kit's
device generators and MIM capacitors, placed and wired by hand, with every
port labelled on metal in the top cell. The scripts share their procedures
(device placement, tracks, crossings, plates, dummies and labels) through
layout/jalir_draw.tcl. `make layout` draws all four under build/layout/,
extracts them (capacitance only) and prints the couplings that the layout
budgets watch. Each block has its own configuration of kind analog, which
judges its DRC in the kit's KLayout deck and in Magic's full rules, its LVS
and one row on the block alone, from its extraction at every corner.

| Block | Script | Area | Its own row | Figure (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| Input stage | jalir_input_stage.tcl | 2823.9 um2 | loop phase margin, at least 45 deg | 66.6, 71.7, 62.0 deg |
| Sample-and-hold | jalir_sample_hold.tcl | 2665.5 um2 (76.2 x 35.0 um) | INL from VINT to HOLD, at most 1% | 0.015%, 0.21%, 0.027% |
| Column buffer | jalir_column_buffer.tcl | 5915.8 um2 (134.7 x 43.9 um) | INL from HOLD to COL, at most 1% | 0.042%, 0.37%, 0.075% |
| Bias | jalir_bias.tcl | 955.0 um2 (30.0 x 31.9 um) | start-up to 1% of every bias line, at most 50 us | 3.40, 3.89, 2.98 us |

Every unit pfet of VBP (the amplifier's loads, SF1's load and the VBP diode)
and every 3/12 nfet stack of VBN (the VBN diode, the VBP sink and SF2's four
sink stacks) is drawn in one orientation with its own guard ring, the same
neighbours and a dummy at each row end, because every current of the column
is a copy of one reference. C_sh, C_shr and the two decoupling plates sit over
a VSSA plate. The four leaves are not yet assembled into one column cell at
the 30 um pitch, so the wiring between them is not extracted; that stands on
the pending list.

### Input stage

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
to RST, VINT and the gate from the extracted netlist (the same since commit c355261):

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

### Sample-and-hold, column buffer and bias

![jalir_sample_hold](doc/jalir_sample_hold.png)

The sample-and-hold draws its SMP inverter and switch, the SMPR inverter and
switch drawn the same way, SF1's load between two dummies and SF1 in its own
well in one row, with C_sh, C_shr and the VBP decoupling side by side above it
in that order, so that HOLD and HOLDR face the same neighbours. Each switch's
complement crosses the row one gap away from it, which balances SMP and its
complement at HOLD (89.84 and 89.51 aF), and likewise SMPR at HOLDR; HOLD and
HOLDR see nothing of VINT or of each other. The block bench drives VINT as the
injection device does, with a current into a 200 fF kit MIM from VRST, at
nine levels from 0 to 2 nA so that VINT passes 0.74 V at every corner, samples
in the product's SMP window and reads HOLD at the end of the read, with the
column buffer and the bus as its load.

![jalir_column_buffer](doc/jalir_column_buffer.png)

The column buffer draws the twelve sink units between two dummies, the
select switch (an lvt pair), the two-way switch at SF2's gate with its local
logic on VDDA, the sink's enable and park switches, and SF2 in one row, with
the VBN decoupling over a VSSA plate. The block bench drives HOLD from a
1 pF kit MIM sampled through a transmission gate at seven levels over the
range that SF1 gives at the corner, and reads COL on the 2 pF bus at the end
of the read.

![jalir_bias](doc/jalir_bias.png)

The bias is five stacked rows, 30 um wide: the power-down switches, the
VCASN diode, the VBN diode, the VBP sink and the unit pfets of VBP. The two
3/12 stacks and the unit pfets each fill their own row between two dummies,
and the shared nets rise on metal 3 in the ring gaps. The block bench loads the lines with one column's
gates and decoupling plates, takes IBIAS from the bench's kit pfet mirror and
reads the time from PD's fall until VBN, VBP and VCASN all stay within 1% of
their settled values.

## Modes

A mode is a pin of the column or an input of the sequencer, never a build
option. With SEL and SINK high and SMPR and RDR low the column is the default
column, and every bench of the specification ties them so. The sequencer's
defaults (N_COLUMNS = 1, SLOT_CYCLES = 10, cds low) keep sel[0] high from PD's
fall to PD's rise, so the default frame differs from the first product frame
only in RST, which now rises one cycle after SMP falls and holds VINT at VRST
until PD rises, in every mode. That stops integration at the sample however
long the read is.

| Pin | Column select for a shared ADC | CDS |
|---|---|---|
| SEL | high closes the lvt switch from SF2's source to COL; the sequencer walks a one-hot sel through the read, one slot a column, low for the first cycle of each slot | as for select, with a reset slot and then a signal slot for each column |
| SINK | static: high on one column of each bus, whose 4 uA sink then pulls the bus from PD's fall to PD's rise; low parks the sink's gates at VSSA | as for select |
| SMPR | low | high in the last five cycles of the settle, so that C_shr holds C_int's reset kT/C and RST's pedestal; opens one cycle after RST falls |
| RDR | low | high through each reset slot, gated by SEL inside the column, and moved by the sequencer only while every SEL is low |

The circuits, the sequencer's selects, its logic bench (0 errors in 255,712
checks, for the defaults and for eight columns with 2-cycle slots and CDS)
and its flow at N_COLUMNS = 8 are built. The select and CDS benches and their
rows, the model's modes and the mode fault are not built yet and stand on the
pending list. An adc_go strobe marks the last cycle of each slot; with 2-cycle
slots SEL is high for one cycle, so the bus has that one cycle to settle
before the ADC samples.

## Records

Runs too long for CI are make targets whose results are committed in
doc/records/ with the commit and the netlists that made them, failures too.

| Target | Record | What it holds |
|---|---|---|
| `make lowflux-split` | lowflux_split.csv | the inject bench at tt and ff_hot on the four extractions; with the input stage on its schematic, its extraction with groups of couplings removed or the AZ dummy's junction counted once; and with the other three leaves on their schematics (commit 50c9c7a) |
| `make lowflux-mismatch` | lowflux_mismatch.csv | one column on each of 20 mismatch samples at tt through a dark, a 5 pA, a 20 pA and a 1.6 nA frame: the efficiency against its own dark frame, the dark signal and its causes, and the reset pedestal (commit aefaf4c) |
| `make crossings` | crossings.csv | each block's shortest bench (the three newly drawn blocks' own benches included), and inject, at ss 0 C 1.7 V with low passives, ff 70 C 1.7 V, sf 0 C 1.7 V and fs 70 C 1.9 V, with noise, wake and power-down at the two hot ones, on the four extractions (commit 156e928); every binding row and plan level met but two: the sample-and-hold bench's INL (2.18% and 1.40% at ss and sf, 0 C, 1.7 V, where its 2 nA level takes VINT past full scale, on the pending list) and the 5 pA stretch row at ff 70 C 1.7 V (86.6%) and fs 70 C (88.5%) |
| `make sequencer-power` | sequencer_power.csv | the routed sequencer's VDDD current in power-down on the kit's standard-cell transistor netlists, at ff 70 C 1.9 V, tt and ff 100 C 1.95 V, with run held low and counting through a frame's power-down; the product (eight columns, clock gates, commit 09d8de7) held low reads 257 nA at ff 70 C, 214 nA at tt and 348 nA at ff 100 C |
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

The sequencer's testbench (bench/logic/) runs three sequencers in Icarus: the
default one around the model, one with eight columns and 2-cycle slots, and
one with a single column, the last two mostly in CDS mode with one whole frame
out of it and one change of cds within a frame. Beside each, a checker
compares every output on every cycle with the frame table and reads each whole
frame back for the AZ, RST, REF order, RST held from one cycle after SMP falls
until PD rises, sel one-hot with SEL low between slots, each slot's length,
adc_go's place, SMPR opening one cycle after RST falls, the reset level read
first and RDR moving only while every SEL is low; the default one also checks
COL against the integration law. A second testbench checks that no output is
unknown after reset. The flow bench takes the sequencer with N_COLUMNS = 8
through the stock OpenROAD flow on sky130hd (flow/, `make flow`).

The sequencer serves every column of an array from VDDD, outside the column's
power-down row. Its own power-down current on VDDD is judged on its
transistors: `make sequencer-power` turns the routed netlist into SPICE on the
kit's standard-cell transistor netlists and runs it in ngspice through ten
cycles of the 1 MHz clock in power-down. With eight columns and its clock
gates it draws 257 nA at ff, 1.9 V and 70 C and 214 nA at tt with run held
low (doc/records/sequencer_power.csv), over the plan's 200 nA, so it stands
on the pending list. Its static current there is about 12 nA, and the clock's
dynamic current sets the figure. The flow's Liberty estimate (2394 nA at
ff_100C_1v95, 1715 nA of it leakage) overstates the leakage: at the
Liberty's own conditions (ff, 1.95 V, 100 C) the transistors draw 348 nA, of
which 83 nA is static. That is why the clock gates, which the Liberty had ruled
out, were taken back (see the design notes).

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
four drawn blocks with their extractions), runs the tests, runs
`signoff run` on every configuration in signoff/ (the four drawn blocks, then
the channel, which simulates their extractions) and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command that judges every row of the
specification at every corner. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. It also
needs ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim with
`ivlng`), Icarus Verilog 13, Magic 8.3, Netgen and KLayout (for the drawn
blocks), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and
Yosys (for the sequencer's flow), the sky130A PDK under `$PDK_ROOT`, GNU make,
patch, and Python 3.11 or later with numpy, pytest and matplotlib (for the
plots and their tests), which `.ci/run` installs with pip, and KLayout's Python
module (`$PYTHON_EXE`) for the layout pictures.

## Contents

| Folder | What it holds |
|---|---|
| ip/ | one subcircuit a block: jalir_amp, jalir_injector, jalir_input_stage, jalir_sample_hold, jalir_column_buffer, jalir_bias, and jalir_channel, which joins them |
| layout/ | one Magic script a drawn block (jalir_input_stage, jalir_sample_hold, jalir_column_buffer, jalir_bias) and jalir_draw.tcl, the procedures they share |
| rtl/ | jalir_sequencer.sv, the phase sequencer, and jalir_model.sv, the column's real-number model |
| bench/ | the ngspice testbenches, one a figure, their shared includes (reference, detector fixture, stimulus, phase source), the co-simulation wrappers, the model bench's decks and Icarus testbench (bench/model/) and the sequencer's testbenches (bench/logic/) |
| flow/ | the sequencer's OpenROAD flow settings, constraints and timing and power scripts |
| tools/ | the measurements that turn each bench's waveforms or spectra into its figure, and the generators of the records and plots |
| tests/ | tests of those measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the channel's configuration, one configuration a drawn block, and the pending list |
| doc/ | the datasheet, the design review of the plan, design notes, plots and the records of long runs |
