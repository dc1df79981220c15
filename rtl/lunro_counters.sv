`timescale 1ns / 1ps

// Free-running Gray counters on both rings, captured on the CLK rise.
// Each ring clocks an 8-bit binary count and a Gray register that always
// holds the Gray code of that count, so exactly one Gray bit changes per
// ring edge and the CLK-domain capture never sees a torn value.
module lunro_counters (
    input  logic       CKA,
    input  logic       CKB,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [7:0] CAPTURE_A,
    output logic [7:0] CAPTURE_B
);

    logic [7:0] count_a;
    logic [7:0] count_b;
    logic [7:0] next_a;
    logic [7:0] next_b;
    logic [7:0] gray_a;
    logic [7:0] gray_b;

    assign next_a = count_a + 8'd1;
    assign next_b = count_b + 8'd1;

    // Ring A counter
    always_ff @(posedge CKA or negedge RST_N)
        if (!RST_N) begin
            count_a <= '0;
            gray_a  <= '0;
        end else begin
            count_a <= next_a;
            gray_a  <= next_a ^ (next_a >> 1);
        end

    // Ring B counter
    always_ff @(posedge CKB or negedge RST_N)
        if (!RST_N) begin
            count_b <= '0;
            gray_b  <= '0;
        end else begin
            count_b <= next_b;
            gray_b  <= next_b ^ (next_b >> 1);
        end

    // First synchroniser stage
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            CAPTURE_A <= '0;
            CAPTURE_B <= '0;
        end else begin
            CAPTURE_A <= gray_a;
            CAPTURE_B <= gray_b;
        end

endmodule
