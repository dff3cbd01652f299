Design notes
============

Each note is a failure met while bringing the channel up, with its cause and
its fix. Figures in the first five sections come from schematic runs at the
typical corner unless a note says otherwise. Later figures name their run and
whether the input stage was simulated from its schematic or its extraction.

Input stage
-----------

**Simulator leakage swamped the photocurrent.** ngspice's default GMIN of
1e-12 S leaks about 0.6 pA per junction at these node voltages, so only 17.8 of
20 pA reached the injection device and the inject bench read near 60% at 20 pA.
The configuration now sets ``gmin=1e-15`` for every run, and the loop and noise
benches also set it in their own decks.

**The gain cannot be held near 200 with the planned load.** Three unit pfets
(w=1, l=4) give about 170 MOhm each, so A is near 1300, and a short-L load at
minimum width would need about 10 uA to reach 200. With a small injection
device (w=2, l=0.35) the margin at 1.6 nA fell to 49 degrees. We kept the unit
load and added a 5.4 fF MIM from OUT to IN (later 2.6 fF, see the corners
section), whose zero near g_m,inj / C brought the margin to about 88 degrees at
tt, ss_cold and ff_hot. The high gain also cuts the finite-gain bias error to
about 0.1 mV.

**Auto-zero charge injection drove OUT to the rail.** G stepped down by 0.27 mV
when AZ opened, and the gain of 1300 took OUT to 1.1 V, which starved the
injection device. The settle then took about 250 us at 20 pA and never finished
in a dark frame. The dummy was lengthened to w=0.42, l=0.25, a little more than
half the switch, so G now steps slightly up and the device starts over-driven,
which recovers within 100 us.

**A very short injection device put GATE far from the trip point.** At w=3,
l=0.15 GATE sat at 1.03 V at 20 pA. At w=2, l=0.35 with its well on IN, GATE is
0.59 V against a trip point of 0.60 V.

Sample-and-hold and column buffer
---------------------------------

**SF1 had no headroom as a standard pfet.** pfet_01v8 needs 0.92 V of Vsg at
1 uA at tt and 0.99 V at ss and 0 C, even at w=40, so HOLD would pass
VDDA - 0.1 V. SF1 is now a pfet_01v8_lvt (w=4, l=1) at 0.51 V (tt) and 0.64 V
(ss, 0 C).

**The native device has no model bin at l=1.** nfet_03v3_nvt has bins for L
from 0.5 to 0.9 um only, and w=1, l=1 stops ngspice with "could not find a
valid modelname". SF2 uses l=0.9.

**Bias-line noise dominated the first read-noise figures** (S/H 241 e, bus
283 e). The VBN diode's noise reached COL through the 4x sink, and the VBP
chain reached HOLD through the SF1 load. A 1 pF MIM on VBN in the buffer and on
VBP in the sample-and-hold, with SF2 widened to w=4, brought them to 184 and
150 e.

**Wider SF2 breaks the level rule at ff_hot.** At w=4 COL sits only 16 mV under
HOLD at the bottom of the range, where the plan asks for 50 mV. It was kept,
because the drain is at VDDA and COL stays at 0.44 V, well above the 0.15 V
floor. At w=1 the rule holds but the bus noise rises to 224 e.

Bias and sequencer
------------------

**The sequencer counted two cycles per clock.** adc_bridge gives an unknown
between in_low and in_high, and Icarus takes both 0 to x and x to 1 as rising
edges. The bridge now has one threshold at VDDD / 2.

**The REF port could not keep its name.** ``ref`` is a SystemVerilog keyword
and ``reference`` is flagged by Verilator's lint, so the port is ``ref_phase``.

Read noise
----------

**The first cut missed the read-noise row** with 441 to 446 e against 400.
Per-device spectra put the amplifier input's 1/f noise first (about 230 e in
the integration window), then the 1/f noise of the VBN diode and of the sink
feeding the VBP diode (about 125 e each), which every mirror copies. The input
device went from 8/0.5 to 16/1 (trip point about 30 mV lower, k from about 0.96
to 0.86), the VBN diode, the VBP sink and the SF2 sink became 3/12 stacks with
nine times the unit's area, and C_sh went from 500 fF to 1 pF. The row then
read 328 e at tt and 335 e at ss_cold, with the other rows still met.

**Stacks of unit devices do not mirror like a unit.** A 4 x 4 array of unit
nfets as the VBN diode mirrored 16% high into unit slaves, and wide single
devices (4/16, 2/8) 17 to 26% low, because the kit model's narrow-width and
stacking effects pull in opposite directions. Three 3/4 devices in series stay
within 6% of a unit over the corners.

**The noise bench's DC inductor resonated inside the window.** The 1 GH
inductor that sets G's DC resonates with G's capacitance near 10 Hz, where the
80 us window weights the spectrum fully. At ff_hot the peak gave 191 e of a
276 e window term, depending on where it fell on the frequency grid. The noise
bench now uses 1 PH, which moves the resonance below 0.1 Hz and out of the
analysis, and the ff_hot figure fell from 376 to 324 e. The loop bench keeps
1 GH, because its analysis starts at 100 Hz.

Benches
-------

**The 1.6 nA ramp does not pass through the dark frame's level.** The 1.6 nA
column keeps charging during RST's turn-off and starts its ramp above the dark
VINT (about 5.5 mV under VRST), with 50 uV of ringing for 20 ns, so a charge
scale timed between two crossings failed. The inject measurement now fits the
ramp's slope over a band that starts at the dark level and is as wide as the
lit-less-dark increment but never under 5 mV, because a 5 pA increment holds
only about four of the bench's 50 ns steps. Where the band starts was changed
later (see the last section).

**Noise needed an AC source and the right plot.** ``.noise`` needs an input
source with an AC value, and ``wrdata`` after a noise run needs
``setplot previous``, because the integrated-noise plot is current afterwards.
At the default GMIN the noise bench's injected current was 12.6% short at
ff_hot and the bench correctly printed no figure.

Layout
------

layout/jalir_input_stage.tcl draws the input stage in one row from the kit's
Magic generators, with source and drain tracks under the row, gate tracks over
it and the three MIMs on a VSSA plate to the north. Couplings come from
`make layout` (tools/couplings.py) at commit 1a0c327 unless a note names
another commit, and checks from `signoff run signoff/jalir_input_stage.toml`.
Runs on an edited copy of the extracted netlist use a copy of
signoff/jalir.toml that names the copy as ``extracted``.

Figures of `signoff sim signoff/jalir.toml BENCH --corner X` with the input
stage extracted at commit 1a0c327, which still drew the 5.4 fF C_ff, against
the same command with ``--schematic``:

