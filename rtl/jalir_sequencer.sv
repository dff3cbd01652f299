// JALIR phase sequencer.
//
// The sequencer drives the column's phases from the 1 MHz clock. While run is
// high it repeats a 1000-cycle frame of wake-up, auto-zero, hand-over, settle,
// integration, read and power-down, and while run is low (or in reset) it holds
// the power-down state. The wake and settle lengths are parameters, so the
// wake-up bench can run short frames; the product frame keeps 30 and 298. Every
// output comes straight from a flop, decoded from the cycle that the flop is
// about to enter, so the phases carry no glitches.

`timescale 1ns / 1ps

module jalir_sequencer #(
    parameter int WAKE_CYCLES   = 30,
    parameter int SETTLE_CYCLES = 298
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    // REF is named ref_phase because ref is a SystemVerilog keyword.
    output logic pd,
    output logic ref_phase,
    output logic az,
    output logic rst,
    output logic smp,
    output logic valid
);

    // frame layout, in clock cycles
    localparam int FRAME_CYCLES     = 1000;
    localparam int AUTOZERO_START   = WAKE_CYCLES;
    localparam int HANDOVER_START   = AUTOZERO_START + 10;
    localparam int RESET_AGAIN      = HANDOVER_START + 1;
    localparam int SETTLE_START     = HANDOVER_START + 2;
    localparam int INTEGRATE_START  = SETTLE_START + SETTLE_CYCLES;
    localparam int SAMPLE_START     = INTEGRATE_START + 75;
    localparam int READ_START       = INTEGRATE_START + 80;
    localparam int POWERDOWN_START  = READ_START + 10;

    // The read phase and at least one power-down cycle must fit in the frame.
    if (WAKE_CYCLES < 1 || SETTLE_CYCLES < 1 || POWERDOWN_START >= FRAME_CYCLES) begin : length_check
        $error("WAKE_CYCLES and SETTLE_CYCLES do not fit the 1000-cycle frame");
    end

    logic [9:0] cycle;
    logic       running;
    logic [9:0] cycle_next;

    // cycle counter
    always_comb begin
        if (!running || cycle == 10'(FRAME_CYCLES - 1))
            cycle_next = '0;
        else
            cycle_next = cycle + 10'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle   <= '0;
        end else begin
            running <= run;
            cycle   <= run ? cycle_next : '0;
        end
    end

    // phase outputs, packed as {pd, ref_phase, az, rst, smp, valid}
    localparam logic [5:0] POWERDOWN_PHASES = 6'b110100;

    logic [5:0] phases_next;

    always_comb begin
        if (!run || cycle_next >= 10'(POWERDOWN_START))
            phases_next = POWERDOWN_PHASES;
        else
            phases_next = {
                1'b0,
                cycle_next < 10'(SETTLE_START),
                cycle_next >= 10'(AUTOZERO_START) && cycle_next < 10'(HANDOVER_START),
                cycle_next < 10'(AUTOZERO_START)
                    || (cycle_next >= 10'(RESET_AGAIN) && cycle_next < 10'(INTEGRATE_START)),
                cycle_next >= 10'(SAMPLE_START) && cycle_next < 10'(READ_START),
                cycle_next >= 10'(READ_START)
            };
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {pd, ref_phase, az, rst, smp, valid} <= POWERDOWN_PHASES;
        else
            {pd, ref_phase, az, rst, smp, valid} <= phases_next;
    end

endmodule
