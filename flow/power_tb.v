// Power-down activity of the routed sequencer, for OpenROAD's read_vcd
`timescale 1ns / 1ps

module power_tb;
    // 1 for the product frame, 0 for run held low
    parameter RUN = 1;
    parameter WINDOW_CYCLES = 499;
    parameter N_COLUMNS = 8;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg run = 1'b0;
    reg cds = 1'b0;
    wire pd, ref_phase, az, rst, smp, valid, smpr, rdr, adc_go;
    wire [N_COLUMNS-1:0] sel;

    jalir_sequencer dut (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(cds),
        .pd(pd), .ref_phase(ref_phase), .az(az), .rst(rst), .smp(smp), .valid(valid),
        .smpr(smpr), .rdr(rdr), .sel(sel), .adc_go(adc_go)
    );

    always #500 clk = ~clk;

    integer cycle;
    reg [8*512-1:0] vcd_file;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file)) begin
            $fatal(1, "power_tb: no +vcd=FILE given");
        end

        // release reset and, for the frame, raise run on falling edges
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        run = RUN;

        // With run high the window opens on the first falling edge of power-down,
        // so every rising edge inside it counts one power-down cycle up to 999.
        if (RUN) begin
            @(negedge pd);
            @(posedge pd);
            // the other outputs pass through their own buffers; give them a few unit delays
            #10;
            if (!(ref_phase && !az && rst && !smp && !valid && !smpr && !adc_go && sel == 0)) begin
                $fatal(1, "power_tb: outputs are not in the power-down state");
            end
        end else begin
            repeat (10) @(posedge clk);
        end
        @(negedge clk);
        if (rdr !== 1'b0) begin
            $fatal(1, "power_tb: rdr is not low in power-down");
        end

        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        for (cycle = 0; cycle < WINDOW_CYCLES; cycle = cycle + 1) begin
            @(negedge clk);
            if (pd !== 1'b1) begin
                $fatal(1, "power_tb: pd fell inside the power-down window");
            end
        end
        $dumpflush;
        $display("power_tb: window of %0d cycles ends at %0t", WINDOW_CYCLES, $time);
        $finish;
    end

endmodule
