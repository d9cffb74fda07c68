// Decimator logic testbench

`timescale 1ns/1ps

module ladcol_logic_tb;

    // Frame 4's guard cycle starts exactly 398 cycles after alignment, so it
    // is the first settled frame and sits on the boundary.
    parameter int SETTLE_CYCLES = 398;

    // The dark pixel is released 200 cycles after alignment, inside frame 2's
    // counted cycles, so frame 1 reads no dark cycles and frame 2 a part frame.
    parameter int DARK_SETTLE_CYCLES = 200;

    parameter int NUM_COLUMNS = 4;

    localparam int COLUMN_BITS = NUM_COLUMNS > 1 ? $clog2(NUM_COLUMNS) : 1;
    localparam int ROWS = 100;
    localparam real SLOT_NS = 10.0;
    localparam real CYCLE_NS = 1000.0;
    localparam int HELD_COLUMN = NUM_COLUMNS / 2;
    localparam int HELD_ROW = 3;
    localparam int FAULT_COLUMN = NUM_COLUMNS - 1;
    localparam int DARK_ROW = 1;
    localparam int SIGNAL_ROW = 6;
    localparam real FULL_SCALE = 80e-9;
    // One count of quantization in the row's frame and one in the dark
    // window, and half a count to spare
    localparam real CORRECTION_TOLERANCE = 2.5;
    localparam int FRAMES = 6;
    localparam real RESET_RELEASE_NS = 2503.3;
    localparam real SYNC_ENABLE_NS = 5437.0;
    localparam real WATCHDOG_NS = 6.0e6;
    localparam real DARK_FALL_NS = DARK_SETTLE_CYCLES * CYCLE_NS - 2.5;

    // Preload the dark counters after frame 3's read so that all of them wrap
    // in frame 5's window, because reaching 2^24 ones takes about 10^9 cycles.
    // The ones of column c start 5 + 2c short of the wrap, which no column
    // reaches within frame 4.
    localparam longint PRELOAD_ONES = (longint'(1) << 24) - 5;
    localparam longint PRELOAD_CYCLES = (longint'(1) << 32) - 300;

    logic                         sclk = 1'b0;
    logic                         rst_n = 1'b0;
    logic                         sync_enable = 1'b0;
    logic [NUM_COLUMNS-1:0]       plant = '0;
    logic [1:0]                   frame_sel = 2'd0;
    logic [COLUMN_BITS-1:0]       rd_col = COLUMN_BITS'(HELD_COLUMN);
    logic [6:0]                   rd_row = 7'(HELD_ROW);
    logic [ROWS-1:0]              row_clk = '0;
    wire  [NUM_COLUMNS-1:0][ROWS-1:0] bits;
    wire  [NUM_COLUMNS-1:0]       col;
    wire                          sync;
    wire                          pix_rst, pix_rst_dark, frame_done, settled, dark_settled, reset_fault;
    wire  [12:0]                  rd_count;
    wire  [23:0]                  rd_dark;
    wire  [31:0]                  rd_cycles;

    // Wire-OR each column's rows onto its line
    // The tri-state drivers share the line, so a 1 from any row wins.
    for (genvar column = 0; column < NUM_COLUMNS; column++) begin : line
        assign col[column] = (|bits[column]) | plant[column];
    end
    assign sync = row_clk[0] & sync_enable;

    ladcol_decimator #(
        .NUM_COLUMNS        (NUM_COLUMNS),
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .DARK_ROW           (DARK_ROW),
        .DARK_SETTLE_CYCLES (DARK_SETTLE_CYCLES)
    ) dut (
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

    // Give each row of each column its photocurrent
    // The dark rows leak as at 70 C and above, a different leak in every
    // column, and each signal row carries its column's leakage on top of its
    // light. Every other row differs from the same row of the other columns,
    // so a count read from the wrong column or row is seen.
    function automatic real dark_current(input int column);
        return (0.016 + 0.004 * column) * FULL_SCALE;
    endfunction

    function automatic real signal_current(input int column);
        return (30.0 - 6.0 * column) * 1e-9;
    endfunction

    function automatic real row_current(input int column, input int row);
        if (row == DARK_ROW)
            return dark_current(column);
        if (row == SIGNAL_ROW)
            return signal_current(column) + dark_current(column);
        if (column == 0)
            case (row)
                0:  return 0.0;
                2:  return 95e-9;
                3:  return 60e-9;
                4:  return 4e-9;
                5:  return 80e-9;
                98: return 4e-9;
                99: return 10e-9;
                default: ;
            endcase
        return ((row * 37 + column * 29) % 81) * 1e-9 + ((row + column) % 3) * 0.31e-9;
    endfunction

    // Place a channel model in every row of every column, the dark rows on their own reset
    for (genvar column = 0; column < NUM_COLUMNS; column++) begin : column_models
        for (genvar row = 0; row < ROWS; row++) begin : channel
            localparam bit DARK = row == DARK_ROW;
            real iph;
            real vint;

            initial iph = row_current(column, row);

            ladcol_channel model (
                .clk     (row_clk[row]),
                .rst     (DARK ? pix_rst_dark : pix_rst),
                .iph     (iph),
                .bit_out (bits[column][row]),
                .vint    (vint)
            );
        end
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
    int      counted [NUM_COLUMNS][ROWS];
    int      finished [NUM_COLUMNS][ROWS];
    logic [12:0] shown_count = 13'd0;
    logic    shown_settled = 1'b0;
    bit      sweeping = 1'b0;
    realtime fault_plant = -1.0;
    realtime dark_plant = -1.0;

    // Track the dark rows from the fall of pix_rst_dark
    int      current_slot = 0;
    realtime dark_fall = -1.0;
    longint  dark_ones [NUM_COLUMNS];
    longint  dark_cycles = 0;
    longint  stored_ones [NUM_COLUMNS];
    longint  stored_cycles = 0;
    longint  read_ones [NUM_COLUMNS];
    longint  read_cycles = 0;
    logic [23:0] port_dark [NUM_COLUMNS];
    logic [31:0] port_cycles = 32'd0;
    longint  shown_ones = 0;
    longint  shown_cycles = 0;
    longint  released_ones [NUM_COLUMNS];
    longint  released_cycles = 0;
    int      dark_guard_ones [NUM_COLUMNS];
    bit      window_disturbed = 1'b0;
    int      windows_judged = 0;
    bit      ones_wrapped [NUM_COLUMNS];
    bit      cycles_wrapped = 1'b0;
    real     worst_error = 0.0;

    initial
        for (int column = 0; column < NUM_COLUMNS; column++)
            port_dark[column] = 24'd0;

    function automatic bit frame_settled(input realtime guard);
        return (guard - first_sync) / CYCLE_NS >= SETTLE_CYCLES - 0.5;
    endfunction

    // Drive the row pulses and count each row's own bit in every column
    initial
        forever
            for (int slot = 0; slot < ROWS; slot++) begin
                logic [ROWS-1:0] pulse;
                logic [ROWS-1:0] column_bits;
                realtime start;
                int cycle;

                pulse = '0;
                pulse[slot] = 1'b1;
                row_clk = pulse;
                current_slot = slot;
                start = $realtime;
                cycle = $rtoi((start - guard_start + 0.5) / CYCLE_NS);

                // Take the dark counts that this frame's copy holds, every dark slot before cycle F + 1
                if (slot == 0 && frame_index > 0 && cycle == frame_cycles + 1) begin
                    for (int column = 0; column < NUM_COLUMNS; column++)
                        stored_ones[column] = dark_ones[column];
                    stored_cycles = dark_cycles;
                end
                #(SLOT_NS / 2);

                for (int column = 0; column < NUM_COLUMNS; column++) begin
                    column_bits = bits[column];
                    if ((column_bits & ~pulse) != '0)
                        fail($sformatf("rows other than %0d drive column %0d", slot, column));
                    if (frame_index > 0 && cycle >= 1 && cycle <= frame_cycles && column_bits[slot] === 1'b1)
                        counted[column][slot]++;
                end

                // Count the lines in the dark slot, planted ones included
                if (slot == DARK_ROW && dark_fall >= 0.0 && start > dark_fall) begin
                    dark_cycles++;
                    released_cycles++;
                    for (int column = 0; column < NUM_COLUMNS; column++) begin
                        column_bits = bits[column];
                        dark_ones[column] += (col[column] === 1'b1);
                        released_ones[column] += (col[column] === 1'b1);
                        if (frame_index > 0 && cycle == 0 && column_bits[slot] === 1'b1)
                            dark_guard_ones[column]++;
                    end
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
            for (int column = 0; column < NUM_COLUMNS; column++)
                for (int row = 0; row < ROWS; row++)
                    counted[column][row] = 0;
            $display("logic_tb: frame %0d, guard cycle at %0.1f ns, F = %0d, settled expected %0d",
                     frame_index, guard, frame_cycles, frame_settled(guard));
        end else if (now > 20.0) begin
            fail("pix_rst unknown");
        end
    end

    // Check that pix_rst_dark falls once, at the slot-99 edge that ends its last reset cycle
    always @(pix_rst_dark) begin
        realtime now;

        now = $realtime;
        if (pix_rst_dark === 1'b0) begin
            expect_true(first_sync >= 0.0 && now == first_sync + DARK_FALL_NS,
                $sformatf("pix_rst_dark falls at %0.1f ns, sync first seen at %0.1f ns", now, first_sync));
            dark_fall = now;
            $display("logic_tb: pix_rst_dark falls at %0.1f ns, %0.4f cycles after sync",
                     now, (now - first_sync) / CYCLE_NS);
        end else if (pix_rst_dark === 1'b1) begin
            if (dark_fall >= 0.0)
                fail("pix_rst_dark rises again");
        end else if (now > 20.0) begin
            fail("pix_rst_dark unknown");
        end
    end

    // Plant a 1 before a guard cycle, then in one
    // Frame 1's plant, in every column, is in the last reset cycle. Frame 4's
    // is a 1 in the dark row's guard slot of every column, which must not
    // raise reset_fault. Frame 5's is in row 0 of the last column, which must.
    initial begin
        wait (frame_index == 1);
        #(guard_start + (frame_cycles + 4) * CYCLE_NS - SLOT_NS - $realtime);
        plant = '1;
        #(SLOT_NS) plant = '0;

        wait (frame_index == 4);
        #(guard_start + DARK_ROW * SLOT_NS - $realtime);
        dark_plant = $realtime;
        window_disturbed = 1'b1;
        plant = '1;
        #(SLOT_NS) plant = '0;

        wait (frame_index == 5);
        #(guard_start - $realtime);
        fault_plant = $realtime;
        plant[FAULT_COLUMN] = 1'b1;
        #(SLOT_NS) plant = '0;
    end

    // Check the outputs at each falling sclk edge
    logic frame_done_before = 1'b0;
    bit   settled_early = 1'b0;

    always @(negedge sclk) begin
        realtime now;

        now = $realtime;
        if (rst_n === 1'b1 && now > RESET_RELEASE_NS + 30.0) begin
            if (first_sync < 0.0 || now < first_sync + DARK_FALL_NS)
                expect_true(pix_rst_dark === 1'b1 && dark_settled === 1'b0,
                    $sformatf("pix_rst_dark %b, dark_settled %b before the dark pixels' release",
                              pix_rst_dark, dark_settled));
            else
                expect_true(pix_rst_dark === 1'b0 && dark_settled === 1'b1,
                    $sformatf("pix_rst_dark %b, dark_settled %b after the dark pixels' release",
                              pix_rst_dark, dark_settled));

            if (fault_plant < 0.0 || now < fault_plant)
                expect_true(reset_fault === 1'b0, "reset_fault raised with no 1 in a non-dark row's guard cycle");
            else if (now > fault_plant + 4 * SLOT_NS)
                expect_true(reset_fault === 1'b1, "reset_fault not raised by a 1 in the guard cycle");

            if (frame_done === 1'b1) begin
                expect_true(frame_done_before === 1'b0, "frame_done high for more than one sclk cycle");
                expect_true(frame_index > 0 && now > guard_start + (frame_cycles + 1) * CYCLE_NS
                            && now < guard_start + (frame_cycles + 2) * CYCLE_NS,
                    $sformatf("frame_done %0.1f ns into frame %0d, not in cycle F + 1", now - guard_start, frame_index));
                done_pulses++;
                frames_done++;
                for (int column = 0; column < NUM_COLUMNS; column++)
                    for (int row = 0; row < ROWS; row++)
                        finished[column][row] = counted[column][row];
                shown_count = 13'(finished[HELD_COLUMN][HELD_ROW]);
                shown_ones = stored_ones[HELD_COLUMN];
                shown_cycles = stored_cycles;
                shown_settled = frame_settled(guard_start);
                expect_true(rd_count === shown_count,
                    $sformatf("column %0d row %0d reads %0d when frame_done is seen, expected %0d",
                              HELD_COLUMN, HELD_ROW, rd_count, shown_count));
                expect_true(rd_dark === 24'(shown_ones) && rd_cycles === 32'(stored_cycles),
                    $sformatf("frame %0d reads %0d dark ones of column %0d in %0d cycles, its dark row drove %0d in %0d",
                              frame_index, rd_dark, HELD_COLUMN, rd_cycles, shown_ones, stored_cycles));
                $display("logic_tb: frame %0d done, column %0d row %0d counts %0d, settled %0d",
                         frame_index, HELD_COLUMN, HELD_ROW, finished[HELD_COLUMN][HELD_ROW], settled);
                $display("logic_tb: frame %0d dark copy of column %0d reads %0d ones in %0d cycles",
                         frame_index, HELD_COLUMN, rd_dark, rd_cycles);
            end else begin
                expect_true(frame_done === 1'b0, "frame_done unknown");
            end
            frame_done_before = frame_done;

            if (frame_done !== 1'b1 && !sweeping) begin
                expect_true(rd_count === shown_count,
                    $sformatf("column %0d row %0d reads %0d, expected %0d", HELD_COLUMN, HELD_ROW, rd_count,
                              shown_count));
                expect_true(rd_dark === 24'(shown_ones) && rd_cycles === 32'(shown_cycles),
                    $sformatf("dark copy of column %0d reads %0d ones in %0d cycles between frames, expected %0d in %0d",
                              HELD_COLUMN, rd_dark, rd_cycles, shown_ones, shown_cycles));
            end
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

    // Correct a count for the dark current over the window since the last read
    function automatic real corrected(input int count, input longint window_ones, input longint window_cycles,
                                      input int length);
        return count - real'(length) * real'(window_ones) / real'(window_cycles);
    endfunction

    // Choose the next frame length, then read every row of every column after frame_done
    // The sweep of 408 reads lasts past the next frame's guard cycle, so the
    // next length is chosen first, the finished frame's number and length are
    // kept, and the next window's disturbances are taken from the start.
    int reads = 0;

    always @(posedge frame_done) begin
        logic [31:0] window_cycles;
        longint      own_cycles;
        bit          judged;
        int          frame;
        int          length;

        reads++;
        frame = frame_index;
        length = frame_cycles;
        if (reads == 4)
            frame_sel = 2'd1;
        else if (reads == 5)
            frame_sel = 2'd2;

        // Take the dark window's cycles from the read port, modulo the counter width
        window_cycles = rd_cycles - port_cycles;
        own_cycles = stored_cycles - read_cycles;
        expect_true(window_cycles == 32'(own_cycles) && longint'(window_cycles) == own_cycles,
            $sformatf("frame %0d dark window reads %0d cycles, the dark rows ran %0d",
                      frame, window_cycles, own_cycles));
        cycles_wrapped |= rd_cycles < port_cycles;
        judged = read_cycles > 0 && !window_disturbed;
        window_disturbed = 1'b0;

        @(negedge sclk);
        sweeping = 1'b1;
        for (int column = 0; column < NUM_COLUMNS; column++) begin
            logic [23:0] window_ones;
            longint      own_ones;

            // Sweep the column's rows, then a row past the last and the highest row address
            rd_col = COLUMN_BITS'(column);
            for (int row = 0; row < ROWS + 2; row++) begin
                rd_row = row < ROWS ? 7'(row) : row == ROWS ? 7'(ROWS) : 7'd127;
                @(negedge sclk);

                // Take the column's dark window from its copy, modulo the counter width
                if (row == 0) begin
                    window_ones = rd_dark - port_dark[column];
                    own_ones = stored_ones[column] - read_ones[column];
                    expect_true(rd_dark === 24'(stored_ones[column]),
                        $sformatf("frame %0d column %0d reads %0d dark ones, its dark row drove %0d",
                                  frame, column, rd_dark, stored_ones[column]));
                    expect_true(window_ones == 24'(own_ones) && longint'(window_ones) == own_ones,
                        $sformatf("frame %0d column %0d dark window reads %0d ones, its dark row drove %0d",
                                  frame, column, window_ones, own_ones));
                    ones_wrapped[column] |= rd_dark < port_dark[column];
                    port_dark[column] = rd_dark;
                end

                if (row >= ROWS) begin
                    expect_true(rd_count === 13'd0,
                        $sformatf("frame %0d column %0d row address %0d outside the column reads %0d",
                                  frame, column, rd_row, rd_count));
                end else begin
                    expect_true(rd_count === 13'(finished[column][row]),
                        $sformatf("frame %0d (F = %0d): column %0d row %0d reads %0d, the models drove %0d ones",
                                  frame, length, column, row, rd_count, finished[column][row]));
                end

                // Correct the signal and dark rows, from the port and from the bench's own bits
                if (window_cycles != 0 && (row == SIGNAL_ROW || row == DARK_ROW)) begin
                    real   from_port, from_bits, light, error;
                    string verdict;

                    from_port = corrected(int'(rd_count), longint'(window_ones), longint'(window_cycles), length);
                    from_bits = corrected(finished[column][row], own_ones, own_cycles, length);
                    light = row == SIGNAL_ROW ? length * signal_current(column) / FULL_SCALE : 0.0;
                    error = from_port - light;
                    expect_true(from_port == from_bits,
                        $sformatf("frame %0d column %0d row %0d corrected to %0.4f from the port, %0.4f from its bits",
                                  frame, column, row, from_port, from_bits));
                    if (judged) begin
                        expect_true(error <= CORRECTION_TOLERANCE && error >= -CORRECTION_TOLERANCE,
                            $sformatf("frame %0d column %0d row %0d corrected to %0.4f, %0.4f from its light",
                                      frame, column, row, from_port, error));
                        if (error > worst_error || -error > worst_error)
                            worst_error = error > 0.0 ? error : -error;
                    end
                    verdict = ", not judged";
                    if (judged)
                        verdict = $sformatf(", light %0.4f", light);
                    $display("logic_tb: frame %0d column %0d row %0d counts %0d, %0d dark ones in %0d cycles, corrected %0.4f%s",
                             frame, column, row, rd_count, window_ones, window_cycles, from_port, verdict);
                end
            end
        end
        rd_col = COLUMN_BITS'(HELD_COLUMN);
        rd_row = 7'(HELD_ROW);
        @(negedge sclk);
        sweeping = 1'b0;

        port_cycles = rd_cycles;
        for (int column = 0; column < NUM_COLUMNS; column++)
            read_ones[column] = stored_ones[column];
        read_cycles = stored_cycles;
        windows_judged += judged;

        // Preload the dark counters away from the dark slot and its count edge
        // The force is released after a quarter slot, and the counters keep
        // the forced values until their next count.
        if (reads == 3) begin
            logic [NUM_COLUMNS-1:0][23:0] preload;

            wait (current_slot == ROWS / 2);
            @(negedge sclk);
            for (int column = 0; column < NUM_COLUMNS; column++) begin
                preload[column] = 24'(PRELOAD_ONES - 2 * column);
                dark_ones[column] = PRELOAD_ONES - 2 * column;
            end
            force dut.dark_ones = preload;
            force dut.dark_cycles = 32'(PRELOAD_CYCLES);
            dark_cycles = PRELOAD_CYCLES;
            window_disturbed = 1'b1;
            #(SLOT_NS / 4);
            release dut.dark_ones;
            release dut.dark_cycles;
            $display("logic_tb: dark counters preloaded at %0.1f ns", $realtime);
        end

        if (reads == FRAMES)
            finish_run();
    end

    // Report the run
    task automatic finish_run();
        bit every_column_wrapped;

        every_column_wrapped = 1'b1;
        for (int column = 0; column < NUM_COLUMNS; column++) begin
            every_column_wrapped &= ones_wrapped[column];
            $display("logic_tb: column %0d dark row %0d ones in %0d cycles since its release, %0d of them in guard cycles",
                     column, released_ones[column], released_cycles, dark_guard_ones[column]);
        end
        expect_true(frames_done == FRAMES, $sformatf("%0d frames done, expected %0d", frames_done, FRAMES));
        expect_true(fault_plant >= 0.0 && reset_fault === 1'b1, "the guard cycle 1 was not planted or not flagged");
        expect_true(dark_plant >= 0.0, "no 1 was planted in the dark rows' guard slot");
        expect_true(windows_judged == 3, $sformatf("%0d dark windows judged, expected 3", windows_judged));
        expect_true(every_column_wrapped && cycles_wrapped,
            $sformatf("dark counters wrapped: ones in every column %0d, cycles %0d", every_column_wrapped,
                      cycles_wrapped));
        $display("logic_tb: worst corrected count %0.4f from its light", worst_error);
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
