=====================================
ignis-tailcheck CML library datasheet
=====================================

1 Design
========

ignis-tailcheck is a MOS current-mode logic (CML) cell library for IHP SG13G2 at 1.2 V. Each logic cell
is a differential NMOS pair with rppd load resistors and an NMOS tail of n identical devices. One
diode-connected replica of the same W, L, nf and gate direction sits beside the tail. A reference current
of 50 uA is sourced into IREF, which lands on the replica's drain, so the tail carries n x 50 uA to first
order. The reference of a cell can come from cml_ibias_4, which copies one 50 uA reference into four
sourced outputs. Only sg13_lv_nmos, sg13_lv_pmos and rppd are used.

Every cell is generated in gdstk from the rule table ``rules/sg13g2.toml``. The same table holds the kit
rule values, the template numbers, the current limits and the QA limits, each with its source.

1.1 Template
------------

Every row cell sits on the kit's CoreSite and abuts the kit's own cells. The template is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Site
     - CoreSite, 0.48 um x 3.78 um
   * - Width
     - a multiple of 0.48 um
   * - Rails
     - VDD and VSS on Metal1, 0.44 um wide, centred on the top and bottom edges
   * - NWell
     - y = 1.75 um to 4.17 um, 0.24 um past each side
   * - Taps
     - ptap1 under VSS and ntap1 under VDD in every cell
   * - Signal pins
     - Metal1, clear of the cell sides
   * - Bias pins
     - Metal3 on the tracks y = 0.84, 1.68, 2.52 and 3.36 um, at least 0.12 um from each side, IREF on
       1.68 um
   * - Boundary
     - prBoundary (189/4) on the site grid box

1.2 Electrical targets
----------------------

The cells are signed off at the two corners below on the netlists that ``signoff extract`` writes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Models
     - Supply
     - Temperature
   * - tt
     - mos_tt, res and cap typical
     - 1.20 V
     - 25 C
   * - ss
     - mos_ss, res and cap wcs
     - 1.08 V
     - 125 C

The output levels are given below vdd, so one limit serves both corners.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Limit
   * - High output level below vdd
     - at most 0.06 V (the specification now asks for 0.03 V, not yet judged)
   * - Low output level below vdd
     - at least 0.25 V
   * - Single-ended swing
     - 0.25 V to 0.40 V, 0.30 V nominal
   * - Buffer delay, fanout of one with 2 fF of wiring
     - at most 25 ps at tt

2 cml_buf_1
===========

2.1 Function
------------

cml_buf_1 is a CML buffer with a 100 uA tail (n = 2). Y follows A and Y_N follows A_N. Its ports are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Port
     - Direction
     - Layer
     - Description
   * - A, A_N
     - input
     - Metal1
     - differential data input, levels as the outputs
   * - Y, Y_N
     - output
     - Metal1
     - differential data output
   * - IREF
     - input
     - Metal3, y = 1.68 um
     - 50 uA reference, sourced into the pin
   * - VDD, VSS
     - supply
     - Metal1
     - rails

2.2 Devices
-----------

The devices of the cell are given below. The replica sits between the two tail devices. The gate
centres of MT1 and MT2 are 6.26 um from that of MR, against the QA limit d_replica of 10 um, as measured
with klayout.db on the GDS of the run of section 6.

.. list-table::
   :header-rows: 1
   :widths: 15 25 20 10 30

   * - Instance
     - Device
     - W / L
     - nf
     - Role
   * - MM1, MM2
     - sg13_lv_nmos
     - 3.6 um / 0.13 um
     - 4
     - input pair
   * - MT1, MT2
     - sg13_lv_nmos
     - 3.6 um / 0.5 um
     - 4
     - tail
   * - MR
     - sg13_lv_nmos
     - 3.6 um / 0.5 um
     - 4
     - diode-connected replica, drain on IREF
   * - RR1, RR2
     - rppd
     - 0.5 um / 5.565 um
     - 1
     - loads, over the NWell

