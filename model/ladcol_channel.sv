// LADCOL channel model

`timescale 1ns/1ps

module ladcol_channel #(
    parameter real MIRROR_GAIN = 1.0,      // I_m / I_ph at V_0
    parameter real EARLY_V     = 1000.0,   // r_o = EARLY_V / I_m, V
    parameter real V_ZERO      = 0.75,     // V_0, V_int where M2 carries I_m, V
    parameter real C_INT       = 530e-15,  // F
    parameter real Q_PKT       = 80e-15,   // C
    parameter real V_OS        = 0.0,      // comparator offset, V
    parameter real VREF        = 0.75,     // V
    parameter real VRST        = 0.675     // V
) (
    input  logic clk,      // the row's own pulse
    input  logic rst,      // PIX_RST
    input  real  iph,      // photocurrent, A
    output logic bit_out,  // bit on the column in this pulse
    output real  vint      // integrator after the last pulse, V
);

    real v;
    real t_last;
    logic b;

    // Step the leaky integrator over h seconds with b packets removed
    //   A = -1/(r_o C), B = 1/C, S = e^(A h), T = (B/A)(e^(A h) - 1)
    //   V[k+1] = V_0 + S (V[k] - V_0) + T I_m - b[k] Q_pkt / C
    // M2's output resistance is taken as r_o = EARLY_V / I_m, so one Early
    // voltage, the band's mean from the mirror bench, serves 4 to 60 nA.
    function automatic real step(input real v_now, input real h, input real i_m, input logic packet);
        real a, s, t;
        if (i_m > 0.0) begin
            a = -i_m / (EARLY_V * C_INT);
            s = $exp(a * h);
            // A series replaces (e^(Ah) - 1) / A when A h is tiny, because the
            // difference loses every digit there.
            if (a * h > -1e-6)
                t = h / C_INT * (1.0 + a * h / 2.0 + (a * h) * (a * h) / 6.0);
            else
                t = (1.0 / C_INT) / a * (s - 1.0);
        end else begin
            // no current: r_o is infinite and the step is a plain integral
            s = 1.0;
            t = h / C_INT;
        end
        return V_ZERO + s * (v_now - V_ZERO) + t * i_m - (packet ? Q_PKT / C_INT : 0.0);
    endfunction

    // hold at VRST through reset
    always @(rst) begin
        if (rst) begin
            v = VRST;
            b = 1'b0;
        end
        t_last = $realtime * 1e-9;
    end

    // remove the last decision's packet, then decide
    // The step runs from the last event, so the first pulse after reset
    // integrates only the time since PIX_RST fell.
    logic bit_held;

    always @(posedge clk) begin
        if (rst) begin
            bit_held = 1'b0;
        end else begin
            bit_held = b;
            v = step(v, $realtime * 1e-9 - t_last, MIRROR_GAIN * iph, b);
            t_last = $realtime * 1e-9;
            b = (v > VREF + V_OS);
        end
    end

    // drive the bit while the pulse is high
    assign bit_out = bit_held & clk;
    assign vint = v;

    initial begin
        v = VRST;
        b = 1'b0;
        t_last = 0.0;
    end

endmodule
