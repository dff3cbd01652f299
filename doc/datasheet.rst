JALIR readout column
====================

JALIR is one readout column of an infrared focal plane on SKY130. It holds a
high-impedance photovoltaic detector at its common voltage with a
feedback-enhanced direct injection (FEDI) stage, integrates the photocurrent
on a 200 fF MIM capacitor for 80 us, samples the result and drives it onto a
2 pF column bus. An auto-zero phase in every frame stores the amplifier's trip
point on C_az, so the detector bias does not depend on any threshold. Between
1 ms frames the column powers down and draws leakage only. A phase sequencer
in SystemVerilog, shared by every column of an array, makes the phases from a
1 MHz clock.

.. code-block:: text

               VDETCOM                       VRST
                  |REF                         |RST
     detector ----+---- IN --+-- pfet injection -- VINT --+-- SF1 --SMP-- HOLD -- SF2 ---- COL (2 pF bus)
     1 GOhm||1 pF            |         ^ GATE             |   (pfet)   C_sh   (native)
     I_ph into IN        C_az|         |                C_int 200 fF
                             G --[cascoded CS]-- OUT
                             |___AZ switch____|
     IBIAS -> jalir_bias -> VBP, VCASN, VBN          PD parks every bias line

The amplifier senses IN through C_az and drives the injection gate, so the
detector sees the injection device's conductance multiplied by one plus the
loop gain A k (Readout Electronics for Infrared Sensors, section 5.6.6). The
model bench reads A k of about 600 at tt from how far IN moves, and IN moves
only 0.3 mV from 20 pA to 1.6 nA. SF1 (a low-threshold pfet) and SF2 (a
native nfet) shift the level up and then down, which keeps every node inside
a 1.7 V supply.

Pins
----

The column is the subcircuit ``jalir_channel`` (ip/jalir_channel.spice). Its
phase inputs are full-swing VDDD logic from buffers such as
``sky130_fd_sc_hd__buf_2``, and it makes every complement locally.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDDA
     - supply
     - analog supply, 1.7 to 1.9 V
   * - VSSA
     - supply
     - analog ground and substrate
   * - IN
     - analog in
     - detector node; the photocurrent flows into IN from the detector common
   * - VDETCOM
     - analog in
     - detector common, 1.0 V; REF ties IN to it during wake-up, auto-zero
       and power-down
   * - VRST
     - analog in
     - reset level of the integration node, 0.1 V
   * - IBIAS
     - current in
     - 1 uA bias current from a pfet mirror on VDDA; opened in power-down
   * - PD
     - digital in
     - power-down, high parks every bias line at its off rail
   * - AZ
     - digital in
     - auto-zero, high closes the amplifier on itself
   * - REF
     - digital in
     - high ties IN to VDETCOM
   * - RST
     - digital in
     - high holds VINT at VRST
   * - SMP
     - digital in
     - high samples SF1's output onto C_sh (node HOLD)
   * - SMPR
     - digital in
     - high samples SF1's output onto C_shr (node HOLDR), the reset level in
       CDS mode; low in the default mode
   * - RDR
     - digital in
     - high puts HOLDR rather than HOLD on SF2's gate, in a selected column
       only (RDR is gated by SEL inside the column); low in the default mode
   * - SEL
     - digital in
     - high closes the switch from SF2's source to COL; high in the default
       mode
   * - SINK
     - digital in, static
     - high enables the column's 4 uA bus sink, on one column of each bus;
       low parks the sink's gates at VSSA; high in the default mode
   * - COL
     - analog out
     - column bus, drives up to 2 pF; valid while the sequencer's valid is high