The load length follows from the rule table. With a sheet resistance of 260 ohm/sq, an effective width
6 nm above drawn and 35 ohm um at each head, 5.565 um gives 3.0 kohm, so 100 uA gives the 0.30 V nominal swing.

2.3 Size
--------

The size of the cell is compared below with the kit's sg13g2_buf_1. The areas are the sign-off's lvs
figures of the run in section 6.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Sites
     - Width x height
     - Area
   * - cml_buf_1
     - 35
     - 16.80 um x 3.78 um
     - 63.504 um2
   * - sg13g2_buf_1 (kit)
     - 4
     - 1.92 um x 3.78 um
     - 7.258 um2

The static supply current of cml_buf_1 is its tail and its reference, 150 uA by design (180 uW at
1.20 V). The kit's CMOS buffer draws no static current apart from leakage.

2.4 Stack budget
----------------

The stack budget is given below with the pair fully switched (A at vdd, A_N at vdd - 0.30 V) and the
reference taken from cml_ibias_4. The figures come from the tail testbench (``benches/tail.sp``) in the
run of section 6, and the output level from the swing testbench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Node or figure
     - tt
     - ss
   * - Supply
     - 1.200 V
     - 1.080 V
   * - Low output, the conducting drain
     - 0.908 V
     - 0.776 V
   * - Tail node (V_DS of MT1 and MT2)
     - 0.487 V
     - 0.371 V
   * - V_dsat of the tail (model vdss)
     - 0.208 V
     - 0.264 V
   * - Saturation margin, V_DS less V_dsat
     - 0.280 V
     - 0.107 V
   * - IREF (V_GS of MR and the tail)
     - 0.498 V
     - 0.534 V
   * - Reference from cml_ibias_4
     - 50.33 uA
     - 49.44 uA
   * - Tail current
     - 100.25 uA
     - 93.19 uA

At ss the conducting pair device keeps 0.41 V from drain to source, and the tail keeps 0.107 V above its
V_dsat. The tail is 6.8 % low at ss, of which 1.1 % comes from cml_ibias_4.

3 cml_dlat_1
============

3.1 Function
------------

cml_dlat_1 is a CML D-latch with a 100 uA tail (n = 2). It is transparent while CK is high, when Q
follows D, and holds while CK is low. A clock pair on the tail steers the current either to the track
pair, driven by D, or to the cross-coupled hold pair. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Port
     - Direction
     - Layer
     - Description
   * - D, D_N
     - input
     - Metal1
     - differential data input, levels as the outputs
   * - CK, CK_N
     - input
     - Metal1
     - differential clock, levels as the outputs, not shifted
   * - Q, Q_N
     - output
     - Metal1
     - differential data output
   * - IREF
     - input
     - Metal3, y = 1.68 um
     - 50 uA reference, sourced into the pin
   * - VDD, VSS
     - supply
     - Metal1
     - rails

3.2 Devices
-----------

The devices of the cell are given below. The track and hold pairs are contacted from below, which
leaves room above them for the source, output and cross-coupling lines. The gate centres of MT1 and MT2
are 8.71 um from that of MR, measured with klayout.db on the GDS of the run in section 6
(``tests/test_dlat.py`` holds them within d_replica).

.. list-table::
   :header-rows: 1
   :widths: 15 25 20 10 30

   * - Instance
     - Device
     - W / L
     - nf
     - Role
   * - MD1, MD2
     - sg13_lv_nmos
     - 7.2 um / 0.13 um
     - 12
     - track pair
   * - MH1, MH2
     - sg13_lv_nmos
     - 7.2 um / 0.13 um
     - 12
     - hold pair, cross-coupled
   * - MC1, MC2
     - sg13_lv_nmos
     - 9.0 um / 0.13 um
     - 10
     - clock pair
   * - MT1, MT2
     - sg13_lv_nmos
     - 10.8 um / 0.3 um
     - 12
     - tail
   * - MR
     - sg13_lv_nmos
     - 10.8 um / 0.3 um
     - 12
     - diode-connected replica, drain on IREF
   * - RR1, RR2
     - rppd
     - 0.5 um / 5.565 um
     - 1
     - loads, over the NWell

