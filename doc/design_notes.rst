Design notes
============

These are the failures met while bringing the channel up, each with what
caused it and what fixed it. The first five sections cover the first cut, with
figures from schematic runs at the typical corner unless a note says
otherwise. The later sections cover the drawn input stage, the corners and the
reworked benches, and each figure there names its run and whether the input
stage was simulated from its schematic or its extraction.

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

Layout
------

The input stage is drawn by layout/jalir_input_stage.tcl from the kit's Magic
generators in one row (amplifier and switch nfets, the injection pfet in its
own well, then the VDDA pfets with the three loads between two dummies), with
a metal 1 channel of source and drain tracks under the row, a channel of gate
tracks over it, and the three MIM capacitors on a VSSA metal 2 plate north of
the gate channel. The AZ switch's two halves and its dummy share one
diffusion. Couplings below come from `make layout` at commit 1a0c327
(tools/couplings.py on the extracted netlist), and the checks from
`signoff run signoff/jalir_input_stage.toml`, which passes DRC in both decks,
LVS, the loop row and the planted fault.

**Abutted guard rings broke licon.2.** Devices first shared their rings at
the fixed box, but rings of unequal height put tap contacts of the two rings
0.1 um apart (14 errors in both decks). Each ring now keeps a 0.5 um gap to
its neighbour, and the crossings between the channels run in those gaps.

**Small DRC slips in the first cut.** The VSSA stack sat on the very end of
its rail (via.5a), one via2 of the C_int strip fell outside the strip and
left a metal 3 island (m3.1, m3.6 and capm.2b_a), and the stack that takes IN
up to metal 4 had a metal 3 pad of 0.19 um2 (m3.6). The rail was lengthened,
the vias start inside the strip and stack pads are 0.5 um wide. In the second
cut the vias where G rises from metal 1 first sat on a 0.26 um wire (via.5a
in both decks) and now have a 0.38 um pad.

**A two-finger AZ switch shorted G, OUT and AZ.** At L = 0.15 um the generator
alternates the gate contacts of neighbouring fingers top and bottom, which the
script's wiring does not expect, and LVS saw the ports shorted. The switch is
drawn as two single-finger halves instead, which LVS merges into the
schematic's W = 0.84 um.

**The wire estimates made LVS fail.** LVS refuses the schematic's ideal
capacitors (cwireg, cwireout, cwirein, cwirevint), so they are removed and the
channel benches take the extracted netlist instead.

**The REF complement coupled to IN.** In the first cut IN came down from C_az
on metal 3 next to the AZ complement's crossing, and the REF complement's
crossing ran beside the IN stub of the REF nfet. IN took 479 aF from the REF
complement against 61 aF from REF, and 635 aF from the AZ complement. IN now
leaves the bottom plates at C_ff's metal 4 strip, comes down on metal 4 beside
the injection pfet, and has the track next to the row to itself, so no phase
line's stub crosses it. The figures fell to 176 aF (REF complement), 130 aF
(REF) and 6 aF (AZ complement). RST couples 6.3 aF to IN.

**G to OUT coupling cost loop gain.** In the first cut both halves of the AZ
switch had G on one stripe and OUT on the other, and their G and OUT stubs ran
down side by side 0.18 um apart to tracks in the source channel, where the
OUT stubs also crossed G's track. The extraction put 1.05 fF directly from G
to OUT. The amplifier's gain of about 1300 turns it into a Miller load on G,
which lowers k, and the inject bench at tt read 95.0% at 20 pA and 80.9% at
5 pA (97.2% and 88.4% on the schematic). Now the halves sit on either side of
the dummy with their G stripes facing it, and G is joined to the dummy on
metal 1 across the rings, so only OUT leaves the switch on a stub. G has no
track in the source channel any more. From each gap beside the dummy it rises
on metal 1 above the gate contacts and then on metal 4 straight to C_az, and
the input device's gate track takes G from its own crossing to C_az. G to OUT
is now 0.23 fF. Of that, 78 aF per half stays with the OUT stub left off,
which is the coupling between the device's own source and drain stripes across
the 0.15 um gate, so about 0.16 fF stays with any drawing of this switch.
At tt the bench now reads 95.9% at 20 pA and 82.3% at 5 pA. On edited copies
of the extracted netlist it reads 96.3% and 83.4% without the remaining G to
OUT capacitor, and 96.3% and 83.9% with the first cut's 50 aF imbalance put
back on the AZ complement, which lifts G when AZ opens.

