// LADCOL channel model frame bench

`timescale 1ns/1ps

module ladcol_channel_tb;

    parameter MIRROR_TABLE = "";
    parameter real C_INT       = 530e-15;
    parameter real Q_PKT       = 80e-15;
    parameter real V_OS        = 0.0;
    parameter real VREF        = 0.75;
    parameter real VRST        = 0.675;
    parameter real I_DARK      = 0.0;
    parameter integer FRAME        = 128;
    parameter integer ROW          = 0;
    parameter integer RESET_CYCLES = 2;

    localparam real CYCLE_NS = 1000.0;
    localparam real SLOT_NS  = 10.0;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real iph = 0.0;
    wire bit_out;
    wire real vint;

    integer count = 0;
    integer cycle;
    real v_guard, v_last;

    ladcol_channel #(
        .MIRROR_TABLE(MIRROR_TABLE), .C_INT(C_INT), .Q_PKT(Q_PKT), .V_OS(V_OS),
        .VREF(VREF), .VRST(VRST), .I_DARK(I_DARK)
    ) dut (
        .clk(clk), .rst(rst), .iph(iph), .bit_out(bit_out), .vint(vint)
    );

    initial begin
        if (!$value$plusargs("iph=%g", iph)) begin
            $display("error: no +iph=CURRENT given");
            $finish;
        end

        // hold PIX_RST, then release it at slot 0 of the guard cycle
        for (cycle = 0; cycle < RESET_CYCLES + FRAME + 1; cycle = cycle + 1) begin
            if (cycle == RESET_CYCLES) begin
                rst = 1'b0;
            end

            // The row pulse waits a delta so a row-0 pulse sees PIX_RST already low.
            #(ROW * SLOT_NS);
            #0 clk = 1'b1;
            #(SLOT_NS / 2);
            if (cycle > RESET_CYCLES && bit_out === 1'b1) count = count + 1;
            if (bit_out !== 1'b0 && bit_out !== 1'b1) begin
                $display("error: bit unknown in cycle %0d", cycle);
                $finish;
            end
            #(SLOT_NS / 2) clk = 1'b0;

            // sample V_int after the pulse in the guard and last cycles
            #1;
            if (cycle == RESET_CYCLES) v_guard = vint;
            if (cycle == RESET_CYCLES + FRAME) v_last = vint;
            #(CYCLE_NS - (ROW + 1) * SLOT_NS - 1);
        end

        $display("count = %0d", count);
        $display("v_guard = %.12e", v_guard);
        $display("v_last = %.12e", v_last);
        $display("frame_done = 1");
        $finish;
    end

endmodule