=================  ========  ==============  ==============
Bench              Corner    Extracted       Schematic
=================  ========  ==============  ==============
inject, 20 pA      tt        95.91%          97.16%
inject, 5 pA       tt        82.29%          88.43%
inject, 20 pA      ss_cold   95.26%          96.27%
inject, 5 pA       ss_cold   79.97%          85.38%
inject, 20 pA      ff_hot    90.49%          95.93%
inject, 5 pA       ff_hot    58.27%          81.72%
loop margin        tt        84.8 deg        89.8 deg
bias error         tt        -0.385 mV       -0.292 mV
=================  ========  ==============  ==============

The bias error is the row's signed statistic over 20 mismatch samples. The loop
row of the input stage's own configuration read 82.65 deg at worst (ff_hot) on
the extracted block.

**Abutted guard rings broke licon.2.** Rings of unequal height sharing the
fixed box put the tap contacts of two rings 0.1 um apart (14 errors in both
decks). Each ring now keeps a 0.5 um gap to its neighbour, and the crossings
between the channels run in those gaps.

**Small DRC slips.** The VSSA stack sat on the end of its rail (via.5a), a via2
of the C_int strip left a metal 3 island (m3.1, m3.6, capm.2b_a), and IN's
stack had a 0.19 um2 metal 3 pad (m3.6). The rail was lengthened, the vias
start inside the strip and stack pads are 0.5 um wide. In the second cut G's
rises from metal 1 sat on a 0.26 um wire (via.5a) and now have a 0.38 um pad.

**A two-finger AZ switch shorted G, OUT and AZ.** At L = 0.15 um the generator
alternates the gate contacts of neighbouring fingers top and bottom, which the
script's wiring does not expect. The switch is drawn as two single-finger
halves, which LVS merges into the schematic's W = 0.84 um.

**The wire estimates made LVS fail.** LVS refuses the schematic's ideal
capacitors (cwireg, cwireout, cwirein, cwirevint), so they are removed and the
channel benches take the extracted netlist instead.

**The REF complement coupled to IN.** In the first cut IN came down on metal 3
next to the AZ complement's crossing, and the REF complement's crossing ran
beside the REF nfet's IN stub. IN took 479 aF from the REF complement, 61 aF
from REF and 635 aF from the AZ complement. IN now comes down on metal 4 beside
the injection pfet and has the track next to the row to itself, and the
couplings fell to 176 aF, 130 aF and 6 aF. RST couples 6.3 aF to IN.

**G to OUT coupling cost loop gain.** In the first cut the AZ halves' G and OUT
stubs ran down 0.18 um apart, and the extraction put 1.05 fF from G to OUT. The
gain of about 1300 makes it a Miller load on G that lowers k, and the inject
bench read 95.0% at 20 pA and 80.9% at 5 pA at tt. The halves now face the
dummy with their G stripes, G rises on metal 4 straight to C_az, and only OUT
leaves the switch on a stub. G to OUT fell to 0.23 fF, of which about 0.16 fF
is the switch's own source to drain coupling across its gate and stays with any
drawing, and the bench read the figures in the table above. On edited copies of
the extraction at tt it read 96.3% and 83.4% without the remaining G to OUT
capacitor, and 96.3% and 83.9% with the first cut's 50 aF imbalance put back on
the AZ complement, which lifts G when AZ opens.

