// LADCOL decimator with its slot clock, for ngspice d_cosim

`timescale 1ns/1ps

module ladcol_decimator_sclk_cosim (
    input  logic [13:0] inputs,
    output logic [19:0] outputs
);

    localparam realtime SLOT = 10.0;
    localparam realtime SCLK_RISE = 7.5;

    logic        sclk = 1'b0;
    logic        pix_rst, pix_rst_dark, frame_done, settled, reset_fault;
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

    // Count column A on inputs[2] and column B on inputs[12]
    ladcol_decimator #(.NUM_COLUMNS(2)) decimator (
        .sclk        (sclk),
        .rst_n       (inputs[0]),
        .sync        (inputs[1]),
        .col         ({inputs[12], inputs[2]}),
        .frame_sel   (inputs[4:3]),
        .pix_rst     (pix_rst),
        .pix_rst_dark(pix_rst_dark),
        .rd_col      (inputs[13]),
        .rd_row      (inputs[11:5]),
        .rd_count    (rd_count),
        .frame_done  (frame_done),
        .settled     (settled),
        .reset_fault (reset_fault)
    );

    // Show column A's sampled bit in the converting rows' slots only
    // Between those slots the column line floats, and at ff it leaks through
    // the receiver's threshold at no fixed slot. A change of this output there
    // falls between the deck's time points, and an analog step rejected around
    // it sends the shim back in time. The held bit changes only at the edges of
    // slots 0, 98 and 99, where the measurement reads it. Column B's bit is
    // not shown, so B adds no output change between time points.
    logic sample_view = 1'b0;

    always @(posedge sclk)
        if (decimator.slot_next == 7'd0 || decimator.slot_next >= 7'd98)
            sample_view <= inputs[2];

    // Show reset_fault at the same edges
    // In the guard cycle at ff both floating lines leak up through the
    // receivers' threshold about 0.4 us after row 0 drove them low, and the
    // decimator raises reset_fault at that slot, between time points.
    logic fault_view = 1'b0;

    always @(posedge sclk)
        if (decimator.slot_next == 7'd0 || decimator.slot_next >= 7'd98)
            fault_view <= reset_fault;

    // Stop the run if the shown bit ever differs from the decimator's own sample
    always @(negedge sclk)
        if (decimator.aligned && (decimator.slot == 7'd0 || decimator.slot >= 7'd98)
                && sample_view !== decimator.column_sample[0])
            $fatal(1, "cosim: shown column bit %b, decimator's sample %b in slot %0d",
                   sample_view, decimator.column_sample[0], decimator.slot);

    // Mark the slot-0 edge of every cycle once aligned
    // The measurement places the sample instants from this mark, so that they
    // are the edges of the clock that the decimator really ran on.
    assign slot_mark = decimator.aligned && (decimator.slot == 7'd0);

    assign outputs = {pix_rst_dark, rd_count, slot_mark, sample_view, fault_view, settled, frame_done, pix_rst};

endmodule
