// JALIR column, real-number model.
//
// The model follows one column through the sequencer's phases with a fixed
// time step. After REF opens, the injection current i obeys the loop's
// large-signal law C_settle n V_T d(ln i)/dt = I_ph - i + d / R0 + M I_G: the
// current falls as C_settle n V_T / t until it meets I_ph, or in a dark column
// the current d / R0 that the stored offset d drives into IN, and then carries
// I_ph g'R0 / (1 + g'R0). While RST is low that current integrates on C_int
// from VRST, SMP samples SF1's line onto HOLD with the sample-and-hold's own
// time constant, and COL is SF2's line of HOLD. What C_sh keeps from the last
// sample is the charge one frame leaves to the next.
//
// Three effects cost a low photocurrent its charge. RST's fall puts charge on
// IN and G (directly and through VINT's pedestal), which a lit column repays
// from its photocurrent and a dark one only partly. C_settle, mostly the
// injection gate's capacitance to IN, sets how long the dark column's tail
// lasts, and the same moves of the gate reach VINT through C_gate_vint.
// Junction leakage at G moves IN with it, so the detector pays for it
// M = (C_in + C_az) / C_az times over. RST's edge also pulls the injection
// gate down for a moment, which the amplifier takes back with AMP_TAU.

`timescale 1ns / 1ps

module jalir_model #(
    // input stage
    parameter real C_INT        = 200e-15,  // integration capacitance, F
    parameter real C_SETTLE     = 3e-15,    // charge the loop draws from IN per volt of ln i, over n V_T, F
    parameter real N_VT         = 34e-3,    // slope factor times thermal voltage of the injection device, V
    parameter real R0           = 1e9,      // detector resistance, Ohm
    parameter real I_START      = 1e-7,     // injection current at REF's fall, A
    parameter real V_RST        = 0.1,      // reset level, V
    parameter real V_PEDESTAL   = 0.0,      // VINT step at RST's fall, V
    parameter real GATE_EDGE    = 0.0,      // injection gate pulled down by RST's fall, V
    parameter real AMP_TAU      = 0.1e-6,   // amplifier's recovery of the gate from that edge, s

    // stored offset: IN less VDETCOM is -STORED_OFFSET + IN_SLOPE ln(i / 1 pA)
    parameter real STORED_OFFSET = 0.0,     // d of a dark column carrying 1 pA, V
    parameter real IN_SLOPE     = 34e-6,    // n V_T / (1 + A k), V

    // input node and G
    parameter real C_IN         = 1e-12,    // IN to every net that stays put, detector included, F
    parameter real C_AZ         = 0.5e-12,  // G to IN, F
    parameter real G_LEAK       = 0.0,      // junction current into G, negative out of it, A

    // couplings that RST's fall acts through
    parameter real RST_SWING    = 1.8,      // V
    parameter real C_RST_IN     = 0.0,      // F
    parameter real C_RST_G      = 0.0,
    parameter real C_VINT_IN    = 0.0,
    parameter real C_VINT_G     = 0.0,
    parameter real C_GATE_VINT  = 0.0,      // the gate's moves reach VINT through it, F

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
    localparam real LN_ONE_PA = -27.631021115928547;  // ln of 1 pA in A

    // The loop holds G, so charge on G moves IN by as much over C_az, and the
    // detector refills C_in as well as C_az.
    localparam real G_TO_IN = (C_IN + C_AZ) / C_AZ;

    // RST's fall, directly and through VINT's pedestal
    localparam real RST_CHARGE_IN = -C_RST_IN * RST_SWING + C_VINT_IN * V_PEDESTAL;
    localparam real RST_CHARGE_G = -C_RST_G * RST_SWING + C_VINT_G * V_PEDESTAL;
    localparam real RST_KICK = -(RST_CHARGE_IN + G_TO_IN * RST_CHARGE_G) / C_SETTLE;  // gate step, V

    real log_current;  // ln of the injection current that the loop sets
    real gate_offset;  // how far RST's edge still holds the gate below the loop's level, V
    real g_charge;     // charge that G has gained since REF opened
    real gate;         // injection gate, from its level after RST's kick, V
    real v_in;         // IN less VDETCOM
    real v_int;
    real hold;
    real charge_in;    // charge into VINT since RST fell, for the benches
    logic settling;
    logic rst_was;
    logic smp_was;

    // input node for an injection current and the charge on G
    function automatic real input_offset(input real log_i, input real on_g);
        return -STORED_OFFSET + IN_SLOPE * (log_i - LN_ONE_PA) - on_g / C_AZ;
    endfunction

    // the gate that this current and input node need, pulled down by the edge, up to a constant
    function automatic real gate_level(input real log_i, input real on_g, input real gate_edge);
        return input_offset(log_i, on_g) - N_VT * log_i - gate_edge;
    endfunction

    // the device's current, with the edge's part that the loop has not yet seen
    function automatic real injected(input real log_i, input real gate_edge);
        return $exp(log_i + gate_edge / N_VT);
    endfunction

    // the loop's law over dt, in sub-steps that never move ln i by more than MOST_PER_STEP
    task automatic loop_step(inout real log_i, inout real gate_edge, inout real on_g, input real photo,
                             input real dt);
        real current, rate, left, h;
        left = dt;
        while (left > 0.0) begin
            current = injected(log_i, gate_edge);
            rate = (photo - current - input_offset(log_i, on_g) / R0 + G_TO_IN * G_LEAK) / (C_SETTLE * N_VT);
            h = left;
            if (rate * h > MOST_PER_STEP) h = MOST_PER_STEP / rate;
            if (rate * h < -MOST_PER_STEP) h = -MOST_PER_STEP / rate;
            log_i = log_i + rate * h;
            if (log_i < LN_MIN) log_i = LN_MIN;
            gate_edge = gate_edge * $exp(-h / AMP_TAU);
            on_g = on_g + G_LEAK * h;
            left = left - h;
        end
    endtask

    initial begin
        log_current = $ln(I_START);
        gate_offset = 0.0;
        g_charge = 0.0;
        gate = 0.0;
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
            g_charge = 0.0;
            settling = 1'b0;
        end else begin
            settling = 1'b1;
            loop_step(log_current, gate_offset, g_charge, iph, STEP);
        end
        v_in = settling ? input_offset(log_current, g_charge) : 0.0;

        // integration node
        if (pd || rst || az) begin
            v_int = V_RST;
            charge_in = 0.0;
        end else begin
            if (rst_was) begin
                v_int = v_int + V_PEDESTAL;
                if (settling) begin
                    log_current = log_current - RST_KICK / N_VT;
                    gate_offset = GATE_EDGE + RST_KICK;
                    g_charge = g_charge + RST_CHARGE_G;
                end
                gate = gate_level(log_current, g_charge, 0.0);
            end

            // The pedestal holds what the edge and the kick put on VINT, so the
            // gate's moves count from its level after the kick.
            if (settling) begin
                v_int = v_int + injected(log_current, gate_offset) * STEP / C_INT;
                charge_in = charge_in + injected(log_current, gate_offset) * STEP;
                v_int = v_int + C_GATE_VINT * (gate_level(log_current, g_charge, gate_offset) - gate) / C_INT;
                gate = gate_level(log_current, g_charge, gate_offset);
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
