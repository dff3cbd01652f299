// Six sequencers for the wake-up bench, packed into one input and one output vector for d_cosim

// ngspice runs one Icarus simulation per process, so the product frame and the
// short frames share this wrapper. Each sequencer gives {pd, ref, az, rst, smp};
// valid is left out to keep the output vector at 30 bits, because a vector
// wider than 32 bits hangs the transient at t = 0.

`timescale 1ns / 1ps

module jalir_wake_cosim (
    input  wire [2:0]  inputs,   // {clk, rst_n, run}
    output wire [29:0] outputs   // frame k in outputs[29 - 5*k -: 5], product frame first
);

    localparam int FRAMES = 6;

    // Frame 0 is the product frame. The short frames wake for 4 cycles, and
    // PD fall to integration takes wake + 12 + settle cycles (18 to 46 us).
    function automatic int wake_cycles(int k);
        return k == 0 ? 30 : 4;
    endfunction

    function automatic int settle_cycles(int k);
        case (k)
            0:       return 298;
            1:       return 2;
            2:       return 10;
            3:       return 18;
            4:       return 24;
            default: return 30;
        endcase
    endfunction

    for (genvar k = 0; k < FRAMES; k++) begin : frame
        logic valid, smpr, rdr, adc_go;
        logic [0:0] sel;

        jalir_sequencer #(
            .WAKE_CYCLES  (wake_cycles(k)),
            .SETTLE_CYCLES(settle_cycles(k))
        ) sequencer (
            .clk      (inputs[2]),
            .rst_n    (inputs[1]),
            .run      (inputs[0]),
            .cds      (1'b0),
            .pd       (outputs[29 - 5*k]),
            .ref_phase(outputs[28 - 5*k]),
            .az       (outputs[27 - 5*k]),
            .rst      (outputs[26 - 5*k]),
            .smp      (outputs[25 - 5*k]),
            .valid    (valid),
            .smpr     (smpr),
            .rdr      (rdr),
            .sel      (sel),
            .adc_go   (adc_go)
        );
    end

endmodule
