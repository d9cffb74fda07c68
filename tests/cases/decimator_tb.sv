// Decimator directed testbench

`timescale 1ns/1ps

module decimator_tb;

    parameter int SETTLE_CYCLES = 300;
    parameter int NUM_COLUMNS = 4;

    localparam int COLUMN_BITS = NUM_COLUMNS > 1 ? $clog2(NUM_COLUMNS) : 1;
    localparam int ROWS = 100;
    localparam int FULL_SCALE = 80;

    logic        sclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sync = 1'b0;
    logic [NUM_COLUMNS-1:0] col = '0;
    logic [1:0]  frame_sel = 2'd0;
    logic [COLUMN_BITS-1:0] rd_col = '0;
    logic [6:0]  rd_row = 7'd0;
    wire         pix_rst, frame_done, settled, reset_fault;
    wire  [12:0] rd_count;

    ladcol_decimator #(.NUM_COLUMNS(NUM_COLUMNS), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .sclk        (sclk),
        .rst_n       (rst_n),
        .sync        (sync),
        .col         (col),
        .frame_sel   (frame_sel),
        .pix_rst     (pix_rst),
        .rd_col      (rd_col),
        .rd_row      (rd_row),
        .rd_count    (rd_count),
        .frame_done  (frame_done),
        .settled     (settled),
        .reset_fault (reset_fault)
    );

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("decimator_tb: FAIL at %0t ns: %s", $time, what);
    endtask

    function automatic int frame_length(input logic [1:0] code);
        return code == 2'd0 ? 128 : code == 2'd1 ? 512 : 4096;
    endfunction

    // Model each pixel as a first-order loop of ones density level / 80
    // The levels differ from column to column in every row.
    int   level [NUM_COLUMNS][ROWS];
    int   residue [NUM_COLUMNS][ROWS];
    logic decided [NUM_COLUMNS][ROWS];

    initial
        for (int column = 0; column < NUM_COLUMNS; column++)
            for (int row = 0; row < ROWS; row++) begin
                level[column][row] = (row * 29 + column * 17 + 3) % (FULL_SCALE + 1);
                residue[column][row] = 0;
                decided[column][row] = 1'b0;
            end

    function automatic logic pixel_bit(input int column, input int row);
        logic bit_out;
        if (pix_rst !== 1'b0) begin
            residue[column][row] = 0;
            decided[column][row] = 1'b0;
            return 1'b0;
        end
        bit_out = decided[column][row];
        residue[column][row] += level[column][row] - (bit_out ? FULL_SCALE : 0);
        decided[column][row] = residue[column][row] >= FULL_SCALE / 2;
        return bit_out;
    endfunction

    // Track frames as seen from the slot clock
    bit   tracking = 1'b0;
    bit   cycle_in_reset = 1'b1;
    int   frame_cycle = -1;
    int   frame_cycles = 0;
    int   frame_index = 0;
    bit   frames_started = 1'b0;
    int   low_cycles = 0;
    int   high_cycles = 0;
    int   aligned_cycle = 0;
    int   done_pulses = 0;
    bit   expect_settled = 1'b0;
    bit   expect_fault = 1'b0;
    int   inject_frame = -1;
    int   inject_column = NUM_COLUMNS - 1;
    int   inject_row = 17;
    int   counted [NUM_COLUMNS][ROWS];
    int   finished [NUM_COLUMNS][ROWS];
    bit   finished_settled = 1'b0;
    logic pix_rst_at_slot = 1'b1;

    task automatic begin_cycle();
        bit was_in_reset = cycle_in_reset;
        cycle_in_reset = pix_rst;
        aligned_cycle++;
        if (!tracking)
            return;

        if (was_in_reset && !pix_rst) begin
            if (frame_cycle >= 0) begin
                if (high_cycles != 2)
                    fail($sformatf("pix_rst high for %0d cycles, not 2", high_cycles));
                if (done_pulses != 1)
                    fail($sformatf("%0d frame_done pulses in frame %0d", done_pulses, frame_index));
            end else begin
                aligned_cycle = 2;
            end
            if (frames_started)
                frame_index++;
            frames_started = 1'b1;
            frame_cycle = 0;
            frame_cycles = frame_length(frame_sel);
            low_cycles = 1;
            high_cycles = 0;
            done_pulses = 0;
            expect_settled = aligned_cycle >= SETTLE_CYCLES;
            for (int column = 0; column < NUM_COLUMNS; column++)
                for (int row = 0; row < ROWS; row++)
                    counted[column][row] = 0;
            $display("decimator_tb: frame %0d starts at %0t ns, F = %0d", frame_index, $time, frame_cycles);
        end else if (!pix_rst && frame_cycle >= 0) begin
            frame_cycle++;
            low_cycles++;
            if (frame_cycle == frame_cycles + 1) begin
                for (int column = 0; column < NUM_COLUMNS; column++)
                    for (int row = 0; row < ROWS; row++)
                        finished[column][row] = counted[column][row];
                finished_settled = expect_settled;
            end
        end else if (pix_rst && frame_cycle >= 0) begin
            if (!was_in_reset && low_cycles != frame_cycles + 2)
                fail($sformatf("pix_rst low for %0d cycles, not F + 2 = %0d", low_cycles, frame_cycles + 2));
            high_cycles++;
        end
    endtask

    // Drive the slots
    initial begin
        forever
            for (int slot = 0; slot < ROWS; slot++) begin
                if (slot == 0)
                    begin_cycle();
                else if (tracking && pix_rst !== pix_rst_at_slot)
                    fail($sformatf("pix_rst moved inside a cycle, slot %0d", slot));
                pix_rst_at_slot = pix_rst;

                sync = slot == 0;
                for (int column = 0; column < NUM_COLUMNS; column++) begin
                    col[column] = pixel_bit(column, slot);
                    if (tracking && frame_cycle >= 1 && frame_cycle <= frame_cycles)
                        counted[column][slot] += col[column];
                end
                if (frame_cycle == 0 && frame_index == inject_frame && slot == inject_row && !pix_rst) begin
                    col[inject_column] = 1'b1;
                    expect_fault = 1'b1;
                end

                #2.5 sclk = 1'b0;
                #5.0 sclk = 1'b1;
                #2.5;
            end
    end

    // Check outputs at every edge
    // Icarus returns 1 from $isunknown on a concatenation of known wires, so
    // unknown outputs are found by reduction XOR instead.
    always @(posedge sclk) begin
        #1;
        if ((^{pix_rst, frame_done, settled, reset_fault, rd_count}) === 1'bx)
            fail("unknown output");
        if (rst_n && !expect_fault && reset_fault)
            fail("reset_fault without a guard-cycle one");
    end

    // Read back every row after frame_done
    event read_back;

    // The reads of all columns last past the next frame's start, so the frame's number is kept.
    always @(posedge frame_done) begin
        int frame;

        frame = frame_index;
        if (frame_cycle != frame_cycles + 1)
            fail($sformatf("frame_done in frame cycle %0d", frame_cycle));
        done_pulses++;
        if (settled !== finished_settled)
            fail($sformatf("settled %b, expected %b", settled, finished_settled));
        @(posedge sclk);
        #1;
        if (frame_done)
            fail("frame_done longer than one sclk period");

        for (int column = 0; column < NUM_COLUMNS; column++)
            for (int row = 0; row <= ROWS; row++) begin
                @(negedge sclk) begin
                    rd_col = COLUMN_BITS'(column);
                    rd_row = row == ROWS ? 7'd127 : 7'(row);
                end
                @(posedge sclk);
                #1;
                if (row == ROWS) begin
                    if (rd_count !== 13'd0)
                        fail($sformatf("rd_count not 0 for a row outside column %0d", column));
                end else if (rd_count !== 13'(finished[column][row])) begin
                    fail($sformatf("column %0d row %0d count %0d, expected %0d", column, row, rd_count,
                                   finished[column][row]));
                end
            end
        $display("decimator_tb: frame %0d read back, column 1 row 25 = %0d, settled = %b, reset_fault = %b",
                 frame, finished[1][25], settled, reset_fault);
        -> read_back;
    end

    // Run the sequence
    task automatic wait_frames(input int count);
        repeat (count) @(read_back);
    endtask

    task automatic finish_run();
        $display("decimator_tb: %0d frames checked", frame_index + 1);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        $timeformat(-9, 1, "", 0);

        // Hold reset
        #20;
        if (!(pix_rst === 1'b1 && frame_done === 1'b0 && settled === 1'b0 && reset_fault === 1'b0
              && rd_count === 13'd0))
            fail("outputs during reset");

        // Release off the slot grid
        #313.3 rst_n = 1'b1;
        tracking = 1'b1;
        inject_frame = 2;
        wait_frames(3);
        if (reset_fault !== 1'b1)
            fail("guard-cycle one not flagged");
        wait_frames(1);
        if (reset_fault !== 1'b1)
            fail("reset_fault not sticky");
        if ($test$plusargs("quick"))
            finish_run();

        // Reset in the middle of a frame
        repeat (20_000) @(posedge sclk);
        #3.1 rst_n = 1'b0;
        #0.5;
        if (!(pix_rst === 1'b1 && reset_fault === 1'b0 && frame_done === 1'b0 && settled === 1'b0))
            fail("outputs after an asynchronous reset");
        tracking = 1'b0;
        expect_fault = 1'b0;
        inject_frame = -1;
        frame_cycle = -1;
        frame_sel = 2'd1;
        #1000 rst_n = 1'b1;
        tracking = 1'b1;

        // Change the frame length during a frame
        @(negedge pix_rst);
        repeat (1000) @(posedge sclk);
        frame_sel = 2'd3;
        wait_frames(2);

        finish_run();
    end

endmodule
