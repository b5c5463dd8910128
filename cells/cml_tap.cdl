* ==============================================================================
* cml_tap.cdl : tap and end cell
* ==============================================================================
.SUBCKT cml_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
