* ==============================================================================
* cml_ibias_4.cdl : local replica bias, four sourced copies
* ==============================================================================
.SUBCKT cml_ibias_4 IREF IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS
*.PININFO IREF:I IOUT0:O IOUT1:O IOUT2:O IOUT3:O VDD:B VSS:B

* replica, reference drawn out of IREF
MR IREF IREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4

* copies
MO0 IOUT0 IREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
MO1 IOUT1 IREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
MO2 IOUT2 IREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
MO3 IOUT3 IREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
.ENDS