**A metal 3 rise took G to the AZ complement.** The first try at the rises
used metal 3. Magic counts coupling up to 8 um sideways (``sidehalo 8`` in
the kit's tech file), and a rise 2 um from the AZ complement's metal 3
crossing took 554 aF from it against 314 aF from AZ. The rises on metal 4 do
not run beside any other net's vertical wire.

**AZ and its complement at G.** With a single AZ switch, AZ coupled 49 aF to
G and its complement 131 aF, because the dummy has G on both sides of its gate
contact and the switch on one. In the first cut's two halves, each with G on
one side, AZ had 84 aF against 134 aF. With the halves mirrored about the
dummy and a G rise in each gap beside it, each half's gate stub has one rise
beside it and the dummy's has two, and AZ and its complement couple 276 aF and
275 aF (AZ less its complement 1.8 aF). The totals are larger than before
because the rises and links run beside the gate stubs. RST couples 2.2 aF to G
(10 aF budget).

**The MIM extraction adds to every MIM.** Magic puts 9.22 fF between the
plates of a bare 9.85 um cap_mim_m3_1 from the generator, and this extra term
is the kit's tech file, not the drawing. Extracting bare generator MIMs of 4,
9.85 and 20 um gives 1.74, 9.22 and 35.84 fF, which fit 84.03 aF/um2 times the
area plus 0.114 fF per um of side length. 84.03 aF/um2 is exactly the tech file's
metal 4 to metal 3 overlap (``defaultoverlap allm4 metal4 allm3 metal3 84.03``
in the ngspice extract style of sky130A.tech). The generator covers the whole
top plate with metal 4, the bottom plate is metal 3, and the MIM layer sits in
its own plane (``cap1``) that the extract style orders after every metal
(``planeorder cap1 12``, under the tech file's own note that the MiM layers
are out of order). So the MIM top plate does not shield metal 4 from metal 3,
and the overlap is counted across the whole MIM area. The kit's model
(sky130_fd_pr__cap_mim_m3_1.model.spice) already holds the device's area term
(camimc, 2.00 fF/um2 at typical) and its perimeter term (cpmimc, 0.19 fF/um,
7.5 fF for C_int), so this is a second capacitor across the same plates, a
metal 4 to metal 3 plate term that the MIM top plate between them screens on
silicon. It adds 9.2 fF to C_int, 22.3 fF to C_az and 0.3 fF to C_ff. We record
it as the extraction's doing and do not draw round it. VINT carries 12.9 fF to
VSSA in all, 3.7 fF of it wiring. With the 9.22 fF taken out of a copy of the
extracted netlist (named as ``extracted`` in a copy of signoff/jalir.toml) the
frame swing at tt reads 0.320 V, against 0.306 V with it and
0.330 V on the schematic.

**At ff_hot the extraction loses most of the 5 pA efficiency.** The inject
bench at ff_hot reads 90.5% at 20 pA and 58.3% at 5 pA on the extraction,
against 95.9% and 81.7% on the schematic, and the first cut's layout read
90.6% and 64.9%. Three runs on edited copies of the extracted netlist at
ff_hot show where it goes. Without the G to OUT capacitor the bench reads
90.5% and 56.7%, so the Miller load matters little when hot. With 50 aF more
from the AZ complement to G (the first cut's imbalance) it reads 91.0% and
61.1%, because G then ends higher when AZ opens, the direction in which the
dummy is sized. The largest part is the junction area on G. The four G
stripes (0.42 by 0.29 um each) hold 0.487 um2, which the schematic also
carries, but the extracted netlist puts 0.853 um2 on G's device terminals,
because the dummy, whose source and drain are both G, gets the whole net's
area as its source area on top of each device's own stripe. The first cut's
extraction did the same. With the dummy's source area set back to its own
stripe the bench reads 93.3% and 72.1% at ff_hot, and 95.93% and 82.37% at tt
(95.91% and 82.29% unedited), so the extra leakage from G matters only when
hot. This is how the extraction assigns areas, and the drawing is left as it
is. These edited-netlist runs used the same command with a copy of
signoff/jalir.toml that names the edited netlist as ``extracted``.

**C_ff at 1 x 1 um left its top plate open.** When the feedforward capacitor
went from 1.5 to 1 um a side, LVS found C_ff's top plate on a net of its own.
The script placed the OUT wire by a plate centre that was right for the larger
plates only, and the generator's metal 4 over a 1 um plate is a 0.61 um pad
round its one via, which the wire missed. C_ff is now placed from the
generator's own offsets (plate 0.2 um in from the cell's corner, bottom-plate
strip 1.6 um beyond it), with its top plate centred on the OUT crossing.

Extracted figures
~~~~~~~~~~~~~~~~~

Each figure is from `signoff sim signoff/jalir.toml BENCH --corner X`, with
the input stage extracted from the layout of commit 1a0c327, against the same
command with ``--schematic``.

=================  ========  ==============  ==============
Bench              Corner    Extracted       Schematic
=================  ========  ==============  ==============
inject, 20 pA      tt        95.91%          97.16%
inject, 5 pA       tt        82.29%          88.43%
inject, 20 pA      ss_cold   95.26%          96.27%
inject, 5 pA       ss_cold   79.97%          85.38%
inject, 20 pA      ff_hot    90.49%          95.93%
inject, 5 pA       ff_hot    58.27%          81.72%
frame swing        tt        0.306 V         0.330 V
frame swing        ss_cold   0.272 V         0.291 V
frame swing        ff_hot    0.345 V         0.376 V
active power       tt        18.39 uW        18.39 uW
loop margin        tt        84.8 deg        89.8 deg
bias error         tt        -0.385 mV       -0.292 mV
=================  ========  ==============  ==============

The bias error is the row's statistic (mean plus three sigma, signed) over
its default 20 mismatch samples, because the bench takes no single sample.

The loop row of `signoff run signoff/jalir_input_stage.toml` on the extracted
block reads 82.65 deg at worst (ff_hot) and 86.68 deg at best.

G's junction when hot
~~~~~~~~~~~~~~~~~~~~~

At commit eddef17 the inject bench read 91.51% at 20 pA and 59.26% at 5 pA
at ff_hot on the extraction, against 98.04% and 87.77% on the schematic, and
97.27% and 87.53% at tt (98.54% and 93.68%). A copy of the bench that also
saves IN, G, GATE and VINT of the dark, 5 pA and 20 pA columns shows two
causes.

When hot, IN of every column climbs through the integration window (0.09 mV
in 70 us on the extraction, 0.04 mV on the schematic) while G stays within
2 uV. This is G's junction leakage to VSSA. The loop holds G, so the leakage
is drawn through C_az, IN rises at I / C_az, and a lit column pays the
leakage about (C_det + C_az) / C_az, or three, times over. The dark column
has almost no injection current to give up and its GATE climbs 19 mV instead,
so the loss does not cancel in lit less dark. With the ports of the input stage
held at their integration levels at ff_hot, 0.56 pA leaves G on the
extraction, 0.29 pA with the dummy's source area set back to its own stripe,
and 0.26 pA on the schematic. About four fifths of it is sidewall, because
0.38 pA remain with every G area zeroed and 0.10 pA with every G perimeter
zeroed.

At every corner RST's falling edge also leaves a lit column's GATE 4.6 mV
high on the extraction (0.9 mV on the schematic), which the lit column works
off over tens of us and the dark column never does. The edge reaches G and
IN through RST to G (2.2 aF), RST to IN (6.2 aF) and VINT to IN (0.97 fF),
since VINT steps down by 5 to 7 mV with the edge. At tt, removing these three
from a copy of the extraction gives 97.80% and 89.73%, while removing RST to
OUT (107 aF) gives 96.36% and 85.85%, so that coupling helps.

Edits of the extracted netlist at ff_hot, each on top of the one before,
from the same command with a copy of signoff/jalir.toml that names the edited
netlist as ``extracted`` (20 pA, 5 pA):

====================================================  ==============
Edit                                                  ff_hot
====================================================  ==============
none                                                  91.51%, 59.26%
dummy's source area set back to its own stripe        94.76%, 76.19%
RST to IN, VINT to IN and RST to G removed            95.80%, 79.19%
IN to OUT removed (C_ff's extraction term and wires)  96.36%, 80.97%
====================================================  ==============

Removing G to IN, G to VSSA and IN to VSSA instead of IN to OUT gives 95.78%
and 79.57%, so the extra capacitance on those nodes does not matter.

**The extractor doubles the dummy's junction.** In Magic's .ext the dummy's
source and drain are one terminal, listed twice, once with a stripe's area
and once with none, and ext2spice gives the one with none the whole net's
area and perimeter. This is how the extraction assigns areas to a device
with both sides on one net, and no drawing of such a dummy avoids it. We
record it as the extractor's doing.

**The AZ halves and the dummy now share G's diffusion.** As three ringed
devices they put four stripes on G. They are now one diffusion, OUT, AZ, G,
AZB, G, AZ, OUT, drawn from the generator's devices without rings or gate
contacts, with the ring and the contacts drawn by the script. G has two
stripes (0.24 um2, 2.84 um), which the schematic now carries, split between
each half and the dummy. The extraction puts 0.43 um2 and 4.97 um on G's
terminals, from 0.85 um2 and 9.94 um, the dummy's double count included.
Side by side the halves' and the dummy's poly pads would be 0.16 um apart, so
the dummy's contact sits 0.65 um above the halves'. The group is centred in
the span that the three devices took, so the crossings and C_ff to its right
stay where they were. G rises on metal 4 from a stack over the dummy, and the
dummy's gate stub runs under that rise up to y = 3.65 um before it steps
aside on metal 1. That height balances AZ and AZB at G, 148.1 aF and 150.0 aF
(AZ less its complement -1.9 aF). The extraction finds no RST to G coupling
any more (2.2 aF before) and RST to IN stays 6.2 aF. G to OUT rose from
232 aF to 293 aF, because each half's OUT stripe now faces G across its gate.
`signoff run signoff/jalir_input_stage.toml` passes DRC, LVS and the planted
fault, and its loop row reads 72.74 deg at worst (ff_hot) and 79.48 deg at
best.

Figures from `signoff sim signoff/jalir.toml BENCH --corner X` on the
extraction, before (commit eddef17) and after (commit f186dd7):

=================  ========  ==============  ==============
Bench              Corner    Before          After
=================  ========  ==============  ==============
inject, 20 pA      tt        97.27%          97.36%
inject, 5 pA       tt        87.53%          88.00%
inject, 20 pA      ss_cold   96.74%          96.71%
inject, 5 pA       ss_cold   85.24%          85.91%
inject, 20 pA      ff_hot    91.51%          95.57%
inject, 5 pA       ff_hot    59.26%          79.25%
frame swing        tt        0.306 V         0.306 V
active power       tt        18.39 uW        18.39 uW
loop margin        tt        74.57 deg       75.82 deg
=================  ========  ==============  ==============

The figures before the change at ss_cold and for frame and loop come from a
copy of signoff/jalir.toml that names the extraction of commit eddef17 as
``extracted``, run with the same command. On the schematic, whose G now
carries the two shared stripes, the inject bench reads 99.65% and 94.33% at
ff_hot (98.04% and 87.77% with four stripes), 98.55% and 93.72% at tt (98.54%
and 93.68%), and 97.75% and 91.11% at ss_cold.

The change is kept. The 5 pA row is still missed on the extraction at every
corner. At ff_hot most of what remains is still the extractor's double count.
On a copy of the new extraction with the dummy's source area set back to its
share of the stripes (0.061 um2, 0.71 um) the bench reads 97.29% and 85.86%,
and with RST to IN and VINT to IN also removed 97.79% and 87.28%. The rest is
mostly C_ff's extraction term with the IN to OUT wiring. Of the 0.97 fF from
VINT to IN, a bare generator pfet of the injection device's size already
extracts 0.23 fF from source to drain and 0.21 fF from its well to its drain,
whatever its contact coverage or metal fill. Leaving out the VINT crossing
takes 0.24 fF away and leaving out IN's metal 4 descent 0.15 fF, so no single
wire of the drawing carries much of it.

Corners, crossings and low-flux efficiency
------------------------------------------

**The 5 pA efficiency lost a fixed 0.57 pA, and C_ff was the cause.** In the
inject bench at tt (schematic, commit 53daef3) every column leaves the reset
edge at the same VINT to within 10 uV, so the charge of RST's falling edge
cancels in lit less dark. What differs is the dark column: its GATE was still
climbing 6 mV over the integration window while the 5 pA column's stayed flat,
and its VINT rose at about 1 pA in the first 40 us. Once REF opens, a dark
column has to turn the injection device off, and the loop gain multiplies the
feedforward capacitor onto IN. The device's current then falls only as
n V_T C_ff / t, which is about 0.6 pA after the 300 us settle at 5.4 fF, and the
lit frame, whose own settling is exponential, carries no such tail. Removing
C_ff took the loss away at tt and at ff_hot alike, so leakage into IN or VINT
and the REF switch's off leakage are not what the row was missing. Without
C_ff the injection loop's margin at 1.6 nA falls to 47 to 48 degrees, which
is too close to 45 for the extracted layout, so we kept the smallest MIM
(1 x 1 um, 2.6 fF) and gave up part of the gain. A faster amplifier output
pole would let C_ff go altogether.

The attempts, from `signoff sim signoff/jalir.toml inject --corner C` on the
schematic with only xcff in jalir_amp changed (efficiency at 5 pA and 20 pA):

============================  ==============  ==============  =========================
C_ff                          tt              ff_hot          kept
============================  ==============  ==============  =========================
5.4 fF (1.5 x 1.5 um)         88.4%, 97.2%    81.7%, 96.0%    the starting point
none                          98.7%, 99.8%    100.5%, 102.4%  no, loop margin 46.8 deg
2.6 fF (1 x 1 um)             93.7%, 98.5%    87.8%, 98.1%    yes
============================  ==============  ==============  =========================

At ss_cold the 2.6 fF capacitor moves the figures from 85.4% and 96.3% to
91.1% and 97.7%. The injection loop's margin is 75.4, 79.8 and 71.4 degrees
at tt, ss_cold and ff_hot. At tt the frame swing (0.325 V), active power
(18.4 uW), bias error (0.29 mV, 20 samples), read noise (341 e at 70 C, from
328 e) and the auto-zero loop margin (84.9 degrees) stay met. The 5 pA row
is still missed at ff_hot, where the detector bias error is smaller, so R0
feeds a dark column less standing current and its tail is closer to a pure
1 / t.

**The auto-zero loop is closed outside the input stage.** During auto-zero the
amplifier is closed on itself through the AZ switch, with REF on and RST off.
The input stage is simulated from its extraction, where no probe can
reach G, so the azloop bench holds the cell's own switch off and closes OUT to
G through a replica switch (nfet w=0.84, l=0.15, gate at VDDA through 1 kOhm)
in series with Tian's probe. The margin is 84.9, 83.4 and 90.6 degrees at tt,
ss_cold and ff_hot (schematic), with unity loop gain near 25 MHz, and the row
autozero_loop_stability holds it at 45 degrees or more.

**Saturation margins.** The saturation bench reads Vds and Vdsat of every
device meant to be saturated at the integration point (REF, AZ and RST off,
VINT at 0.42 V, G from the auto-zero point, SMP on) at 20 pA and 1.6 nA. Only
the top device of each series stack is read, because the lower ones run in
triode by design. The kit's devices are subcircuits, so a device is read as
``@m.xinput.xamp.xin.msky130_fd_pr__nfet_01v8[vdsat]``, and inside a
``foreach`` the name must be spelled ``@m.{$device}[vdsat]``, because ngspice
leaves ``@m.$device`` unsubstituted and then reads a default of 1 uV. `make
saturation` records every corner and crossing in doc/records/saturation.csv.

**Crossings.** Before the corners were taken as closed, each block's shortest
bench ran once at four crossings that the specification's ranges allow: ss at
0 C and 1.7 V with low resistance and capacitance, ff at 70 C and 1.7 V, sf at
0 C and 1.7 V, and fs at 70 C and 1.9 V. `make crossings` adds them as corners
to a copy of the configuration under build/ and records every figure in
doc/records/crossings.csv, judged by the row that reads it or, for the
follower levels, by the plan's levels. The bias bench runs there without
mismatch, because signoff takes 0 or at least 2 samples. Every row and level
held on the schematic. The tightest were SF1's headroom at ss, 0 C and low
capacitance (HOLD at 1.43 V with VINT at 0.8 V, against 1.6 V), which kept
the integration INL at 0.20%, and COL's floor at fs and 70 C (0.31 V against
0.15 V). No crossing needed a row of its own.

**The first crossings record of the extraction failed every run.** The record
checked each run's netlist by the word that closes signoff's row verdicts, and
`signoff sim` writes "on the schematic" there whenever any block runs from its
schematic, so every run of the extracted input stage was refused. The record
now reads signoff's closing list of blocks simulated from their schematics and
fails a run only where a drawn block is among them. The record of commit
514eb85, on the extracted input stage, met every row and level again: the
least injection loop margin is 73.7 degrees (fs, 70 C), the INL at most 0.17%
(fs, 70 C) and SF1's HOLD at most 1.43 V at ss, 0 C and low capacitance.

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
-0.49 mV at tt against -0.11 mV, and the absolute mean plus 3 sigma over 20 samples is 0.67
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

Sequencer testbench
-------------------

The sequencer's testbench runs it around the column's real-number model in
Icarus and keeps its own frame counter, which restarts at cycle 0 on the first
clock edge that finds run high after power-down or reset. Every cycle, a
quarter period after the clock edge, each of the six outputs is compared with
the frame table, written out in the testbench as a list of cycle ranges. In
every whole frame it also checks that AZ falls, RST rises and REF falls on
three successive edges, that valid is high for exactly cycles 420 to 429, and
that COL matches the integration law while valid is high. Any output that
moves away from a clock edge or the fall of rst_n is a failure, and so is
any output that is not in the power-down state 1 ns after rst_n falls. The
stimulus runs eight whole frames at 0, 20, 200, 1000 and 1600 pA, drops run
in the settle and the read phases, asserts rst_n during the hand-over and
while run is low, and gives run a one-cycle pulse.

The law is worked out in the testbench from the model's parameters, read
through the hierarchy. The steady injection current comes from the loop's
balance I_ph = i + v_in / R0 + I_leak, solved by Newton on ln i. To it we add
the settling tail that the current leaves after REF opens, C_settle n V_T
ln((1 - exp(-t2 / tau)) / (1 - exp(-t1 / tau))) with tau = C_settle n V_T / i,
which is 0.06 mV of VINT in the dark frame with the first-cut parameters,
beside 0.15 mV from the 0.39 pA that the balance leaves standing there. The
window is shortened by HOLD_TAU, because HOLD follows the VINT ramp that far
behind (1.4 mV of COL at 1.6 nA otherwise). COL must lie within 1 mV of the
law. A window one cycle short moves COL by 4.3 mV at 1 nA and 6.9 mV at 1.6
nA, so those frames catch it, and the model stays within 0.04 mV of the law
at every photocurrent.

The reset test drives clk and run between x, 0 and 1 while rst_n is low, in
a first reset and in a second one taken from the middle of a frame. After
each release it runs the sequencer with both inputs known, for 1210 cycles
after the first and 505 after the second. It samples all six outputs after
every input change and every rising clock edge, and any x or z is counted.

The bench ``logic`` compiles both testbenches with ``iverilog -g2012`` into
its own run folder and runs them, so a fault's patched copy is compiled from
its own sources. It prints its figures only after both runs ended normally
and each figure line was read exactly once (``make logic`` runs the same into
build/logic, and ``make test`` includes the script's tests).

**A failure line voided the run.** The testbench first printed its failures
as lines starting with ERROR, and signoff takes such a line as a broken
simulation. The planted fault then left the rows unmeasured instead of
failing them. Failures now start with FAIL, and unknown outputs with UNKNOWN.

**The figures were not read under their dotted names.** The testbenches print
``logic.errors``, ``logic.checks`` and ``logic.unknown_outputs``, but signoff
forms a figure as BENCH.NAME from a line ``NAME = number``. The bench's
script therefore prints them again as ``errors``, ``checks`` and
``unknown_outputs``, and leaves the testbenches' own lines out.

The sequencer itself needed no change. With the planted fault, which makes
REF fall at cycle 41 on RST's edge, the bench reports 20 failures (11 of REF's
level at cycle 41 and 9 of the hand-over order), so the logic bench row fails.
An integration window one cycle short (RST falling at 341) gives 40 COL
failures, every valid cycle of the four frames at 1 and 1.6 nA, and an output register without reset gives 40 unknown outputs.

============  ========  ========  ================
Photocurrent  COL       Law       Worst difference
============  ========  ========  ================
0             0.3713 V  0.3713 V  0.004 mV
20 pA         0.3781 V  0.3781 V  0.000 mV
200 pA        0.4399 V  0.4399 V  0.004 mV
1 nA          0.7149 V  0.7148 V  0.021 mV
1.6 nA        0.9211 V  0.9210 V  0.034 mV
============  ========  ========  ================

These figures come from the first-cut model (rtl/jalir_model.sv with its
default parameters) and the run ``signoff sim signoff/jalir.toml logic
--corner tt`` on commit a3c2b20, which printed errors = 0, checks = 51073
and unknown_outputs = 0. The fault's figures come from the same command on a
copy of that commit with the patch applied. With no_corners, ``signoff sim``
runs the bench once and labels it tt when no corner is given, and under the
name of whatever corner ``--corner`` names.

Sequencer flow
--------------

``make flow`` (or the flow bench, ``signoff sim signoff/jalir.toml flow``)
takes the sequencer through the stock OpenROAD flow on sky130hd and repairs it
at the ss_n40C_1v60 and ff_100C_1v95 Liberty. The SDC carries the 5% derates,
and the port delays count from the mean clock arrival, so timing repair runs
after the tree is built. We then time the routed design once per Liberty in a
session of its own, and simulate its netlist on the kit's cell models in
Icarus over the power-down cycles of a product frame (run high, the counter
counting from cycle 431 to 999). The VCD of that window sets the activity for
report_power at ff_100C_1v95. The current is the total power over the
Liberty's 1.95 V.

**The stock clock tree drew a fifth of the power-down current.** The flow built
the tree for 17 registers from three clkbuf_16, which drew about 340 nA of the
1806 nA at the fast Liberty (commit 89862c7). Nothing at 1 MHz needs that
drive, so the tree is now built from clkbuf_2 with no dummy load.

**The sequencer's power-down current is far over 200 nA, and no logic change
brings it there.** At the fast Liberty the leakage alone is 699 nA, from the
17 registers (about 35 nW each) and 106 other cells, and the clock pins of the
registers take most of the rest. Stopping the counter (run low) saves only
219 nA. We tried the planned prescaler in the form of clock gating
(commit 9597f28). The three low bits of the count kept the full clock, and two
latch-based gates clocked the upper bits, the run flop and the phase outputs
only on the cycles where they change, so the frame stayed exact. Icarus showed
the same outputs as the plain design at every cycle over 17,500 cycles with
run toggled at random, and the phases check bench read every edge 4 ns after
its clock edge, as before. The
gates cut the registers' clock power by two thirds, but the flow balanced the
gated clocks with 15 clkbuf_2, and the extra cells added 199 nA of leakage. At
the fast Liberty the trial read 1480 nA against 1442 nA for the plain design,
so the plain design was kept. We chose gates over a ripple chain because they
keep one clock for timing and leave the frame logic as it was. Below 200 nA the
sequencer needs its clock stopped in power-down (for example by the array's
controller) or cells with less leakage.

The figures of the routed sequencer come from ``python3 tools/flow.py
build/flow`` at commit 36e048c (the trial column from commit 9597f28). Slack is
the worse of the two Liberty corners, with the worse corner in parentheses.

==================================  ====================  ====================
Figure                              Plain counter         Clock-gating trial
==================================  ====================  ====================
route violations                    0                     0
setup slack                         797.58 ns (slow)      296.55 ns (slow)
hold slack                          0.135 ns (fast)       0.122 ns (fast)
cells, taps included                169 (46 taps)         217 (52 taps)
cell area                           1201 um2              1544 um2
die area                            3835 um2              4777 um2
power-down current, ff_100C_1v95    1442 nA               1480 nA
of which leakage                    699 nA                898 nA
same with run low                   1223 nA               1189 nA
power-down current, tt_025C_1v80    660 nA                522 nA
==================================  ====================  ====================

The trial's setup slack is smaller because the gates' latches open on the
falling edge, so a path into a gate is timed to half a cycle. The flow takes
about three minutes on two cores.

Real-number model
-----------------

rtl/jalir_model.sv carries one column through the sequencer's phases with a
10 ns step. The model bench (`signoff sim signoff/jalir.toml model --corner C`)
fits its parameters at each corner from two transistor runs in its own run
folder and then runs the model in Icarus beside the transistors. The
sample-and-hold and column buffer run alone on the 2 pF bus with VINT at six
static levels and on two 8 mV/us ramps, which give SF1's and SF2's lines,
HOLD's step at SMP's fall and HOLD's time constant (the lag of a tracked ramp
over its slope). The channel runs one product frame at 0, 5, 20, 1000 and
1600 pA with the dark column's reset current read through its own VRST
source. That run gives C_int (the 1.6 nA ramp), VRST and the pedestal (the
dark column across RST's fall), n V_T (the injection device's Vsg at 20 pA
and 1.6 nA), A k (IN at the same two currents), I_start (the reset current
just before REF opens), C_settle and the leakage out of IN (the dark column's
reset current through the settle, where 1/i grows linearly in time at the
rate 1 / (C_settle n V_T)), and RST's disturbance of the gate (GATE of the
20 pA column). The model bench then compares COL at the end of the read phase
at 1 nA and both efficiencies by the inject bench's rule on the same kind of
table.

