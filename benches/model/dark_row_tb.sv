// LADCOL dark row bench

`timescale 1ns/1ps

module ladcol_dark_row_tb;

    parameter MIRROR_TABLE = "";
    parameter real C_INT       = 530e-15;
    parameter real Q_PKT       = 80e-15;
    parameter real V_OS        = 0.0;
    parameter real VREF        = 0.75;
    parameter real VRST        = 0.675;
    parameter real I_DARK      = 0.0;
    parameter integer FRAME        = 512;
    parameter integer FRAMES       = 64;
    parameter integer ROW          = 1;
    parameter integer RESET_CYCLES = 2;

    localparam real CYCLE_NS = 1000.0;
    localparam real SLOT_NS  = 10.0;

    // guard, F counted cycles, spare and two reset cycles
    localparam integer FRAME_CYCLES = FRAME + 4;
    localparam integer COPY_CYCLE   = FRAME + 1;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real iph = 0.0;
    wire bit_out;
    wire real vint;

    logic [23:0] dark_ones = '0;
    logic [31:0] cycles = '0;
    integer cycle, frame_cycle, copies;

    ladcol_channel #(
        .MIRROR_TABLE(MIRROR_TABLE), .C_INT(C_INT), .Q_PKT(Q_PKT), .V_OS(V_OS),
        .VREF(VREF), .VRST(VRST), .I_DARK(I_DARK)
    ) dut (
        .clk(clk), .rst(rst), .iph(iph), .bit_out(bit_out), .vint(vint)
    );

    initial begin
        copies = 0;

        // hold PIX_RST_DARK for the first reset cycles only
        for (cycle = 0; cycle < RESET_CYCLES; cycle = cycle + 1)
            #(CYCLE_NS);
        rst = 1'b0;

        // The dark row runs in every cycle, and its registers are copied with
        // each frame's counts at the start of the spare cycle.
        for (cycle = 0; copies <= FRAMES; cycle = cycle + 1) begin
            frame_cycle = cycle % FRAME_CYCLES;
            if (frame_cycle == COPY_CYCLE) begin
                $display("dark_read %0d %0d %0d", copies, dark_ones, cycles);
                copies = copies + 1;
            end
            cycles = cycles + 1;

            // count the row's bit in its own pulse
            #(ROW * SLOT_NS);
            #0 clk = 1'b1;
            #(SLOT_NS / 2);
            if (bit_out !== 1'b0 && bit_out !== 1'b1) begin
                $display("error: dark bit unknown in cycle %0d", cycle);
                $finish;
            end
            if (bit_out === 1'b1) dark_ones = dark_ones + 1'b1;
            #(SLOT_NS / 2) clk = 1'b0;
            #(CYCLE_NS - (ROW + 1) * SLOT_NS);
        end

        $display("dark_done = 1");
        $finish;
    end

endmodule
