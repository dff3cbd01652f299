// Reset test of the phase sequencer: no output may be unknown once rst_n is asserted.
//
// clk and run start unknown and are driven between x, 0 and 1 while rst_n is
// low. After rst_n rises, with clk and run known again, the sequencer runs a
// whole frame and a second reset taken from the middle of a frame with clk and
// run unknown. Every output is sampled after each input change and every clock
// edge, and each sample that is x or z counts as one unknown output.

`timescale 1ns / 1ps

module jalir_sequencer_reset_tb;

    localparam real CLOCK_PERIOD = 1000.0;  // ns

    logic clk = 1'bx;
    logic run = 1'bx;
    logic rst_n = 1'b1;

    wire pd, ref_phase, az, rst, smp, valid;

    jalir_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .pd       (pd),
        .ref_phase(ref_phase),
        .az       (az),
        .rst      (rst),
        .smp      (smp),
        .valid    (valid)
    );

    function automatic string output_name(input int index);
        case (index)
            5: return "pd";
            4: return "ref";
            3: return "az";
            2: return "rst";
            1: return "smp";
            default: return "valid";
        endcase
    endfunction

    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample_outputs(input string when);
        logic [5:0] outputs;
        outputs = {pd, ref_phase, az, rst, smp, valid};
        for (int index = 5; index >= 0; index--) begin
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
    task automatic drive(input logic clk_level, input logic run_level, input string when);
        clk = clk_level;
        run = run_level;
        #(CLOCK_PERIOD / 4);
        sample_outputs(when);
    endtask

    // a known clock period, sampled after the rising edge
    task automatic clock_cycles(input int count, input string when);
        repeat (count) begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 4);
            sample_outputs(when);
            #(CLOCK_PERIOD / 4);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    endtask

    // every order of x, 0 and 1 on clk and run while rst_n is low
    task automatic unknown_inputs_in_reset(input string when);
        logic levels[3];
        levels[0] = 1'bx;
        levels[1] = 1'b0;
        levels[2] = 1'b1;
        foreach (levels[clk_index])
            foreach (levels[run_index]) begin
                drive(levels[clk_index], levels[run_index], when);
                drive(~levels[clk_index], levels[run_index], when);
            end
    endtask

    initial begin
        // unknown clock and run before reset; nothing is judged yet
        #(CLOCK_PERIOD);
        clk = 1'b1;
        #(CLOCK_PERIOD / 2);
        clk = 1'bx;
        #(CLOCK_PERIOD / 2);

        // reset with clk and run unknown
        rst_n = 1'b0;
        #1;
        sample_outputs("rst_n just asserted, clk and run unknown");
        unknown_inputs_in_reset("in reset");

        // release with known inputs, idle, then a whole frame and a bit
        drive(1'b0, 1'b0, "clk and run known in reset");
        rst_n = 1'b1;
        #1;
        sample_outputs("rst_n just released");
        clock_cycles(10, "run low after reset");
        run = 1'b1;
        clock_cycles(1200, "running after reset");

        // second reset, mid-frame, with clk and run going unknown
        clk = 1'bx;
        run = 1'bx;
        #1;
        rst_n = 1'b0;
        #1;
        sample_outputs("rst_n asserted mid-frame, clk and run unknown");
        unknown_inputs_in_reset("in the second reset");
        drive(1'b0, 1'b1, "clk and run known in the second reset");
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