**The dark tail follows the law closely.** At tt the dark column's reset
current times the time since REF opened stays at 0.27 to 0.33 fC from 1 us to
290 us (2.8 nA at the hand-over, 27 pA after 10 us, 1.1 pA after 290 us), so
C_settle comes out at 6.7 fF. That is the 2.6 fF feedforward capacitor and
the injection device's gate capacitance, both carried onto IN by the loop,
plus C_in / (1 + A k). The IN offset that the fitted n V_T / (1 + A k) and
I_start give at 20 pA is -0.32 mV, and the transistors read -0.36 mV.

**The first fit failed at ss_cold and ff_hot.** I_start was read over 0.6 to
0.1 us before REF opens, which takes in the end of RST's rise at cycle 41,
while VINT is still being pulled down from IN. At ss_cold the reset current
there is negative and the fit stopped. It is now read over the last 0.3 us
before REF opens.

**RST's falling edge disturbs the loop, and the 5 pA figure sees it.** With
the plan's equations alone the model integrated charges close to the
transistors', but the inject rule takes its charge scale from the first 5 mV
of the 1.6 nA ramp, the first 0.7 us after RST falls. There the transistors'
ramp first runs 0.04 mV ahead of a clean ramp and then falls 0.12 mV behind,
because the edge couples GATE about 5.9 mV down for a few tens of ns and the
charge it pulls out of IN and G then leaves GATE 2.9 mV high (tt). The scale
the rule reads at 5 pA is therefore 224.5 fF on transistors against 215.8 fF
from the whole ramp. The model now steps ln i down by the kick over n V_T at
RST's fall and adds the edge as a gate offset that the amplifier removes with
its own time constant (77 ns at tt, from the halfway point of GATE's
recovery). The charge that the edge adds early is repaid through the law.

