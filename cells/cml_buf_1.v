// =============================================================================
// cml_buf_1.v : CML buffer, differential in and out
// =============================================================================
`timescale 1ns / 1ps
`celldefine
module cml_buf_1 (A, A_N, Y, Y_N, IREF, VDD, VSS);
    input  A, A_N;
    output Y, Y_N;
    input  IREF;
    inout  VDD, VSS;

    assign Y   = A;
    assign Y_N = A_N;
endmodule
`endcelldefine
