// Sequencer of a shared bus for the select and CDS benches, packed for d_cosim

// The bench models the last two columns of the bus, so only their selects leave
// the wrapper. With the default two columns those are the whole bus; a build
// with N_COLUMNS = 64 gives the end of a 64-column read. Eleven bits keep the
// vector far below the width that hangs d_cosim.

`timescale 1ns / 1ps

module jalir_select_cosim #(
    parameter int N_COLUMNS   = 2,
    parameter int SLOT_CYCLES = 2
) (
    input  wire [3:0]  inputs,   // {clk, rst_n, run, cds}
    output wire [10:0] outputs   // {pd, ref, az, rst, smp, valid, smpr, rdr, adc_go, sel[N-1], sel[N-2]}
);

    if (N_COLUMNS < 2) begin : columns_check
        $error("the select wrapper shows two columns of the bus, so N_COLUMNS must be at least 2");
    end

    logic [N_COLUMNS-1:0] sel;

    jalir_sequencer #(
        .N_COLUMNS  (N_COLUMNS),
        .SLOT_CYCLES(SLOT_CYCLES)
    ) sequencer (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .run      (inputs[1]),
        .cds      (inputs[0]),
        .pd       (outputs[10]),
        .ref_phase(outputs[9]),
        .az       (outputs[8]),
        .rst      (outputs[7]),
        .smp      (outputs[6]),
        .valid    (outputs[5]),
        .smpr     (outputs[4]),
        .rdr      (outputs[3]),
        .adc_go   (outputs[2]),
        .sel      (sel)
    );

    assign outputs[1] = sel[N_COLUMNS-1];
    assign outputs[0] = sel[N_COLUMNS-2];

endmodule