The attempts at the 5 pA figure are below (error at 20 pA, error at 5 pA, in
points). The second tried a delay added to the law's time constant, fitted so
that the 1.6 nA ramp loses the transistors' charge 1 us after RST falls. The
first two rows come from refitting the channel tables of the kept runs with a
copy of the fit and the model at each stage, not from the bench itself.

==================================  ===========  ===========  ===========
Model                               tt           ss_cold      ff_hot
==================================  ===========  ===========  ===========
law, leakage and lines only         1.24, 2.13   1.42, 2.18   1.16, 0.30
with the kick and a loop delay      1.23, 3.51   1.45, 3.53   1.19, 1.40
with the kick and the edge (kept)   0.71, 2.72   1.04, 3.01   0.46, 0.42
==================================  ===========  ===========  ===========

The kept model is the closest at 20 pA and on the 1.6 nA ramp, but it still
misses the 5 pA row by 0.7 and 1.0 points at tt and ss_cold. About half of
what is left is the rule's scale (221.0 fF against 224.5 fF at tt), and the
rest is the lit less dark charge, 1.5% low at tt. The dark column loses more
current across RST's fall than the kick on a lit gate says (ln i falls by
0.12 at tt and 0.11 at ss_cold, against 0.074 and 0.061 from the kick), so a
single kick cannot serve both. Note also that on transistors the same rule
reads the 5 pA efficiency about 3.5 points higher than the whole ramp's scale
would (88.6% against 85.2% at tt), because of the same edge.