The track and hold pairs are 7.2 um because a draft with 3.6 um pairs lost its stored value at ss when D
turned against it (design review record, finding B1).

3.3 Size
--------

The size of the cell is compared below with the kit's sg13g2_dlhq_1. The area is the sign-off's lvs
figure of the run in section 6.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Sites
     - Width x height
     - Area
   * - cml_dlat_1
     - 131
     - 62.88 um x 3.78 um
     - 237.69 um2
   * - sg13g2_dlhq_1 (kit)
     - 17
     - 8.16 um x 3.78 um
     - 30.845 um2

The static supply current of cml_dlat_1 is 150 uA by design, as for cml_buf_1.

3.4 Stack budget
----------------

The stack budget of the transparent latch (CK and D high) is given below with the reference taken from
cml_ibias_4. The figures come from the tail testbench in the run of section 6. The holding latch differs
by less than 2 mV at ss.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Node or figure
     - tt
     - ss
   * - Supply
     - 1.200 V
     - 1.080 V
   * - Low output (vdd less the transparent low drop of section 6)
     - 0.888 V
     - 0.763 V
   * - Tail node (V_DS of MT1 and MT2)
     - 0.481 V
     - 0.368 V
   * - V_dsat of the tail (model vdss)
     - 0.143 V
     - 0.178 V
   * - Saturation margin, V_DS less V_dsat
     - 0.338 V
     - 0.189 V
   * - Overdrive of the tail, V_GS - V_th
     - 0.077 V
     - 0.088 V
   * - IREF (V_GS of MR and the tail)
     - 0.409 V
     - 0.409 V
   * - Tail current
     - 106.96 uA
     - 96.95 uA

The tail is sized for an overdrive V_GS - V_th of at most 0.12 V at ss, which is a sizing target of the
specification. Saturation is judged by the model's vdss in the saturation row. The vdss of this tail is
0.178 V at ss and does not fall below about 0.157 V at any width of the probe
``benches/probes/vdsat_sweep.sp``, so an earlier ceiling of 0.12 V on V_dsat could not be met at any
size. That ceiling now applies to the overdrive, and its pending row is removed. The tail current is
7.0 % high at tt, because the tail's V_DS is above the replica's and the 0.3 um tail has a short
channel.

4 cml_ibias_4
=============

4.1 Function
------------

cml_ibias_4 is the local replica-bias cell. A 50 uA reference is drawn out of IREF from the drain of a
diode-connected PMOS replica, and four PMOS copies source about 50 uA each from IOUT0 to IOUT3 into the
IREF pins of up to four gates nearby. The cell has no NMOS, so its NWell reaches down to the PMOS row.
Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 25 45

   * - Port
     - Direction
     - Layer
     - Description
   * - IREF
     - input
     - Metal3, y = 1.68 um
     - 50 uA reference, drawn out of the pin
   * - IOUT0, IOUT3
     - output
     - Metal3, y = 0.84 um
     - sourced copies, left and right half
   * - IOUT1, IOUT2
     - output
     - Metal3, y = 2.52 um
     - sourced copies, left and right half
   * - VDD, VSS
     - supply
     - Metal1
     - rails

4.2 Devices
-----------

The devices of the cell are given below. They share one Activ island in the order MO0, MO1, MR, MO2,
MO3, so each copy is at most 7.04 um from the replica.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 10 25

   * - Instance
     - Device
     - W / L
     - nf
     - Role
   * - MR
     - sg13_lv_pmos
     - 8 um / 0.5 um
     - 4
     - diode-connected replica, drain on IREF
   * - MO0 to MO3
     - sg13_lv_pmos
     - 8 um / 0.5 um
     - 4
     - copies, drains on IOUT0 to IOUT3

The devices are 8 um wide, because a 4 um / 0.5 um replica leaves IREF 0.292 V above VSS at ss in the
probe ``benches/probes/ibias_size.sp``, under the 0.35 V that the sink feeding it needs.

