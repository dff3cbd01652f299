Design notes
============

These are the failures met while bringing the channel to its first cut, each
with what caused it and what fixed it. Figures are from schematic runs at the
typical corner unless a note says otherwise.

Input stage
-----------

**Simulator leakage swamped the photocurrent.** ngspice puts GMIN (1e-12 S by
default) across every junction, which at these node voltages leaks about
0.6 pA per junction. Only 17.8 of 20 pA reached the injection device, G
drooped during the frame, and the inject bench read a 20 pA efficiency near
60%. The configuration now sets ``gmin=1e-15`` for every run, and the loop
and noise benches also set it in their own decks.

**The gain cannot be held near 200 with the planned load.** Three unit pfets
(w=1, l=4) give about 170 MOhm each, so A is near 1300. A short-L load at
minimum width would need about 10 uA to reach A = 200. With a small injection
device (w=2, l=0.35) the margin at 1.6 nA fell to 49 degrees. We kept the unit
load and added a 5.4 fF MIM from OUT to IN, which puts a zero near
g_m,inj / C and brings the margin to about 88 degrees at tt, ss_cold and
ff_hot. The high gain also cuts the finite-gain bias error to about 0.1 mV.

**Auto-zero charge injection drove OUT to the rail.** G stepped down by
0.27 mV when AZ opened, and with a gain of 1300 OUT went to 1.1 V, which
starved the injection device. The settle then took about 250 us at 20 pA and
never finished in a dark frame. The dummy was lengthened to w=0.42, l=0.25,
a little more than half the switch, so G now steps slightly up and the device
starts over-driven, which recovers within 100 us.

**A very short injection device put GATE far from the trip point.** At w=3,
l=0.15 GATE sat at 1.03 V at 20 pA. At w=2, l=0.35 with its well on IN, GATE is
0.59 V against a trip point of 0.60 V.

Sample-and-hold and column buffer
---------------------------------

**SF1 had no headroom as a standard pfet.** pfet_01v8 needs 0.92 V of Vsg at
1 uA at tt and 0.99 V at ss and 0 C, even at w=40, so HOLD would pass
VDDA - 0.1 V. SF1 is now a pfet_01v8_lvt (w=4, l=1) at 0.51 V (tt) and
0.64 V (ss, 0 C).

**The native device has no model bin at l=1.** nfet_03v3_nvt has bins for L
from 0.5 to 0.9 um only, and w=1, l=1 stops ngspice with "could not find a
valid modelname". SF2 uses l=0.9.

**Bias-line noise dominated the first readout noise figures** (S/H 241 e,
bus 283 e). The VBN diode's noise reached COL through the 4x sink and the VBP
chain reached HOLD through the SF1 load. A 1 pF MIM on VBN in the buffer and
on VBP in the sample-and-hold, with SF2 widened to w=4, brought them to 184
and 150 e.

**Wider SF2 breaks the level rule at ff_hot.** At w=4 COL sits only 16 mV
under HOLD at the bottom of the range, where the plan asks for 50 mV. It was
kept, because the drain is at VDDA and COL stays at 0.44 V, well above the
0.15 V floor. At w=1 the rule holds but the bus noise rises to 224 e.

Bias and sequencer
------------------

**The sequencer counted two cycles per clock.** adc_bridge gives an unknown
between in_low and in_high, and Icarus takes both 0 to x and x to 1 as rising
edges. The bridge now has one threshold at VDDD / 2.

**The REF port could not keep its name.** ``ref`` is a SystemVerilog keyword
and ``reference`` is flagged by Verilator's lint, so the port is
``ref_phase``.

Read noise
----------

**The first cut missed the read-noise row** with 441 to 446 e against 400.
Per-device noise spectra at tt put the amplifier input's 1/f noise first
(about 230 e in the integration window), then the 1/f noise of the VBN diode
and of the sink feeding the VBP diode (about 125 e each), which every mirror
copies to the amplifier load, SF1 and the SF2 sink. The input device went
from 8/0.5 to 16/1 (four times the area at the same W/L, trip point about
30 mV lower, k from about 0.96 to 0.86), the VBN diode and the VBP sink became
3/12 stacks with nine times the unit's area, the SF2 sink was built from the
same stacks, and C_sh went from 500 fF to 1 pF. The row then read 328 e at tt
and 335 e at ss_cold, and the other rows stayed met.

**Stacks of unit devices do not mirror like a unit.** A 4 x 4 array of unit
nfets as the VBN diode mirrored 16% high into unit slaves, and wide single
devices (4/16, 2/8) 17 to 26% low, because the narrow-width and stacking
effects of the kit's model pull in opposite directions. Three 3/4 devices in
series stay within 6% of a unit over the corners, and the SF2 sink now uses
the same stack so that it matches the diode exactly.

**The noise bench's DC inductor resonated inside the window.** The 1 GH
inductor that sets G's DC resonates with the capacitance on G near 10 Hz,
where the 80 us window weights the spectrum fully. At ff_hot that peak gave
191 e of a 276 e window term, and whether it counted depended on where it fell
on the frequency grid (one trial sizing read 3859 e). The noise bench now uses
1 PH, which moves the resonance under 0.1 Hz, below the analysis. The loop
bench keeps 1 GH, because its analysis starts at 100 Hz. The ff_hot figure fell
from 376 to 324 e.

Benches
-------

