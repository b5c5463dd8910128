// =============================================================================
// divider.v : buffer pair and clock divider on one bias cell
// =============================================================================
module divider (A, A_N, Y, Y_N, CK, CK_N, Q, Q_N, IREF, VDD, VSS);
    input  A, A_N;
    output Y, Y_N;
    input  CK, CK_N;
    output Q, Q_N;
    input  IREF;
    inout  VDD, VSS;

    // bias currents, one output to one IREF input
    wire   bias_buf0, bias_buf1, bias_master, bias_slave;

    // buffer chain and divider
    wire   mid, mid_n;
    wire   master_q, master_q_n;

    // -------------------------------------------------------------------------
    // Bias
    // -------------------------------------------------------------------------
    // IREF sinks 50 uA from the port
    cml_ibias_4 u_bias (.IREF(IREF), .IOUT0(bias_buf0), .IOUT1(bias_buf1), .IOUT2(bias_master),
                        .IOUT3(bias_slave), .VDD(VDD), .VSS(VSS));

    // -------------------------------------------------------------------------
    // Buffer chain
    // -------------------------------------------------------------------------
    cml_buf_1 u_buf0 (.A(A), .A_N(A_N), .Y(mid), .Y_N(mid_n), .IREF(bias_buf0), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_buf1 (.A(mid), .A_N(mid_n), .Y(Y), .Y_N(Y_N), .IREF(bias_buf1), .VDD(VDD), .VSS(VSS));

    // -------------------------------------------------------------------------
    // Divide by two
    // -------------------------------------------------------------------------
    // master on CK, slave on CK_N; the slave output returns inverted
    cml_dlat_1 u_master (.D(Q_N), .D_N(Q), .CK(CK), .CK_N(CK_N), .Q(master_q), .Q_N(master_q_n),
                         .IREF(bias_master), .VDD(VDD), .VSS(VSS));
    cml_dlat_1 u_slave (.D(master_q), .D_N(master_q_n), .CK(CK_N), .CK_N(CK), .Q(Q), .Q_N(Q_N),
                        .IREF(bias_slave), .VDD(VDD), .VSS(VSS));
endmodule