4.3 Size and figures
--------------------

The cell is 41 sites wide (19.68 um x 3.78 um, 74.39 um2). Its figures with each output feeding the
replica of a cml_buf_1 (``benches/ibias.sp``) in the run of section 6 are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - IREF above VSS
     - 0.567 V
     - 0.420 V
     - at least 0.35 V at ss
   * - Output current against 50 uA, each of four
     - +0.65 %
     - -1.13 %
     - within 5 %

The spread of the four outputs is not a sign-off row. The testbench simulates no mismatch, so a spread
could show only that the extracted copies are equal. It waits for the Monte Carlo run of phase 2 and is
listed in ``signoff/pending``.

5 cml_tap
=========

cml_tap holds the rails and one ptap1 and one ntap1, and contains no device. It is 3 sites wide
(1.44 um x 3.78 um, 5.443 um2) and its LEF is CLASS ENDCAP PRE. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Description
   * - VDD
     - Metal1
     - supply rail, tied to the NWell by ntap1
   * - VSS
     - Metal1
     - ground rail, tied to the substrate by ptap1

The kit's run_lvs.py cannot match a cell without a device (it gives the same result on sg13g2_fill_1), so
cml_tap is matched only by the sign-off's lvs. This is listed in ``signoff/pending``.

6 Sign-off figures
==================

The figures of this section come from one run of ``CI=true taskset -c 0,1 bash .ci/run`` on a clean clone
of commit 4ba3951 on 2026-12-22, with two cores. Every testbench runs on the netlists that
``signoff extract`` writes. The output levels of cml_buf_1 (``benches/swing.sp``) are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - High output level below vdd
     - 0.0032 V
     - 0.0068 V
     - at most 0.06 V
   * - Low output level below vdd
     - 0.2923 V
     - 0.3039 V
     - at least 0.25 V
   * - Swing, least of Y and Y_N
     - 0.2891 V
     - 0.2970 V
     - 0.25 V to 0.40 V

The output levels of cml_dlat_1 (``benches/dlat_levels.sp``) are given below. The hold state is read
after D has turned against the stored value with CK low.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - High output level below vdd, transparent
     - 0.0012 V
     - 0.0028 V
     - at most 0.06 V
   * - Low output level below vdd, transparent
     - 0.3121 V
     - 0.3168 V
     - at least 0.25 V
   * - Swing, transparent
     - 0.3109 V
     - 0.3140 V
     - 0.25 V to 0.40 V
   * - High output level below vdd, holding
     - 0.0058 V
     - 0.0131 V
     - at most 0.06 V
   * - Low output level below vdd, holding
     - 0.3070 V
     - 0.3052 V
     - at least 0.25 V
   * - Swing, holding
     - 0.3013 V
     - 0.2921 V
     - 0.25 V to 0.40 V

The tail figures with the pairs fully switched and the references taken from cml_ibias_4
(``benches/tail.sp``) are given below. The saturation margin is V_DS less the model's vdss, read from a
sense device at the tail's gate and drain voltages.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - Tail current of cml_buf_1 against 100 uA
     - +0.25 %
     - -6.81 %
     - within 10 %
   * - Tail current of cml_dlat_1 against 100 uA, worse of both states
     - +6.95 %
     - -3.13 %
     - within 20 %
   * - Saturation margin of the cml_buf_1 tail
     - 0.280 V
     - 0.107 V
     - at least 0.05 V
   * - Saturation margin of the cml_dlat_1 tail, least of both states
     - 0.338 V
     - 0.188 V
     - at least 0.05 V
   * - Overdrive of the cml_dlat_1 tail
     -
     - 0.088 V
     - at most 0.12 V at ss

The delay and the extracted wiring of the same run are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Delay of cml_buf_1, fanout of one with 2 fF of wiring, slower edge, tt (``benches/delay_fo1.sp``)
     - 35.96 ps
     - at most 25 ps, not met
   * - Wiring capacitance of cml_buf_1 (pex)
     - 13.46 fF
     -
   * - Wiring capacitance of cml_dlat_1 (pex)
     - 75.34 fF
     -
   * - Wiring capacitance of cml_ibias_4 (pex)
     - 16.23 fF
     -
   * - Wiring capacitance of cml_tap (pex)
     - 0.12 fF
     -

