// LADCOL decimator with its slot clock, for ngspice d_cosim

`timescale 1ns/1ps

module ladcol_decimator_sclk_cosim (
    input  logic [11:0] inputs,
    output logic [18:0] outputs
);

    localparam realtime SLOT = 10.0;
    localparam realtime SCLK_RISE = 7.5;

    logic        sclk = 1'b0;
    logic        pix_rst, frame_done, settled, reset_fault;
    logic        slot_mark;
    logic [12:0] rd_count;

    // Run the slot clock inside Icarus
    // The row clocks are pulse sources that start at time zero with the same
    // 10 ns slot, so a clock counted from time zero here shares their timing
    // source. Its edges stay inside the co-simulation: ngspice sees only the
    // outputs that change, not 200 clock events a microsecond.
    initial begin
        #(SCLK_RISE);
        forever begin
            sclk = 1'b1;
            #(SLOT / 2) sclk = 1'b0;
            #(SLOT / 2);
        end
    end

    ladcol_decimator decimator (
        .sclk        (sclk),
        .rst_n       (inputs[0]),
        .sync        (inputs[1]),
        .col         (inputs[2]),
        .frame_sel   (inputs[4:3]),
        .pix_rst     (pix_rst),
        .rd_row      (inputs[11:5]),
        .rd_count    (rd_count),
        .frame_done  (frame_done),
        .settled     (settled),
        .reset_fault (reset_fault)
    );

    // Mark the slot-0 edge of every cycle once aligned
    // The measurement places the sample instants from this mark, so that they
    // are the edges of the clock that the decimator really ran on.
    assign slot_mark = decimator.aligned && (decimator.slot == 7'd0);

    assign outputs = {rd_count, slot_mark, decimator.column_sample, reset_fault, settled, frame_done, pix_rst};

endmodule
