// JALIR phase sequencer.
//
// The sequencer drives the phases of every column on one bus from the 1 MHz
// clock. While run is high it repeats a 1000-cycle frame of wake-up, auto-zero,
// hand-over, settle, integration, read and power-down, and while run is low (or
// in reset) it holds the power-down state. The read gives each of the N_COLUMNS
// columns a slot of SLOT_CYCLES on the bus (two with cds high, the reset level
// first), and RST holds the integrator from one cycle after the sample until
// power-down. Every output comes straight from a flop, decoded from the cycle
// that the flop is about to enter, so the phases carry no glitches.

`timescale 1ns / 1ps

module jalir_sequencer #(
    parameter int WAKE_CYCLES   = 30,
    parameter int SETTLE_CYCLES = 298,
    parameter int N_COLUMNS     = 1,
    parameter int SLOT_CYCLES   = 10
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 run,
    // cds is taken at the start of each frame; low is the product frame
    input  logic                 cds = 1'b0,
    // REF is named ref_phase because ref is a SystemVerilog keyword.
    output logic                 pd,
    output logic                 ref_phase,
    output logic                 az,
    output logic                 rst,
    output logic                 smp,
    output logic                 valid,
    output logic                 smpr,
    output logic                 rdr,
    output logic [N_COLUMNS-1:0] sel,
    output logic                 adc_go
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
    localparam int HOLD_RESET_START = READ_START + 1;

    // SMPR tracks VRST over the last cycles of the settle and opens one cycle after RST falls
    localparam int SMPR_CYCLES        = SETTLE_CYCLES < 5 ? SETTLE_CYCLES : 5;
    localparam int RESET_SAMPLE_START = INTEGRATE_START - SMPR_CYCLES;
    localparam int RESET_SAMPLE_END   = INTEGRATE_START + 1;

    // read lengths, one slot per column or two with CDS
    localparam int READ_CYCLES     = N_COLUMNS * SLOT_CYCLES;
    localparam int CDS_READ_CYCLES = 2 * READ_CYCLES;
    localparam int SLOT_BITS       = $clog2(2 * N_COLUMNS);
    localparam int POSITION_BITS   = $clog2(SLOT_CYCLES);

    // a slot needs its gap and at least one cycle of SEL high
    if (WAKE_CYCLES < 1 || SETTLE_CYCLES < 1 || N_COLUMNS < 1 || SLOT_CYCLES < 2) begin : parameter_check
        $error("WAKE_CYCLES, SETTLE_CYCLES and N_COLUMNS must be at least 1 and SLOT_CYCLES at least 2");
    end

    // cds is a pin, so the longer read must leave at least one power-down cycle
    if (READ_START + CDS_READ_CYCLES >= FRAME_CYCLES) begin : length_check
        $error("the read of N_COLUMNS x SLOT_CYCLES (twice with CDS) leaves no power-down in the 1000-cycle frame");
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

    // The three low bits of the count see every clock edge; the upper bits
    // and every other register are clocked only on the cycles where they
    // change (clock gates at the end).
    logic [9:0] count_load;
    logic [2:0] cycle_low;
    logic [6:0] cycle_high;
    logic       high_clk, control_clk;

    assign count_load = run ? cycle_next : '0;
    assign cycle = {cycle_high, cycle_low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle_low <= '0;
        else
            cycle_low <= count_load[2:0];
    end

    always_ff @(posedge high_clk or negedge rst_n) begin
        if (!rst_n)
            cycle_high <= '0;
        else
            cycle_high <= count_load[9:3];
    end

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n)
            running <= 1'b0;
        else
            running <= run;
    end

    // mode of the frame, frozen from its first cycle
    logic cds_frame;
    logic cds_next;
    logic [9:0] powerdown_start_next;

    assign cds_next = cycle_next == '0 ? cds : cds_frame;
    assign powerdown_start_next = 10'(READ_START) + (cds_next ? 10'(CDS_READ_CYCLES) : 10'(READ_CYCLES));

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n)
            cds_frame <= 1'b0;
        else
            cds_frame <= cds_next;
    end

    // slot and position within the slot, both held at zero outside the read
    logic                     awake_next;
    logic                     read_next;
    logic [SLOT_BITS-1:0]     slot, slot_next;
    logic [POSITION_BITS-1:0] position, position_next;

    assign awake_next = run && cycle_next < powerdown_start_next;
    assign read_next  = awake_next && cycle_next >= 10'(READ_START);

    always_comb begin
        slot_next = '0;
        position_next = '0;
        if (read_next && valid) begin
            if (position == POSITION_BITS'(SLOT_CYCLES - 1))
                slot_next = slot + 1'b1;
            else begin
                slot_next = slot;
                position_next = position + 1'b1;
            end
        end
    end

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            slot     <= '0;
            position <= '0;
        end else begin
            slot     <= slot_next;
            position <= position_next;
        end
    end

    // phase outputs, packed as {pd, ref_phase, az, rst, smp, valid, smpr}
    localparam logic [6:0] POWERDOWN_PHASES = 7'b1101000;

    logic [6:0] phases_next;

    always_comb begin
        if (!awake_next)
            phases_next = POWERDOWN_PHASES;
        else
            phases_next = {
                1'b0,
                cycle_next < 10'(SETTLE_START),
                cycle_next >= 10'(AUTOZERO_START) && cycle_next < 10'(HANDOVER_START),
                cycle_next < 10'(AUTOZERO_START)
                    || (cycle_next >= 10'(RESET_AGAIN) && cycle_next < 10'(INTEGRATE_START))
                    || cycle_next >= 10'(HOLD_RESET_START),
                cycle_next >= 10'(SAMPLE_START) && cycle_next < 10'(READ_START),
                read_next,
                cds_next && cycle_next >= 10'(RESET_SAMPLE_START) && cycle_next < 10'(RESET_SAMPLE_END)
            };
    end

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n)
            {pd, ref_phase, az, rst, smp, valid, smpr} <= POWERDOWN_PHASES;
        else
            {pd, ref_phase, az, rst, smp, valid, smpr} <= phases_next;
    end

    // Column selects. A slot opens with one cycle of SEL low so that every slot
    // starts from the same bus state. A lone column without CDS has nothing to
    // switch, so it keeps SEL high from PD's fall to PD's rise as the default
    // frame needs.
    logic                      lone_column_next;
    logic                      gap_next;
    logic [SLOT_BITS-1:0]      column_next;
    logic [N_COLUMNS-1:0]      sel_next;

    assign lone_column_next = N_COLUMNS == 1 && !cds_next;
    assign gap_next = position_next == '0 && !lone_column_next;
    assign column_next = cds_next ? slot_next >> 1 : slot_next;

    always_comb begin
        sel_next = '0;
        if (read_next) begin
            if (!gap_next)
                sel_next = N_COLUMNS'(1) << column_next;
        end else if (lone_column_next && awake_next)
            sel_next = N_COLUMNS'(1);
    end

    logic adc_go_next;

    assign adc_go_next = read_next && position_next == POSITION_BITS'(SLOT_CYCLES - 1);

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            sel    <= '0;
            adc_go <= 1'b0;
        end else begin
            sel    <= sel_next;
            adc_go <= adc_go_next;
        end
    end

    // RDR is high through each reset-level slot. It is retimed on the falling
    // edge, half a cycle into the slot's opening gap, so that it never moves
    // on the edge where a SEL falls or rises.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            rdr <= 1'b0;
        else
            rdr <= valid && cds_frame && !slot[0];
    end

    // clock gates
    logic high_enable, control_enable;
    logic high_enable_held, control_enable_held;

    assign high_enable = count_load[9:3] != cycle_high;
    assign control_enable = {run, cds_next, slot_next, position_next, phases_next, sel_next, adc_go_next}
        != {running, cds_frame, slot, position, pd, ref_phase, az, rst, smp, valid, smpr, sel, adc_go};

    // Each enable passes while clk is low and holds while it is high, so a
    // gated clock never carries a glitch or a shortened pulse.
    always_latch begin
        if (!clk) begin
            high_enable_held = high_enable;
            control_enable_held = control_enable;
        end
    end

    assign high_clk = clk & high_enable_held;
    assign control_clk = clk & control_enable_held;

endmodule