The sequencer ``jalir_sequencer`` (rtl/jalir_sequencer.sv) has the ports
below. Its WAKE_CYCLES and SETTLE_CYCLES parameters shorten the frame for the
wake-up bench only, and the product keeps 30 and 298. N_COLUMNS (default 1)
is the number of columns that share one bus and ADC, and SLOT_CYCLES
(default 10) the length of each column's read slot. A read of
N_COLUMNS x SLOT_CYCLES cycles (twice that with cds high) that leaves no
power-down cycle in the 1000-cycle frame is refused at elaboration.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz frame clock
   * - rst_n
     - in
     - asynchronous reset, active low; holds the power-down state
   * - run
     - in
     - high repeats the 1000-cycle frame, low holds the power-down state
   * - pd, ref_phase, az, rst, smp
     - out
     - the column's phases (ref_phase drives REF)
   * - cds
     - in
     - high selects correlated double sampling for the whole array; taken at
       the first cycle of each frame
   * - valid
     - out
     - high through the read phase
   * - smpr, rdr
     - out
     - the reset sample and the reset read of CDS mode (rdr moves on the
       falling clock edge, only while every sel is low)
   * - sel[N_COLUMNS-1:0]
     - out
     - one-hot column select, one slot a column (with cds, a reset slot and
       then a signal slot), low for the first cycle of every slot; with one
       column and cds low, high from PD's fall to PD's rise
   * - adc_go
     - out
     - convert strobe, high in the last cycle of every slot

Frame
-----

One frame lasts 1000 clock cycles (1 ms). Every phase changes on a rising
clock edge, and each output comes straight from a flop. The hand-over order
AZ, RST, REF is what makes the stored offset clean: AZ opens first while IN is
still held, RST then returns VINT to VRST, and only then does REF release IN
to the loop.

.. list-table::
   :header-rows: 1
   :widths: 16 36 8 8 8 8 8

   * - Cycles (us)
     - Phase
     - PD
     - REF
     - AZ
     - RST
     - SMP
   * - 0 to 29
     - wake-up
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 30 to 39
     - auto-zero
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 40 to 41
     - hand-over (AZ falls at 40, RST rises at 41, REF falls at 42)
     - 0
     - 1
     - 0
     - 1 from 41
     - 0
   * - 42 to 339
     - settle, the loop holds IN while RST dumps its residue
     - 0
     - 0
     - 0
     - 1
     - 0
   * - 340 to 419
     - integration (80 us)
     - 0
     - 0
     - 0
     - 0
     - 1 from 415
   * - 420 to 429
     - read, COL valid; RST rises at 421 and holds VINT at VRST
     - 0
     - 0
     - 0
     - 1 from 421
     - 0
   * - 430 to 999
     - power-down
     - 1
     - 1
     - 0
     - 1
     - 0

.. image:: frame.png
   :alt: one frame at 1 nA

Integration stops at the sample: one cycle after SMP falls, RST rises and
stays high until PD rises, with REF low, so the loop holds IN at VDETCOM and
VINT sits at VRST through a read of any length while the photocurrent flows
into VRST. The table is the default frame (one column, cds low). With
N_COLUMNS columns on one bus the read lasts N_COLUMNS x SLOT_CYCLES cycles
(twice that with CDS) and power-down starts after it. The frame picture
predates this RST edge.

The 300 us settle is long because the loop's current falls only as
n V_T C / t after REF opens, where C is mostly the feedforward capacitor and
the injection device's gate capacitance that the loop multiplies onto IN. RST
holds VINT through it, so the residue goes into VRST rather than into the
signal. The AZ switch's dummy is a little longer than half the switch, so AZ
leaves IN about 1 mV below VDETCOM (a forward offset), and the detector's R0
then drives about 1 pA through every column, a dark one too. A dark column
therefore settles to a defined current and repays what reaches IN during
integration as a lit one does.

Electrical characteristics
--------------------------

The figures below hold at VDDA of 1.7 to 1.9 V with VDETCOM at 1.0 V, VRST
at 0.1 V, IBIAS at 1 uA, a detector of 1 GOhm in parallel with 1 pF and a
2 pF bus, in the product frame. Min and max are taken over the three corners
tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, slow passives) and ff_hot (1.9 V,
70 C, fast passives), and typ is tt. The noise and power-down rows are taken
at 70 C at every corner.