**The model's phase edges were rounded to its sample step.** The model table
was written every 50 ns, so the fall of RST and SMP read from it could be
25 ns off. Each phase edge now writes a row 1 ps before it and one at it.

**A model that agrees to 0.05 mV looked unprinted.** At ss_cold
eoi_error_mv read 0.053 against the 10 mV row and signoff took it for a figure
without its prefix, so the bench lists its three errors in ``as_printed``.

Figures of commit 8a73007, from `signoff sim signoff/jalir.toml model
--corner C` with the input stage extracted and the other blocks from their
schematics:

==================================  ==========  ==========  ==========
Figure                              tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
COL at 1 nA, transistors            0.8103 V    0.8404 V    0.7752 V
COL at 1 nA, model                  0.8110 V    0.8404 V    0.7759 V
eoi_error_mv                        0.68        0.05        0.65
efficiency at 20 pA, transistors    97.39%      96.73%      95.34%
efficiency at 20 pA, model          96.68%      95.69%      94.88%
efficiency at 5 pA, transistors     88.59%      85.94%      78.53%
efficiency at 5 pA, model           85.87%      82.93%      78.11%
C_int                               215.8 fF    243.2 fF    190.5 fF
C_settle                            6.66 fF     7.04 fF     6.45 fF
n V_T                               39.6 mV     38.2 mV     44.1 mV
A k                                 604         426         684
leakage out of IN                   0.09 pA     0.25 pA     0.86 pA
GATE kick                           2.9 mV      2.3 mV      3.6 mV
GATE edge                           5.9 mV      5.1 mV      7.0 mV
amplifier time constant             77 ns       69 ns       86 ns
SF1 gain                            0.985       0.984       0.984
SF2 gain                            0.845       0.846       0.842
HOLD time constant                  101 ns      194 ns      92 ns
bench run time                      2.2 min     1.5 min     1.5 min
==================================  ==========  ==========  ==========

