// Reset test of the phase sequencer: no output may be unknown once rst_n is asserted.
//
// clk, run and cds start unknown and are driven between x, 0 and 1 while rst_n
// is low. After rst_n rises, with the inputs known again, the sequencers run a
// whole frame and a second reset taken from the middle of a frame with the
// inputs unknown. Two sequencers are tested, the default and an array of 8
// columns with 2-cycle slots and CDS. Every output is sampled after each input
// change and every clock edge, and each sample that is x or z counts as one
// unknown output.

`timescale 1ns / 1ps

module jalir_sequencer_reset_tb;

    localparam real CLOCK_PERIOD = 1000.0;  // ns
    localparam int  ARRAY_COLUMNS = 8;
    localparam int  OUTPUT_BITS = 9 + 1 + 9 + ARRAY_COLUMNS;

    logic clk = 1'bx;
    logic run = 1'bx;
    logic cds = 1'bx;
    logic rst_n = 1'b1;

    wire pd, ref_phase, az, rst, smp, valid, smpr, rdr, adc_go;
    wire [0:0] sel;

    jalir_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .cds      (1'b0),
        .pd       (pd),
        .ref_phase(ref_phase),
        .az       (az),
        .rst      (rst),
        .smp      (smp),
        .valid    (valid),
        .smpr     (smpr),
        .rdr      (rdr),
        .sel      (sel),
        .adc_go   (adc_go)
    );

    wire array_pd, array_ref, array_az, array_rst, array_smp, array_valid, array_smpr, array_rdr, array_adc_go;
    wire [ARRAY_COLUMNS-1:0] array_sel;

    jalir_sequencer #(
        .N_COLUMNS  (ARRAY_COLUMNS),
        .SLOT_CYCLES(2)
    ) array_sequencer (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(cds),
        .pd(array_pd), .ref_phase(array_ref), .az(array_az), .rst(array_rst), .smp(array_smp),
        .valid(array_valid), .smpr(array_smpr), .rdr(array_rdr), .sel(array_sel), .adc_go(array_adc_go)
    );

    // every output of both, the default's first
    wire [OUTPUT_BITS-1:0] outputs = {
        pd, ref_phase, az, rst, smp, valid, smpr, rdr, adc_go, sel,
        array_pd, array_ref, array_az, array_rst, array_smp, array_valid, array_smpr, array_rdr, array_adc_go,
        array_sel
    };

    function automatic string output_name(input int index);
        string name;
        if (index < ARRAY_COLUMNS)
            return $sformatf("8 columns: sel[%0d]", index);
        index = OUTPUT_BITS - 1 - index;
        case (index % 10)
            0: name = "pd";
            1: name = "ref";
            2: name = "az";
            3: name = "rst";
            4: name = "smp";
            5: name = "valid";
            6: name = "smpr";
            7: name = "rdr";
            8: name = "adc_go";
            default: name = "sel[0]";
        endcase
        if (index >= 10)
            name = {"8 columns: ", name};
        return name;
    endfunction

    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample_outputs(input string when);
        for (int index = OUTPUT_BITS - 1; index >= 0; index--) begin
            samples = samples + 1;
            if ($isunknown(outputs[index])) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 50)
                    $display("UNKNOWN at %0.3f us, %s: %s is %b",
                             $realtime / 1000.0, when, output_name(index), outputs[index]);
            end
        end
    endtask

    // one input change, then a sample
    task automatic drive(input logic clk_level, input logic run_level, input logic cds_level,
                         input string when);
        clk = clk_level;
        run = run_level;
        cds = cds_level;
        #(CLOCK_PERIOD / 4);
        sample_outputs(when);
    endtask

    // a known clock period, sampled after the rising and the falling edge (RDR)
    task automatic clock_cycles(input int count, input string when);
        repeat (count) begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 4);
            sample_outputs(when);
            #(CLOCK_PERIOD / 4);
            clk = 1'b0;
            #(CLOCK_PERIOD / 4);
            sample_outputs(when);
            #(CLOCK_PERIOD / 4);
        end
    endtask

    // every order of x, 0 and 1 on clk, run and cds while rst_n is low
    task automatic unknown_inputs_in_reset(input string when);
        logic levels[3];
        levels[0] = 1'bx;
        levels[1] = 1'b0;
        levels[2] = 1'b1;
        foreach (levels[clk_index])
            foreach (levels[run_index])
                foreach (levels[cds_index]) begin
                    drive(levels[clk_index], levels[run_index], levels[cds_index], when);
                    drive(~levels[clk_index], levels[run_index], levels[cds_index], when);
                end
    endtask

    initial begin
        // unknown clock, run and cds before reset; nothing is judged yet
        #(CLOCK_PERIOD);
        clk = 1'b1;
        #(CLOCK_PERIOD / 2);
        clk = 1'bx;
        #(CLOCK_PERIOD / 2);

        // reset with clk, run and cds unknown
        rst_n = 1'b0;
        #1;
        sample_outputs("rst_n just asserted, clk, run and cds unknown");
        unknown_inputs_in_reset("in reset");

        // release with known inputs, idle, then a whole frame and a bit
        drive(1'b0, 1'b0, 1'b1, "clk, run and cds known in reset");
        rst_n = 1'b1;
        #1;
        sample_outputs("rst_n just released");
        clock_cycles(10, "run low after reset");
        run = 1'b1;
        clock_cycles(1200, "running after reset");

        // second reset, mid-frame, with clk, run and cds going unknown
        clk = 1'bx;
        run = 1'bx;
        cds = 1'bx;
        #1;
        rst_n = 1'b0;
        #1;
        sample_outputs("rst_n asserted mid-frame, clk, run and cds unknown");
        unknown_inputs_in_reset("in the second reset");
        drive(1'b0, 1'b1, 1'b1, "clk, run and cds known in the second reset");
        rst_n = 1'b1;
        #1;
        sample_outputs("rst_n released with run high");
        clock_cycles(500, "running after the second reset");
        run = 1'b0;
        clock_cycles(5, "run low after the second reset");

        $display("reset test: %0d output samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
