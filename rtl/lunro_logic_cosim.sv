`timescale 1ns / 1ps

// Single-vector shell for d_cosim, whose Verilator build reorders ports
module lunro_logic_cosim (
    input  logic [4:0] din,
    output logic [5:0] dout
);

    lunro_logic core (
        .RST_N(din[4]),
        .EN   (din[3]),
        .CLK  (din[2]),
        .CKA  (din[1]),
        .CKB  (din[0]),
        .CODE (dout[4:0]),
        .VALID(dout[5])
    );

endmodule
