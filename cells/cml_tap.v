// =============================================================================
// cml_tap.v : tap and end cell
// =============================================================================
`timescale 1ns / 1ps
`celldefine
module cml_tap (VDD, VSS);
    inout VDD, VSS;
endmodule
`endcelldefine
