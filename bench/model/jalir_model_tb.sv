// JALIR model bench: the sequencer drives a row of model columns, each with its own photocurrent.
//
// The photocurrents come from a schedule file with one line per frame and one
// current (A) per column. A new line is read each time PD rises, so a column's
// current changes in power-down, as a bench source would between frames. The
// clock, reset and run edges are those of the channel benches. Every SAMPLE_NS
// the phases and each column's VINT and COL are written as a wrdata table.

`timescale 1ns / 1ps

module jalir_model_tb #(
    parameter int COLUMNS   = 5,
    parameter int FRAMES    = 1,
    parameter real STOP_US  = 440.0,
    parameter real SAMPLE_NS = 50.0,

    parameter real C_INT      = 200e-15,
    parameter real C_SETTLE   = 3e-15,
    parameter real N_VT       = 34e-3,
    parameter real R0         = 1e9,
    parameter real I_START    = 1e-7,
    parameter real V_RST      = 0.1,
    parameter real V_PEDESTAL = 0.0,
    parameter real GATE_EDGE  = 0.0,
    parameter real AMP_TAU    = 0.1e-6,
    parameter real STORED_OFFSET = 0.0,
    parameter real IN_SLOPE   = 34e-6,
    parameter real C_IN       = 1e-12,
    parameter real C_AZ       = 0.5e-12,
    parameter real G_LEAK     = 0.0,
    parameter real RST_SWING  = 1.8,
    parameter real C_RST_IN   = 0.0,
    parameter real C_RST_G    = 0.0,
    parameter real C_VINT_IN  = 0.0,
    parameter real C_VINT_G   = 0.0,
    parameter real C_GATE_VINT = 0.0,
    parameter real SF1_GAIN   = 0.99,
    parameter real SF1_OFFSET = 0.5,
    parameter real HOLD_TAU   = 0.2e-6,
    parameter real HOLD_STEP  = 0.0,
    parameter real SF2_GAIN   = 0.87,
    parameter real SF2_OFFSET = -0.15
);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic pd, ref_phase, az, rst, smp, valid;

    real currents [0:COLUMNS-1];
    real col [0:COLUMNS-1];
    real vint [0:COLUMNS-1];

    string schedule_name, table_name;
    int schedule, table_file, frame;

    // clock and controls, as in the channel benches
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end
    initial #1200 rst_n = 1'b1;
    initial #2200 run = 1'b1;

    jalir_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .run(run),
        .pd(pd), .ref_phase(ref_phase), .az(az), .rst(rst), .smp(smp), .valid(valid)
    );

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        jalir_model #(
            .C_INT(C_INT), .C_SETTLE(C_SETTLE), .N_VT(N_VT), .R0(R0), .I_START(I_START),
            .V_RST(V_RST), .V_PEDESTAL(V_PEDESTAL), .GATE_EDGE(GATE_EDGE), .AMP_TAU(AMP_TAU),
            .STORED_OFFSET(STORED_OFFSET), .IN_SLOPE(IN_SLOPE), .C_IN(C_IN), .C_AZ(C_AZ), .G_LEAK(G_LEAK),
            .RST_SWING(RST_SWING), .C_RST_IN(C_RST_IN), .C_RST_G(C_RST_G), .C_VINT_IN(C_VINT_IN),
            .C_VINT_G(C_VINT_G), .C_GATE_VINT(C_GATE_VINT),
            .SF1_GAIN(SF1_GAIN), .SF1_OFFSET(SF1_OFFSET), .HOLD_TAU(HOLD_TAU), .HOLD_STEP(HOLD_STEP),
            .SF2_GAIN(SF2_GAIN), .SF2_OFFSET(SF2_OFFSET)
        ) model (
            .pd(pd), .ref_phase(ref_phase), .az(az), .rst(rst), .smp(smp),
            .iph(currents[column]), .col(col[column])
        );
        always @* vint[column] = model.v_int;
    end

    // one line of the schedule per frame
    task automatic read_frame();
        real current;
        for (int column = 0; column < COLUMNS; column++) begin
            if ($fscanf(schedule, "%f", current) != 1) begin
                $display("error: %s ends before frame %0d, column %0d", schedule_name, frame, column);
                $finish(1);
            end
            currents[column] = current;
        end
    endtask

    initial begin
        if (!$value$plusargs("schedule=%s", schedule_name) || !$value$plusargs("table=%s", table_name)) begin
            $display("error: give +schedule=FILE and +table=FILE");
            $finish(1);
        end
        schedule = $fopen(schedule_name, "r");
        table_file = $fopen(table_name, "w");
        if (schedule == 0 || table_file == 0) begin
            $display("error: cannot open %s or %s", schedule_name, table_name);
            $finish(1);
        end
        frame = 0;
        read_frame();
    end

    always @(posedge pd) if (run && frame < FRAMES - 1) begin
        frame++;
        read_frame();
    end

    // wrdata-style table
    task automatic write_row(input realtime at, input logic [3:0] phases);
        $fwrite(table_file, "%.12e %0d %0d %0d %0d", at * 1e-9, phases[3], phases[2], phases[1], phases[0]);
        for (int column = 0; column < COLUMNS; column++)
            $fwrite(table_file, " %.9e %.9e", vint[column], col[column]);
        $fwrite(table_file, "\n");
    endtask

    // Each phase edge gets a row 1 ps before it with the old levels and one at it,
    // so an edge read from the table is exact rather than rounded to the sample
    // step. The regular rows sit half a nanosecond off the clock's grid to keep
    // the times increasing.
    logic [3:0] phases_was;
    logic writing = 1'b0;

    always @(pd, ref_phase, rst, smp) if (writing && {pd, ref_phase, rst, smp} !== phases_was) begin
        write_row($realtime - 0.001, phases_was);
        write_row($realtime, {pd, ref_phase, rst, smp});
        phases_was = {pd, ref_phase, rst, smp};
    end

    initial begin
        #1000.5;
        $fwrite(table_file, "time pd ref rst smp");
        for (int column = 0; column < COLUMNS; column++) $fwrite(table_file, " vint_%0d col_%0d", column, column);
        $fwrite(table_file, "\n");
        phases_was = {pd, ref_phase, rst, smp};
        writing = 1'b1;
        while ($realtime < STOP_US * 1e3) begin
            write_row($realtime, {pd, ref_phase, rst, smp});
            #(SAMPLE_NS);
        end
        $fclose(table_file);
        $finish;
    end

endmodule