Unless a row says otherwise, its figures come from ``.ci/run`` on a clean
clone of commit 497c689 (CI in the last column), with every leaf block
simulated from its extracted layout (capacitance only) and the column in its
default mode. It ended SIGNOFF PASS for the channel and for each drawn block,
with every row met and every planted fault caught. Only a last line of
SIGNOFF PASS is signed off.

.. list-table::
   :header-rows: 1
   :widths: 22 22 9 9 9 16 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Frame swing on COL, lit less dark
     - 1 nA, end of read (cycle 429)
     - 0.267 V
     - 0.303 V
     - 0.342 V
     - 0.2 to 0.44 V
     - CI, frame
   * - Injection efficiency
     - 20 pA, over a dark frame
     - 97.1%
     - 98.0%
     - 98.0%
     - at least 90%
     - CI, inject
   * - Injection efficiency (stretch)
     - 5 pA, over a dark frame, three corners, four columns on each phase
       buffer
     - 90.4%
     - 93.4%
     - 93.4%
     - at least 90%
     - CI, inject
   * - Detector bias error, \|mean\| + 3 sigma
     - 20 pA, 20 mismatch samples
     - 0.81 mV
     - 1.33 mV
     - 1.78 mV
     - at most 4 mV (stretch 2 mV)
     - CI, bias (tt); make bias-corners
   * - Integration INL
     - 20, 60, 200, 500, 1000 and 1600 pA, share of full scale
     - 0.012%
     - 0.035%
     - 0.12%
     - at most 1%
     - CI, linearity
   * - Read noise
     - 20 pA, 70 C
     - 348 e
     - 353 e
     - 363 e
     - at most 400 e rms
     - CI, noise
   * - Wake-up, PD fall to integration
     - 500 pA, within 1% of the settled swing
     - 18.0 us
     - 34.0 us
     - 34.0 us
     - at most 50 us
     - CI, wake
   * - Active power
     - VDDA with the reference, tt
     -
     - 18.4 uW
     -
     - at most 25 uW
     - CI, frame
   * - Power-down current, VDDA and IBIAS
     - 70 C, after a 1.6 nA frame
     - 0.38 nA
     - 0.41 nA
     - 0.45 nA
     - at most 200 nA
     - CI, powerdown
   * - Injection loop phase margin
     - 20 pA and 1.6 nA
     - 62.0 deg
     - 66.6 deg
     - 71.7 deg
     - at least 45 deg
     - CI, loop
   * - Auto-zero loop phase margin
     - REF on, 20 pA and 1.6 nA
     - 83.6 deg
     - 85.3 deg
     - 91.0 deg
     - at least 45 deg (project)
     - CI, azloop
   * - Hold droop on COL
     - 1 nA, read cycles 422 to 429
     - 0.004 uV
     - 0.004 uV
     - 1.35 uV
     - at most 2 mV (project)
     - CI, frame
   * - Model against transistors, COL
     - 1 nA, end of read
     - 0.17 mV
     - 0.21 mV
     - 0.42 mV
     - at most 10 mV
     - CI, model
   * - Model against transistors, efficiency
     - 20 pA
     - 0.05 points
     - 0.05 points
     - 0.37 points
     - at most 2 points (project)
     - CI, model
   * - Model against transistors, efficiency
     - 5 pA
     - 0.14 points
     - 0.14 points
     - 1.21 points
     - at most 2 points (project)
     - CI, model
   * - Sample-and-hold INL, VINT to HOLD
     - block alone, 0 to 2 nA into C_int
     - 0.015%
     - 0.015%
     - 0.21%
     - at most 1%
     - CI, sample_hold
   * - Column buffer INL, HOLD to COL
     - block alone, 2 pF bus
     - 0.042%
     - 0.042%
     - 0.37%
     - at most 1%
     - CI, column_buffer
   * - Bias start-up, every line within 1%
     - block alone, from PD's fall
     - 2.98 us
     - 3.40 us
     - 3.89 us
     - at most 50 us
     - CI, bias_startup
   * - Sequencer power-down current, VDDD
     - N_COLUMNS = 8, run held low, transistors
     -
     - 214 nA (tt)
     - 257 nA (ff, 70 C)
     - not a row; plan 200 nA
     - make sequencer-power

