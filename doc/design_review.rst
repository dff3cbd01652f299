Design review of the plan
=========================

The plan was reviewed three times before any circuit was drawn, each time by
reviewers who had only the specification and the plan. They worked concrete
cases by hand and reported six faults. The plan was fixed before design
started, and each fix is tied below to the run that keeps it covered. The
severities are the review's own.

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
     - The flow bench's estimate of the sequencer's power-down current. The
       flow is not built yet and stands on the pending list.
   * - The bias error budget was thin. At ff_hot the finite-gain term grows to
       about 3.7 mV with the first levels.
     - moderate
     - VDETCOM lowered to 1.0 V so that GATE sits on the trip point at tt,
       A k raised to about 200, and a level shift between OUT and GATE held
       in reserve for the corner runs.
     - Row bias_error (tt, 20 mismatch samples). The bias bench at ss_cold
       and ff_hot is part of the corner work and has not been run yet.
   * - SF1 runs out of headroom at ss, 0 C, 1.7 V with low MIM capacitance at
       1.6 nA (HOLD 1.66 V against 1.60 V).
     - moderate
     - VRST lowered to 0.1 V, SF1 sized for a Vsg of 0.65 V or less at ss and
       0 C, and SF2 made a native nfet.
     - Row integration_inl at ss_cold. The crossing with low capacitance is
       part of the corner work and has not been run yet.
