Design review of the plan
=========================

The plan was reviewed once before any circuit was drawn, by three reviewers
side by side, each with only the specification and the plan. They worked
concrete cases by hand and reported six faults. After the first cut of the
channel, the plan's new parts (the wake, hold and power-down figures, the drawn
input stage, the model and the logic benches) were reviewed once more, with the
circuit to read as well, and seven faults were shown. A further reading of the
plan and the specification gave three cases about what the wake, hold and
model figures measure, and a reading of the first landing's benches found that
the power-down figure was taken from a column that had never woken. Nothing was
simulated in any of these reviews. The last two cases came later, from the
model bench's runs and the tests. Each fix is tied below to the run that keeps
it covered. The severities of the first two reviews are their own. The later
cases came without one, and the severity given for them is the project's.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Low-flux settling is integrated. With REF falling 8 us before the
       integration, the input node is still settling at 20 pA and a dark frame
       integrates 0.6 to 0.9 fC against a 1.6 fC signal, so the efficiency as
       specified comes to 55 to 79%. A ratio bench with R0 raised to 1e15 Ohm
       carries the same residue twice and would have read 97 to 110%.
     - serious
     - A 300 us settle with RST asserted after REF opens (SETTLE_CYCLES), A k
       raised to about 200, and an inject bench that divides the charge
       increment over a dark frame by I_ph x 80 us, with the charge scale of
       the 1.6 nA frame over the same voltage range.
     - Row injection_efficiency (inject bench) at every corner, and
       ``make settle-sweep``, which records the efficiency against settle
       length at 5 and 20 pA.
   * - The amplifier input G has no DC operating point in the AC and noise
       benches, because it is held only by the charge on C_az. The operating
       point then puts the amplifier and the injection device off, and Tian's
       method finds no crossing.
     - serious
     - G is a test port of jalir_input_stage. The loop and noise benches set
       its DC through a source equal to the auto-zero value of V(IN) - V(G)
       and a 1 GH inductor from IN. The noise bench uses 1 PH, so that the
       inductor's resonance with G falls below its lowest frequency.
     - The loop and noise benches print their operating point and give no
       figure unless IN is within 5 mV of VDETCOM and the injection current
       within 5% of I_ph.
   * - Power-down opens a pin driven by an ideal 1 uA source, which then
       drives the pin to a non-physical voltage, or counts 1000 nA against
       the 200 nA limit if shunted.
     - serious
     - The bench reference is a kit pfet mirror on VDDA whose input branch
       sits on a separate bench supply. jalir_bias opens IBIAS in power-down
       and the mirror current falls to leakage, which VDDA carries.
     - Row powerdown_current (powerdown bench, 70 C) at every corner.
   * - The sequencer keeps clocking through power-down, drawing an estimated
       0.26 to 0.44 uA from VDDD that a VDDA-only bench cannot see.
     - serious
     - The sequencer and phase buffers serve every column and sit on VDDD,
       outside the column's power-down row. Their power-down current is to be
       estimated from the routed netlist, with a ripple prescaler as the
       planned improvement if it exceeds 200 nA.
     - The flow bench's estimate from the routed netlist, 1442 nA at the fast
       Liberty (699 nA of it leakage) and 660 nA at the typical one. The
       prescaler, tried as clock gating, read 1480 nA and was not kept, so
       the figure stands on the pending list beside the power-down row.
   * - The bias error budget was thin. At ff_hot the finite-gain term grows to
       about 3.7 mV with the first levels.
     - moderate
     - VDETCOM lowered to 1.0 V so that GATE sits on the trip point at tt,
       A k raised to about 200, and a level shift between OUT and GATE held
       in reserve for the corner runs.
     - Row bias_error (tt, 20 mismatch samples), and ``make bias-corners``,
       which records the bias bench with 20 mismatch samples at ss_cold and
       ff_hot in doc/records/bias_corners.csv.
   * - SF1 runs out of headroom at ss, 0 C, 1.7 V with low MIM capacitance at
       1.6 nA (HOLD 1.66 V against 1.60 V).
     - moderate
     - VRST lowered to 0.1 V, SF1 sized for a Vsg of 0.65 V or less at ss and
       0 C, and SF2 made a native nfet.
     - Row integration_inl at ss_cold, and the linearity bench at ss, 0 C,
       1.7 V with low capacitance in ``make crossings``
       (doc/records/crossings.csv).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wake figure can pass a column that never wakes. RST falls twice in
       a frame, so taking its first fall after PD measures the wake phase
       alone. With the product column among the candidates a broken short
       frame still finds a passing 30 us entry, and a rule that takes the
       shortest passing frame reports 15 us for errors of 0.8, 1.6, 1.3 and
       1.2% at 15, 25, 35 and 48 us.
     - serious
     - The figure runs from PD fall to the RST fall that starts integration
       (the last before SMP rises). The product column is the reference only,
       every longer short frame must pass too, and the bench gives no figure
       when none passes. The short frames come from one co-simulation wrapper
       that holds several sequencers with their own wake and settle lengths,
       because ngspice runs one Icarus simulation per process.
     - Row wake_up (wake bench) at every corner, and the wake measurement's
       tests, which hold these cases.
   * - RST and AZ couple into IN and G in the layout. RST falls at the first
       instant of integration, so a capacitance from RST to IN takes charge
       that the lit frame must repay. At tt the 20 pA row fails above about
       90 aF from RST to IN or 40 aF from RST to G.
     - serious
     - Budgets of 20 aF from RST to IN and 10 aF from RST to G, AZ and its
       complement balanced at G, phase lines kept off the injection device's
       well and out from under C_az and C_ff, and a VSSA plate under the
       capacitors.
     - The coupling table that ``make layout`` prints from the extracted
       netlist, and rows injection_efficiency and bias_error on the extracted
       input stage.
   * - A schematic slip in the drawn input stage reaches no simulation, because
       every bench simulates the extraction and the schematic only feeds LVS.
     - serious
     - Planted circuit faults go in blocks that stay schematic, and a slip in
       the input stage is planted in the layout script.
     - The faults sample_pfet_on_smp (hold row, channel configuration) and
       injection_well_on_vdda (LVS, input stage configuration).
   * - The model's agreement at 1 nA cannot see the low-flux laws. There
       g'R0 is about 3e4 and the loop settles in 32 ns, so a model with no
       settling law and no lag passes the 10 mV row.
     - serious
     - Project rows compare the model's efficiency at 20 and 5 pA with the
       transistors' at the same corner, and its lag with a transistor run of
       a dark frame after a 1.6 nA frame.
     - Rows model_efficiency_20pa and model_efficiency_5pa (model bench, at
       most 2 points, every corner) and ``make lag`` (doc/records/lag.csv).
       The 5 pA row is still missed at ss_cold and stands on the pending
       list.
   * - A healthy hold droop reads as a unit error, because signoff takes a
       figure of a few microvolts against a 2 mV limit as one printed without
       its prefix.
     - moderate
     - The frame bench lists hold_droop_mv in its as_printed.
     - Row hold_droop (frame bench) at every corner.
   * - The saturation and auto-zero margin checks need device names that
       extraction removes, and the auto-zero loop lies wholly inside the drawn
       cell.
     - moderate
     - The saturation bench runs on the schematic (``--schematic``), because
       a capacitance-only extraction leaves the DC point unchanged. The
       auto-zero loop is closed outside the cell, from OUT to G through a
       replica of the AZ switch that carries the probe, with the cell's own
       switch held off.
     - ``make saturation`` (doc/records/saturation.csv) at every corner and
       crossing, and row autozero_loop_stability (azloop bench) at every
       corner.
   * - The settle sweep's record calls extracted runs schematic, because its
       label was fixed text.
     - moderate
     - The label is read from the configuration's layout keys.
     - The header of doc/records/settle_sweep.csv, written through
       tools/provenance.py, whose tests cover both labels.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wake-up figure leaves out about 310 us of settling. It counted PD
       fall to AZ rise and then added the product frame's auto-zero, hand-over
       and 298-cycle settle, so a column whose VBN took 200 us to settle still
       printed 5 us.
     - serious
     - wake_time_us runs from PD fall to the start of integration, and short
       frames fit wake-up, auto-zero, hand-over and settle into 50 us.
     - Row wake_up (wake bench) at every corner.
   * - No row looks at COL after SMP opens, so a sample switch that stays on
       passes. The injection stage goes on integrating during the read, and
       at 1 nA COL would rise about 39 mV by cycle 430.
     - serious
     - The frame and linearity benches read COL at the end of the read phase
       (cycle 429), and the frame bench prints how far the lit COL moves from
       cycle 421 to 429.
     - Row hold_droop (at most 2 mV, every corner) and the planted fault
       sample_pfet_on_smp, which drives the sample switch's pfet from SMP.
   * - The model agreement row passes any negative error, because the locked
       row has a maximum only and the figure was a signed difference.
     - serious
     - model.eoi_error_mv is the absolute difference of COL at the end of
       the read phase.
     - Row model_agreement (model bench, every corner), with the bench's
       tests of the difference taken in both orders.
   * - The power-down figure came from a column that had never woken, so it
       could not see a bias line or a node that fails to park after a frame.
     - moderate
     - The powerdown bench runs a 1.6 nA frame and averages the VDDA current
       over the power-down phase that follows, at 70 C.
     - Row powerdown_current (powerdown bench) at every corner.
   * - The efficiency rule read its charge scale from the first 0.7 us of the
       1.6 nA ramp, where the loop is still working off RST's kick on the
       injection gate, so the ramp showed 224 fF against the 216 fF it shows
       afterwards. Every efficiency figure was overstated, by 1.5 points at
       20 pA and 3.3 points at 5 pA at tt. The model bench found it, because
       a model fitted to the clean ramp could not follow the 5 pA figure.
     - serious
     - The scale is read from 2 us after RST falls, ten of the loop's time
       constants at 1.6 nA.
     - Row injection_efficiency (inject bench) at every corner, the inject
       measurement's test of a ramp whose first 0.7 us runs 5% slow, and the
       model bench, which uses the same rule.
   * - Every femtofarad comparison in the tests passed whatever the value,
       because pytest.approx adds an absolute tolerance of 1e-12 by default.
     - moderate
     - Every comparison of a quantity under 1e-8 sets ``abs=0``.
     - The same tests, which all pass with the tolerance removed.

   * - The inject bench read the first frame after power-up. HOLD starts it
       from its power-up level, so SMP's rise kicks VINT (66 mV at ff_hot)
       and the loop's answer added about 2.5 points at 5 pA and 1.8 at
       20 pA at ff_hot, which no frame of a running array sees.
     - serious
     - The inject bench and the model bench run two frames and read the
       efficiencies in the second. COL at 1 nA differs between the frames by
       at most 17 uV, so the frame, linearity and model agreement rows keep
       the first frame.
     - Rows injection_efficiency and injection_efficiency_5pa (inject bench),
       the inject measurement's test of two frames that differ, and the model
       bench's efficiency rows.