In the last column, CI is the run named above, followed by its bench. Its
bias row runs at tt only, with mismatch, and the ss_cold and ff_hot figures
come from ``make bias-corners`` (doc/records/bias_corners.csv, commit c355261,
with the input stage extracted and the other blocks on their schematics,
before they were drawn). The model rows compare the real-number model, fitted
at each corner from transistor runs of the blocks, with the transistor
channel. The block rows come from each drawn block's own configuration in the
same CI run. The sequencer's figure comes from its routed netlist on the kit's
standard-cell transistor netlists (doc/records/sequencer_power.csv) and is not
a row of the specification; the flow's Liberty estimate of the same design is
2394 nA at ff_100C_1v95 and 611 nA at tt_025C_1v80, with a leakage that the
transistors do not show (see the design notes). Where min and max are blank
the row holds at tt only.

The 5 pA row does not hold across the whole range. ``make crossings``
(doc/records/crossings.csv, commit 156e928, on the four extractions) reads
86.6% at ff, 70 C, 1.7 V and 88.5% at fs, 70 C, 1.9 V. Runs of the same
column that are not among the records read under 90% at 70 C with the ss and
tt processes too. They also show the figure moving by several points with the
load on the phase lines. The inject bench drives its four columns from one
buf_2 on each phase, and a column reads higher on a lighter line and lower on
a line shared by many columns. The 20 pA row holds in all of these runs.

The INL row fits its line through the six photocurrents of the linearity
bench. A finer sweep at ss_cold, not among the records, shows the column
buffer's gain from HOLD to COL changing between 1 and 1.6 nA while HOLD stays
on its line. A photocurrent in that span (1.2 nA, for example) then lies off
the line through its neighbours and reads a higher INL than the table gives,
still under 1%.


Power modes and wake-up
-----------------------

The column has two modes, and the sequencer moves it between them in every
frame.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Mode
     - State
     - Supply
   * - active
     - PD low, every branch biased from IBIAS (cycles 0 to 429)
     - 18.4 uW at tt, about 10 uA from VDDA including the 1 uA reference
   * - power-down
     - PD high: IBIAS opened, every bias line parked at its off rail, IN held
       at VDETCOM by REF and VINT at VRST by RST (cycles 430 to 999, and
       whenever run is low)
     - 0.41 nA at 70 C (tt), from VDDA and IBIAS; the sequencer (eight
       columns, clock gates) draws 214 nA (tt) to 257 nA (ff, 70 C) from VDDD
       with run held low, on its transistors

Waking takes the 30-cycle wake phase, auto-zero, the hand-over and the
settle. The bias is up about 5 us after PD falls, and the dark column's
settle after the hand-over sets the rest. The wake-up bench runs short frames
at 500 pA against the product frame and finds that a frame whose integration
starts 34 us after PD falls is within 1% of the settled swing at tt and
ss_cold (18 us at ff_hot), against the specification's 50 us; at tt the 26 us
frame misses by a hair (1.000%). The product frame keeps its 310 us of wake,
auto-zero and settle, because the settle also sets the low-flux efficiency.

Noise
-----