**The 1.6 nA ramp does not pass through the dark frame's level.** The reset
switch's turn-off leaves every VINT about 5.5 mV under VRST, but the 1.6 nA
column keeps charging during the edge and starts its ramp a little higher, and
the edge leaves about 50 uV of ringing for the first 20 ns. Reading the charge
scale as a time between two crossings then failed. The inject measurement now
fits the ramp's slope over a band that starts at the dark level (moved up if
the ramp starts inside it) and is as wide as the lit-less-dark increment, but
never under 5 mV. The 5 pA increment alone (under 2 mV) holds only about four
of the bench's 50 ns steps, which left the fit with too few samples at short
settle lengths.

**Noise needed an AC source and the right plot.** ``.noise`` needs an input
source with an AC value, and ``wrdata`` after a noise run needs
``setplot previous``, because the integrated-noise plot is current afterwards.
At the default GMIN the noise bench's injected current was 12.6% short at
ff_hot and the bench correctly printed no figure.

Wake, hold, power-down and bias benches
---------------------------------------

**The first wake bench timed the wake phase alone.** It measured from PD's fall
to AZ's rise and then gave every column the full 298-cycle settle, so any slow
start was hidden and it printed 1.0 us. The bench now runs short frames from
one co-simulation wrapper of six sequencers (bench/cosim/jalir_wake_cosim.sv),
because ngspice runs one Icarus simulation per process. Each short frame wakes
for 4 cycles and settles for 2 to 30, and the figure runs from PD's fall to the
RST fall that starts integration. Six sequencers of five phases make a 30-bit
output vector, under the 32 bits past which d_cosim hangs at t = 0.

**Shared bench references coupled the frames of the wake bench.** With one
VDETCOM and one VRST source (1 kOhm each) for every frame, the product frame's
auto-zero at 32.5 us kicked VDETCOM by up to 168 mV for a fraction of a
microsecond, and the detector's 1 pF carried the step into IN of every column.
The dark twins of the short frames that were integrating then collected about
1.5 fC (at tt VINT rose 2.5 mV where it normally falls about 5 mV), and their
swing read 2.5 to 5.7% short at the three corners until integration started
after 32.5 us. It looked like a slow settle after the hand-over. Each frame of
the wake bench now has its own VDETCOM and VRST sources, as an array running
one frame would.

**The dark twin's settle sets the wake-up time.** With the frames apart, the
error falls smoothly with the settle. In the first grid of short frames at tt
it was 2.8, 1.6, 1.2, 0.9 and 0.7% at 17, 22, 28, 36 and 48 us (3.1 to 0.7% at
ss_cold). The 500 pA column settles within 4 us of REF opening, but its dark
twin's GATE is still climbing from the trip point towards cut-off, as the
dark-frame settling law predicts, and the injection device goes on leaking
into VINT during integration. In the 28 us frame at tt the dark VINT rose 2.9
mV during integration against 0.4 mV in the product frame, which accounts for
nearly all of the 1.2%. The wake phase plays no part, because VBP, VBN and
VCASN are within 1 mV of their final values about 5 us after PD falls, before
the 4-cycle wake and the auto-zero are over. A shorter wake-up would need a
faster dark settle in the input stage.

**The bus keeps charging through SF2 in power-down.** Once VBN parks, the sink
stops, but the native follower still conducts in weak inversion and COL goes
on climbing (at tt and 70 C from 0.99 V at the end of the read to 1.34 V at
the end of the frame, while HOLD stays at 1.15 V). The VDDA current therefore
falls roughly as C_bus n V_T / t. It is 2 nA from 20 to 50 us after PD rises
and 0.14 nA at the end of the frame, and 2 pF times the slope of COL matches
it within 15%. The power-down bench averages from 20 us after PD rises to the
end of the frame, which leaves out the switching edges (spent within about 2
us) and keeps this tail. The old bench held a column that never woke and read
0.25 nA.

**The phase check showed RST rising about 8 ns late.** adc_bridge sees the
clock only at the simulator's time points, and at that clock edge the solver
stepped from 46.500 to 46.510 us straight over the clock's 2 ns rise, so the
sequencer saw the edge 10 ns late. With a 1 ns step limit every edge, RST's
rise included, comes 3.8 to 4.0 ns after the clock. The channel benches show
the same effect on whichever edge the solver happens to step over (REF's fall
came 9 ns late in the frame bench at tt). It is harmless: the AZ, RST, REF
order keeps 1 us between edges, and an integration edge late by 10 ns moves
the swing by 0.0125%. The phase check now limits its step to 2 ns, and every
edge, RST's rise included, reads 4 ns after its clock edge (1.5 minutes a run
against 9 s).

**Real phase edges move the bias error.** Driven by the sequencer through the
kit buffers instead of ideal sources through 1 kOhm, the bias bench reads
-0.49 mV at tt against -0.11 mV, and |mean| + 3 sigma over 20 samples is 0.67
mV against 0.31 mV in the last full run before the change. The old deck with
only its phase sources swapped for the sequencer and buffers reads -0.49 mV
too, with PD held low or taken from the sequencer, so the shift comes from the
sharper AZ, RST and REF edges and not from the column's load or its start from
power-down. It stays well inside the 2 mV stretch row, and make bias-corners
records 0.41 mV at ss_cold and 0.94 mV at ff_hot.

The figures in these notes come from schematic runs of ``signoff sim
signoff/jalir.toml BENCH --corner CORNER``. The wake figures of the first grid
with the frames apart were run on the tree between commits e34cbfb and
56378bd. After 56378bd the wake bench prints 34.0 us at tt and ff_hot and
40.0 us at ss_cold, where the 34 us frame is 1.07% off.
