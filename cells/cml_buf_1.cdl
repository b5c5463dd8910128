* ==============================================================================
* cml_buf_1.cdl : CML buffer, rppd loads, replica-fed tail
* ==============================================================================
.SUBCKT cml_buf_1 A A_N Y Y_N IREF VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O IREF:I VDD:B VSS:B

* input pair
MM1 Y_N A TAIL VSS sg13_lv_nmos w=2.1u l=0.13u ng=4
MM2 Y A_N TAIL VSS sg13_lv_nmos w=2.1u l=0.13u ng=4

* tail and replica
MT1 TAIL IREF VSS VSS sg13_lv_nmos w=9u l=0.5u ng=10
MT2 TAIL IREF VSS VSS sg13_lv_nmos w=9u l=0.5u ng=10
MR IREF IREF VSS VSS sg13_lv_nmos w=9u l=0.5u ng=10

* loads over the well
RR1 Y_N VDD VDD rppd w=0.5u l=5.665u
RR2 Y VDD VDD rppd w=0.5u l=5.665u
.ENDS
