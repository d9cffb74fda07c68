// Decimator reset test

`timescale 1ns/1ps

module ladcol_reset_tb;

    // Release the dark pixel well before the first frame's copy, so that the
    // dark counters run in the test.
    parameter int DARK_SETTLE_CYCLES = 50;
    parameter int NUM_COLUMNS = 4;

    localparam int COLUMN_BITS = NUM_COLUMNS > 1 ? $clog2(NUM_COLUMNS) : 1;
    localparam int ROWS = 100;
    localparam int OUTPUT_BITS = 75;
    localparam real SLOT_NS = 10.0;
    localparam real RESET_ASSERT_NS = 2.0;
    localparam real RESET_RELEASE_NS = 3251.7;
    localparam real WATCHDOG_NS = 400.0e3;

    logic            sclk = 1'b0;
    logic            rst_n = 1'b1;
    logic [1:0]      frame_sel = 2'd0;
    logic [COLUMN_BITS-1:0] rd_col = '0;
    logic [6:0]      rd_row = 7'd0;
    logic [ROWS-1:0] row_clk = '0;
    wire             sync;
    wire  [NUM_COLUMNS-1:0] col;
    wire             pix_rst, pix_rst_dark, frame_done, settled, dark_settled, reset_fault;
    wire  [12:0]     rd_count;
    wire  [23:0]     rd_dark;
    wire  [31:0]     rd_cycles;

    // Take sync from row 0, and a 1 in every pulse of the dark row 1 and of row 7 + c in column c
    assign sync = row_clk[0];

    for (genvar column = 0; column < NUM_COLUMNS; column++) begin : line
        assign col[column] = row_clk[1] | row_clk[7 + column];
    end

    ladcol_decimator #(.NUM_COLUMNS(NUM_COLUMNS), .DARK_SETTLE_CYCLES(DARK_SETTLE_CYCLES)) dut (
        .sclk         (sclk),
        .rst_n        (rst_n),
        .sync         (sync),
        .col          (col),
        .frame_sel    (frame_sel),
        .pix_rst      (pix_rst),
        .pix_rst_dark (pix_rst_dark),
        .rd_col       (rd_col),
        .rd_row       (rd_row),
        .rd_count     (rd_count),
        .rd_dark      (rd_dark),
        .rd_cycles    (rd_cycles),
        .frame_done   (frame_done),
        .settled      (settled),
        .dark_settled (dark_settled),
        .reset_fault  (reset_fault)
    );

    // Drive the row pulses and sclk
    initial
        forever
            for (int slot = 0; slot < ROWS; slot++) begin
                logic [ROWS-1:0] pulse;

                pulse = '0;
                pulse[slot] = 1'b1;
                row_clk = pulse;
                #(SLOT_NS);
            end

    initial begin
        #7.5;
        forever begin
            sclk = 1'b1;
            #5 sclk = 1'b0;
            #5;
        end
    end

    // Assert reset with every input driven, release it mid-cycle
    initial begin
        #(RESET_ASSERT_NS) rst_n = 1'b0;
        #(RESET_RELEASE_NS - RESET_ASSERT_NS) rst_n = 1'b1;
    end

    // Step the read row every sclk cycle, and the column after every row address
    always @(negedge sclk) begin
        rd_row <= rd_row + 7'd1;
        if (rd_row == 7'd127)
            rd_col <= rd_col + 1'b1;
    end

    // Sample every output bit at each falling sclk edge after reset
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;
    int frames_done = 0;

    assign outputs = {pix_rst, pix_rst_dark, frame_done, settled, dark_settled, reset_fault, rd_cycles, rd_dark,
                      rd_count};

    always @(negedge sclk)
        if ($realtime > RESET_ASSERT_NS) begin
            samples++;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                    if (!unknown[index])
                        $display("reset_tb: output bit %0d unknown at %0.1f ns", index, $realtime);
                    unknown[index] = 1'b1;
                end

            if (frame_done === 1'b1) begin
                frames_done++;
                $display("reset_tb: frame_done at %0.1f ns, %0d dark ones in %0d cycles", $realtime, rd_dark, rd_cycles);
            end
        end

    // Stop after every row address of every column address is read twice after the first frame_done
    initial begin
        wait (frames_done == 1);
        repeat (2 * 128 * (1 << COLUMN_BITS)) @(negedge sclk);
        report();
    end

    initial begin
        #(WATCHDOG_NS);
        $display("reset_tb: time-out before the first frame_done");
        report();
    end

    task automatic report();
        int count = 0;

        for (int index = 0; index < OUTPUT_BITS; index++)
            count += unknown[index];
        $display("reset_tb: %0d samples of %0d output bits, %0d frames done", samples, OUTPUT_BITS, frames_done);
        if (frames_done == 0)
            $display("reset_tb: no frame finished");
        else
            $display("unknown_outputs = %0d", count);
        $finish;
    endtask

endmodule