The transistors' efficiencies here come from the model bench's own channel
run (five columns, 440 us), so they differ from the inject bench's by up to
0.6 points at 5 pA. At ff_hot the fitted leakage out of IN carries the loss
from G's junction, and the model follows the 5 pA figure within half a point.

**Lag and long runs.** `make lag` (commit bcb7960, tt, extracted input
stage) runs a dark frame after a 1.6 nA frame beside a column dark in both
frames. On transistors the dark frame after the lit one reads 0.503765 V
against 0.503769 V after a dark one, so the carried-over part is 0.004 mV,
and the model carries none, because the 300 us settle, the reset and the 5 us
sample clear every state that a frame leaves. The model reads the lit frame
0.23 mV high and the dark frames 0.38 mV low. `make model-sweep` and `make
model-lag` run the model alone with the parameters of a model bench run at tt.
The sweep gives 88.0% at 5.9 pA, 90.8% at 7.7 pA and 96.8% at 21 pA, and an
INL of 0.005%, far under the transistors' 0.07%, because the followers are
straight lines in the model and their curvature is what the transistors' INL
shows.

**The planted circuit fault.** tests/faults/sf2_sink_unstacked.patch gives the
top device of each SF2 sink stack its source on VSSA, so each stack mirrors
VBN as one 3/4 device and the sink draws about three times its 4 uA. On a
patched copy of commit 8a73007 at tt, `signoff sim signoff/jalir.toml frame`
reads 35.5 uW of active power against the 25 uW row (18.4 uW clean), with the
swing still 0.304 V, and the model bench fits SF2's offset at -73.8 mV
against -7.6 mV and its gain at 0.838 against 0.845, with COL at 1 nA at
0.737 V against 0.810 V. The model still agrees within 0.78 mV, because it
takes its lines from the faulty block.