The read noise is referred to charge on the integration node. It is an
estimate from ``.noise`` of the current into VINT with the window of an 80 us
integrator, plus the kT/C of C_int, C_sh and the bus and the auto-zero
residue that the settle leaves, because ngspice has no periodic noise
analysis. The detector's resistor is taken as noiseless. The terms below are
the noise bench's own breakdown at tt in the run named above.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Term (20 pA, 70 C, tt)
     - Noise bench
     - Plan budget
   * - integration window (amplifier and bias-chain 1/f through C_in)
     - 216 e
     - 45 e
   * - reset kT/C of C_int
     - 201 e
     - 199 e
   * - sample-and-hold with SF1
     - 129 e
     - 177 e
   * - SF2 and bus
     - 129 e
     - 84 e
   * - auto-zero residue through R0
     - 72 e
     - 10 e
   * - total
     - 354 e
     - 285 e

The total is within the specification's 400 e at every corner (359 e at
ss_cold, 350 e at ff_hot). The plan's budget left out the 1/f noise of the
amplifier and the bias chain, which is most of the integration window's
term.

.. image:: noise.png
   :alt: read-noise terms against the plan's budget

Transfer and efficiency
-----------------------

COL rises with the charge on C_int through both followers. At tt the model
fitted by the model bench (commit 61eac17) puts C_int at 217.5 fF (the MIM,
its wiring and the junctions on VINT), SF1's gain at 0.985 and SF2's at
0.845, so COL moves 0.613 uV per electron. The transfer below comes from the
model sweep (``make model-sweep``, doc/records/model_sweep.csv), which was made
with the model of commit ed5cc36, before its low-flux laws and the redraw, and
was not remade. The transistors' INL from 20 pA to 1.6 nA is in the table
above. The model's INL is only 0.005%, because its followers are straight
lines.

.. image:: transfer.png
   :alt: transfer and INL from the model sweep

