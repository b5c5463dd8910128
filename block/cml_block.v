// =============================================================================
// cml_block.v : clock divider, retimers and buffers on four bias cells
// =============================================================================
module cml_block (A, A_N, Y, Y_N, CK, CK_N, D0, D0_N, D1, D1_N, Q0, Q0_N, Q1, Q1_N, DIV4, DIV4_N,
                  IREF0, IREF1, IREF2, IREF3, VDD, VSS);
    input  A, A_N;
    output Y, Y_N;
    input  CK, CK_N;
    input  D0, D0_N, D1, D1_N;
    output Q0, Q0_N, Q1, Q1_N;
    output DIV4, DIV4_N;
    input  IREF0, IREF1, IREF2, IREF3;
    inout  VDD, VSS;

    // bias currents, one output to one IREF input
    wire   bias_buf0, bias_buf1, bias_buf2, bias_ck;
    wire   bias_master, bias_slave, bias_half, bias_out0;
    wire   bias_d0_master, bias_d0_slave, bias_d1_master, bias_d1_slave;
    wire   bias_quarter_master, bias_quarter_slave, bias_out1, bias_quarter;

    // buffer chain
    wire   mid0, mid0_n, mid1, mid1_n;

    // clocks: buffered, half rate, half rate buffered, quarter rate
    wire   clk, clk_n;
    wire   master_q, master_q_n, half, half_n;
    wire   half_b, half_b_n;
    wire   quarter_q, quarter_q_n, quarter, quarter_n;

    // retimed data
    wire   d0_q, d0_q_n, data0, data0_n;
    wire   d1_q, d1_q_n, data1, data1_n;

    // -------------------------------------------------------------------------
    // Bias
    // -------------------------------------------------------------------------
    // each IREF port sinks 50 uA from the reference of one bias cell
    cml_ibias_4 u_bias0 (.IREF(IREF0), .IOUT0(bias_buf0), .IOUT1(bias_buf1), .IOUT2(bias_buf2),
                         .IOUT3(bias_ck), .VDD(VDD), .VSS(VSS));
    cml_ibias_4 u_bias1 (.IREF(IREF1), .IOUT0(bias_master), .IOUT1(bias_slave), .IOUT2(bias_half),
                         .IOUT3(bias_out0), .VDD(VDD), .VSS(VSS));
    cml_ibias_4 u_bias2 (.IREF(IREF2), .IOUT0(bias_d0_master), .IOUT1(bias_d0_slave),
                         .IOUT2(bias_d1_master), .IOUT3(bias_d1_slave), .VDD(VDD), .VSS(VSS));
    cml_ibias_4 u_bias3 (.IREF(IREF3), .IOUT0(bias_quarter_master), .IOUT1(bias_quarter_slave),
                         .IOUT2(bias_out1), .IOUT3(bias_quarter), .VDD(VDD), .VSS(VSS));

    // -------------------------------------------------------------------------
    // Buffer chain
    // -------------------------------------------------------------------------
    cml_buf_1 u_buf0 (.A(A), .A_N(A_N), .Y(mid0), .Y_N(mid0_n), .IREF(bias_buf0), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_buf1 (.A(mid0), .A_N(mid0_n), .Y(mid1), .Y_N(mid1_n), .IREF(bias_buf1), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_buf2 (.A(mid1), .A_N(mid1_n), .Y(Y), .Y_N(Y_N), .IREF(bias_buf2), .VDD(VDD), .VSS(VSS));

    // -------------------------------------------------------------------------
    // Clock and divide by two
    // -------------------------------------------------------------------------
    cml_buf_1 u_ck (.A(CK), .A_N(CK_N), .Y(clk), .Y_N(clk_n), .IREF(bias_ck), .VDD(VDD), .VSS(VSS));

    // master on clk, slave on clk_n; the slave output returns inverted
    cml_dlat_1 u_master (.D(half_n), .D_N(half), .CK(clk), .CK_N(clk_n), .Q(master_q), .Q_N(master_q_n),
                         .IREF(bias_master), .VDD(VDD), .VSS(VSS));
    cml_dlat_1 u_slave (.D(master_q), .D_N(master_q_n), .CK(clk_n), .CK_N(clk), .Q(half), .Q_N(half_n),
                        .IREF(bias_slave), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_half (.A(half), .A_N(half_n), .Y(half_b), .Y_N(half_b_n), .IREF(bias_half), .VDD(VDD),
                      .VSS(VSS));

    // -------------------------------------------------------------------------
    // Retimers on opposite phases of the half-rate clock
    // -------------------------------------------------------------------------
    cml_dlat_1 u_d0_master (.D(D0), .D_N(D0_N), .CK(half_b), .CK_N(half_b_n), .Q(d0_q), .Q_N(d0_q_n),
                            .IREF(bias_d0_master), .VDD(VDD), .VSS(VSS));
    cml_dlat_1 u_d0_slave (.D(d0_q), .D_N(d0_q_n), .CK(half_b_n), .CK_N(half_b), .Q(data0), .Q_N(data0_n),
                           .IREF(bias_d0_slave), .VDD(VDD), .VSS(VSS));
    cml_dlat_1 u_d1_master (.D(D1), .D_N(D1_N), .CK(half_b_n), .CK_N(half_b), .Q(d1_q), .Q_N(d1_q_n),
                            .IREF(bias_d1_master), .VDD(VDD), .VSS(VSS));
    cml_dlat_1 u_d1_slave (.D(d1_q), .D_N(d1_q_n), .CK(half_b), .CK_N(half_b_n), .Q(data1), .Q_N(data1_n),
                           .IREF(bias_d1_slave), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_out0 (.A(data0), .A_N(data0_n), .Y(Q0), .Y_N(Q0_N), .IREF(bias_out0), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_out1 (.A(data1), .A_N(data1_n), .Y(Q1), .Y_N(Q1_N), .IREF(bias_out1), .VDD(VDD), .VSS(VSS));

    // -------------------------------------------------------------------------
    // Divide by four
    // -------------------------------------------------------------------------
    cml_dlat_1 u_quarter_master (.D(quarter_n), .D_N(quarter), .CK(half_b), .CK_N(half_b_n), .Q(quarter_q),
                                 .Q_N(quarter_q_n), .IREF(bias_quarter_master), .VDD(VDD), .VSS(VSS));
    cml_dlat_1 u_quarter_slave (.D(quarter_q), .D_N(quarter_q_n), .CK(half_b_n), .CK_N(half_b), .Q(quarter),
                                .Q_N(quarter_n), .IREF(bias_quarter_slave), .VDD(VDD), .VSS(VSS));
    cml_buf_1 u_quarter (.A(quarter), .A_N(quarter_n), .Y(DIV4), .Y_N(DIV4_N), .IREF(bias_quarter), .VDD(VDD),
                         .VSS(VSS));
endmodule