Charge scale of the efficiency rule
-----------------------------------

**The inject rule read its charge scale while the loop was still recovering
from RST's edge.** The rule turns the charge of a 5 or 20 pA frame into
efficiency with the capacitance that the 1.6 nA ramp shows over the same
voltage range, and skipped only the first 50 ns after RST falls. A 5 pA
increment is under 2 mV, so its 5 mV band lay in the first 0.7 us of the
ramp, where RST's kick on the injection gate is still being worked off. There
the ramp's local slope gives 218 to 233 fF, and from 1 us to 40 us it gives
216.1 to 216.2 fF (inject bench, tt, extracted input stage). The rule
therefore overstated both efficiencies. It now reads the slope from 2 us after
RST falls, ten of the loop's time constants at 1.6 nA, where the band is about
15 mV above the dark level and the capacitance is flat. On the same run the
figures went from 97.36% to 95.90% at 20 pA and from 88.00% to 84.71% at
5 pA. The model bench compares the model with the transistors by the same
rule, and with the clean scale its 5 pA error at tt went from 2.72 to 1.47
points (``signoff sim signoff/jalir.toml model --corner tt``).

**Every femtofarad comparison in the tests passed whatever the value.**
``pytest.approx`` adds an absolute tolerance of 1e-12 by default, which is
larger than any capacitance or noise variance these tests compare, so a test
of 200 fF also passed at 210 fF. This is how the recovery case above first
passed against the old rule. Every comparison of a quantity under 1e-8 now
sets ``abs=0``, and all of them still pass.

