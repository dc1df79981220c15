`timescale 1ns / 1ps

// Turns the two ring counts into a 5-bit signed code every CLK period.
// The Gray counts are captured on the CLK rise, and on the following fall we
// take each ring's delta since the last sample, halve their difference with
// the dropped bit carried into the next sample, and saturate to -16..+15.
// VALID needs EN seen by the synchroniser at least one period before the
// sample started, and both rings counting in this sample and the one before.
module lunro_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CKA,
    input  logic       CKB,
    output logic [4:0] CODE,
    output logic       VALID
);

    logic [7:0] capture_a;
    logic [7:0] capture_b;

    lunro_counters counters (
        .CKA      (CKA),
        .CKB      (CKB),
        .CLK      (CLK),
        .RST_N    (RST_N),
        .CAPTURE_A(capture_a),
        .CAPTURE_B(capture_b)
    );

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // Sample arithmetic
    logic        [7:0] count_a;
    logic        [7:0] count_b;
    logic        [7:0] last_a;
    logic        [7:0] last_b;
    logic signed [8:0] delta_a;
    logic signed [8:0] delta_b;
    logic signed [8:0] difference;
    logic signed [9:0] total;
    logic        [4:0] halved;
    logic              carry;
    logic              active;

    assign count_a    = gray_to_binary(capture_a);
    assign count_b    = gray_to_binary(capture_b);
    assign delta_a    = {1'b0, count_a - last_a};
    assign delta_b    = {1'b0, count_b - last_b};
    assign difference = delta_a - delta_b;
    assign total      = {difference[8], difference} + {9'd0, carry};
    // Both rings must run: 32 counts between them, and 8 each, which the slower
    // ring keeps down to 16 MHz, past the bottom of the range at the slowest corner.
    assign active     = {1'b0, delta_a} + {1'b0, delta_b} >= 10'd32 &&
                        delta_a >= 9'sd8 && delta_b >= 9'sd8;

    // Saturate to -32..+31, then halve
    assign halved = total > 10'sd31  ? 5'd15 :
                    total < -10'sd32 ? 5'd16 :
                    total[5:1];

    // Resolve and compute on the fall
    // The capture flops feed only these falling-edge flops, so they get half
    // a CLK period to settle from a metastable capture. On a saturated sample
    // the carry still takes the bit dropped from the unsaturated sum, so the
    // ring phase is kept exactly through overrange and nothing winds up.
    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            last_a <= '0;
            last_b <= '0;
            carry  <= 1'b0;
            CODE   <= '0;
        end else begin
            last_a <= count_a;
            last_b <= count_b;
            carry  <= total[0];
            CODE   <= halved;
        end

    // EN synchroniser
    // EN low clears the whole VALID sequence at once, and the release comes
    // only on a CLK rise, so a glitch of any width restarts the wake-up.
    logic enable_clear_n;
    logic enable_meta;
    logic enable_sync;

    assign enable_clear_n = EN & RST_N;

    always_ff @(posedge CLK or negedge enable_clear_n)
        if (!enable_clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end

    // VALID sequence
    // active_last stays clear until the release edge, so the earliest code
    // with VALID high is from the sample that started on that edge.
    logic active_last;

    always_ff @(negedge CLK or negedge enable_sync)
        if (!enable_sync) begin
            active_last <= 1'b0;
            VALID       <= 1'b0;
        end else begin
            active_last <= active;
            VALID       <= active & active_last;
        end

endmodule
