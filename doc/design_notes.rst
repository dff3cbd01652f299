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

Benches
-------

**The 1.6 nA ramp does not pass through the dark frame's level.** The reset
switch's turn-off leaves every VINT about 5.5 mV under VRST, but the 1.6 nA
column keeps charging during the edge and starts its ramp a little higher, and
the edge leaves about 50 uV of ringing for the first 20 ns. Reading the charge
scale as a time between two crossings then failed. The inject measurement now
fits the ramp's slope over a band as wide as the lit-less-dark increment,
after the ringing, moved up if the ramp starts inside it.

**Noise needed an AC source and the right plot.** ``.noise`` needs an input
source with an AC value, and ``wrdata`` after a noise run needs
``setplot previous``, because the integrated-noise plot is current afterwards.
At the default GMIN the noise bench's injected current was 12.6% short at
ff_hot and the bench correctly printed no figure.
