// TRNG start-up controller

`timescale 1ns / 1ps

// The first bit is released at rising edge WARMUP + 2 of clk (edge 18), where
// edge 1 is the first rising edge after en rises. Edges 1 and 2 release the
// enable synchroniser. Later bits follow every D edges (D = dec, or 16 for 0).
module trng_ctrl #(
    parameter int WARMUP = 16
) (
    input  logic       clk,
    input  logic       ring,
    input  logic       rst_n,
    input  logic       en,
    input  logic       raw,
    input  logic [3:0] dec,
    output logic       en_core,
    output logic       bit_out,
    output logic       valid,
    output logic       alarm
);

    localparam int COUNT_WIDTH = (WARMUP > 16) ? $clog2(WARMUP) : 4;
    localparam int CUTOFF = 24;
    localparam int TIMEOUT_STAGES = 10;

    logic                      awake;
    logic                      core_on;
    logic [1:0]                sync;
    logic                      run;
    logic [3:0]                reload;
    logic                      raw_late;
    logic [COUNT_WIDTH-1:0]    count;
    logic                      slot;
    logic [4:0]                run_length;
    logic                      last_bit;
    logic                      repeated;
    logic                      reject;
    logic                      keep;
    logic                      armed;
    logic [TIMEOUT_STAGES-1:0] divider;
    logic                      divider_clear;
    logic                      expired;

    // RST_N clears the repetition state, raw_late and the synchroniser
    // asynchronously. It is the power-on reset, and it is released while clk
    // is stopped or away from a rising edge (a consumer clearing ALARM with
    // the core running releases it just after a falling edge of clk), so the
    // release never lands in the setup window of the run count.

    // Synchronise the enable
    // The first stage catches an en drop of any width. The second stage is
    // held clear only while en_core is low, when the core is off and clk is
    // stopped, so its clear never meets a clock edge. It matters after a
    // timeout, where a stopped clk may have left it set.
    assign awake = en & rst_n;
    assign core_on = en_core & rst_n;

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) sync[0] <= 1'b0;
        else          sync[0] <= 1'b1;
    end

    always_ff @(posedge clk or negedge core_on) begin
        if (!core_on) sync[1] <= 1'b0;
        else          sync[1] <= sync[0];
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
    always_ff @(posedge clk) begin
        if (!run)             count <= COUNT_WIDTH'(WARMUP - 1);
        else if (count == '0) count <= COUNT_WIDTH'(reload);
        else                  count <= count - 1'b1;
    end

    assign slot = run && count == '0;

    // Test repetitions
    // A slot in the cycle after en falls still counts its bit, with VALID
    // held low. The bit that completes a run of CUTOFF equal bits is
    // withheld and raises ALARM.
    assign repeated = run_length != '0 && raw_late == last_bit;
    assign reject = alarm || (repeated && run_length == 5'(CUTOFF - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= '0;
            last_bit   <= 1'b0;
            alarm      <= 1'b0;
        end else if (slot && !alarm) begin
            if (!repeated) begin
                run_length <= 5'd1;
                last_bit   <= raw_late;
            end else if (run_length == 5'(CUTOFF - 1)) begin
                alarm <= 1'b1;
            end else begin
                run_length <= run_length + 1'b1;
            end
        end
    end

    // Release bits
    // valid and bit_out feed nothing inside, so they clear at once when en
    // falls, even with clk already stopped.
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            valid   <= 1'b0;
            bit_out <= 1'b0;
        end else begin
            valid <= slot && !reject;
            if (slot && !reject) bit_out <= raw_late;
        end
    end

    // Hold the core on after en falls
    // keep is set while en is high and clears on the first falling edge of
    // clk after run has fallen. By then the last rising edge that can update
    // the repetition state has passed, and the next rising edge is half a
    // period away, so the core stops with clk low.
    always_ff @(negedge clk or posedge en) begin
        if (en) keep <= 1'b1;
        else    keep <= keep & run;
    end

    // Arm keep at the first ring edge
    // keep has no reset, so RST_N disarms it until the first rising ring edge.
    // The top drives ring from RING_CTRL, which is low while en is high and
    // first rises after en falls. The first fall of en after RST_N therefore
    // meets armed low, and en_core falls at once with en.
    always_ff @(posedge ring or negedge rst_n) begin
        if (!rst_n) armed <= 1'b0;
        else        armed <= 1'b1;
    end

    // Time out a stopped clk
    // Count ring periods from the fall of en and give up on clk after 512
    // (0.97 us at 1.9 ns). That is at least 333 ns even at 0.65 ns, longer
    // than the 1.5 periods of clk that the normal path takes. The last stage
    // stays set, so expired holds even if ring runs on.
    assign divider_clear = en | ~rst_n;

    always_ff @(posedge ring or posedge divider_clear) begin
        if (divider_clear) divider[0] <= 1'b0;
        else               divider[0] <= ~divider[0];
    end

    for (genvar stage = 1; stage < TIMEOUT_STAGES - 1; stage++) begin : ripple
        always_ff @(negedge divider[stage-1] or posedge divider_clear) begin
            if (divider_clear) divider[stage] <= 1'b0;
            else               divider[stage] <= ~divider[stage];
        end
    end

    always_ff @(negedge divider[TIMEOUT_STAGES-2] or posedge divider_clear) begin
        if (divider_clear) divider[TIMEOUT_STAGES-1] <= 1'b0;
        else               divider[TIMEOUT_STAGES-1] <= 1'b1;
    end

    assign expired = divider[TIMEOUT_STAGES-1];

    // Drive the core enable
    // en_core rises with en without a clock, because clk runs only once the
    // core is on. While one input moves, another holds the output alone, so
    // en_core never glitches when a single input changes.
    assign en_core = en | (keep & armed & ~expired);

endmodule
