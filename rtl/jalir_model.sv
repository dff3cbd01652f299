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
// RST's falling edge adds two effects that the transistor runs show. It couples
// the injection gate GATE_EDGE down, which the amplifier takes back with its own
// time constant AMP_TAU, so the current first rises and the loop later repays
// that charge. It also pulls charge out of IN and G and leaves the gate
// GATE_KICK high, so ln i steps down by GATE_KICK / n V_T. A lit column works
// that step off at its own pace, and a dark one never does.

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
    parameter real GATE_EDGE    = 0.0,      // injection gate pulled down by RST's fall, V
    parameter real AMP_TAU      = 0.1e-6,   // amplifier's recovery of the gate from that edge, s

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

    real log_current;  // ln of the injection current that the loop sets
    real gate_offset;  // how far RST's edge still holds the gate below the loop's level, V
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

    // the device's current, with the edge's part that the loop has not yet seen
    function automatic real injected(input real log_i, input real gate_edge);
        return $exp(log_i + gate_edge / N_VT);
    endfunction

    // the loop's law over dt, in sub-steps that never move ln i by more than MOST_PER_STEP
    task automatic loop_step(inout real log_i, inout real gate_edge, input real photo, input real dt);
        real current, rate, left, h;
        left = dt;
        while (left > 0.0) begin
            current = injected(log_i, gate_edge);
            rate = (photo - current - input_offset(log_i) / R0 - I_LEAK) / (C_SETTLE * N_VT);
            h = left;
            if (rate * h > MOST_PER_STEP) h = MOST_PER_STEP / rate;
            if (rate * h < -MOST_PER_STEP) h = -MOST_PER_STEP / rate;
            log_i = log_i + rate * h;
            if (log_i < LN_MIN) log_i = LN_MIN;
            gate_edge = gate_edge * $exp(-h / AMP_TAU);
            left = left - h;
        end
    endtask

    initial begin
        log_current = $ln(I_START);
        gate_offset = 0.0;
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
            gate_offset = 0.0;
            settling = 1'b0;
        end else begin
            settling = 1'b1;
            loop_step(log_current, gate_offset, iph, STEP);
        end
        v_in = settling ? input_offset(log_current) : 0.0;

        // integration node
        if (pd || rst || az) begin
            v_int = V_RST;
            charge_in = 0.0;
        end else begin
            if (rst_was) begin
                v_int = v_int + V_PEDESTAL;
                if (settling) begin
                    log_current = log_current - GATE_KICK / N_VT;
                    gate_offset = GATE_EDGE + GATE_KICK;
                end
            end
            if (settling) begin
                v_int = v_int + injected(log_current, gate_offset) * STEP / C_INT;
                charge_in = charge_in + injected(log_current, gate_offset) * STEP;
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
