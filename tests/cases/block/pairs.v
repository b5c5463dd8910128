// =============================================================================
// pairs.v : block netlist of the differential pair cases
// =============================================================================
module cml_block (A, A_N, Y, Y_N, CK, CK_N, Q, Q_N, IREF, VDD, VSS);
    input  A, A_N, CK, CK_N, IREF;
    output Y, Y_N, Q, Q_N;
    inout  VDD, VSS;
    wire   bias0, bias1, bias2, bias3, mid, mid_n;

    cml_ibias_4 u_bias (.IREF(IREF), .IOUT0(bias0), .IOUT1(bias1), .IOUT2(bias2), .IOUT3(bias3),
                        .VDD(VDD), .VSS(VSS));

    // mid seen from both ends, named the other way at its receiver
    cml_buf_1 u_buf0 (.A(A), .A_N(A_N), .Y(mid), .Y_N(mid_n), .IREF(bias0), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_buf1 (.A(mid_n), .A_N(mid), .Y(Y), .Y_N(Y_N), .IREF(bias1), .VDD(VDD), .VSS(VSS));

    // A seen at two inputs, named the other way at the second
    cml_dlat_1 u_latch (.D(A_N), .D_N(A), .CK(CK), .CK_N(CK_N), .Q(Q), .Q_N(Q_N), .IREF(bias2),
                        .VDD(VDD), .VSS(VSS));
endmodule
