* ==============================================================================
* cml_dlat_1.cdl : CML D-latch, transparent while CK is high
* ==============================================================================
.SUBCKT cml_dlat_1 D D_N CK CK_N Q Q_N IREF VDD VSS
*.PININFO D:I D_N:I CK:I CK_N:I Q:O Q_N:O IREF:I VDD:B VSS:B

* track pair
MD1 Q_N D NT VSS sg13_lv_nmos w=3.6u l=0.13u ng=6
MD2 Q D_N NT VSS sg13_lv_nmos w=3.6u l=0.13u ng=6

* hold pair
MH1 Q_N Q NH VSS sg13_lv_nmos w=5.4u l=0.13u ng=6
MH2 Q Q_N NH VSS sg13_lv_nmos w=5.4u l=0.13u ng=6

* clock pair
MC1 NT CK TAIL VSS sg13_lv_nmos w=8.4u l=0.13u ng=14
MC2 NH CK_N TAIL VSS sg13_lv_nmos w=8.4u l=0.13u ng=14

* tail and replica
MT1 TAIL IREF VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=12
MT2 TAIL IREF VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=12
MR IREF IREF VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=12

* loads over the well
RR1 Q_N VDD VDD rppd w=0.5u l=6.735u
RR2 Q VDD VDD rppd w=0.5u l=6.735u
.ENDS
