// LADCOL channel model

`timescale 1ns/1ps

module ladcol_channel #(
    parameter MIRROR_TABLE = "",           // I, gain, Early voltage, V_0 a line; empty for an ideal mirror
    parameter real C_INT  = 530e-15,       // F
    parameter real Q_PKT  = 80e-15,        // C
    parameter real V_OS   = 0.0,           // comparator offset, V
    parameter real VREF   = 0.75,          // V
    parameter real VRST   = 0.675,         // V
    parameter real I_DARK = 0.0            // photodiode dark current, A
) (
    input  logic clk,      // the row's own pulse
    input  logic rst,      // PIX_RST
    input  real  iph,      // photocurrent, A
    output logic bit_out,  // bit on the column in this pulse
    output real  vint      // integrator after the last pulse, V
);

    localparam int MAX_POINTS = 32;

    real v;
    real t_last;
    logic b;

    // Read the mirror band
    real band_current [MAX_POINTS];
    real band_gain    [MAX_POINTS];
    real band_early   [MAX_POINTS];
    real band_zero    [MAX_POINTS];
    int  points = 0;

    initial begin : read_band
        int file;
        real current, gain, early, zero;

        if (MIRROR_TABLE != "") begin
            file = $fopen(MIRROR_TABLE, "r");
            if (file == 0) begin
                $display("error: cannot open mirror table %s", MIRROR_TABLE);
                $finish;
            end
            while (points < MAX_POINTS && $fscanf(file, " %g %g %g %g", current, gain, early, zero) == 4) begin
                if (current <= 0.0 || gain <= 0.0 || early <= 0.0 ||
                    (points > 0 && current <= band_current[points - 1])) begin
                    $display("error: mirror table %s, point %0d out of order or not positive", MIRROR_TABLE, points);
                    $finish;
                end
                band_current[points] = current;
                band_gain[points] = gain;
                band_early[points] = early;
                band_zero[points] = zero;
                points = points + 1;
            end
            if ($fscanf(file, " %g", current) != -1 || points < 2) begin
                $display("error: mirror table %s unreadable after %0d points", MIRROR_TABLE, points);
                $finish;
            end
            $fclose(file);
        end
    end

    // Mirror at the photodiode's current, linear in log I, held at the band's ends
    // With no table the mirror is ideal: unity gain and no output conductance.
    real gain, early_v, v_zero;

    task automatic mirror_at(input real i_pd);
        int k;
        real w;
        if (points == 0) begin
            gain = 1.0;
            early_v = 1e30;
            v_zero = 0.0;
        end else begin
            k = 0;
            while (k < points - 2 && i_pd > band_current[k + 1])
                k = k + 1;
            if (i_pd <= band_current[0])
                w = 0.0;
            else if (i_pd >= band_current[points - 1])
                w = 1.0;
            else
                w = $ln(i_pd / band_current[k]) / $ln(band_current[k + 1] / band_current[k]);
            gain = band_gain[k] + w * (band_gain[k + 1] - band_gain[k]);
            early_v = band_early[k] + w * (band_early[k + 1] - band_early[k]);
            v_zero = band_zero[k] + w * (band_zero[k + 1] - band_zero[k]);
        end
    endtask

    // Step the leaky integrator over h seconds with b packets removed
    //   A = -1/(r_o C), B = 1/C, S = e^(A h), T = (B/A)(e^(A h) - 1)
    //   V[k+1] = V_0 + S (V[k] - V_0) + T I_m - b[k] Q_pkt / C
    // M2's output resistance is r_o = V_A / I_m, with the Early voltage V_A
    // and V_0 both taken at the photodiode's current.
    function automatic real step(input real v_now, input real h, input real i_m, input real v_a,
                                 input real v_0, input logic packet);
        real a, s, t;
        if (i_m > 0.0) begin
            a = -i_m / (v_a * C_INT);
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
        return v_0 + s * (v_now - v_0) + t * i_m - (packet ? Q_PKT / C_INT : 0.0);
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
    real i_pd, i_m;

    always @(posedge clk) begin
        if (rst) begin
            bit_held = 1'b0;
        end else begin
            bit_held = b;
            i_pd = iph + I_DARK;
            i_m = 0.0;
            if (i_pd > 0.0) begin
                mirror_at(i_pd);
                i_m = gain * i_pd;
            end
            v = step(v, $realtime * 1e-9 - t_last, i_m, early_v, v_zero, b);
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