**A metal 3 rise took G to the AZ complement.** Magic counts coupling up to
8 um sideways (``sidehalo 8`` in the kit's tech file). A rise of G on metal 3,
2 um from the AZ complement's crossing, took 554 aF from it against 314 aF from
AZ, so the rises run on metal 4, beside no other net's vertical wire.

**AZ and its complement at G.** A single AZ switch coupled 49 aF from AZ and
131 aF from its complement, because the dummy has G on both sides of its gate
contact, and the first cut's two halves 84 aF against 134 aF. Mirroring the
halves about the dummy, with a G rise in each gap, balanced them at 276 aF and
275 aF. RST couples 2.2 aF to G (10 aF budget).

**The MIM extraction adds to every MIM.** Bare generator MIMs of 4, 9.85 and
20 um extract 1.74, 9.22 and 35.84 fF, which fit 84.03 aF/um2 of area plus
0.114 fF per um of side. That is the tech file's metal 4 to metal 3 overlap
(``defaultoverlap allm4 metal4 allm3 metal3 84.03``), counted over the whole
MIM because the extract style orders the MIM plane after every metal
(``planeorder cap1 12``), so the top plate does not shield it. The kit's model
already holds the device's area and perimeter terms, so this is a second
capacitor across the plates, adding 9.2 fF to C_int, 22.3 fF to C_az and 0.3 fF
to C_ff. We record it as the extraction's doing and do not draw round it.
Without it, a copy of the extracted netlist gives a frame swing at tt of
0.320 V, against 0.306 V with it and 0.330 V on the schematic.

**At ff_hot the extraction loses most of the 5 pA efficiency** (table above,
and 90.6% and 64.9% on the first cut's layout). On edited copies at ff_hot,
removing G to OUT gives 90.5% and 56.7%, and adding the first cut's 50 aF from
the AZ complement to G gives 91.0% and 61.1%, so neither matters much when hot.
The largest part is G's junction. The extraction puts 0.853 um2 on G's
terminals against the stripes' 0.487 um2, because the dummy, with source and
drain both on G, gets the whole net's area on top of each device's own stripe.
With the dummy's area set back to its stripe the bench reads 93.3% and 72.1% at
ff_hot, and 95.93% and 82.37% at tt, so the extra leakage matters only when
hot.

**C_ff at 1 x 1 um left its top plate open.** The script placed the OUT wire by
a plate centre that suited only the larger plates, and it missed the 0.61 um
metal 4 pad over a 1 um plate, so LVS found C_ff's top plate on a net of its
own. C_ff is now placed from the generator's own offsets, with its top plate
centred on the OUT crossing.

G's junction when hot
~~~~~~~~~~~~~~~~~~~~~

At commit eddef17 the inject bench at ff_hot read 91.51% at 20 pA and 59.26% at
5 pA on the extraction, against 98.04% and 87.77% on the schematic (98.54% and
93.68% on the schematic at tt). A copy of the bench that also saves IN, G, GATE
and VINT shows two causes.

When hot, IN of every column climbs through the integration window (0.09 mV in
70 us on the extraction, 0.04 mV on the schematic) while G holds. This is G's
junction leakage, which the loop draws through C_az, so a lit column pays it
about three times over, while the dark column's GATE climbs 19 mV instead and
the loss does not cancel. With the ports held at their integration levels at
ff_hot, 0.56 pA leaves G on the extraction, 0.29 pA with the dummy's area set
back to its stripe and 0.26 pA on the schematic. About four fifths of it is
sidewall, because 0.38 pA remain with every G area zeroed and 0.10 pA with
every G perimeter zeroed.

RST's falling edge also leaves a lit column's GATE 4.6 mV high on the
extraction (0.9 mV on the schematic) at every corner, which the dark column
never works off. It reaches G and IN through RST to G (2.2 aF), RST to IN
(6.2 aF) and VINT to IN (0.97 fF), since VINT steps down by 5 to 7 mV with the
edge. At tt, removing these three from a copy of the extraction gives 97.80%
and 89.73%, while removing RST to OUT (107 aF) gives 96.36% and 85.85%, so that
coupling helps.

Edits of the extracted netlist at ff_hot, each on top of the one before (20 pA,
5 pA):

====================================================  ==============
Edit                                                  ff_hot
====================================================  ==============
dummy's source area set back to its own stripe        94.76%, 76.19%
RST to IN, VINT to IN and RST to G removed            95.80%, 79.19%
IN to OUT removed (C_ff's extraction term and wires)  96.36%, 80.97%
====================================================  ==============

Removing G to IN, G to VSSA and IN to VSSA instead of IN to OUT gives 95.78%
and 79.57%, so those nodes' extra capacitance does not matter.

**The extractor doubles the dummy's junction.** Magic's .ext lists the dummy's
source and drain as one terminal twice, once without area, and ext2spice gives
that one the whole net's area and perimeter. No drawing of a dummy with both
sides on one net avoids it, so we record it as the extractor's doing.

**The AZ halves and the dummy now share G's diffusion.** They are one diffusion
(OUT, AZ, G, AZB, G, AZ, OUT) with the ring and gate contacts drawn by the
script, so G has two stripes (0.24 um2, 2.84 um), which the schematic now
carries. The extraction puts 0.43 um2 and 4.97 um on G's terminals, from
0.85 um2 and 9.94 um. The dummy's gate stub runs under G's rise up to
y = 3.65 um, which balances AZ and AZB at G at 148.1 aF and 150.0 aF. RST to G
is no longer found, and G to OUT rose from 232 aF to 293 aF because each half's
OUT stripe faces G across its gate. The input stage's configuration passes,
with a loop margin of 72.74 deg at worst (ff_hot).

`signoff sim signoff/jalir.toml BENCH --corner X` on the extraction, before
(commit eddef17) and after (commit f186dd7). The ss_cold and loop figures
before come from a copy of signoff/jalir.toml that names the extraction of
eddef17.

=================  ========  ==============  ==============
Bench              Corner    Before          After
=================  ========  ==============  ==============
inject, 20 pA      tt        97.27%          97.36%
inject, 5 pA       tt        87.53%          88.00%
inject, 20 pA      ss_cold   96.74%          96.71%
inject, 5 pA       ss_cold   85.24%          85.91%
inject, 20 pA      ff_hot    91.51%          95.57%
inject, 5 pA       ff_hot    59.26%          79.25%
loop margin        tt        74.57 deg       75.82 deg
=================  ========  ==============  ==============

The frame swing and active power at tt did not move. On the schematic with the
shared stripes the bench reads 99.65% and 94.33% at ff_hot, 98.55% and 93.72%
at tt and 97.75% and 91.11% at ss_cold. The change is kept, but the 5 pA row is
still missed on the extraction at every corner. At ff_hot most of the rest is
still the double count. With the dummy's area set back to its share of the
stripes (0.061 um2, 0.71 um) the bench reads 97.29% and 85.86%, and with RST to
IN and VINT to IN also removed 97.79% and 87.28%. The rest is mostly C_ff's
extraction term and the IN to OUT wiring. Of the 0.97 fF from VINT to IN, a
bare generator pfet of the injection device's size already extracts 0.23 fF
from source to drain and 0.21 fF from its well to its drain. Leaving out the
VINT crossing takes 0.24 fF away and IN's metal 4 descent 0.15 fF, so no single
wire of the drawing carries much of it.

Corners, crossings and low-flux efficiency
------------------------------------------

**On the schematic the 5 pA efficiency lost a fixed 0.57 pA through C_ff.** In
the inject bench at tt (schematic, commit 53daef3) RST's edge cancels in lit
less dark, but the dark column's GATE still climbed 6 mV over the integration
window and its VINT rose at about 1 pA. The loop multiplies C_ff onto IN, so a
dark column's injection current falls only as n V_T C_ff / t, about 0.6 pA
after the 300 us settle at 5.4 fF. Removing C_ff took the loss away at tt and
ff_hot alike, so leakage into IN or VINT and the REF switch's off leakage were
not the cause. Without C_ff the loop margin at 1.6 nA is 47 to 48 degrees, too
close to 45 for the extracted layout. We kept the smallest MIM (1 x 1 um,
2.6 fF), and a faster amplifier output pole would let C_ff go altogether.

`signoff sim signoff/jalir.toml inject --corner C` on the schematic with only
xcff in jalir_amp changed (efficiency at 5 pA and 20 pA):

============================  ==============  ==============  =========================
C_ff                          tt              ff_hot          kept
============================  ==============  ==============  =========================
5.4 fF (1.5 x 1.5 um)         88.4%, 97.2%    81.7%, 96.0%    the starting point
none                          98.7%, 99.8%    100.5%, 102.4%  no, loop margin 46.8 deg
2.6 fF (1 x 1 um)             93.7%, 98.5%    87.8%, 98.1%    yes
============================  ==============  ==============  =========================

At ss_cold 2.6 fF moves the figures from 85.4% and 96.3% to 91.1% and 97.7%,
and the loop margin is 75.4, 79.8 and 71.4 degrees at tt, ss_cold and ff_hot.
The other rows stay met at tt, and the read noise at 70 C rose from 328 to
341 e. The 5 pA row was still missed at ff_hot, which we put down to the
smaller detector bias error there, leaving a dark column less standing current
through R0 and a tail closer to a pure 1 / t. Later runs of the inject bench at
commit 224dcec, on the extraction with groups of its coupling capacitors
removed, put most of the 5 pA loss on the drawing's couplings rather than on
this tail, because the input stage reads 93.5% at 5 pA at tt and 93.9% at
ff_hot on its schematic against 84.7% and 75.4% on its extraction, and removing
every coupling capacitor from the extraction gives back 8.7 points at tt and
12.7 at ff_hot.

**The auto-zero loop is closed outside the input stage.** No probe can reach G
in the extraction, so the azloop bench holds the cell's own AZ switch off and
closes OUT to G through a replica switch (nfet w=0.84, l=0.15) in series with
Tian's probe. The margin is 84.9, 83.4 and 90.6 degrees at tt, ss_cold and
ff_hot (schematic), with unity gain near 25 MHz.

**A device name in a loop read a default of 1 uV.** The saturation bench reads
Vdsat of the top device of every stack as
``@m.xinput.xamp.xin.msky130_fd_pr__nfet_01v8[vdsat]``, because the kit's
devices are subcircuits. Inside a ``foreach`` the name must be spelled
``@m.{$device}[vdsat]``, because ngspice leaves ``@m.$device`` unsubstituted
and reads the default.

**Crossings.** `make crossings` runs each block's shortest bench at four
crossings that the specification allows (ss at 0 C and 1.7 V with low passives,
ff at 70 C and 1.7 V, sf at 0 C and 1.7 V, fs at 70 C and 1.9 V), with the bias
bench without mismatch because signoff takes 0 or at least 2 samples. Every row
and follower level held on the schematic. The tightest were SF1's headroom at
ss, 0 C and low capacitance (HOLD at 1.43 V against 1.6 V), with the INL at
0.20%, and COL's floor at fs and 70 C (0.31 V against 0.15 V).

**The first crossings record of the extraction failed every run.** It checked
each run by the word that closes signoff's row verdicts, which reads "on the
schematic" whenever any block runs from its schematic. It now fails a run only
where signoff's closing list of schematic blocks holds a drawn block. The
record of commit 514eb85 on the extraction met every row and level again, with
the least loop margin 73.7 degrees and the INL at most 0.17% (both fs, 70 C).

Low flux on the drawn input stage
--------------------------------

`make lowflux-split` (doc/records/lowflux_split.csv) runs the inject bench at
tt and ff_hot on the input stage's schematic, its extraction and the
extraction with groups of wiring capacitors removed or the AZ dummy's junction
counted once. Figures are at 5 pA unless a note says otherwise.

**The drawing, not the circuit, cost the 5 pA row.** At commit 5105aee the
schematic read 93.47% and 93.87% at tt and ff_hot and the extraction 84.71% and
75.35%. Every wiring capacitor removed gave back 8.7 and 12.7 points, and the
dummy's junction counted once 6.3 more at ff_hot.

**A dark column repaid almost nothing (attempt 1).** With IN 0.5 mV below
VDETCOM a dark column's injection device is nearly off when integration
starts, so the charge that RST's fall, VINT's pedestal and the moving gate put
on IN and G is repaid by a lit column within the window and hardly at all by a
dark one. A longer AZ dummy leaves G higher when AZ opens, so IN settles
further below VDETCOM and R0 drives d / R0 through every column, dark ones
too. On edited copies of that extraction the dummy at l = 0.35, 0.45 and 0.5
read 88.0%, 90.6% and 91.7% at tt and 82.1%, 87.4% and 89.5% at ff_hot, with
the bias error (no mismatch) at -0.79, -1.17 and -1.36 mV at tt. At l = 0.5
ff_hot read -1.92 mV, which with its 0.13 mV sigma breaks the 2 mV stretch
row, so we took l = 0.4. The same attempt shielded IN on VSSA: a metal 3
sleeve under IN's descent, a metal 1 line between IN's and OUT's tracks under
the injector, a metal 3 cover over RST's rise, and VINT taken to C_int without
crossing IN. RST to IN fell from 6.2 to 1.6 aF, IN to OUT from 705 to 402 aF
and VINT to IN from 973 to 680 aF. The extraction then read 91.58%, 89.16% and
88.11% at tt, ss_cold and ff_hot (first frame, uncommitted, on 5105aee).

**RST to OUT did not matter (attempt 2).** A metal 2 wall between RST's rise
and OUT's crossing took RST to OUT from 58 to 13 aF, and no figure moved by
more than 0.15 points. The wall is kept, as it costs nothing.

**The injection device's gate was the largest term left (attempt 3).** The
split of attempt 1 put 1.6 and 2.1 points at tt and ff_hot on G to OUT
(286 aF), 1.2 and 2.0 on IN to OUT with GATE to IN (727 aF), and 0.9 and 1.2
on VINT to IN. The pfet's gate capacitance to its channel and to its well (both
IN) adds to C_ff in a dark column's tail in the same way as those wires, so the
device went from w = 2 to w = 1 (commit b5b6cd2). `signoff run
signoff/jalir.toml --only spec` on that commit read 93.54%, 90.85% and 91.65%
at 5 pA and 98.32%, 97.49% and 98.55% at 20 pA at tt, ss_cold and ff_hot on the
extraction (first frame), with the loop margin at 66.6, 71.7 and 62.0 degrees, the read noise
at 354, 359 and 350 e, and the bias error at 1.26 mV (|mean| + 3 sigma, tt).
The saturation record keeps every device at least 78.8 mV from Vdsat (the
cascode at sf, 0 C and 1.6 nA).

**A slightly longer dummy (attempt 4).** Read in the second frame (below),
attempt 3 gave 89.28% at 5 pA at ff_hot. An edited copy of its extraction with
the dummy at l = 0.42 read 90.29%, with the bias error at -1.55 mV there
without mismatch, so the dummy went to l = 0.42 (commit c355261). `make
bias-corners` then gives 0.81 mV at ss_cold and 1.78 mV at ff_hot
(|mean| + 3 sigma), under the 2 mV stretch row. `signoff run
signoff/jalir.toml` on that drawing reads 93.46%, 91.12% and 90.38% at 5 pA
and 98.05%, 97.50% and 97.09% at 20 pA at tt, ss_cold and ff_hot, with the loop
margin at 66.6, 71.7 and 62.0 degrees and the read noise at 354, 359 and
350 e. At the crossings (`make crossings`) the 5 pA figure is 94.0% (ss, 0 C,
low passives), 92.5% (sf, 0 C), 86.7% (ff, 70 C, 1.7 V) and 88.4% (fs, 70 C),
and every binding row holds.

**The drawing still loses more than the plan allows.** In the split of commit
c355261 (second frame) the schematic reads 97.68% and 98.12% at 5 pA at tt and
ff_hot and the extraction 93.46% and 90.38%, so the drawing costs 4.2 and 7.7
points at 5 pA and 1.2 and 2.2 at 20 pA, against the plan's 2 and 0.5. Every
wiring capacitor removed gives back 4.2 and 5.8 points, IN to OUT, GATE to IN
and G to OUT together 2.5 and 11.7, and the dummy's junction counted once 3.3
at ff_hot and nothing at tt. Most of G to OUT is the AZ switch's own source and
drain stripes across its 0.15 um gate, and about 0.3 fF of IN to OUT is the
kit's extraction term across C_ff, so neither follows the routing. The split of
commit 90e1db0 (attempt 3, first frame) read the same pattern, with the
schematic over 100% at ff_hot (101.86%), because the dark column's injection
current fell through that frame's window (from 1.75 pA over its first 40 us to
below zero at its end, where VINT's own leakage takes over) more than a lit
column's did.

**The extractor doubles the AZ dummy's junction.** G's diffusion is two
stripes of 0.12 um2, but ext2spice gives the dummy, whose source and drain are
both G, the whole net's area and perimeter on one side, so G leaks about twice
what the drawing does when hot. It is the tool's doing and no drawing of a
shorted dummy avoids it, so the extracted figures at ff_hot carry it as a
pessimism.

**OUT dips below VSSA when AZ closes.** The frame waveform showed OUT (and
GATE) at -91 mV for about 24 ns as AZ closes, and the frame run at tt of commit
b5b6cd2 shows -84 mV for 17 ns. That forward-biases the n+ drains on OUT, the
cascode's and the AZ switch's (1.4 um2 and 11.4 um in all), by at most 91 mV.
With the kit's junction saturation currents (jss and jsws of the tt model)
this is about 0.3 pA at 27 C for under 24 ns, under 0.01 aC, and it happens in
auto-zero, 300 us before integration starts, so it is left as it is.

The sample-and-hold, column buffer and bias drawn
--------------------------------------------------

Each block is drawn by its own script in layout/, which sources the procedures
of layout/jalir_draw.tcl (the input stage's, moved there unchanged; the input
stage's GDS is the same shape for shape). The column buffer and the bias
passed DRC and LVS at their first drawing. Figures are from
``signoff sim signoff/NAME.toml BENCH --corner C`` on the branch commits named.

**The decoupling plate broke Magic's MIM spacing.** With the VBP decoupling
plate 1.0 um from C_sh, its capm sat 1.2 um from C_sh's metal 3 against the
1.34 um of capm.11, in 111 places. The plates are now 1.5 um apart.

**SMP's complement reached HOLD four times more than SMP.** The complement's
metal 3 crossing first ran in the ring gap beside the switch's pfet, and the
extraction gave 265.7 aF from it to HOLD against 89.8 aF from SMP. On a copy
with the crossing cut, the crossing alone carried about 83 aF and the rest
came with the part over the gate channel. Moving the crossing one gap further
(between the load's first dummy and the load) left 89.84 and 89.51 aF, an
imbalance of 0.33 aF (commit 6df1cf2). It costs 77 aF from the complement to
VBP, which the 1 pF decoupling absorbs.

**The sample-and-hold bench stopped short of full scale at ss_cold.** Its top
level of 1.75 nA took VINT to 0.79 V at tt and 0.89 V at ff_hot but only to
0.709 V at ss_cold, where C_int is largest. A ninth level at 2 nA takes it to
0.80 V there; the INL over that range reads 0.20% at ss_cold on the
extraction, against 0.05% before, because SF1's load nears the edge of
saturation with HOLD at 1.44 V on a 1.7 V supply.

**The sample-and-hold bench's top level missed the row at two crossings.**
At ss and sf, 0 C, 1.7 V the 2 nA level takes VINT to 1.00 V (low passives)
and 0.89 V, past the 0.74 V of full scale, and HOLD then leaves SF1's load
too little headroom on a 1.7 V supply: the INL reads 2.18% and 1.40%
(``make crossings``, commit 156e928). The three corners of the row stay met.
The levels are to be scaled at each corner so that VINT spans 0.1 to 0.74 V;
until then the case stands on the pending list.

**The low-flux split put every leaf on its schematic.** Its schematic and
edited-extraction runs used ``--schematic``, which simulates every listed
block from its schematic, so once the other three were drawn those runs would
have differed from the extracted run in four blocks rather than one. Each run
now edits only the [[cell]] entries it names and keeps the other leaves'
layout keys, and one more run puts the other three leaves on their
schematics, which is how their drawings are held to those schematics.

Modes: the select switch, the reset sample and the sequencer
-------------------------------------------------------------

The column gains a select switch from SF2's source to COL, a bus-side sink
enabled by the static SINK pin, a reset sample (SMPR onto C_shr) and a two-way
switch at SF2's gate, and the sequencer gains the selects, SMPR, RDR and
adc_go. Figures are from ``signoff sim signoff/jalir.toml BENCH --corner tt``
on the four extractions unless a note says otherwise.

**The standard select switch had a dead band.** With standard devices the
transmission gate from SF2's source to COL dropped 130 mV at 4 uA near COL
0.85 V at ss and 0 C, because the body effect turned both halves nearly off.
An lvt pair (n 4/0.15, p two 4/0.35 fingers) drops 1 to 8 mV at every corner.
The drop still raises the column buffer's block INL at ss_cold from 0.045% to
0.369% (limit 1%).

**The column's local logic leaked 54 nA in power-down.** The three inverters
whose outputs sit low in the default mode each leaked 18 nA through their off
0.84/0.15 pfets at ff and 70 C, against 0.36 nA for the whole column before.
At l = 0.5 the power-down current is 0.384 nA at ff_hot.

**The gate switch's noise raised the bus term.** At the sample switch's size
the two-way switch at SF2's gate took the bus noise term from 129 to 143 e.
At three times the width (n 1.26/0.15, p 2.52/0.15) it is 133 e, and the read
noise 353.1 e at tt and 70 C.

**The drawing coupled HOLD to HOLDR and to VBP.** Side by side, the HOLD and
HOLDR tracks coupled 1.3 fF; the static sink-enable track now runs between
them (0.13 fF). In the sample-and-hold the decoupling plate's VBP strip faced
C_sh and put 0.83 fF on HOLD alone; the plates now run C_sh, C_shr,
decoupling, so HOLD and HOLDR see the same, and SMP and SMPR are each balanced
against their complements to 0.33 aF.

**Two drawing slips in the column buffer.** An nfet drawn as two 0.15 um
fingers got a gate bar that shorted one finger to the middle stripe (LVS
short from COL to SEL); it is one 4 um finger now. An 8 um pfet put its gate
contact across the gate tracks; it is two 4 um fingers.

**The new RST edge stepped the hold-droop reading.** RST now rises one cycle
after SMP falls, at the start of cycle 421, and VINT's 0.37 V fall steps HOLD
by -0.114 mV through the open sample switch within 20 ns. The droop window
started on that edge and read 97 uV. It now runs from cycle 422 to 429 (0.0013
uV at tt); the frame is unchanged. The same step moves the frame swing by
-0.11 mV and the model's end-of-integration error from 0.014 to 0.093 mV,
because the model does not carry it.

**The flow's power testbench checked the outputs too early.** It read the
power-down state at PD's rise in the unit-delay netlist, before the other
output buffers had settled; it now waits 10 ns.

**Icarus returns an empty string from a conditional on strings inside a
function**, so the reset test's output names use if and else.

Wake, hold, power-down and bias benches
---------------------------------------

Figures in this section come from schematic runs of
``signoff sim signoff/jalir.toml BENCH --corner CORNER``.

**The first wake bench timed the wake phase alone.** It measured PD's fall to
AZ's rise and gave every column the full settle, so it printed 1.0 us and hid
any slow start. The bench now runs short frames and times PD's fall to the RST
fall that starts integration. Its six sequencers sit in one co-simulation
wrapper (bench/cosim/jalir_wake_cosim.sv), because ngspice runs one Icarus
simulation per process, and their 30 output bits stay under the 32 past which
d_cosim hangs at t = 0.

**Shared bench references coupled the frames of the wake bench.** The product
frame's auto-zero kicked the common VDETCOM source by up to 168 mV, and the
detector's 1 pF carried the step into IN of every column. The integrating dark
twins collected about 1.5 fC, and their swing read 2.5 to 5.7% short, which
looked like a slow settle. Each frame now has its own VDETCOM and VRST sources,
as in an array running one frame.

**The dark twin's settle sets the wake-up time.** In the first grid (tree
between commits e34cbfb and 56378bd) the error at tt fell from 2.8% at 17 us to
0.7% at 48 us. The 500 pA column settles within 4 us of REF opening, but its
dark twin's GATE is still climbing towards cut-off and the injection device
leaks into VINT. In the 28 us frame the dark VINT rose 2.9 mV during
integration, against 0.4 mV in the product frame, which is nearly all of that
frame's 1.2% error. The bias plays no part, because its lines are within 1 mV
of their final values about 5 us after PD falls. After 56378bd the bench prints
34.0 us at tt and ff_hot and 40.0 us at ss_cold, where the 34 us frame is 1.07%
off.

**The bus keeps charging through SF2 in power-down.** Once VBN parks, the
native follower still conducts in weak inversion, and COL climbs from 0.99 V to
1.34 V by the end of the frame (tt, 70 C). The VDDA current falls roughly as
C_bus n V_T / t, from 2 nA 20 us after PD rises to 0.14 nA at the end of the
frame, within 15% of 2 pF times COL's slope. The bench averages from 20 us
after PD rises, which leaves out the switching edges and keeps this tail. The
old bench held a column that never woke and read 0.25 nA.

**The phase check showed RST rising about 8 ns late.** adc_bridge sees the
clock only at the simulator's time points, and the solver stepped straight over
the clock's 2 ns rise, so the sequencer saw the edge 10 ns late. This is
harmless in the channel benches, because the phase edges are 1 us apart and a
10 ns late integration edge moves the swing by 0.0125%. The phase check now
limits its step to 2 ns, and every edge reads 4 ns after its clock edge.

**Real phase edges move the bias error.** Driven by the sequencer through the
kit buffers instead of ideal sources, the bias bench reads -0.49 mV at tt
against -0.11 mV, and 0.67 mV against 0.31 mV as absolute mean plus 3 sigma
over 20 samples. The old deck with only its phase sources swapped reads the
same, so the sharper edges cause it, not the load or the start from power-down.
make bias-corners records 0.41 mV at ss_cold and 0.94 mV at ff_hot (record of
commit fdddc23, schematic).

Sequencer testbench
-------------------

The testbench runs the sequencer around the real-number model in Icarus and
compares its six outputs with the frame table every cycle, and checks the
hand-over order, the valid window, the power-down state after reset and COL
against the integration law. The law adds the settling tail after REF opens to
the balance I_ph = i + v_in / R0 + I_leak and shortens the window by HOLD_TAU,
and COL must lie within 1 mV of it. A window one cycle short moves COL by
4.3 mV at 1 nA, and the model stays within 0.04 mV of the law. A second
testbench drives clk and run through x while rst_n is low and counts unknown
outputs after release.

**A failure line voided the run.** The testbench first printed failures as
lines starting with ERROR, which signoff takes as a broken simulation, so the
planted fault left the rows unmeasured instead of failing them. Failures now
start with FAIL, and unknown outputs with UNKNOWN.

**The figures were not read under their dotted names, and then printed
twice.** signoff forms a figure as BENCH.NAME from a line ``NAME = number``,
so the bench's script printed the testbenches' ``logic.errors``,
``logic.checks`` and ``logic.unknown_outputs`` again as bare names, and the run
folder held both. The testbenches now print the bare names themselves, and the
script passes their output through once, after both have run and each figure
is found exactly once in the two (tests/test_logic_bench.py).

The sequencer itself needed no change. On commit a3c2b20,
``signoff sim signoff/jalir.toml logic --corner tt`` printed errors = 0, checks
= 51073 and unknown_outputs = 0 with the first-cut model. On a copy with the
planted fault (REF falling on RST's edge at cycle 41) it reports 20 failures,
so the logic row fails. A window one cycle short gives 40 COL failures, and an
output register without reset 40 unknown outputs.

Sequencer flow
--------------

``make flow`` takes the sequencer through the stock OpenROAD flow on sky130hd,
repairs and times it at the ss_n40C_1v60 and ff_100C_1v95 Liberty with 5%
derates, and estimates its power-down current from an Icarus run of the routed
netlist over the power-down cycles of a frame.

**The stock clock tree drew a fifth of the power-down current.** Three
clkbuf_16 for 17 registers drew about 340 nA of the 1806 nA at the fast Liberty
(commit 89862c7). The tree is now built from clkbuf_2 with no dummy load.

**The sequencer's power-down current is far over 200 nA, and no logic change
brings it there.** At the fast Liberty the leakage alone is 699 nA, and the
registers' clock pins take most of the rest, so stopping the counter saves only
219 nA. We tried the planned prescaler as clock gating (commit 9597f28),
because gates keep one clock for timing and leave the frame logic as it was.
The three low bits kept the full clock, and two latch-based gates clocked the
rest only on the cycles where it changes. Its outputs matched the plain design
over 17,500 cycles. The gates cut the registers' clock power by two thirds, but
the flow added 15 clkbuf_2 to balance the gated clocks, and the extra cells
added 199 nA of leakage, so the plain design was kept. Below 200 nA the clock
must stop in power-down, or cells must leak less.

Figures from ``python3 tools/flow.py build/flow`` at commit 36e048c (the trial
at 9597f28). The trial's setup slack is smaller because the gates' latches open
on the falling edge, which times a path into a gate to half a cycle.

==================================  ====================  ====================
Figure                              Plain counter         Clock-gating trial
==================================  ====================  ====================
setup slack                         797.58 ns (slow)      296.55 ns (slow)
hold slack                          0.135 ns (fast)       0.122 ns (fast)
cells, taps included                169 (46 taps)         217 (52 taps)
power-down current, ff_100C_1v95    1442 nA               1480 nA
of which leakage                    699 nA                898 nA
same with run low                   1223 nA               1189 nA
power-down current, tt_025C_1v80    660 nA                522 nA
==================================  ====================  ====================

Sequencer power-down on its transistors
---------------------------------------

The flow's estimate comes from the Liberty, whose fast corner is at 100 C.
``make sequencer-power`` judges the routed netlist instead: tools/gate_netlist.py
turns the flow's Verilog into SPICE on the kit's standard-cell transistor
netlists, and ngspice runs it at ff, 1.9 V and 70 C, at tt and at the fast
Liberty's own ff, 1.95 V and 100 C, through ten cycles of the 1 MHz clock in
power-down, once with run held low and once counting through a frame's
power-down after a fast clock has taken the frame there. The VDDD current is
averaged over whole clock periods, and its static part is read in a quiet
stretch of the last one.

**The Liberty's leakage was wrong by a factor of twenty.** The single-column
sequencer of commit 1e288db, plain clock, reads 373 nA counting and 274 nA
held at ff and 70 C, of which only 5.4 nA is static. At ff and 100 C it reads
423 nA with 35 nA static, where the flow's estimate was 1442 nA with 699 nA of
leakage. So the clock's dynamic current, not leakage, sets the figure, and
reach at 70 C turns on how many cells see the clock.

**Eight columns doubled it.** At N_COLUMNS = 8 the sequencer has 37
registers and 359 cells, and held at ff and 70 C it draws 575 nA (10.7 nA
static), 502 nA at tt.

**The clock gates, re-judged on transistors, halve it, and are kept.** The
clock-gating trial of commit 9597f28, which the Liberty had ruled out because
its extra clock buffers added 199 nA of Liberty leakage, reads 207 nA held at
ff and 70 C against 274 nA for the plain design. The same gates on the
eight-column sequencer (the three low bits of the count on the clock, the
upper bits and every other rising-edge register clocked only on the cycles
where they change) read 257 nA held, against 575 nA. The logic bench passes
unchanged (0 errors in 255,712 checks), the flow routes with no violation at
293.7 ns setup and 0.125 ns hold slack, and the frame bench at tt reads the
same swing to the microvolt, so the product keeps them (commit 0e503db). The
rest is the clock reaching the three low bits, the two gates, the falling-edge
RDR flop and the tree that CTS builds for them, which a ripple prescaler (only
its first flop clocked in power-down) would cut further; it is not tried yet.

**The first transistor runs of the sequencer shorted its outputs.** The
bench wired the routed subcircuit in the port order of the RTL, while the
flow's netlist lists its ports in alphabetical order, so inputs met outputs:
PD never fell and VDDD drew 6 to 29 uA. The deck now takes the order and the
direction of every port from the routed netlist (gate_netlist.port_directions).

**The counting run of the eight-column sequencer never reached power-down.**
Its fast clock was sized for PD rising at cycle 430, but eight 10-cycle slots
move it to cycle 500. The bench now takes N_COLUMNS and SLOT_CYCLES from the
flow config and runs the fast clock past that cycle. A run lasts about an
hour on one core, because each of the 1500 transistors' roughly 30 steps per
clock edge costs some 80 ms; the short held run takes a quarter of that.

**A logic-bench test assumed an order within one time step.** With SEL on its
gated clock, RDR moved onto the rising edge now shows as SEL moving 0 ns after
RDR rather than the reverse; the bench still fails it, and the test accepts
either order (commit 497c689).

**The crossings record could not read a run with every block extracted.**
signoff then closes with "Configured netlists" or "Extracted netlists" and
prints its verdicts without "on the schematic", and the first crossings run
on the four extractions (commit a264d99) recorded 30 parser failures. The
reader takes both forms now, and the record was made again.

Real-number model
-----------------

The model bench (`signoff sim signoff/jalir.toml model --corner C`) fits the
model at each corner from transistor runs of the blocks and runs it in Icarus
beside the transistors. Among its parameters, I_start is the reset current just
before REF opens, and C_settle and the leakage out of IN come from the dark
column's reset current through the settle, where 1/i grows at the rate
1 / (C_settle n V_T). At tt that current times the time since REF opened stays
at 0.27 to 0.33 fC from 1 us to 290 us, so the dark settle follows the law
closely.

**The first fit failed at ss_cold and ff_hot.** I_start was read from 0.6 to
0.1 us before REF opens, which takes in the end of RST's rise while VINT is
still pulled down from IN. At ss_cold the reset current there is negative and
the fit stopped. It is now read over the last 0.3 us before REF opens.

**RST's falling edge disturbs the loop, and the 5 pA figure sees it.** The
inject rule took its charge scale from the first 0.7 us after RST falls. There
the edge couples GATE about 5.9 mV down for a few tens of ns and then leaves it
2.9 mV high (tt), so the scale the rule read at 5 pA was 224.5 fF on
transistors against 215.8 fF from the whole ramp. The model now steps ln i down
by the kick over n V_T at RST's fall and adds the edge as a gate offset that
the amplifier removes with its own time constant (77 ns at tt).

The attempts with the charge scale of that time (error at 20 pA and at 5 pA, in
points) are below. The first two rows come from refitting the kept runs'
channel tables, not from the bench. The second adds a delay to the law's time
constant, fitted to the transistors' charge 1 us after RST falls.

==================================  ===========  ===========  ===========
Model                               tt           ss_cold      ff_hot
==================================  ===========  ===========  ===========
law, leakage and lines only         1.24, 2.13   1.42, 2.18   1.16, 0.30
with the kick and a loop delay      1.23, 3.51   1.45, 3.53   1.19, 1.40
with the kick and the edge (kept)   0.71, 2.72   1.04, 3.01   0.46, 0.42
==================================  ===========  ===========  ===========

About half of what the kept model misses at 5 pA is the rule's scale (221.0 fF
against 224.5 fF at tt), and the rest is the lit less dark charge, 1.5% low at
tt. A dark column's ln i falls by 0.12 across RST's fall at tt and 0.11 at
ss_cold, against 0.074 and 0.061 from the kick on a lit gate, so a single kick
cannot serve both. On transistors the same rule read the 5 pA efficiency about
3.5 points higher than the whole ramp's scale would (88.6% against 85.2% at
tt), which the last section corrects.

**The model's phase edges were rounded to its sample step.** The model table
was written every 50 ns, so RST's and SMP's falls could be read 25 ns off. Each
phase edge now writes a row 1 ps before it and one at it.

**A model that agrees to 0.05 mV looked unprinted.** At ss_cold eoi_error_mv
read 0.053 against the 10 mV row, and signoff took it for a figure without its
prefix, so the bench lists its three errors in ``as_printed``.

Figures of commit 8a73007, from `signoff sim signoff/jalir.toml model
--corner C` with the input stage extracted:

==================================  ==========  ==========  ==========
Figure                              tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
COL at 1 nA, transistors            0.8103 V    0.8404 V    0.7752 V
eoi_error_mv                        0.68        0.05        0.65
efficiency at 20 pA, transistors    97.39%      96.73%      95.34%
efficiency at 5 pA, transistors     88.59%      85.94%      78.53%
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
==================================  ==========  ==========  ==========

C_settle is C_ff and the injection device's gate capacitance carried onto IN by
the loop, plus C_in / (1 + A k). The transistors' efficiencies come from the
model bench's own channel run, so they differ from the inject bench's by up to
0.6 points at 5 pA.

**Lag and long runs.** `make lag` (commit bcb7960, tt, extracted input stage)
runs a dark frame after a 1.6 nA frame. On transistors it carries 0.004 mV
over, and the model carries none, reading the lit frame 0.23 mV high and the
dark frames 0.38 mV low. `make model-sweep` gives 88.0% at 5.9 pA, 90.8% at
7.7 pA and 96.8% at 21 pA, and an INL of 0.005%, under the transistors' 0.07%
because the model's followers are straight lines.

**The planted circuit fault.** tests/faults/sf2_sink_unstacked.patch puts the
top device of each SF2 sink stack's source on VSSA, so the sink draws about
three times its 4 uA. On a patched copy of commit 8a73007 at tt the frame bench
reads 35.5 uW against the 25 uW row (18.4 uW clean), with the swing still
0.304 V. The model bench fits SF2's offset at -73.8 mV against -7.6 mV and
still agrees within 0.78 mV, because it takes its lines from the faulty block.

**The fitted leakage out of IN stood in for a wrong stored offset.** The fit
took IN's offset from A k of the lit columns and the hand-over current, which at
1 pA put IN 0.46 mV below VDETCOM at ss_cold where the dark column sits
0.28 mV below. The 0.25 pA of leakage that it found there made up for the
missing d / R0, which a lit column does not see, so the 5 pA row missed
(2.20 points). The model now carries the mechanisms as laws: RST's charge on IN
and G through the couplings, the stored offset and its slope from the dark
column's IN, C_settle from the dark settle with every other term known, the
gate's coupling onto VINT, and G's junction current, which IN pays
(C_in + C_az) / C_az times over. A stage deck (bench/model/stage.spice) reads
the couplings, C_az, C_in and G's leakage from an operating point and AC run of
the simulated input stage, so on the schematic the wiring couplings are zero
and on the extraction they follow the drawing. n V_T now comes from the dark
settle (33.5 mV at tt), because the 1.6 nA column's Vsg at its high VINT gave
39.6 mV. The law's kick on the gate agrees with the 20 pA column's within 1% at
tt and ss_cold and 5% at ff_hot. The errors at 20 and 5 pA were 0.37 and 0.44,
0.11 and 0.14, and 0.84 and 0.73 points at tt, ss_cold and ff_hot (model bench,
commit f02a9a1, layout of 224dcec), and 0.46 and 0.70, 0.17 and 0.33, and 1.33
and 0.87 on the redrawn input stage (commit c34913c).

**The model bench compared the two sides in the first frame.** Once the
inject bench read the second frame, the model bench's channel deck and the
model both run two frames, and the efficiencies and the fit are read in the
second (commit f224d26). The dark column's levels at SMP's fall and C_int's
ramp carried the first frame's kick, and everything else agrees between the
frames to under 0.03%. COL at 1 nA differs between the frames by at most 17 uV
(ff_hot), so eoi_error_mv stays on the first frame. The 1 nA column loaded the
other four columns' shared phase buffers and feeds, which moved the 5 pA figure
by 0.67 points at ff_hot, so it now runs on copies of the phases and its own
feeds, and the channel deck's efficiencies agree with the inject bench's to
0.03 points. On the drawing of commit b5b6cd2 the errors at 20 and 5 pA were
0.07 and 0.17, 0.08 and 0.21, and 0.38 and 1.36 points at tt, ss_cold and
ff_hot. At ff_hot the model reads high, because it carries no junction current
at IN, which the first frame's kick had partly hidden.

**A schematic input stage stopped the fit.** With no RST to OUT coupling the
gate is not pulled down at RST's fall, and the fit stopped on "RST's fall does
not pull the injection gate down". It now gives such a gate no edge and reads
the amplifier's time constant from its rise (commit d96b851).

Charge scale of the efficiency rule
-----------------------------------

**The inject rule read its charge scale while the loop was still recovering
from RST's edge.** A 5 pA increment is under 2 mV, so its 5 mV band lay in the
first 0.7 us of the 1.6 nA ramp, where the local slope gives 218 to 233 fF,
against 216.1 to 216.2 fF from 1 us to 40 us (inject bench, tt, extracted input
stage). The rule now reads the slope from 2 us after RST falls, ten of the
loop's time constants at 1.6 nA. On the same run the figures went from 97.36%
to 95.90% at 20 pA and from 88.00% to 84.71% at 5 pA, and the model bench's
5 pA error at tt from 2.72 to 1.47 points
(``signoff sim signoff/jalir.toml model --corner tt``).

**The efficiency was read in the first frame after power-up.** HOLD starts
that frame from its power-up level (COL at 1.28 V before SMP at ff_hot), so
SMP's rise pulls SF1's source a long way and SF1's gate capacitance kicks VINT
up by 66 mV at ff_hot (15 mV at tt). The loop's answer depends on each
column's current, and it added about 2.5 points at 5 pA and 1.8 at 20 pA at
ff_hot, which no frame of a running array sees. The inject bench now runs two
frames and reads the second (commit 64dc9bb). On the extraction of commit
b5b6cd2 the second frame reads 93.02% and 89.28% at 5 pA at tt and ff_hot, and
97.94% and 96.81% at 20 pA, against 93.54%, 91.65%, 98.32% and 98.55% in the
first.

**Every femtofarad comparison in the tests passed whatever the value.**
``pytest.approx`` adds an absolute tolerance of 1e-12 by default, so a test of
200 fF also passed at 210 fF, and the recovery case above first passed against
the old rule. Every comparison of a quantity under 1e-8 now sets ``abs=0``.

**The model's 5 pA row still misses at ss_cold, by 0.2 points.** With the clean
scale the model bench reads 1.47 points at tt, 2.20 at ss_cold and 0.96 at
ff_hot (``signoff sim signoff/jalir.toml model --corner C``, commit c256085).
At ss_cold the model's dark column carries 2.2 aC more than the transistors'
and its 5 pA column 6.0 aC less, most of it late. Refits of those runs' saved
channel tables, with only the model rerun:

=============================  ==============  ==============  ==============
Fit (error at 20 pA, 5 pA)     tt              ss_cold         ff_hot
=============================  ==============  ==============  ==============
kept, settle law from 5 us     -0.81, -1.47    -1.01, -2.20    -0.85, +0.96
settle law from 20 us          -0.79, -1.40    -0.99, -2.12    -0.88, +0.87
settle law from 100 us         -0.77, -1.33    -1.00, -2.17    -1.03, +0.37
leakage out of IN set to 0     -0.61, -0.72    -0.44, -0.03    +1.30, +9.02
=============================  ==============  ==============  ==============

The fitted leakage hardly moves with the window, so the dark settle really
falls faster than 1/t. When hot that is G's junction leakage, which the model
needs. At 0 C junction leakage is a small fraction of the ff_hot figure and a
lit column shows no such loss, but the dark settle alone cannot tell the two
apart. Reading the dark column's detector current directly, through a 0 V
source in a copy of the model bench's channel deck (tt, ss_cold and ff_hot,
commit 44ff92a), did not settle it either, because late in the settle the
detector supplies only 0.3 to 0.6 pA of the 1.2 to 1.4 pA that RST carries
away, and the rest comes through C_ff and the injection device's gate as OUT
moves. The copy was not kept. The laws of the model section above replaced
the fitted leakage and closed the row at ss_cold (commit f02a9a1).

**The model sweep record could not give back its own INL.** It wrote the
photocurrents to four digits, so an INL read from the record came to 0.018%
against the 0.005% in its header. The record now carries six digits, and the
transfer plot's INL reads 0.005% from it (commit ed5cc36).