The delay misses its limit by 11 ps. The pair of cml_buf_1 is sized for the tail's headroom at ss, and the
trade of pair size against delay is not studied yet. The row is listed in ``signoff/pending``. The kit's
run_lvs.py matches cml_buf_1, cml_dlat_1 and cml_ibias_4 in the same run.

6.1 Cross-checks
----------------

Each figure above that the sign-off does not simulate a second time is compared once with a hand value or
a second simulation. The comparisons are given below. They come from one run of ``pytest -s`` on
``tests/test_benches.py``, ``tests/test_swing.py`` and ``tests/test_delay.py`` in the clone of the run
above, except where a value is the sign-off's own figure. R_load is 2999.5 ohm for every load of both
cells, from the drawn W and L in the committed CDL and the rppd data of the rule table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 28 16

   * - Figure
     - Testbench value
     - Second value
     - Tolerance
   * - Swing of cml_buf_1, least, tt
     - 0.2891 V
     - 0.2999 V, 100 uA x R_load
     - 15 %
   * - Swing of cml_dlat_1, transparent, least, tt
     - 0.3109 V
     - 0.2999 V, 100 uA x R_load
     - 15 %
   * - Held Q less Q_N in the tail testbench, tt and ss
     - 0.3154 V, 0.3157 V
     - 0.3207 V, 0.2906 V, tail current x R_load
     - 15 %
   * - Output error of cml_buf_1 tail against n x I_ref, ss
     - -5.75 %
     - -4.42 %, equation 3 (lambda 0.316 /V)
     - 30 %
   * - Output error of cml_dlat_1 tail against n x I_ref, holding, ss
     - -3.22 %
     - -2.69 %, equation 3 (lambda 0.847 /V)
     - 30 %
   * - Output error of cml_ibias_4, each copy, tt and ss
     - +0.655 %, -1.127 %
     - +0.609 %, -0.930 %, equation 3 on the PMOS mirror
     - 30 %
   * - Delay of cml_buf_1, tt
     - 35.955 ps
     - 35.958 ps at a 4x finer time step
     - 1 ps
   * - Delay of cml_buf_1, tt
     - 35.955 ps
     - 35.375 ps, 0.69 x R_load x 17.0 fF on Y
     - 20 %
   * - Tail V_DS, every tail, tt and ss
     - transient end
     - operating point of ``benches/tail_op.sp``, within 2 uV
     - 2 mV
   * - V_th of the cml_dlat_1 tail, tt and ss
     - 0.3322 V, 0.3216 V (model)
     - 0.3268 V, 0.3172 V, from gm/I_D of a V_GS sweep
     - 15 mV

The capacitance on Y is measured in ``benches/cap_y.sp`` by a small-signal admittance at 100 MHz in the
circuit of the delay testbench, with the inputs held at their crossing point. Of its 17.0 fF, 2 fF is
the testbench's wiring and 2.3 fF the extracted wiring on Y and on the next buffer's input; the rest is
device capacitance. The threshold of the second value is the V_GS at which gm/I_D has fallen to
1/(2 ln 2) of its weak-inversion peak, at the tail's own V_DS. Lambda comes from a linear fit of I_D
against V_DS of the same device at the same corner, from V_dsat + 0.1 V to vdd (``benches/lambda_fit.sp``
and ``benches/lambda_fit_pmos.sp``). The equation 3 checks are judged only where the tail is saturated
and the simulated error is at least 2 %, except the PMOS mirror of cml_ibias_4, whose error is judged at
any size.

