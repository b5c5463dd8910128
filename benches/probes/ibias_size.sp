* cml_ibias_4 replica voltage against PMOS size
* ==============================================================================
* ibias_size.sp : IREF above VSS for 4 um and 8 um PMOS
* ==============================================================================

* 50 uA drawn out of each diode
vdd vdd 0 {vdd}
i4 ir4 0 50u
i8 ir8 0 50u
xp4 ir4 ir4 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
xp8 ir8 ir8 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

.control
set num_threads=1
op
let iref_w4u = v(ir4)
let iref_w8u = v(ir8)
print iref_w4u iref_w8u
.endc
.end
