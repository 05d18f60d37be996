// Dither bit, fragment select and dither polarity for the three calibrated stages.
`timescale 1ns / 1ps

module arrpipe_qgen #(
    parameter int WINDOW = 8,              // CLK periods per fragment
    parameter logic [22:0] SEED = 23'h5a3c1
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [2:0] q,
    output logic [5:0] sel,
    output logic [2:0] pol
);

    localparam int COUNT_BITS = (WINDOW > 1) ? $clog2(WINDOW) : 1;

    logic [22:0]           lfsr;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            fragment;
    logic                  polarity;
    logic [2:0]            taps;
    logic [1:0]            q_rise;       // stages 1 and 3
    logic [1:0]            sel_rise;
    logic                  pol_rise;
    logic                  q_fall;       // stage 2
    logic [1:0]            sel_fall;
    logic                  pol_fall;

    // PRBS23, x^23 + x^18 + 1. Each stage takes a sum of taps, which is the
    // same sequence shifted far away, so the three bits are uncorrelated.
    assign taps[0] = lfsr[0];
    assign taps[1] = lfsr[4] ^ lfsr[13];
    assign taps[2] = lfsr[7] ^ lfsr[11] ^ lfsr[20];

    // WINDOW AND LFSR
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr     <= SEED;
            count    <= '0;
            fragment <= 2'd0;
            polarity <= 1'b0;
        end else begin
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            if (count == COUNT_BITS'(WINDOW - 1)) begin
                count    <= '0;
                fragment <= fragment + 2'd1;
                if (fragment == 2'd3)
                    polarity <= ~polarity;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // RISING EDGE OUTPUTS, STAGES 1 AND 3
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_rise   <= 2'b00;
            sel_rise <= 2'd0;
            pol_rise <= 1'b0;
        end else begin
            q_rise   <= {taps[2], taps[0]};
            sel_rise <= fragment;
            pol_rise <= polarity;
        end
    end

    // FALLING EDGE OUTPUTS, STAGE 2
    // Stage 2 samples while CLK is low, so it takes the select and polarity of
    // stage 1 half a period later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_fall   <= 1'b0;
            sel_fall <= 2'd0;
            pol_fall <= 1'b0;
        end else begin
            q_fall   <= taps[1];
            sel_fall <= sel_rise;
            pol_fall <= pol_rise;
        end
    end

    assign q   = {q_rise[1], q_fall, q_rise[0]};
    assign sel = {sel_rise, sel_fall, sel_rise};
    assign pol = {pol_rise, pol_fall, pol_rise};

endmodule