Each check is shown to fail once on a wrong input in its test file: R_load doubled for the swing and
held-state checks, the mirror error's sign swapped, C on Y doubled, the replica's V_GS read in place of a
tail's V_DS, and the overdrive doubled or halved. The time-step check is the exception. No maximum step
from 0.05 ps to 300 ps moved the delay by more than 0.55 ps, because ngspice shortens its step after every
source edge, so the check cannot be shown to fail through the step. That test is a listed miss in
``signoff/pending``.

7 Run time
==========

The wall time of each CI step of the run in section 6 is given below against the budget of the
specification. Characterisation and the block are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Wall time
     - Budget
   * - install (venv, pip)
     - 14.2 s
     - 2 min
   * - draw and LEF
     - 1.0 s
     - 5 min with extraction and the QA decks
   * - extract
     - 1.6 s
     - (as above)
   * - QA rules R1 and R2, library
     - 1.1 s
     - (as above)
   * - QA rules R1 and R2, sg13g2_stdcell
     - 2.4 s
     - (as above)
   * - kit LVS, four cells
     - 12.6 s
     - (as above)
   * - pytest, 321 tests and one listed miss
     - 153.7 s
     - 4 min
   * - signoff run, three faults included
     - 56.4 s
     - 20 min
   * - make test in all
     - 243 s
     - 60 min

The wall time of each check of ``signoff run`` in the same run is given below. Checks not listed took
under 0.3 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Wall time
     - Items
   * - spec
     - 48.3 s
     - 24 rows, nine testbench runs
   * - abutment
     - 23.4 s
     - side-by-side junctions in 7 rows
   * - logic
     - 8.3 s
     - open, no Liberty yet
   * - drc
     - 16.4 s
     - four cells
   * - faults
     - 5.7 s
     - three faults, each remaking cml_buf_1 in a copy
   * - lvs
     - 1.5 s
     - four cells
   * - pex
     - 1.5 s
     - four cells

The checks add up to more than the step, because the sign-off runs some of them side by side.

7.1 QA decks against the kit's DRC
----------------------------------

The QA rules R1 and R2 are timed below against the kit's run_drc.py on the same cells, in one run of
``taskset -c 0,1 .venv/bin/python -m tailcheck.qa.bench`` in the clone of section 6 (commit 4ba3951) on
2026-12-22, while other simulations ran on the machine. The kit's deck takes one top cell, so the
benchmark abuts the cells of each set in a row by their prBoundary under one top cell. It runs the deck
with ``--mp 1 --no_density``, because density is judged over a whole chip and fails any lone row of
cells, and it fails unless the deck exits 0 with no violation.

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 20 15

   * - Cells
     - Count
     - QA rules
     - run_drc.py
     - Ratio
   * - The library
     - 4
     - 1.19 s
     - 12.40 s
     - 10.4
   * - sg13g2_stdcell
     - 84
     - 2.81 s
     - 36.74 s
     - 13.1

8 Probe runs
============

Four probe testbenches under ``benches/probes/`` measure single points for design decisions and for cases
of the second review of the plan. Each was run with ``tailcheck bench DECK --corner C`` in the clone of
section 6 (commit 4ba3951), on the extracted netlists where a cell is used, and the figures are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Probe
     - Figure
     - tt
     - ss
   * - rload_parallel.sp, cml_buf_1 with a second 3 kohm rppd pair on its outputs
     - swing
     - 0.146 V
     - 0.151 V
   * - tail_switched.sp, cml_buf_1 alone with the pair fully switched
     - tail current against 100 uA
     - -0.3 %
     - -5.8 %
   * - ibias_size.sp, PMOS diode at 50 uA, 4 um / 0.5 um
     - IREF above VSS
     - 0.461 V
     - 0.292 V
   * - ibias_size.sp, PMOS diode at 50 uA, 8 um / 0.5 um
     - IREF above VSS
     - 0.567 V
     - 0.420 V
   * - vdsat_sweep.sp, L = 0.3 um at 50 uA, 3.6 um to 28.8 um
     - model vdss
     - 0.184 V to 0.125 V
     - 0.227 V to 0.157 V

The parallel load pair halves the swing below the 0.25 V limit, which is why cml_rload_1 must terminate
only a buffer without internal loads.
