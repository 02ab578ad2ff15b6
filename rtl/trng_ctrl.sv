// TRNG start-up controller

`timescale 1ns / 1ps

// The first bit is released at rising edge WARMUP + 2 of clk (edge 18), where
// edge 1 is the first rising edge after en rises. Edges 1 and 2 release the
// reset synchroniser. Later bits follow every D edges (D = dec, or 16 for 0).
module trng_ctrl #(
    parameter int WARMUP = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       raw,
    input  logic [3:0] dec,
    output logic       bit_out,
    output logic       valid,
    output logic       alarm
);

    localparam int COUNT_WIDTH = (WARMUP > 16) ? $clog2(WARMUP) : 4;

    logic                   clear_n;
    logic [1:0]             sync;
    logic                   run;
    logic [3:0]             reload;
    logic                   raw_late;
    logic [COUNT_WIDTH-1:0] count;

    // Synchronise reset release
    assign clear_n = rst_n & en;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // Hold decimation for the wake
    // Store D - 1, so dec = 0 wraps to 15 and gives D = 16. The last value is
    // taken at edge 2, while run is still low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)    reload <= 4'hF;
        else if (!run) reload <= dec - 4'd1;
    end

    // Retime raw on the falling edge
    // Take raw half a period after the sampler, so a slow clock tree or a
    // metastable sampler cannot race the release logic.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) raw_late <= 1'b0;
        else        raw_late <= raw;
    end

    // Count warm-up and decimation
    // Clear on run, so valid and bit_out drop as soon as en falls, even with
    // clk already stopped.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            count   <= COUNT_WIDTH'(WARMUP - 1);
            valid   <= 1'b0;
            bit_out <= 1'b0;
        end else if (count == '0) begin
            count   <= COUNT_WIDTH'(reload);
            valid   <= 1'b1;
            bit_out <= raw_late;
        end else begin
            count   <= count - 1'b1;
            valid   <= 1'b0;
        end
    end

    assign alarm = 1'b0;

endmodule
