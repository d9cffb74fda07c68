// LADCOL column decimator

`timescale 1ns/1ps

module ladcol_decimator #(
    parameter int NUM_COLUMNS = 4,
    // A 4 nA light step after a long dark spell brings M2 within 0.5 % of its
    // final current only after 4.66 ms at ss, the slowest power-up case.
    parameter int SETTLE_CYCLES = 4700,
    parameter int DARK_ROW = 1,
    // The dark pixel's photodiode approaches its level from below in weak
    // inversion after power-up, and its mirror carries about 0.57 pC / t in
    // excess: 148 pA at 4.7 ms, under 4 pA at 150 ms.
    parameter int DARK_SETTLE_CYCLES = 150000,
    localparam int COLUMN_BITS = NUM_COLUMNS > 1 ? $clog2(NUM_COLUMNS) : 1
) (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        sync,
    input  logic [NUM_COLUMNS-1:0] col,
    input  logic [1:0]  frame_sel,
    output logic        pix_rst,
    output logic        pix_rst_dark,
    input  logic [COLUMN_BITS-1:0] rd_col,
    input  logic [6:0]  rd_row,
    output logic [12:0] rd_count,
    output logic [23:0] rd_dark,
    output logic [31:0] rd_cycles,
    output logic        frame_done,
    output logic        settled,
    output logic        dark_settled,
    output logic        reset_fault
);

    localparam int ROWS = 100;
    localparam int LAST_SLOT = ROWS - 1;
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int DARK_WAIT_WIDTH = $clog2(DARK_SETTLE_CYCLES + 1);

    // Release reset synchronously
    logic reset_meta, reset_done;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end
    end

    // Sample the columns and track their slot
    // column_sample, slot and cycle always describe the same sclk edge: the
    // edge 7.5 ns into slot `slot` of frame cycle `cycle`.
    logic        aligned;
    logic [NUM_COLUMNS-1:0] column_sample;
    logic [6:0]  slot;
    logic [12:0] cycle;
    logic [1:0]  frame_code;

    logic [6:0] slot_next;
    logic       cycle_start;

    assign slot_next = (sync || slot == 7'(LAST_SLOT)) ? 7'd0 : slot + 7'd1;
    assign cycle_start = (slot_next == 7'd0);

    // Decode the frame length
    function automatic logic [12:0] frame_length(input logic [1:0] code);
        case (code)
            2'd0:    return 13'd128;
            2'd1:    return 13'd512;
            default: return 13'd4096;
        endcase
    endfunction

    // Number the cycles of a frame from the guard cycle
    //   0            guard, bits must be 0
    //   1 .. F       counted
    //   F + 1        spare, pixels still run for the last samples
    //   F + 2, F + 3 pixel reset
    logic [12:0] frame_cycles;
    logic [12:0] last_cycle;

    assign frame_cycles = frame_length(frame_code);
    assign last_cycle = frame_cycles + 13'd3;

    // Count cycles since alignment for the settling flag
    logic [SETTLE_WIDTH-1:0] elapsed;
    logic [SETTLE_WIDTH-1:0] elapsed_next;
    logic                    frame_settled;

    assign elapsed_next = (elapsed == SETTLE_WIDTH'(SETTLE_CYCLES)) ? elapsed : elapsed + 1'b1;

    // Count cycles since alignment for the dark pixel's reset
    logic [DARK_WAIT_WIDTH-1:0] dark_wait;

    always_ff @(posedge sclk or negedge reset_done) begin
        if (!reset_done) begin
            aligned       <= 1'b0;
            column_sample <= '0;
            slot          <= 7'd0;
            cycle         <= 13'd0;
            frame_code    <= 2'd0;
            elapsed       <= '0;
            frame_settled <= 1'b0;
            pix_rst       <= 1'b1;
            dark_wait     <= '0;
            pix_rst_dark  <= 1'b1;
        end else begin
            column_sample <= col;

            if (!aligned) begin
                // Start with the two reset cycles at the first row 0 pulse
                if (sync) begin
                    aligned    <= 1'b1;
                    slot       <= 7'd0;
                    frame_code <= frame_sel;
                    cycle      <= frame_length(frame_sel) + 13'd2;
                end
            end else begin
                slot <= slot_next;

                if (cycle_start) begin
                    elapsed <= elapsed_next;
                    if (pix_rst_dark)
                        dark_wait <= dark_wait + 1'b1;
                    if (cycle == last_cycle) begin
                        cycle         <= 13'd0;
                        frame_code    <= frame_sel;
                        frame_settled <= (elapsed_next == SETTLE_WIDTH'(SETTLE_CYCLES));
                    end else begin
                        cycle <= cycle + 13'd1;
                    end
                end

                // Switch the pixel reset at the last edge of a cycle
                // The edge in slot 99 is 2.5 ns before the cycle boundary, so
                // pix_rst falls before row 0's guard pulse and rises only after
                // row 99's last sample point in cycle F + 1.
                if (slot_next == 7'(LAST_SLOT))
                    pix_rst <= (cycle == frame_cycles + 13'd1) || (cycle == frame_cycles + 13'd2);

                // Release the dark pixel at the end of its last reset cycle
                if (slot_next == 7'(LAST_SLOT) && dark_wait == DARK_WAIT_WIDTH'(DARK_SETTLE_CYCLES - 1))
                    pix_rst_dark <= 1'b0;
            end
        end
    end

    // Accumulate counts in one circulating register per column
    // The word at the head always belongs to the row of the current sample,
    // because the register shifts once per slot and holds exactly one word per row.
    logic [NUM_COLUMNS-1:0][ROWS-1:0][12:0] counts;
    logic [NUM_COLUMNS-1:0][12:0] head_next;
    logic        in_guard;
    logic        in_count;

    assign in_guard = aligned && (cycle == 13'd0);
    assign in_count = aligned && (cycle != 13'd0) && (cycle <= frame_cycles);

    for (genvar column = 0; column < NUM_COLUMNS; column++) begin : count_store
        assign head_next[column] = in_guard ? 13'd0 : counts[column][0] + 13'(in_count && column_sample[column]);

        always_ff @(posedge sclk)
            counts[column] <= {head_next[column], counts[column][LAST_SLOT:1]};
    end

    // Count the dark row's ones in every column, and its cycles
    // Counting starts one edge after pix_rst_dark falls, to leave out the
    // slot-99 sample taken at that edge while the dark pixels were still in
    // reset. The counters step at the same edge, and a copy of them covers
    // the same cycles.
    logic        dark_running;
    logic [NUM_COLUMNS-1:0][23:0] dark_ones;
    logic [31:0] dark_cycles;

    assign dark_settled = !pix_rst_dark;

    always_ff @(posedge sclk or negedge reset_done) begin
        if (!reset_done) begin
            dark_running <= 1'b0;
            dark_ones    <= '0;
            dark_cycles  <= 32'd0;
        end else begin
            dark_running <= !pix_rst_dark;
            if (dark_running && slot == 7'(DARK_ROW)) begin
                for (int column = 0; column < NUM_COLUMNS; column++)
                    dark_ones[column] <= dark_ones[column] + 24'(column_sample[column]);
                dark_cycles <= dark_cycles + 32'd1;
            end
        end
    end

    // Copy the finished frame to the result store
    // Row 99's last count enters the register at the first edge of cycle F + 1,
    // after which word i is row i. The copy is made at the next edge.
    logic        store_frame;
    logic        stored;
    logic        copied;
    logic [NUM_COLUMNS-1:0][ROWS-1:0][12:0] results;
    logic [NUM_COLUMNS-1:0][23:0] stored_ones;
    logic [31:0] stored_cycles;

    assign store_frame = aligned && (cycle == frame_cycles + 13'd1) && (slot == 7'd0);

    // Select the column that the read port shows
    logic                  column_valid;
    logic [ROWS-1:0][12:0] column_results;

    assign column_valid = 32'(rd_col) < NUM_COLUMNS;
    assign column_results = results[rd_col];

    // Leave the result store out of reset, so that it maps onto enable flip-flops
    // A reset would put a load multiplexer in front of every bit. The read
    // port shows 0 until the first copy instead.
    always_ff @(posedge sclk)
        if (store_frame)
            results <= counts;

    always_ff @(posedge sclk or negedge reset_done) begin
        if (!reset_done) begin
            copied      <= 1'b0;
            stored      <= 1'b0;
            frame_done  <= 1'b0;
            settled     <= 1'b0;
            reset_fault <= 1'b0;
            rd_count    <= 13'd0;
            stored_ones   <= '0;
            stored_cycles <= 32'd0;
            rd_dark       <= 24'd0;
            rd_cycles     <= 32'd0;
        end else begin
            if (store_frame) begin
                copied        <= 1'b1;
                settled       <= frame_settled;
                stored_ones   <= dark_ones;
                stored_cycles <= dark_cycles;
            end

            // Raise frame_done when rd_count already shows the new frame
            stored     <= store_frame;
            frame_done <= stored;

            // Leave the dark row out of the guard check, because it is never
            // reset and its guard-cycle bit is a real decision.
            if (in_guard && (|column_sample) && slot != 7'(DARK_ROW))
                reset_fault <= 1'b1;

            // Read 0 from a row or column outside the array
            rd_count  <= (copied && column_valid && rd_row < 7'(ROWS)) ? column_results[rd_row] : 13'd0;
            rd_dark   <= column_valid ? stored_ones[rd_col] : 24'd0;
            rd_cycles <= stored_cycles;
        end
    end

endmodule
