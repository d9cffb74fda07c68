// LADCOL decimator for ngspice d_cosim

`timescale 1ns/1ps

module ladcol_decimator_cosim (
    input  logic [12:0] inputs,
    output logic [17:0] outputs
);

    logic        pix_rst, frame_done, settled, reset_fault;
    logic [12:0] rd_count;

    ladcol_decimator #(.NUM_COLUMNS(1)) decimator (
        .sclk        (inputs[0]),
        .rst_n       (inputs[1]),
        .sync        (inputs[2]),
        .col         (inputs[3]),
        .frame_sel   (inputs[5:4]),
        .pix_rst     (pix_rst),
        .rd_col      (1'b0),
        .rd_row      (inputs[12:6]),
        .rd_count    (rd_count),
        .frame_done  (frame_done),
        .settled     (settled),
        .reset_fault (reset_fault)
    );

    assign outputs = {rd_count, decimator.column_sample, reset_fault, settled, frame_done, pix_rst};

endmodule