The efficiency is the charge that a photocurrent adds over a dark frame
divided by I_ph times 80 us, read in the second frame after power-up, because
HOLD starts the first from its power-up level and SMP's rise then kicks VINT.
Above 100 pA it is set by the detector's resistance against the loop's input
conductance, g'R0 / (1 + g'R0), and exceeds 99%. At low flux every charge that
a moving net puts on IN or G during integration (RST's fall, VINT's pedestal,
the gate's own settling) must be repaid from the photocurrent. The forward
offset makes a dark column carry about 1 pA from R0, so it repays most of that
charge as a lit column does, and the subtraction cancels it. The efficiency is
98.0% at 20 pA and 93.4% at 5 pA at tt, and 90.3% at 5 pA at ff_hot, where G's
junction leakage adds to the loss (inject bench on the four extractions,
``make lowflux-split``, commit 50c9c7a).

Over 20 mismatch samples at tt, each read on one column against its own dark
frame (``make lowflux-mismatch``, doc/records/lowflux_mismatch.csv, commit
aefaf4c, four extractions before the mode switches were added), the
efficiency spreads from 93.2% to 94.4% at 5 pA (sigma 0.38 points) and from
97.9% to 98.2% at 20 pA (sigma 0.10 points). Between columns the dark signal
differs, and that difference is a spread of its own, not an efficiency:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Dark signal over the 79 us from one cycle after RST falls to the sample
     - Mean
     - Sigma
     - Range
   * - dark current
     - 1.33 pA
     - 0.062 pA
     - 1.25 to 1.46 pA
   * - dark signal (DSNU)
     - 655 e
     - 31 e
     - 617 to 720 e
   * - RST's pedestal on VINT
     - -5.42 mV
     - 0.10 mV (about 135 e)
     -

The dark current is the stored offset driving current through R0 (it follows
the offset's R0 current with a correlation of 0.9995); leakage is nearly the
same in every column (0.16 pA above the R0 term, sigma 0.017 pA) and the settling residue is
negligible. The reset pedestal's spread is the larger column offset. A dark
frame on the same column removes both, and so does CDS.

.. image:: efficiency.png
   :alt: efficiency against photocurrent, model and transistors

The efficiency plot comes from the same model sweep and model bench run of
commit ed5cc36, before the redraw, and was not remade.

A frame carries nothing over to the next. ``make lag`` runs a dark frame
after a 1.6 nA frame on transistors at tt (doc/records/lag.csv), and COL at
the end of the dark frame reads 0.004 mV away from that of a column that was
dark in both frames. The model, fitted in the same run, reads the lit frame
0.23 mV high and the dark frames 0.38 mV low.

Bias current within a frame
---------------------------

The amplifier's trip point follows its bias current, and auto-zero stores it
once a frame, so IBIAS must hold still from auto-zero to the sample. A step of
IBIAS in mid-integration at 20 pA moves IN, and the detector capacitance then
takes C_in times that move from the photocurrent (``signoff sim
signoff/jalir.toml ibias_step``, 40.7 us into integration, four extractions):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Step of IBIAS
     - IN
     - GATE
     - VINT
     - COL
   * - 1%, tt
     - +0.50 mV
     - +9.8 mV
     - -2.36 mV
     - -1.83 mV
   * - 0.1%, tt
     - +0.051 mV
     - +0.33 mV
     - -0.26 mV
     - -0.20 mV
   * - 1%, ss_cold
     - +0.46 mV
     - +8.6 mV
     - -1.93 mV
     - -1.50 mV
   * - 1%, ff_hot
     - +0.55 mV
     - +14.0 mV
     - -2.92 mV
     - -2.23 mV

IN stays within 0.1 mV of its auto-zeroed level while IBIAS holds within
0.18% from auto-zero to the sample (ff_hot, 0.2% at tt). The signal needs
more: a 0.1% step costs about 350 e at tt (400 e at ff_hot), so IBIAS must
hold within 0.03% within a frame to keep that error under 100 e. Drift slower
than a frame is removed by each auto-zero. The 1% rows come from the branch
commit 804b7a6 before the mode switches were added, and the tt row was run
again with them (IN +0.498 mV, COL -1.83 mV).

Layout
------

Every leaf block is drawn in Magic from the PDK's device generators by its
own script in layout/, is clean in the PDK's KLayout DRC deck and in Magic's
full rules, and matches its schematic in Netgen (its own configuration ended
SIGNOFF PASS in the CI run above). The channel's benches simulate the four
extractions. The four are not yet assembled into one column cell.

.. list-table::
   :header-rows: 1
   :widths: 24 26 20 30

   * - Block
     - Script
     - Area
     - Wiring capacitance (extracted)
   * - input stage
     - jalir_input_stage.tcl
     - 2823.9 um2
     - 166.8 fF
   * - sample-and-hold
     - jalir_sample_hold.tcl
     - 2665.5 um2
     - 254.0 fF
   * - column buffer
     - jalir_column_buffer.tcl
     - 5915.8 um2
     - 202.1 fF
   * - bias
     - jalir_bias.tcl
     - 955.0 um2
     - 81.4 fF

.. image:: jalir_input_stage.png
   :alt: the drawn input stage

.. image:: jalir_sample_hold.png
   :alt: the drawn sample-and-hold

.. image:: jalir_column_buffer.png
   :alt: the drawn column buffer

.. image:: jalir_bias.png
   :alt: the drawn bias

The sequencer goes through the stock OpenROAD flow on sky130hd
(``make flow``) with N_COLUMNS = 8. It takes 416 cells with a cell area of
2958 um2 on a 94.2 um square die, routes with no violation, and meets setup
and hold with a 5% derate at the slow (ss_n40C_1v60) and fast (ff_100C_1v95)
Liberty, with 293.7 ns of setup slack and 0.125 ns of hold slack at the worse
corner of each (CI, flow). Its testbench made 255,712 comparisons for the
default sequencer, eight columns with 2-cycle slots and one column, in and
out of CDS mode, with no failure, and no output was unknown after reset (CI,
logic). The three low bits of its count see every clock edge, and every other
rising-edge register is clocked only on the cycles where it changes, which
halves its power-down current on VDDD (design notes).

.. image:: jalir_sequencer.png
   :alt: the routed sequencer