**The model's 5 pA row still misses at ss_cold, by 0.2 points.** With the clean
charge scale the model bench reads 1.47 points at tt, 2.20 at ss_cold and
0.96 at ff_hot (``signoff sim signoff/jalir.toml model --corner C``, commit
c256085). At ss_cold the model's dark column carries 2.2 aC more than the
transistors' over the integration, and its 5 pA column 6.0 aC less, most of it
late in the integration. We refitted the saved channel runs of those three
runs with copies of the fit and reran only the model:

=============================  ==============  ==============  ==============
Fit (error at 20 pA, 5 pA)     tt              ss_cold         ff_hot
=============================  ==============  ==============  ==============
kept, settle law from 5 us     -0.81, -1.47    -1.01, -2.20    -0.85, +0.96
settle law from 20 us          -0.79, -1.40    -0.99, -2.12    -0.88, +0.87
settle law from 100 us         -0.77, -1.33    -1.00, -2.17    -1.03, +0.37
leakage out of IN set to 0     -0.61, -0.72    -0.44, -0.03    +1.30, +9.02
=============================  ==============  ==============  ==============

The fitted leakage (0.09, 0.25 and 0.86 pA) hardly moves with the window, so
the dark settle really does fall faster than 1/t. When hot, that is G's
junction leakage, and the model needs it. When cold it cannot be junction
leakage, which at 0 C is a small fraction of the ff_hot figure, and
a lit column shows no such loss. The dark settle alone cannot tell the two
apart. We then tried to read the leakage directly, with the dark column's
detector current brought out through a 0 V source in a copy of the model
bench's channel deck (tt, ss_cold and ff_hot, on commit 44ff92a). Late in the
settle the detector supplies only 0.3 to 0.6 pA of the 1.2 to 1.4 pA that RST
carries away, because the rest comes through C_ff and the injection device's
gate capacitance as the amplifier's output moves, so a current balance at IN
cannot separate a leak from the loop's own charge. The copy was not kept, and
the row stays open at ss_cold.

**The model sweep record could not give back its own INL.** It wrote the
photocurrents to four significant digits, so 1240.6 pA became 1241 pA, and an
INL read from the record came to 0.018% against the 0.005% in its header,
which the sweep computes from the exact currents. The record now carries six
digits, and the transfer plot's INL reads 0.005% from it (commit ed5cc36).
