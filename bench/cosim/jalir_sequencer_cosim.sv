// Sequencer with its ports packed into one input and one output vector for d_cosim

// The channel benches run the default mode: cds is tied low here, and the
// benches tie SEL and SINK high and SMPR and RDR low at the column.

`timescale 1ns / 1ps

module jalir_sequencer_cosim #(
    parameter int WAKE_CYCLES   = 30,
    parameter int SETTLE_CYCLES = 298
) (
    input  wire [2:0] inputs,   // {clk, rst_n, run}
    output wire [5:0] outputs   // {pd, ref, az, rst, smp, valid}
);

    logic smpr, rdr, adc_go;
    logic [0:0] sel;

    jalir_sequencer #(
        .WAKE_CYCLES  (WAKE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sequencer (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .run      (inputs[0]),
        .cds      (1'b0),
        .pd       (outputs[5]),
        .ref_phase(outputs[4]),
        .az       (outputs[3]),
        .rst      (outputs[2]),
        .smp      (outputs[1]),
        .valid    (outputs[0]),
        .smpr     (smpr),
        .rdr      (rdr),
        .sel      (sel),
        .adc_go   (adc_go)
    );

endmodule