Review of the plan for low flux, the other drawn blocks and the sequencer's power-down
---------------------------------------------------------------------------------------

The findings of that review (numbered 14 to 20 there) and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - The forward-offset lever was already in use (IN 0.49 mV below
       VDETCOM at tt) and needed about three times more.
     - serious
     - The AZ dummy went to l = 0.42, which leaves IN 1.05 mV below VDETCOM
       at tt (mean of 20 samples) and 1.51 mV at ff_hot, sized against the
       2 mV stretch row; the loss was split by runs first.
     - Rows bias_error and bias_error_2mv (1.30 mV at tt), make bias-corners
       (1.78 mV at ff_hot), make lowflux-split and make lowflux-mismatch.
   * - The assembled column would be judged only on its frame swing.
     - serious
     - Not built yet. The four leaves are now drawn and every channel bench
       simulates their four extractions, but the wiring between them is not:
       the column is not assembled, so no extraction holds it. The plan runs
       every channel row on the column's extraction once it is.
     - Open: the assembled column is on the pending list.
   * - G's leakage is multiplied by (C_in + C_az) / C_az, not C_in / C_az.
     - moderate
     - The model's leakage law uses (C_in + C_az) / C_az, with both read from
       an AC run of the simulated input stage.
     - The model bench's 5 pA row at every corner.
   * - An output pole at the crossover gives only about 52 degrees before
       parasitics.
     - moderate
     - C_ff was kept. The narrower injection device lowered the margin to
       62.0 deg at ff_hot, still above 45.
     - Rows loop_stability and input_stage_loop_stability at every corner.
   * - Circuit faults in blocks about to be drawn stop reaching a simulation.
     - moderate
     - Both circuit faults are now a designer's slip made in the schematic
       and in the block's layout script together (the sample switch's pfet
       gated by SMP, drawn so; each SF2 sink stack's top unit strapped to
       VSSA, drawn so), so LVS still matches and the extracted simulation
       shows the fault. Their [[fault]] entries rebuild every layout
       (make layout-gds). The injection device's well stays on IN, so the
       planted layout fault (well on VDDA) still differs from the drawing.
     - The [[fault]] entries sample_pfet_on_smp (hold_droop) and
       sf2_sink_unstacked (active_power) in CI.
   * - The sequencer's reach was judged at 100 C.
     - moderate
     - Reach is now judged on the routed netlist's transistors in ngspice at
       ff, 1.9 V and 70 C (make sequencer-power). Leakage there is a few
       nanoamps, and the clock's dynamic current sets the figure.
     - make sequencer-power (doc/records/sequencer_power.csv) and the
       pending row of the sequencer's power-down current.
   * - The drawing, not the circuit, cost the low-flux row.
     - serious
     - The loss was split by runs of the extraction with couplings removed,
       IN was shielded from the moving nets, and the forward offset and a
       narrower injection device lowered what each coupling costs. 5 pA
       reads 93.5%, 91.1% and 90.4% at tt, ss_cold and ff_hot; the drawing
       still loses more than the plan's 2 points against the schematic.
     - Rows injection_efficiency and injection_efficiency_5pa on the
       extraction, make lowflux-split, and the pending row of the gap.

