// =============================================================================
// cml_ibias_4.v : local replica bias, four sourced copies
// =============================================================================
`timescale 1ns / 1ps
`celldefine
module cml_ibias_4 (IREF, IOUT0, IOUT1, IOUT2, IOUT3, VDD, VSS);
    input  IREF;
    output IOUT0, IOUT1, IOUT2, IOUT3;
    inout  VDD, VSS;
endmodule
`endcelldefine
