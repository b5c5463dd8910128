// =============================================================================
// kit_pin.v : fault case of the block form of R2
// =============================================================================
// A bias net also drives the input of a kit inverter.
module kit_pin (D, D_N, CK, CK_N, Y, Y_N, IREF_SINK, VDD, VSS);
  input  D, D_N, CK, CK_N;
  output Y, Y_N;
  inout  IREF_SINK;
  inout  VDD, VSS;
  wire   q, q_n, y0, y0_n;
  wire   ib0, ib1, ib2, x;

  cml_ibias_4 u_bias (.IREF(IREF_SINK), .IOUT0(ib0), .IOUT1(ib1), .IOUT2(ib2), .IOUT3(), .VDD(VDD), .VSS(VSS));
  cml_dlat_1  u_lat  (.D(D), .D_N(D_N), .CK(CK), .CK_N(CK_N), .Q(q), .Q_N(q_n), .IREF(ib0), .VDD(VDD), .VSS(VSS));
  cml_buf_1   u_buf0 (.A(q), .A_N(q_n), .Y(y0), .Y_N(y0_n), .IREF(ib1), .VDD(VDD), .VSS(VSS));
  cml_buf_1   u_buf1 (.A(y0), .A_N(y0_n), .Y(Y), .Y_N(Y_N), .IREF(ib2), .VDD(VDD), .VSS(VSS));
  sg13g2_inv_1 u_inv  (.A(ib2), .Y(x), .VDD(VDD), .VSS(VSS));
endmodule
