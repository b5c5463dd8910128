* ==============================================================================
* cml_dlat_1.cdl : CML D-latch, transparent while CK is high
* ==============================================================================
.SUBCKT cml_dlat_1 D D_N CK CK_N Q Q_N IREF VDD VSS
*.PININFO D:I D_N:I CK:I CK_N:I Q:O Q_N:O IREF:I VDD:B VSS:B

* track pair
MD1 Q_N D NT VSS sg13_lv_nmos w=7.2u l=0.13u ng=12
MD2 Q D_N NT VSS sg13_lv_nmos w=7.2u l=0.13u ng=12

* hold pair
MH1 Q_N Q NH VSS sg13_lv_nmos w=7.2u l=0.13u ng=12
MH2 Q Q_N NH VSS sg13_lv_nmos w=7.2u l=0.13u ng=12

* clock pair
MC1 NT CK TAIL VSS sg13_lv_nmos w=9u l=0.13u ng=10
MC2 NH CK_N TAIL VSS sg13_lv_nmos w=9u l=0.13u ng=10

* tail and replica
MT1 TAIL IREF VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=12
MT2 TAIL IREF VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=12
MR IREF IREF VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=12

* loads over the well
RR1 Q_N VDD VDD rppd w=0.5u l=5.565u
RR2 Q VDD VDD rppd w=0.5u l=5.565u
.ENDS
