// =============================================================================
// cml_dlat_1.v : CML D-latch, transparent while CK is high
// =============================================================================
`timescale 1ns / 1ps
`celldefine
module cml_dlat_1 (D, D_N, CK, CK_N, Q, Q_N, IREF, VDD, VSS);
    input  D, D_N, CK, CK_N;
    output Q, Q_N;
    input  IREF;
    inout  VDD, VSS;
    reg    state;

    always @(D or CK)
        if (CK) state = D;

    assign Q   = state;
    assign Q_N = !state;
endmodule
`endcelldefine
