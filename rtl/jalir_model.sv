// JALIR column, real-number model.
//
// The model follows one column through the sequencer's phases with a fixed
// time step. After REF opens, the injection current i obeys the loop's
// large-signal law C_settle n V_T d(ln i)/dt = I_ph - i - v_in / R0 - I_leak,
// with the input node at v_in = n V_T / (1 + A k) ln(i / I_start) from
// VDETCOM, so the current falls as C_settle n V_T / t until it meets I_ph and
// then carries I_ph g'R0 / (1 + g'R0). While RST is low that current
// integrates on C_int from VRST, SMP samples SF1's line onto HOLD with the
// sample-and-hold's own time constant, and COL is SF2's line of HOLD. What
// C_sh keeps from the last sample is the charge one frame leaves to the next.
//
// Two effects come from the transistor runs rather than the plan's equations.
// RST's falling edge pulls charge out of IN and G and leaves the injection gate
// GATE_KICK high, so ln i steps down by GATE_KICK / n V_T, which a lit column
// works off at its own pace and a dark one never does. Near full scale the law's
// own time constant C_settle n V_T / i is shorter than the amplifier can follow,
// so LOOP_DELAY is added to it.

`timescale 1ns / 1ps

module jalir_model #(
    // input stage
    parameter real C_INT        = 200e-15,  // integration capacitance, F
    parameter real C_SETTLE     = 3e-15,    // charge the loop draws from IN per volt of ln i, over n V_T, F
    parameter real N_VT         = 34e-3,    // slope factor times thermal voltage of the injection device, V
    parameter real LOOP_GAIN    = 1100.0,   // A k
    parameter real R0           = 1e9,      // detector resistance, Ohm
    parameter real I_START      = 1e-7,     // injection current at REF's fall, A
    parameter real I_LEAK       = 0.0,      // leakage out of IN, A
    parameter real V_RST        = 0.1,      // reset level, V
    parameter real V_PEDESTAL   = 0.0,      // VINT step at RST's fall, V
    parameter real GATE_KICK    = 0.0,      // injection gate step at RST's fall, V
    parameter real LOOP_DELAY   = 0.0,      // amplifier's own delay, added to the law's time constant, s

    // sample-and-hold and column buffer lines
    parameter real SF1_GAIN     = 0.99,
    parameter real SF1_OFFSET   = 0.5,      // V
    parameter real HOLD_TAU     = 0.2e-6,   // settling of HOLD while SMP is high, s
    parameter real HOLD_STEP    = 0.0,      // HOLD step at SMP's fall, V
    parameter real SF2_GAIN     = 0.87,
    parameter real SF2_OFFSET   = -0.15,    // V

    parameter real STEP         = 10e-9     // time step, s
) (
    input  wire pd,
    input  wire ref_phase,
    input  wire az,
    input  wire rst,
    input  wire smp,
    input  real iph,    // photocurrent into IN, A
    output real col     // column bus, V
);

    localparam real LN_MIN = -80.0;      // ln of 1e-35 A, the floor of the current
    localparam real MOST_PER_STEP = 0.05; // largest change of ln i in one sub-step

    real log_current;  // ln of the injection current
    real v_in;         // IN less VDETCOM
    real v_int;
    real hold;
    real charge_in;    // charge into VINT since RST fell, for the benches
    logic settling;
    logic rst_was;
    logic smp_was;

    // injection current and the input node it needs
    function automatic real input_offset(input real log_i);
        return N_VT / (1.0 + LOOP_GAIN) * (log_i - $ln(I_START));
    endfunction

    // one sub-step of the loop's law, never moving ln i by more than MOST_PER_STEP
    function automatic real loop_step(input real log_i, input real photo, input real dt);
        real current, rate, left, h;
        left = dt;
        while (left > 0.0) begin
            current = $exp(log_i);
            rate = (photo - current - input_offset(log_i) / R0 - I_LEAK) / (C_SETTLE * N_VT + LOOP_DELAY * current);
            h = left;
            if (rate * h > MOST_PER_STEP) h = MOST_PER_STEP / rate;
            if (rate * h < -MOST_PER_STEP) h = -MOST_PER_STEP / rate;
            log_i = log_i + rate * h;
            if (log_i < LN_MIN) log_i = LN_MIN;
            left = left - h;
        end
        return log_i;
    endfunction

    initial begin
        log_current = $ln(I_START);
        v_in = 0.0;
        v_int = V_RST;
        hold = SF1_OFFSET + SF1_GAIN * V_RST;
        charge_in = 0.0;
        settling = 1'b0;
        rst_was = 1'b1;
        smp_was = 1'b0;
        col = SF2_OFFSET + SF2_GAIN * hold;
    end

    always #(STEP * 1e9) begin
        // input node: held by REF, or settling on the loop
        if (pd || ref_phase) begin
            log_current = $ln(I_START);
            settling = 1'b0;
        end else begin
            settling = 1'b1;
            log_current = loop_step(log_current, iph, STEP);
        end
        v_in = settling ? input_offset(log_current) : 0.0;

        // integration node
        if (pd || rst || az) begin
            v_int = V_RST;
            charge_in = 0.0;
        end else begin
            if (rst_was) begin
                v_int = v_int + V_PEDESTAL;
                if (settling) log_current = log_current - GATE_KICK / N_VT;
            end
            if (settling) begin
                v_int = v_int + $exp(log_current) * STEP / C_INT;
                charge_in = charge_in + $exp(log_current) * STEP;
            end
        end
        rst_was = pd || rst || az;

        // sample-and-hold and column buffer
        if (smp && !pd)
            hold = hold + (SF1_OFFSET + SF1_GAIN * v_int - hold) * (1.0 - $exp(-STEP / HOLD_TAU));
        else if (smp_was)
            hold = hold + HOLD_STEP;
        smp_was = smp && !pd;
        if (!pd)
            col = SF2_OFFSET + SF2_GAIN * hold;
    end

endmodule