Review of the low-flux work and of the plan's Modes
---------------------------------------------------

Finding 21 came from reading the low-flux mismatch record, and findings 22 to
25 from one reviewer who read the plan's Modes and Low flux for any detector
sections against the specification. Nothing was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - The low-flux mismatch record called a dark-current difference an
       efficiency spread, because each sample read one column's lit frame
       against another column's dark frame.
     - serious
     - Each sample now runs a dark, a 5 pA, a 20 pA and a 1.6 nA frame on
       one column and one mismatch draw, and reads its efficiency against its
       own dark frame: 93.2% to 94.4% at 5 pA (sigma 0.38 points). The
       difference between columns is mostly not dark current. The dark
       current spreads by 0.062 pA (DSNU 31 e over 79 us, set by the stored
       offset through R0), while RST's pedestal on VINT spreads by 0.10 mV
       (about 135 e), and read against the next sample's dark frame the same
       runs give 79.6% to 111.4%, as the old record did.
     - make lowflux-mismatch (doc/records/lowflux_mismatch.csv).
   * - Integration runs on through a long read, so VINT reaches IN at
       1.6 nA and SF1 cuts off.
     - serious
     - From one cycle after SMP falls until PD rises, RST is high and REF
       low in every mode, so the loop holds IN and VINT sits at VRST.
     - The logic bench's RST check (built). select_droop is not built yet.
   * - One RDR line toggles SF2's gate node in every column.
     - serious
     - RDR is gated by SEL inside the column (a NAND on VDDA), and the
       sequencer moves RDR only while every SEL is low, half a cycle into the
       slot's opening gap.
     - The logic bench's RDR check (built). select_droop on the last column
       of a 64-column read is not built yet.
   * - Switching SF2's sink with SEL disturbs VBN and the held level.
     - serious
     - The sink sits on COL's side of the select switch and is enabled by
       the static SINK pin, parked at VSSA on every column but one of each
       bus; SEL closes only the select switch, and falls between any two
       slots.
     - select_settle and cds_offset_spread, not built yet.
   * - The select power row left no room for a faster amplifier.
     - moderate
     - The row select_active_power is at most 14 uW with the column's
       4 uA / N share of the bus sink.
     - select_active_power, not built yet.
