// Frame checker: one sequencer's outputs against the frame table, every cycle.
//
// We keep our own frame counter and take cds on the edge that starts each
// frame, as the sequencer must. Outputs are compared a quarter period after the
// rising edge, and RDR three quarters after it, past the falling edge that
// retimes it. Each whole frame is then read back for what the columns rely on:
// the select order and gaps, adc_go, RST through the read and the CDS order.

`timescale 1ns / 1ps

module jalir_frame_checker #(
    parameter int    N_COLUMNS   = 1,
    parameter int    SLOT_CYCLES = 10,
    parameter string NAME        = "default"
) (
    input logic                 clk,
    input logic                 rst_n,
    input logic                 run,
    input logic                 cds,
    input logic                 pd,
    input logic                 ref_phase,
    input logic                 az,
    input logic                 rst,
    input logic                 smp,
    input logic                 valid,
    input logic                 smpr,
    input logic                 rdr,
    input logic [N_COLUMNS-1:0] sel,
    input logic                 adc_go
);

    localparam real CLOCK_PERIOD  = 1000.0;  // ns
    localparam int  FRAME_CYCLES  = 1000;
    localparam int  READ_FIRST    = 420;
    localparam int  MOST_MESSAGES = 200;

    // bookkeeping
    int errors = 0;
    int checks = 0;
    int whole_frames = 0;
    int cds_frames = 0;

    // our own frame counter, -1 while powered down, and the frame's mode
    int frame_cycle = -1;
    bit frame_cds = 1'b0;
    int clocks = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            frame_cycle = -1;
        else begin
            clocks = clocks + 1;
            if (!run)
                frame_cycle = -1;
            else if (frame_cycle < 0 || frame_cycle == FRAME_CYCLES - 1) begin
                frame_cycle = 0;
                frame_cds = cds;
            end else
                frame_cycle = frame_cycle + 1;
        end
    end

    task automatic check(input bit ok, input string message);
        checks = checks + 1;
        if (!ok) begin
            errors = errors + 1;
            if (errors <= MOST_MESSAGES)
                $display("FAIL at %0.3f us, %s, clock %0d, frame cycle %0d: %s",
                         $realtime / 1000.0, NAME, clocks, frame_cycle, message);
            if (errors == MOST_MESSAGES)
                $display("further failures of %s are counted but not printed", NAME);
        end
    endtask

    // frame table
    function automatic int read_cycles(input bit mode);
        return N_COLUMNS * SLOT_CYCLES * (mode ? 2 : 1);
    endfunction

    function automatic int powerdown_first(input bit mode);
        return READ_FIRST + read_cycles(mode);
    endfunction

    function automatic bit lone_column(input bit mode);
        return N_COLUMNS == 1 && !mode;
    endfunction

    // {pd, ref, az, rst, smp, valid, smpr}; cycle -1 is power-down outside a frame
    function automatic logic [6:0] table_phases(input int cycle, input bit mode);
        logic smpr_level;
        if (cycle < 0 || cycle >= powerdown_first(mode))
                          return 7'b1101000;  // power-down
        smpr_level = mode && cycle >= 335 && cycle <= 340;
        if (cycle <= 29)  return 7'b0101000;  // wake-up
        if (cycle <= 39)  return 7'b0110000;  // auto-zero
        if (cycle == 40)  return 7'b0100000;  // AZ falls
        if (cycle == 41)  return 7'b0101000;  // RST rises
        if (cycle <= 339) return {6'b000100, smpr_level};  // REF falls, settle
        if (cycle <= 414) return {6'b000000, smpr_level};  // integrate
        if (cycle <= 419) return 7'b0000100;  // integrate, SMP high
        if (cycle == 420) return 7'b0000010;  // read starts, RST one cycle later
        return 7'b0001010;                    // read, RST held
    endfunction

    function automatic logic [N_COLUMNS-1:0] table_sel(input int cycle, input bit mode);
        int offset, slot, column;
        if (cycle < 0 || cycle >= powerdown_first(mode))
            return '0;
        if (cycle < READ_FIRST)
            return lone_column(mode) ? N_COLUMNS'(1) : '0;
        offset = cycle - READ_FIRST;
        slot = offset / SLOT_CYCLES;
        column = mode ? slot / 2 : slot;
        if (offset % SLOT_CYCLES == 0 && !lone_column(mode))
            return '0;
        return N_COLUMNS'(1) << column;
    endfunction

    function automatic logic table_adc_go(input int cycle, input bit mode);
        return cycle >= READ_FIRST && cycle < powerdown_first(mode)
            && (cycle - READ_FIRST) % SLOT_CYCLES == SLOT_CYCLES - 1;
    endfunction

    // RDR after the falling edge: high through each reset-level slot
    function automatic logic table_rdr(input int cycle, input bit mode);
        return mode && cycle >= READ_FIRST && cycle < powerdown_first(mode)
            && ((cycle - READ_FIRST) / SLOT_CYCLES) % 2 == 0;
    endfunction

    function automatic string phase_name(input int index);
        case (index)
            6: return "pd";
            5: return "ref";
            4: return "az";
            3: return "rst";
            2: return "smp";
            1: return "valid";
            default: return "smpr";
        endcase
    endfunction

    // outputs move only on the edge that clocks them, or on the fall of rst_n
    realtime last_rise = 0.0, last_fall = 0.0, last_reset_fall = 0.0;
    realtime last_sel_move = -1.0e9, last_rdr_move = -1.0e9;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(negedge rst_n) last_reset_fall = $realtime;

    always @(pd, ref_phase, az, rst, smp, valid, smpr, sel, adc_go)
        check($realtime == last_rise || $realtime == last_reset_fall,
              "an output moved between rising clock edges");

    // RDR moves only with SEL low, and never within a quarter period of a SEL edge
    always @(sel) begin
        last_sel_move = $realtime;
        check($realtime - last_rdr_move >= CLOCK_PERIOD / 4 || $realtime == last_reset_fall,
              $sformatf("SEL moved %0.0f ns after RDR", $realtime - last_rdr_move));
    end

    always @(rdr) begin
        last_rdr_move = $realtime;
        check($realtime == last_fall || $realtime == last_reset_fall,
              "RDR moved off the falling clock edge");
        check(sel === '0 || $realtime == last_reset_fall,
              $sformatf("RDR moved while SEL is %b", sel));
        check($realtime - last_sel_move >= CLOCK_PERIOD / 4 || $realtime == last_reset_fall,
              $sformatf("RDR moved %0.0f ns after SEL", $realtime - last_sel_move));
    end

    // power-down state straight after rst_n falls, before any clock edge
    always @(negedge rst_n) begin
        #1;
        check({pd, ref_phase, az, rst, smp, valid, smpr} === table_phases(-1, 1'b0)
              && sel === '0 && adc_go === 1'b0 && rdr === 1'b0,
              $sformatf("outputs %b %b %b %b 1 ns after rst_n fell, power-down is all low but pd, ref and rst",
                        {pd, ref_phase, az, rst, smp, valid, smpr}, sel, adc_go, rdr));
    end

    // per-frame record, read back when PD rises
    int  smp_fall, rst_rise, rst_fall, smpr_rise, smpr_fall, ref_rise_in_read, rst_fall_in_read;
    int  slot_count, slot_length, adc_go_count, adc_go_misplaced;
    int  reads [N_COLUMNS];
    int  reset_first [N_COLUMNS];
    int  next_column;
    bit  slot_open, slot_rdr, hop, not_one_hot, slot_rdr_moved, rdr_high;
    int  short_slots;
    logic [6:0] last_phases = 7'b1101000;
    logic [N_COLUMNS-1:0] last_sel = '0;
    logic last_adc_go = 1'b0;

    task automatic start_frame();
        smp_fall = -1;
        rst_rise = -1;
        rst_fall = -1;
        smpr_rise = -1;
        smpr_fall = -1;
        ref_rise_in_read = 0;
        rst_fall_in_read = 0;
        slot_count = 0;
        slot_length = 0;
        short_slots = 0;
        adc_go_count = 0;
        adc_go_misplaced = 0;
        next_column = 0;
        slot_open = 1'b0;
        slot_rdr = 1'b0;
        slot_rdr_moved = 1'b0;
        rdr_high = 1'b0;
        hop = 1'b0;
        not_one_hot = 1'b0;
        foreach (reads[column]) begin
            reads[column] = 0;
            reset_first[column] = -1;
        end
    endtask

    // one SEL run has ended: its length and its place in the column order
    task automatic close_slot();
        int column;
        column = $clog2(last_sel);
        if (!lone_column(frame_cds) && slot_length != SLOT_CYCLES - 1)
            short_slots = short_slots + 1;
        if (frame_cds && reads[column] == 0)
            reset_first[column] = slot_rdr;
        if (column != next_column)
            check(1'b0, $sformatf("column %0d was read where column %0d was due", column, next_column));
        reads[column] = reads[column] + 1;
        if (!frame_cds || reads[column] == 2)
            next_column = next_column + 1;
        slot_open = 1'b0;
    endtask

    task automatic end_frame();
        int slots, wanted_length;
        slots = lone_column(frame_cds) ? 1 : N_COLUMNS * (frame_cds ? 2 : 1);
        wanted_length = lone_column(frame_cds) ? powerdown_first(1'b0) : SLOT_CYCLES - 1;

        // selects
        check(!not_one_hot, "SEL was not one-hot in the frame");
        check(!hop, "SEL passed from one column to another with no cycle low between");
        check(slot_count == slots,
              $sformatf("%0d SEL slots in the frame, the read has %0d", slot_count, slots));
        check(short_slots == 0 && (!lone_column(frame_cds) || slot_length == wanted_length),
              $sformatf("%0d slots were not %0d cycles of SEL high", short_slots, wanted_length));
        foreach (reads[column])
            check(reads[column] == (frame_cds ? 2 : 1),
                  $sformatf("column %0d was read %0d times", column, reads[column]));
        check(adc_go_count == slots && adc_go_misplaced == 0,
              $sformatf("adc_go rose %0d times, %0d of them not in the last cycle of SEL",
                        adc_go_count, adc_go_misplaced));

        // RST held through the read, with REF low
        check(smp_fall == READ_FIRST && rst_rise == smp_fall + 1,
              $sformatf("SMP fell at %0d and RST rose at %0d, one cycle later is due", smp_fall, rst_rise));
        check(rst_fall_in_read == 0 && ref_rise_in_read == 0,
              "RST fell or REF rose between the read's RST edge and PD's rise");

        // CDS order
        if (frame_cds) begin
            check(smpr_rise >= 0 && smpr_rise < rst_fall && smpr_fall == rst_fall + 1,
                  $sformatf("SMPR rose at %0d and fell at %0d, RST fell at %0d", smpr_rise, smpr_fall, rst_fall));
            foreach (reset_first[column])
                check(reset_first[column] == 1,
                      $sformatf("column %0d: the reset level was not read first", column));
            check(!slot_rdr_moved, "RDR moved while a column was selected");
            cds_frames = cds_frames + 1;
        end else
            check(smpr_rise < 0 && !rdr_high,
                  "SMPR or RDR moved in a frame without CDS");
        whole_frames = whole_frames + 1;
    endtask

    always @(posedge clk) begin
        logic [6:0] phases, wanted;
        logic [N_COLUMNS-1:0] wanted_sel;
        int cycle;
        bit mode;

        #(CLOCK_PERIOD / 4);
        cycle = frame_cycle;
        mode = frame_cds;
        phases = {pd, ref_phase, az, rst, smp, valid, smpr};
        wanted = table_phases(cycle, mode);
        wanted_sel = table_sel(cycle, mode);

        // levels against the table
        for (int index = 6; index >= 0; index--)
            check(phases[index] === wanted[index],
                  $sformatf("%s is %b, the table has %b", phase_name(index), phases[index], wanted[index]));
        check(sel === wanted_sel, $sformatf("sel is %b, the table has %b", sel, wanted_sel));
        check(adc_go === table_adc_go(cycle, mode),
              $sformatf("adc_go is %b, the table has %b", adc_go, table_adc_go(cycle, mode)));

        // frame record
        if (cycle == 0)
            start_frame();
        if (cycle >= 0) begin
            if (last_phases[2] === 1'b1 && phases[2] === 1'b0) smp_fall = cycle;
            if (last_phases[3] === 1'b0 && phases[3] === 1'b1 && cycle > 300) rst_rise = cycle;
            if (last_phases[3] === 1'b1 && phases[3] === 1'b0 && cycle > 300) rst_fall = cycle;
            if (last_phases[0] === 1'b0 && phases[0] === 1'b1) smpr_rise = cycle;
            if (last_phases[0] === 1'b1 && phases[0] === 1'b0) smpr_fall = cycle;
            if (rst_rise > 0 && phases[6] === 1'b0 && phases[3] !== 1'b1) rst_fall_in_read = 1;
            if (rst_rise > 0 && phases[6] === 1'b0 && phases[5] !== 1'b0) ref_rise_in_read = 1;

            if (rdr === 1'b1) rdr_high = 1'b1;
            if (!$onehot0(sel)) not_one_hot = 1'b1;
            if (last_sel !== '0 && sel !== '0 && sel !== last_sel) hop = 1'b1;
            if (slot_open && sel !== last_sel) close_slot();
            if (!slot_open && sel !== '0 && $onehot(sel)) begin
                slot_open = 1'b1;
                slot_length = 0;
                slot_count = slot_count + 1;
                slot_rdr = rdr;
            end
            if (slot_open) begin
                slot_length = slot_length + 1;
                if (rdr !== slot_rdr) slot_rdr_moved = 1'b1;
            end
            if (adc_go === 1'b1) begin
                adc_go_count = adc_go_count + 1;
                if (sel === '0 || last_adc_go === 1'b1) adc_go_misplaced = adc_go_misplaced + 1;
            end
            if (last_adc_go === 1'b1 && last_sel !== '0 && sel === last_sel && phases[6] === 1'b0)
                adc_go_misplaced = adc_go_misplaced + 1;
            if (cycle == powerdown_first(mode)) begin
                if (slot_open) close_slot();
                end_frame();
            end
        end

        last_phases = phases;
        last_sel = sel;
        last_adc_go = adc_go;

        // RDR after the falling edge
        #(CLOCK_PERIOD / 2);
        if (frame_cycle == cycle)
            check(rdr === table_rdr(cycle, mode),
                  $sformatf("rdr is %b after the falling edge, the table has %b", rdr, table_rdr(cycle, mode)));
    end

endmodule
