// Decimator logic testbench

`timescale 1ns/1ps

module ladcol_logic_tb;

    // Frame 4's guard cycle starts exactly 398 cycles after alignment, so it
    // is the first settled frame and sits on the boundary.
    parameter int SETTLE_CYCLES = 398;

    localparam int ROWS = 100;
    localparam real SLOT_NS = 10.0;
    localparam real CYCLE_NS = 1000.0;
    localparam int HELD_ROW = 3;
    localparam int FRAMES = 6;
    localparam real RESET_RELEASE_NS = 2503.3;
    localparam real SYNC_ENABLE_NS = 5437.0;
    localparam real WATCHDOG_NS = 6.0e6;

    logic            sclk = 1'b0;
    logic            rst_n = 1'b0;
    logic            sync_enable = 1'b0;
    logic            plant = 1'b0;
    logic [1:0]      frame_sel = 2'd0;
    logic [6:0]      rd_row = 7'(HELD_ROW);
    logic [ROWS-1:0] row_clk = '0;
    wire  [ROWS-1:0] bits;
    wire             sync, col;
    wire             pix_rst, frame_done, settled, reset_fault;
    wire  [12:0]     rd_count;

    // Wire-OR the rows onto the column
    // The tri-state drivers share the line, so a 1 from any row wins.
    assign col = (|bits) | plant;
    assign sync = row_clk[0] & sync_enable;

    ladcol_decimator #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .sclk        (sclk),
        .rst_n       (rst_n),
        .sync        (sync),
        .col         (col),
        .frame_sel   (frame_sel),
        .pix_rst     (pix_rst),
        .rd_row      (rd_row),
        .rd_count    (rd_count),
        .frame_done  (frame_done),
        .settled     (settled),
        .reset_fault (reset_fault)
    );

    // Give each row its photocurrent
    function automatic real row_current(input int row);
        case (row)
            0:       return 0.0;
            1:       return 80e-9;
            2:       return 95e-9;
            3:       return 60e-9;
            4:       return 4e-9;
            98:      return 4e-9;
            99:      return 10e-9;
            default: return ((row * 37) % 81) * 1e-9 + (row % 3) * 0.31e-9;
        endcase
    endfunction

    // Place a channel model in every row
    for (genvar row = 0; row < ROWS; row++) begin : channel
        real iph;
        real vint;

        initial iph = row_current(row);

        ladcol_channel model (
            .clk     (row_clk[row]),
            .rst     (pix_rst),
            .iph     (iph),
            .bit_out (bits[row]),
            .vint    (vint)
        );
    end

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 30)
            $display("logic_tb: FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition)
            fail(what);
    endtask

    function automatic int frame_length(input logic [1:0] code);
        return code == 2'd0 ? 128 : code == 2'd1 ? 512 : 4096;
    endfunction

    // Track frames from the fall of pix_rst
    int      frame_index = 0;
    int      frame_cycles = 0;
    realtime guard_start = 0.0;
    realtime first_sync = -1.0;
    realtime high_since = -1.0;
    int      done_pulses = 0;
    int      frames_done = 0;
    int      counted [ROWS];
    int      finished [ROWS];
    logic [12:0] shown_count = 13'd0;
    logic    shown_settled = 1'b0;
    bit      sweeping = 1'b0;
    realtime fault_plant = -1.0;

    function automatic bit frame_settled(input realtime guard);
        return (guard - first_sync) / CYCLE_NS >= SETTLE_CYCLES - 0.5;
    endfunction

    // Drive the row pulses and count each row's own bit
    initial
        forever
            for (int slot = 0; slot < ROWS; slot++) begin
                logic [ROWS-1:0] pulse;
                realtime start;
                int cycle;

                pulse = '0;
                pulse[slot] = 1'b1;
                row_clk = pulse;
                start = $realtime;
                #(SLOT_NS / 2);

                if ((bits & ~pulse) != '0)
                    fail($sformatf("rows other than %0d drive the column", slot));
                if (frame_index > 0) begin
                    cycle = $rtoi((start - guard_start + 0.5) / CYCLE_NS);
                    if (cycle >= 1 && cycle <= frame_cycles && bits[slot] === 1'b1)
                        counted[slot]++;
                end
                #(SLOT_NS / 2);
            end

    // Raise sclk 7.5 ns into each slot
    initial begin
        #7.5;
        forever begin
            sclk = 1'b1;
            #5 sclk = 1'b0;
            #5;
        end
    end

    // Release reset mid-cycle, then gate sync on mid-slot
    initial begin
        #(RESET_RELEASE_NS) rst_n = 1'b1;
        #(SYNC_ENABLE_NS - RESET_RELEASE_NS) sync_enable = 1'b1;
    end

    always @(posedge sync)
        if (first_sync < 0.0)
            first_sync = $realtime;

    // Check the pix_rst sequence
    always @(pix_rst) begin
        realtime now;

        now = $realtime;
        if (pix_rst === 1'b1) begin
            high_since = now;
            if (frame_index > 0) begin
                expect_true(now > guard_start + (frame_cycles + 1) * CYCLE_NS + (ROWS - 1) * SLOT_NS,
                    $sformatf("pix_rst rises %0.1f ns into frame %0d, before row %0d's pulse in cycle F + 1",
                              now - guard_start, frame_index, ROWS - 1));
                expect_true(now < guard_start + (frame_cycles + 2) * CYCLE_NS,
                    $sformatf("pix_rst rises %0.1f ns into frame %0d, after cycle F + 1",
                              now - guard_start, frame_index));
            end
        end else if (pix_rst === 1'b0) begin
            realtime guard;

            guard = $ceil(now / CYCLE_NS - 1e-6) * CYCLE_NS;
            expect_true(guard - now < SLOT_NS,
                $sformatf("pix_rst falls %0.1f ns before a cycle starts, not in slot 99", guard - now));
            expect_true(high_since >= 0.0 && guard - high_since >= 2 * CYCLE_NS - 1e-3,
                $sformatf("pix_rst high for %0.1f ns before the guard cycle", guard - high_since));

            if (frame_index == 0)
                expect_true(first_sync >= 0.0 && guard == first_sync + 2 * CYCLE_NS,
                    $sformatf("first guard cycle at %0.1f ns, sync first seen at %0.1f ns", guard, first_sync));
            else begin
                expect_true(guard == guard_start + (frame_cycles + 4) * CYCLE_NS,
                    $sformatf("guard cycle of frame %0d at %0.1f ns, %0.1f ns after the last",
                              frame_index + 1, guard, guard - guard_start));
                expect_true(done_pulses == 1,
                    $sformatf("%0d frame_done pulses in frame %0d", done_pulses, frame_index));
            end

            frame_index++;
            guard_start = guard;
            frame_cycles = frame_length(frame_sel);
            done_pulses = 0;
            for (int row = 0; row < ROWS; row++)
                counted[row] = 0;
            $display("logic_tb: frame %0d, guard cycle at %0.1f ns, F = %0d, settled expected %0d",
                     frame_index, guard, frame_cycles, frame_settled(guard));
        end else if (now > 20.0) begin
            fail("pix_rst unknown");
        end
    end

    // Plant a 1 before a guard cycle, then in one
    initial begin
        wait (frame_index == 1);
        #(guard_start + (frame_cycles + 4) * CYCLE_NS - SLOT_NS - $realtime);
        plant = 1'b1;
        #(SLOT_NS) plant = 1'b0;

        wait (frame_index == 5);
        #(guard_start - $realtime);
        fault_plant = $realtime;
        plant = 1'b1;
        #(SLOT_NS) plant = 1'b0;
    end

    // Check the outputs at each falling sclk edge
    logic frame_done_before = 1'b0;
    bit   settled_early = 1'b0;

    always @(negedge sclk) begin
        realtime now;

        now = $realtime;
        if (rst_n === 1'b1 && now > RESET_RELEASE_NS + 30.0) begin
            if (fault_plant < 0.0 || now < fault_plant)
                expect_true(reset_fault === 1'b0, "reset_fault raised with no 1 in a guard cycle");
            else if (now > fault_plant + 4 * SLOT_NS)
                expect_true(reset_fault === 1'b1, "reset_fault not raised by a 1 in the guard cycle");

            if (frame_done === 1'b1) begin
                expect_true(frame_done_before === 1'b0, "frame_done high for more than one sclk cycle");
                expect_true(frame_index > 0 && now > guard_start + (frame_cycles + 1) * CYCLE_NS
                            && now < guard_start + (frame_cycles + 2) * CYCLE_NS,
                    $sformatf("frame_done %0.1f ns into frame %0d, not in cycle F + 1", now - guard_start, frame_index));
                done_pulses++;
                frames_done++;
                for (int row = 0; row < ROWS; row++)
                    finished[row] = counted[row];
                shown_count = 13'(finished[HELD_ROW]);
                shown_settled = frame_settled(guard_start);
                expect_true(rd_count === shown_count,
                    $sformatf("row %0d reads %0d when frame_done is seen, expected %0d",
                              HELD_ROW, rd_count, shown_count));
                $display("logic_tb: frame %0d done, row %0d counts %0d, settled %0d",
                         frame_index, HELD_ROW, finished[HELD_ROW], settled);
            end else begin
                expect_true(frame_done === 1'b0, "frame_done unknown");
            end
            frame_done_before = frame_done;

            if (frame_done !== 1'b1 && !sweeping)
                expect_true(rd_count === shown_count,
                    $sformatf("row %0d reads %0d, expected %0d", HELD_ROW, rd_count, shown_count));
            // Accept settled one sclk cycle ahead of frame_done, because it is
            // loaded with the result store and rd_count follows one edge later.
            if (settled_early && frame_done !== 1'b1)
                fail($sformatf("settled changed in frame %0d with no frame_done", frame_index));
            settled_early = settled !== shown_settled && frame_done !== 1'b1;
            if (!settled_early)
                expect_true(settled === shown_settled,
                    $sformatf("settled %b in frame %0d, expected %0d", settled, frame_index, shown_settled));
        end
    end

    // Read every row after frame_done, then move to the next frame length
    always @(posedge frame_done) begin
        @(negedge sclk);
        sweeping = 1'b1;
        for (int row = 0; row < ROWS; row++) begin
            rd_row = 7'(row);
            @(negedge sclk);
            expect_true(rd_count === 13'(finished[row]),
                $sformatf("frame %0d (F = %0d): row %0d reads %0d, the models drove %0d ones",
                          frame_index, frame_cycles, row, rd_count, finished[row]));
        end
        rd_row = 7'(HELD_ROW);
        @(negedge sclk);
        sweeping = 1'b0;

        if (frames_done == 4)
            frame_sel = 2'd1;
        else if (frames_done == 5)
            frame_sel = 2'd2;
        else if (frames_done == FRAMES)
            finish_run();
    end

    // Report the run
    task automatic finish_run();
        expect_true(frames_done == FRAMES, $sformatf("%0d frames done, expected %0d", frames_done, FRAMES));
        expect_true(fault_plant >= 0.0 && reset_fault === 1'b1, "the guard cycle 1 was not planted or not flagged");
        $display("logic_tb: %0d frames, %0d checks", frames_done, checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(WATCHDOG_NS);
        fail($sformatf("time-out after %0d frames", frames_done));
        $display("logic_tb: %0d frames, %0d checks", frames_done, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
