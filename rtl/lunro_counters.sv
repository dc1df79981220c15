`timescale 1ns / 1ps

// One free-running Gray counter on a ring, captured on the CLK rise.
// The ring clocks an 8-bit binary count and a Gray register that always
// holds the Gray code of that count, so exactly one Gray bit changes per
// ring edge and the CLK-domain capture never sees a torn value.
module lunro_ring_counter (
    input  logic       CK,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [7:0] CAPTURE
);

    logic [7:0] count;
    logic [7:0] next;
    logic [7:0] gray;

    assign next = count + 8'd1;

    always_ff @(posedge CK or negedge RST_N)
        if (!RST_N) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end

    // First synchroniser stage, the only path from the ring's domain to CLK's
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            CAPTURE <= '0;
        else
            CAPTURE <= gray;

endmodule

// Both rings' counters
module lunro_counters (
    input  logic       CKA,
    input  logic       CKB,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [7:0] CAPTURE_A,
    output logic [7:0] CAPTURE_B
);

    lunro_ring_counter counter_a (.CK(CKA), .CLK(CLK), .RST_N(RST_N), .CAPTURE(CAPTURE_A));
    lunro_ring_counter counter_b (.CK(CKB), .CLK(CLK), .RST_N(RST_N), .CAPTURE(CAPTURE_B));

endmodule
