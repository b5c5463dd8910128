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

The targets are given below. They are the rows of the sign-off's locked specification
(``signoff/tailcheck.limits.toml``). The output levels are given below vdd, so one limit serves both
corners.
Level and tail benches drive inputs high at vdd - 0.03 V, the worst legal level, and switching benches
drive a 0.25 V input swing.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Limit
   * - High output level below vdd
     - at most 0.03 V
   * - Low output level below vdd
     - at least 0.25 V
   * - Single-ended swing
     - 0.25 V to 0.40 V; 0.30 V nominal for the buffer, 0.36 V for the latch
   * - Buffer delay, fanout of one with 2 fF of wiring
     - at most 25 ps at tt; stretch 20 ps at tt; reported at ss
   * - Divide-by-two of two cml_dlat_1 alone (Q and Q_N load only each other), ideal sine clock, input
       frequency
     - at least 4 GHz at tt and 3 GHz at ss; stretch 6 GHz at tt
   * - Extracted wiring on each signal output
     - at most 1 fF for the buffer, 3 fF for the latch

2 cml_buf_1
===========

2.1 Function
------------

cml_buf_1 is a CML buffer with a 100 uA tail (n = 2). Y follows A and Y_N follows A_N. Its ports are
listed below, each Metal1 pin with the centre of its bounding box in the committed LEF.

.. list-table::
   :header-rows: 1
   :widths: 15 15 25 45

   * - Port
     - Direction
     - Layer
     - Description
   * - A, A_N
     - input
     - Metal1, x = 7.44 and 8.40 um, y = 0.535 um
     - differential data input, levels as the outputs
   * - Y, Y_N
     - output
     - Metal1, x = 8.49 and 7.35 um, y = 1.715 um
     - differential data output
   * - IREF
     - input
     - Metal3, y = 1.68 um
     - 50 uA reference, sourced into the pin
   * - VDD, VSS
     - supply
     - Metal1
     - rails

The two pins of each pair sit side by side, 0.96 um apart for A and A_N and 1.14 um for Y and Y_N,
against 1.44 um in the architecture, so that the two nets of a pair leave the cell side by side. The
inputs lie in the bottom band and the outputs above them on the same centre, x = 7.92 um; inputs to the
left of the outputs are not drawn (pending row layout:buf_pair_order). Each signal pin keeps at least two
Via1 landings more than 0.22 um from every Via1 of the cell (section 6).

2.2 Devices
-----------

The devices of the cell are given below. The sizes live in ``tailcheck/cells/cml_buf.py`` (BUF_1), which
the CDL, the benches' sense devices and this table follow. The input pair is one island at the left end
of the cell, MM1's fingers then MM2's about a shared source, and the tails MT1, MR and MT2 stand in a row
to its right. The replica sits between the two tail devices, whose gate centres are 9.31 um from that of
MR against the QA limit d_replica of 10 um, measured with klayout.db on the GDS of the run of section 6.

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
     - 2.1 um / 0.13 um
     - 4
     - input pair, one island
   * - MT1, MT2
     - sg13_lv_nmos
     - 9.0 um / 0.5 um
     - 10
     - tail
   * - MR
     - sg13_lv_nmos
     - 9.0 um / 0.5 um
     - 10
     - diode-connected replica, drain on IREF
   * - RR1, RR2
     - rppd
     - 0.5 um / 5.665 um
     - 1
     - loads, over the NWell, one row above the pair

The pair is sized for speed: device capacitance sets the delay floor, so the pair is made narrow. Its
drains meet on two Metal1 output bars over the island, from which a riser on each side reaches its load's
output head. The width was chosen with the schematic probe ``benches/probes/buf_sizing.sp``, one size
point a run with the sizes at the top of the deck; its figures are not recorded here. With 2.1 um pairs
the extracted delay is 24.92 ps at tt against the 25 ps limit (section 6), a margin of 0.08 ps. The tail
is 9.0 um / 0.5 um so that it stays saturated at ss with the input high at vdd - 0.03 V, with a margin of
0.071 V there.

The load length follows from the rule table. With a sheet resistance of 260 ohm/sq, an effective width
6 nm above drawn and 35 ohm um at each head, 5.665 um gives 3051 ohm, so 100 uA gives 0.305 V. The loads
are sized for 0.305 V rather than the 0.30 V nominal, so that the swing with the worst legal input
(0.25 V, high at vdd - 0.03 V) stays above 0.25 V at ss, where it is 0.253 V.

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
     - 80
     - 38.40 um x 3.78 um
     - 145.15 um2
   * - sg13g2_buf_1 (kit)
     - 4
     - 1.92 um x 3.78 um
     - 7.258 um2

The cell is 20 times the kit buffer's area. It grew from 69 to 80 sites when the pins of each pair were
brought side by side: the pair became one island with its pins about the middle, 5.7 um from the left
side, and the two loads lie in one row above it with 2 um between their bodies, from 1.3 um to 14.6 um.
The 9 um tail devices and the replica fill the 28 um to the right of the island. The static supply current
of cml_buf_1 is its tail and its reference, 150 uA by design (180 uW at 1.20 V). The kit's CMOS buffer
draws no static current apart from leakage.

2.4 Stack budget
----------------

The stack budget is given below with the input high at vdd - 0.03 V and the reference taken from
cml_ibias_4. The figures come from the tail testbench (``benches/tail.sp``) in the run of section 6, and
the low output from the swing testbench of the same run.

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
     - 0.921 V
     - 0.798 V
   * - Tail node (V_DS of MT1 and MT2)
     - 0.397 V
     - 0.276 V
   * - V_dsat of the tail (model vdss)
     - 0.161 V
     - 0.205 V
   * - Saturation margin, V_DS less V_dsat
     - 0.236 V
     - 0.071 V
   * - IREF (V_GS of MR and the tail)
     - 0.413 V
     - 0.425 V
   * - Reference from cml_ibias_4
     - 50.68 uA
     - 49.98 uA
   * - Tail current
     - 100.45 uA
     - 92.07 uA

The tail is 7.9 % low at ss, within the 10 % budget of a one-level cell. The reference contributes
-0.04 %; the rest is the tail's V_DS of 0.276 V against the replica's 0.425 V, which equation 3 of the
paper puts at -5.9 % (section 6.1).

2.5 Speed
---------

The delay of cml_buf_1 on ``benches/delay_fo1.sp`` (a driver of the same cell, the cell under test,
one more as its load and 2 fF of wiring on each output, 0.25 V input swing) is given below beside the
kit's sg13g2_buf_1 on the same arrangement (``benches/probes/delay_buf_kit.sp``, rail-to-rail input,
delay at vdd / 2), each on its netlist from ``signoff extract``. The CML figures come from the sign-off
run of section 6, the kit's from the probe run of section 9.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Buffer, fanout of one with 2 fF
     - tt
     - ss
     - Limit
   * - cml_buf_1, slower edge
     - 24.92 ps
     - 27.56 ps
     - at most 25 ps at tt
   * - sg13g2_buf_1 (kit), slower edge
     - 60.11 ps
     - 97.07 ps
     -

cml_buf_1 is 2.4 times as fast as the kit's buffer at tt and 3.5 times at ss, for 150 uA of static
current and 20 times the area.

3 cml_dlat_1
============

3.1 Function
------------

cml_dlat_1 is a CML D-latch with a 100 uA tail (n = 2). It is transparent while CK is high, when Q
follows D, and holds while CK is low. A clock pair on the tail steers the current either to the track
pair, driven by D, or to the cross-coupled hold pair. Its ports are listed below, each Metal1 pin with
the centre of its bounding box in the committed LEF.

.. list-table::
   :header-rows: 1
   :widths: 15 15 25 45

   * - Port
     - Direction
     - Layer
     - Description
   * - D, D_N
     - input
     - Metal1, x = 47.76 and 48.72 um, y = 0.535 um
     - differential data input, levels as the outputs
   * - CK, CK_N
     - input
     - Metal1, x = 34.32 and 33.36 um, y = 0.535 um
     - differential clock, levels as the outputs, not shifted
   * - Q, Q_N
     - output
     - Metal1, x = 48.81 and 47.67 um, y = 1.895 um
     - differential data output
   * - IREF
     - input
     - Metal3, y = 1.68 um
     - 50 uA reference, sourced into the pin
   * - VDD, VSS
     - supply
     - Metal1
     - rails

The two pins of each pair sit side by side: 0.96 um apart for D and D_N and for CK and CK_N, and 1.14 um
for Q and Q_N, against 1.44 um in the architecture. The clock pins lie 14.4 um left of D, and Q lies above
D, so the inputs are on average left of the outputs. Each signal pin keeps at least two Via1 landings more
than 0.22 um from every Via1 of the cell (section 6).

3.2 Devices
-----------

The devices of the cell are given below. The sizes live in ``tailcheck/cells/cml_dlat.py`` (DLAT_1). From
left to right the cell holds the tails MT2, MR and MT1, the clock pair in one island (MC2 then MC1), MH1,
the track pair in one island (MD1 then MD2) and MH2. Q_N collects over MH1 and MD1 and Q over MD2 and MH2,
so the two outputs see mirrored wiring about the track pair's middle, where the D and Q pins sit. The gate
centres of MT1 and MT2 are 8.71 um from that of MR, measured with klayout.db on the GDS of the run in
section 6 (``tests/test_dlat.py`` holds them within d_replica).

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
     - 3.6 um / 0.13 um
     - 6
     - track pair
   * - MH1, MH2
     - sg13_lv_nmos
     - 5.4 um / 0.13 um
     - 6
     - hold pair, cross-coupled
   * - MC1, MC2
     - sg13_lv_nmos
     - 8.4 um / 0.13 um
     - 14
     - clock pair, one island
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
     - 0.5 um / 6.735 um
     - 1
     - loads, over the NWell, 3.6 kohm

The latch swings 0.36 V, the most the specification allows a latch, because the hold loop needs the
extra gain at ss: with 0.30 V and 3.6 um pairs it lost its state there (design review record, finding
B1). The hold pair is larger than the track pair, which holds best in the specification's study. The
sizes were chosen with the schematic probes ``benches/probes/dlat_sizing.sp`` and
``benches/probes/div2_sizing.sp``, one size point a run; their figures are not recorded here. They differ
from the sizes of the specification's study (4.8 um pairs and a 9 um clock pair); the extracted divider
with these sizes meets its rows (section 3.5).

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
     - 119
     - 57.12 um x 3.78 um
     - 215.91 um2
   * - sg13g2_dlhq_1 (kit)
     - 17
     - 8.16 um x 3.78 um
     - 30.845 um2

The cell is 7.0 times the kit latch's area, two sites narrower than before its pins were brought side by
side. The static supply current of cml_dlat_1 is 150 uA by design, as for cml_buf_1.

3.4 Stack budget
----------------

The stack budget of the transparent latch (CK and D high at vdd - 0.03 V) is given below with the
reference taken from cml_ibias_4. The figures come from the tail testbench in the run of section 6, and
the low output from the latch level testbench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Node or figure
     - tt
     - ss
   * - Supply
     - 1.200 V
     - 1.080 V
   * - Low output, transparent
     - 0.852 V
     - 0.731 V
   * - Tail node (V_DS of MT1 and MT2)
     - 0.414 V
     - 0.299 V
   * - V_dsat of the tail (model vdss)
     - 0.143 V
     - 0.178 V
   * - Saturation margin, V_DS less V_dsat
     - 0.271 V
     - 0.121 V
   * - Overdrive of the tail, V_GS - V_th
     - 0.077 V
     - 0.088 V
   * - IREF (V_GS of MR and the tail)
     - 0.409 V
     - 0.409 V
   * - Tail current
     - 101.73 uA
     - 91.60 uA

The holding latch keeps a higher tail node (0.338 V at ss, margin 0.160 V) and is 5.3 % low at ss. The
tail is sized for an overdrive V_GS - V_th of at most 0.12 V at ss, which is a sizing target of the
specification. Saturation is judged by the model's vdss in the saturation row. The vdss of this tail
does not fall below about 0.157 V at ss at any width of the probe ``benches/probes/vdsat_sweep.sp``
(section 9), so a ceiling of 0.12 V on V_dsat could not be met at any size, and the ceiling applies to the
overdrive.

3.5 Speed
---------

Two extracted cml_dlat_1 make a divide-by-two in ``benches/div2.sp``: master and slave, the slave's output
fed back inverted, clocked by an ideal differential sine at the library's levels (0.25 V swing, high at
vdd - 0.03 V). A frequency passes when the output toggles at exactly half the clock over the last 16 of
40 periods with at least 0.25 V single-ended swing; fmax is found by bisection in 8 steps between 1 and 40
GHz on a log scale, so the bracket ends 1.5 % apart. Q and Q_N carry no other load. With one cml_buf_1
and 2 fF of wiring on each, the divider reaches neither row. The same bench is run once on the kit's
sg13g2_dfrbp_1 with QN fed to D and a rail-to-rail clock (``benches/probes/div2_dfrbp.sp``), on its
netlist from ``signoff extract``. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Divider
     - tt
     - ss
     - Run
   * - Two cml_dlat_1
     - 4.046 GHz
     - 3.453 GHz
     - sign-off, section 6
   * - sg13g2_dfrbp_1 (kit), QN to D
     - 3.213 GHz
     - 1.940 GHz
     - probe, section 9

The divider meets its rows of 4 GHz at tt and 3 GHz at ss, with 1.2 % and 15 % to spare, and misses the
6 GHz stretch row. It runs 26 % faster than the kit's flip-flop at tt and 78 % faster at ss.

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
     - +1.37 %
     - -0.04 %
     - within 5 %

The error follows the load. Each copy's V_SD is vdd less the buffer replica's V_GS (0.413 V at tt, 0.425 V
at ss since the redraw of cml_buf_1), against the PMOS replica's own V_SG of 0.633 V and 0.660 V, so by
equation 3 the copies source 1.36 % more than the reference at tt and nearly the same at ss.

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

The figures of this section come from one run of ``make test`` at commit 3c86f6b on 2026-12-23, on the
8-core machine while other runs shared it. Every testbench runs on the netlists that ``signoff extract``
writes. The output levels of cml_buf_1 (``benches/swing.sp``, input swing 0.25 V, high at vdd - 0.03 V)
are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - High output level below vdd
     - 0.0211 V
     - 0.0289 V
     - at most 0.03 V
   * - Low output level below vdd
     - 0.2791 V
     - 0.2815 V
     - at least 0.25 V
   * - Swing, least of Y and Y_N
     - 0.2580 V
     - 0.2527 V
     - 0.25 V to 0.40 V

The output levels of cml_dlat_1 (``benches/dlat_levels.sp``, inputs as above) are given below. The hold
state is read after D has turned against the stored value with CK low.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Limit
   * - High output level below vdd, transparent
     - 0.0117 V
     - 0.0165 V
     - at most 0.03 V
   * - Low output level below vdd, transparent
     - 0.3481 V
     - 0.3494 V
     - at least 0.25 V
   * - Swing, transparent
     - 0.3365 V
     - 0.3330 V
     - 0.25 V to 0.40 V
   * - High output level below vdd, holding
     - 0.0160 V
     - 0.0286 V
     - at most 0.03 V
   * - Low output level below vdd, holding
     - 0.3515 V
     - 0.3446 V
     - at least 0.25 V
   * - Swing, holding
     - 0.3356 V
     - 0.3159 V
     - 0.25 V to 0.40 V

The high output levels at ss sit close to their limit: 0.0289 V for the buffer and 0.0286 V for the
holding latch, against 0.03 V.

The tail figures with the inputs high at vdd - 0.03 V and the references taken from cml_ibias_4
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
     - +0.45 %
     - -7.93 %
     - within 10 %
   * - Tail current of cml_dlat_1 against 100 uA, both states
     - +1.73 % to +4.79 %
     - -8.40 % to -5.33 %
     - within 20 %
   * - Saturation margin of the cml_buf_1 tail
     - 0.236 V
     - 0.071 V
     - at least 0.05 V
   * - Saturation margin of the cml_dlat_1 tail, least of both states
     - 0.271 V
     - 0.121 V
     - at least 0.05 V
   * - Overdrive of the cml_dlat_1 tail
     -
     - 0.088 V
     - at most 0.12 V at ss
   * - Q less Q_N of the holding latch in the tail bench
     - 0.372 V
     - 0.374 V
     - at least 0.25 V
   * - IREF above VSS in cml_ibias_4
     -
     - 0.420 V
     - at least 0.35 V at ss
   * - Output current of cml_ibias_4 against 50 uA, each of four
     - +1.37 %
     - -0.04 %
     - within 5 %

The speed and wiring rows of the same run are given below. The wiring is the sum of the extracted
capacitors on each output net of the netlist that the sign-off simulates, read by
``python -m tailcheck.char.wiring``.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Delay of cml_buf_1, fanout of one with 2 fF of wiring, slower edge, tt (``benches/delay_fo1.sp``)
     - 24.92 ps
     - at most 25 ps
   * - The same, stretch row, tt
     - 24.92 ps
     - at most 20 ps, missed
   * - The same at ss
     - 27.56 ps
     - reported; the stretch row of 25 ps is missed
   * - Divide-by-two of two cml_dlat_1, tt (``benches/div2.sp``)
     - 4.046 GHz
     - at least 4 GHz
   * - The same, stretch row, tt
     - 4.046 GHz
     - at least 6 GHz, missed
   * - The same at ss
     - 3.453 GHz
     - at least 3 GHz
   * - Wiring on Y and Y_N of cml_buf_1
     - 0.567 fF, 0.566 fF
     - at most 1 fF
   * - Wiring on Q and Q_N of cml_dlat_1
     - 2.805 fF, 2.892 fF
     - at most 3 fF

The stretch rows report their misses in the sign-off's notes and do not fail it. The wiring capacitance
of each whole cell in the sign-off's pex check is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Cell
     - Wiring capacitance
   * - cml_buf_1
     - 22.59 fF
   * - cml_dlat_1
     - 40.67 fF
   * - cml_ibias_4
     - 16.23 fF
   * - cml_tap
     - 0.12 fF

The kit's run_lvs.py matches cml_buf_1, cml_dlat_1 and cml_ibias_4 in the same run. Router access and
Via1 landings are judged by pytest in the same run: OpenROAD routes every signal and bias pin of each row
cell, alone, in four orientations with no DRT-0073 message and no violation (``tests/test_access.py``),
and every signal pin keeps at least two Via1 landings that a Metal2 track reaches, each more than 0.22 um
from every Via1 of the cell, with none nearer left open by the LEF (``tests/test_landing.py``). The LEF
grows each of the cell's Via1 cuts by one 5 nm grid step in its obstructions, because the sign-off's
Magic input fuses two cuts 0.22 um apart; ``tests/test_routed_landing.py`` routes the block with a Q cut
of cml_dlat_1 0.22 um beside the Q_N landing the router takes, and the routed LVS passes on the grown
obstructions and finds Q and Q_N shorted with the cuts as drawn. The pins of each pair are held within
1.44 um in both orders by the same test file.

6.1 Cross-checks
----------------

Each figure above that the sign-off does not simulate a second time is compared once with a hand value or
a second simulation. The comparisons are given below. They come from one run of ``pytest -s`` on
``tests/test_benches.py``, ``tests/test_swing.py``, ``tests/test_delay.py``, ``tests/test_div2.py`` and
``tests/test_wiring.py`` in the clone of the run above. R_load is 3050.9 ohm for cml_buf_1 and 3600.7 ohm
for cml_dlat_1, from the drawn W and L in the committed CDL and the rppd data of the rule table. The hand
swing is taken with the inputs fully switched, so the buffer bench runs here with a 0.30 V input swing
high at vdd.

.. list-table::
   :header-rows: 1
   :widths: 34 22 28 16

   * - Figure
     - Testbench value
     - Second value
     - Tolerance
   * - Swing of cml_buf_1, least, tt
     - 0.2838 V
     - 0.3051 V, 100 uA x R_load
     - 15 %
   * - Swing of cml_dlat_1, transparent, least, tt
     - 0.3365 V
     - 0.3601 V, 100 uA x R_load
     - 15 %
   * - Held Q less Q_N in the tail testbench, tt and ss
     - 0.3723 V, 0.3736 V
     - 0.3773 V, 0.3409 V, tail current x R_load
     - 15 %
   * - Output error of cml_buf_1 tail against n x I_ref, ss
     - -7.89 %
     - -5.94 %, equation 3 (lambda 0.480 /V)
     - 30 %
   * - Output error of cml_dlat_1 tail against n x I_ref, transparent and holding, ss
     - -8.49 %, -5.42 %
     - -6.91 %, -4.48 %, equation 3 (lambda 0.847 /V)
     - 30 %
   * - Output error of cml_ibias_4, each copy, tt and ss
     - +1.366 %, -0.041 %
     - +1.360 %, -0.039 %, equation 3 on the PMOS mirror
     - 30 %
   * - Delay of cml_buf_1, tt
     - 24.918 ps
     - 24.920 ps at a 4x finer time step
     - 1 ps
   * - Delay of cml_buf_1, tt
     - 24.918 ps
     - 22.198 ps, 0.69 x R_load x 10.50 fF on Y
     - 20 %
   * - Divide-by-two fmax of cml_dlat_1, tt
     - 4.046 GHz
     - passes at 0.9 x fmax (3.641 GHz, swing 0.282 V), fails at 1.1 x fmax (4.451 GHz, swing 0.195 V)
     -
   * - Wiring on Y of cml_buf_1
     - 0.567 fF
     - 1 fF more with one 1 fF capacitor added on Y in a copy of the netlist
     - 0.0001 fF
   * - Tail V_DS, every tail, tt and ss
     - transient end
     - operating point of ``benches/tail_op.sp``, within 6 uV
     - 2 mV
   * - V_th of the cml_dlat_1 tail, tt and ss
     - 0.3322 V, 0.3216 V (model)
     - 0.3295 V, 0.3220 V, from gm/I_D of a V_GS sweep
     - 15 mV

The capacitance on Y is measured in ``benches/cap_y.sp`` by a small-signal admittance at 100 MHz in the
circuit of the delay testbench, with the inputs held at their crossing point. Of its 10.50 fF, 2 fF is
the testbench's wiring and 1.23 fF the extracted wiring on Y and on the next buffer's input; the rest is
device capacitance. The threshold of the second value is the V_GS at which gm/I_D has fallen to
1/(2 ln 2) of its weak-inversion peak, at the tail's own V_DS. Lambda comes from a linear fit of I_D
against V_DS of the same device at the same corner, from V_dsat + 0.1 V to vdd (``benches/lambda_fit.sp``
and ``benches/lambda_fit_pmos.sp``). The equation 3 checks are judged only where the tail is saturated
and the simulated error is at least 2 %, except the PMOS mirror of cml_ibias_4, whose error is judged at
any size.

Each check is shown to fail once on a wrong input in its test file: R_load doubled for the swing and
held-state checks, the mirror error's sign swapped, C on Y doubled, the replica's V_GS read in place of a
tail's V_DS, the overdrive doubled or halved, and the divider's verdict on outputs one crossing short or
0.248 V in swing. The time-step check is the exception. A maximum step of 15 ps moved the delay by only
0.08 ps (25.004 against 24.920 ps), because ngspice shortens its step after every source edge, so the
check cannot be shown to fail through the step. That test is a listed miss in ``signoff/pending``.

7 Characterisation
==================

The Liberty files ``lib/cml_tt.lib`` and ``lib/cml_ss.lib`` are written by ``make char``
(``tailcheck char``) from the project's own ngspice runs on the netlists that ``signoff extract`` writes,
and copied into ``lib/`` by ``make views``. The Verilog models in ``verilog/`` are the hand-written models
of ``cells/`` with a specify block that ``make models`` (``tailcheck verilog``) takes from the typical
Liberty, at the middle slew and load of each table. Each generated file names its generator in its first
line. The tables of this section come from ``make char`` (7 workers) at the commit that added
``signoff/driver.toml``, whose Liberty files are byte for byte the committed ones, and the cross-checks
from ``pytest -s`` of ``tests/test_char_runs.py``, ``tests/test_constraints.py``,
``tests/test_sta_chain.py`` and ``tests/test_sta_path.py`` on the same tree.

7.1 Thresholds and driver
-------------------------

Every threshold is a share of the pin's own swing, as given below. Both files carry the same shares.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Threshold
     - Share of the swing
     - Liberty attributes
   * - Delay, inputs
     - 50 %
     - ``input_threshold_pct_*``
   * - Delay, outputs
     - 53.8 %
     - ``output_threshold_pct_*``
   * - Slew, lower
     - 30 %
     - ``slew_lower_threshold_pct_*``
   * - Slew, upper
     - 70 %
     - ``slew_upper_threshold_pct_*``

An input is driven between its configured levels (vdd - 0.28 V and vdd - 0.03 V, a 0.25 V swing) by the
edge of ``signoff/driver.toml``, the sign-off's ``[models] waveform``, as the sign-off drives it. The edge
is the difference of the ninth output pair of the chain of section 7.4 at tt, as a share of its settled
swing, and is written by ``python -m tailcheck.char.driver``. Its time is scaled so that it passes 30 %
and 70 % one Liberty slew apart, and it runs from 2.40 slews before its middle to 3.62 slews after it.
The complementary pin moves the opposite way at the same times, so the pair crosses at the middle of the
swing, which is the input's reference for delays and constraints.

An output is measured against its own levels in the same run, the value it starts from and the value it
settles to. Its delay is taken where it passes 53.8 % of these levels, and its slew between 30 % and 70 %
of them. The two outputs of a pair are not mirrors of each other: a rising output leaves its low level
earlier and more slowly than the falling one leaves its high level. In the chain the pair therefore
meets where the rising output has covered 53.8 % of its swing and the falling one 46.2 %, which is where
the next cell switches. The share is the mean over the tenth pair of the chain, both edges, at tt (54.1 %
and 54.3 %) and ss (53.2 % and 53.5 %); ``tests/test_sta_path.py`` makes it again from its own runs.

An output slew of s is not the same edge as an input slew of s on the next cell. In the chain at tt a
rising Y takes 1.11 times, and a falling Y_N 0.89 times, as long as the pair's difference from 30 % to
70 %, while the mirrored drive gives both pins the difference's own edge. A timing run therefore reads
the table of a rising input at a pair 11 % slower than the one the cell gets, and that of a falling input
at one 11 % faster. The outputs also swing more than the 0.25 V of the tables: cml_buf_1 gives 0.275 V
into the next buffer at tt and 0.258 V at ss, and cml_dlat_1 0.36 V. Along the chain of section 7.4 the
slew of a rising Y grows in OpenSTA where it settles in ngspice, and the arrivals stay within 4.1 % of
ngspice.

7.2 Tables and figures
----------------------

The tables hold three input slews (10, 30 and 100 ps) by three loads (2, 8 and 24 fF), and both outputs
of a pair carry the load. Every transient is run with a step and maximum step of one 500th of its length
and ``method=gear``, with one thread and its own run folder, in a pool of ``WORKERS`` processes (one a
core by default). The other figures are defined as follows.

- Pin capacitance is the charge into the pin over its 0.25 V swing at 30 ps and 8 fF, the mean of the
  rising and falling edge. A_N, D_N and CK_N are inputs with a capacitance of their own and no arc. The
  functions are Y = A and Y_N = !A, and the latch is a latch group with enable CK and data_in D.
- The leakage power of each state is the static supply power, vdd times the current from VDD. For CML
  this is the tail current and the 50 uA reference of the fixture, not leakage.
- The supply energy of a transition is the energy beyond the static power of the state before the input
  crossing and of the state after it. A power run adds 0.5 x C_L x vdd^2 for each net that switches, so
  C_L x vdd^2 for the two outputs of a pair. The internal energy of the transition is the supply energy
  less C_L x vdd^2, and each of the two output pins carries half of it. A power run that adds both pins
  and both nets then gives the supply energy once (section 7.6).

7.3 Setup and hold
------------------

Setup and hold of cml_dlat_1 are single values at the middle slew of 30 ps, for data and clock, and are
found by bisection from -400 ps to 400 ps in 12 steps (0.2 ps). Setup is taken with the tables' middle
load of 8 fF on each of Q and Q_N, and hold with their least load of 2 fF, because the push-out that sets
the setup grows with the load and the hold that the latch needs shrinks with it. Both are measured from
the crossing of the closing (falling) clock pair to the crossing of the data pair.

- Setup is the least offset of the data edge before the closing clock edge at which the new value is
  stored and the delay from the data edge to the crossing of Q and Q_N has grown by at most 10 % over its
  value with the data edge 400 ps early. A data edge 800 ps early gives the same delay within 1 %.
- Hold is the least offset of a data change after the closing clock edge that leaves both stored outputs
  within 10 % of their swing of a run with no data change, judged where the outputs settle, 1.2 ns after
  the last edge.

Hold is judged on the settled outputs because the held levels of cml_dlat_1 depend on D. With CK at
vdd - 0.28 V the clock device that should be off still passes current into the track pair (about 4.5 uA at
tt and 8 uA at ss, from the shift of the held levels over R_load), so a change of D moves both held
outputs by 15.6 and 17.2 mV at tt and 27.6 and 30.5 mV at ss (DC operating points with CK low; with CK at
vdd - 0.6 V the outputs do not move). Judged at every moment of the run, the 10 % band (37.4 mV at ss) is
met only by a data change 130.7 ps or more after the closing edge at tt and 327.0 ps or more at ss, with
2 fF on each output (``tests/test_constraints.py``), since the held outputs move with D by most of that
band. The settled
outputs at ss stay 8.2 % of their swing away from the run with no data change, so the hold criterion has
1.8 % of the swing to spare there.

The hold searches of ``tailcheck.char.arcs`` on the netlists of this characterisation give -24.0 ps at tt
and -19.7 ps at ss with 8 fF on each output, and -5.7 ps and -0.4 ps with none. A latch whose outputs
carry less than 2 fF therefore needs more hold than the Liberty gives, and one with more needs less.

7.4 cml_buf_1
-------------

The delay and slew of cml_buf_1 at the middle point of the tables (30 ps, 8 fF) are given below. Y and
Y_N give the same figures to 0.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Delay A to Y, rising output
     - 29.0 ps
     - 32.5 ps
   * - Delay A to Y, falling output
     - 27.9 ps
     - 30.5 ps
   * - Slew of Y, rising
     - 41.2 ps
     - 43.6 ps
   * - Slew of Y, falling
     - 32.5 ps
     - 35.1 ps

The capacitance, static power and energy of cml_buf_1 are given below. The energies are those of one
transition at 30 ps and 8 fF, which rises one output and lowers the other.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Capacitance of A and of A_N
     - 4.39 fF
     - 4.24 fF
   * - Static power as leakage, either state
     - 179.4 uW (149.5 uA)
     - 153.9 uW (142.5 uA)
   * - Supply energy of a transition beyond static
     - -0.14 fJ
     - -0.11 fJ
   * - Internal energy in Liberty, each of Y and Y_N, rise or fall
     - -5.83 fJ
     - -4.72 fJ

OpenSTA (``sta``) times ten cml_buf_1 in a row, each driving the next and the tenth driving an eleventh,
from a 30 ps edge on A and A_N (``tests/test_sta_chain.py``). ``tests/test_sta_path.py`` runs the same
chain of extracted netlists in ngspice, every IREF fed by a cml_ibias_4 that sinks 50 uA and A and A_N
driven by mirrored straight ramps at the library's levels, and reads each Y at the Liberty's thresholds
from the input pair's crossing. The slews at the first and the tenth output and the tenth arrival of
both are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Path
     - OpenSTA, first and tenth slew
     - ngspice, first and tenth slew
     - Tenth arrival, OpenSTA and ngspice
     - Difference
   * - A rising, tt
     - 36.0 and 58.9 ps
     - 37.6 and 41.9 ps
     - 205.8 and 199.0 ps
     - +6.7 ps (+3.4 %)
   * - A falling, tt
     - 27.8 and 24.6 ps
     - 23.5 and 32.8 ps
     - 199.6 and 199.7 ps
     - -0.1 ps (-0.1 %)
   * - A rising, ss
     - 37.3 and 68.7 ps
     - 38.1 and 50.9 ps
     - 230.8 and 221.7 ps
     - +9.1 ps (+4.1 %)
   * - A falling, ss
     - 29.5 and 28.7 ps
     - 24.6 and 42.1 ps
     - 220.0 and 220.8 ps
     - -0.8 ps (-0.3 %)

Every tenth arrival is within 5 % or 2 ps of ngspice. In OpenSTA the slew of a rising Y grows along the
path and that of a falling Y shrinks, where both settle in ngspice, for the reason given in section 7.1.
The slews stay inside the table's 10 to 100 ps and within twice the first stage's, and every arrival is
later than the one before. The Liberty files of commit 942a872, whose thresholds were shares of vdd,
fail the same run at both corners; they are kept as ``tests/cases/char/vdd_shares_tt.lib`` and
``vdd_shares_ss.lib``.

7.5 cml_dlat_1
--------------

The delay and slew of cml_dlat_1 at the middle point of the tables (30 ps, 8 fF) are given below. D to
Q is taken with CK high, and CK to Q from the opening clock edge with D already at the new value. Q and
Q_N give the same figures to 0.3 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Delay D to Q, rising output
     - 85.3 ps
     - 96.5 ps
   * - Delay D to Q, falling output
     - 72.2 ps
     - 81.9 ps
   * - Delay CK to Q, rising output
     - 110.2 ps
     - 125.3 ps
   * - Delay CK to Q, falling output
     - 125.8 ps
     - 137.9 ps
   * - Slew of Q from D, rising and falling
     - 93.7 ps, 81.0 ps
     - 102.3 ps, 95.1 ps
   * - Slew of Q from CK, rising and falling
     - 92.8 ps, 97.4 ps
     - 103.2 ps, 108.7 ps

The capacitances, static power, energy and constraints of cml_dlat_1 are given below. The static power
is higher with CK low than with CK high.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Capacitance of D and of D_N
     - 7.60 fF
     - 7.33 fF
   * - Capacitance of CK
     - 16.87 fF
     - 15.90 fF
   * - Capacitance of CK_N
     - 14.29 fF
     - 13.89 fF
   * - Static power as leakage, CK high
     - 181.3 uW (151.1 uA)
     - 153.6 uW (142.3 uA)
   * - Static power as leakage, CK low
     - 183.9 to 184.4 uW
     - 155.6 to 156.4 uW
   * - Internal energy in Liberty, from D, each of Q and Q_N, rise or fall
     - -5.80 fJ
     - -4.69 fJ
   * - Internal energy in Liberty, from CK, each of Q and Q_N, rise or fall
     - -7.22 fJ
     - -5.67 fJ
   * - Setup of D, rising and falling, 8 fF on Q and Q_N
     - 58.0 ps, 58.0 ps
     - 64.1 ps, 64.3 ps
   * - Hold of D, rising and falling, 2 fF on Q and Q_N
     - -10.4 ps, -10.4 ps
     - -5.5 ps, -5.5 ps

A data edge must therefore reach a latch that drives 8 fF about 58.0 ps before the clock pair crosses at
tt (64.1 ps at ss), and may change again from 10.4 ps before it, since the hold is negative. Setup and
hold together leave an aperture of 47.7 ps at tt and 58.6 ps at ss. The clock-to-output delay of a preceding latch (110.2 ps at
tt) is far longer than the hold, so a chain of latches on opposite clock phases meets hold.

7.6 Cross-checks
----------------

One grid point of each cell is compared with a second run or a hand value, at tt, and each comparison
is shown to fail on a wrong input in the tests named in section 7. The comparisons are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 28 16

   * - Figure
     - Table or testbench
     - Second value
     - Tolerance
   * - Delays and slews of both outputs at 10 ps and 8 fF, both cells, greatest difference
     - table
     - within 0.04 ps of a run with 4x the steps
     - 1 ps
   * - Whole delay A to Y of cml_buf_1, 10 ps and 8 fF
     - 26.92 ps
     - 24.18 ps, 0.772 x 3050.9 ohm x 10.26 fF
     - 20 %
   * - Whole delay D to Q of cml_dlat_1, 10 ps and 8 fF (listed miss)
     - 83.65 ps
     - 56.35 ps, 0.772 x 3600.7 ohm x 20.27 fF
     - 20 %
   * - Delay added to Y of cml_buf_1 from 8 to 24 fF, 10 ps
     - 35.42 ps
     - 37.71 ps, 0.772 x 3050.9 ohm x 16.01 fF
     - 20 %
   * - Delay added to Q of cml_dlat_1 from 8 to 24 fF, 10 ps
     - 44.34 ps
     - 44.49 ps, 0.772 x 3600.7 ohm x 16.00 fF
     - 20 %
   * - Capacitance of A, D and CK
     - 4.39, 7.60, 16.87 fF
     - 4.41, 8.79, 16.25 fF, small-signal
     - 30 %
   * - Supply energy of a rise of Y, 24 fF on Y alone
     - 7.37 fJ
     - 7.43 fJ, 24 fF x 0.258 V x 1.2 V
     - 20 %
   * - Supply energy of a rise of Q, 24 fF on Q alone
     - 9.65 fJ
     - 9.69 fJ, 24 fF x 0.336 V x 1.2 V
     - 20 %
   * - Internal energy of both pins over a rise and a fall plus 4 x 0.5 C_L vdd^2, both cells, 30 ps
       and 8 fF
     - -0.28 fJ and -0.18 fJ
     - the supply energy of a second pair of runs, equal to 0.001 fJ
     - 20 %
   * - Power of the chain of ten cml_buf_1 toggling at 1 Gb/s (``benches/chain_power.sp``), OpenSTA
       report_power against ngspice
     - 1792.6 uW
     - 1797.5 uW
     - 35 %
   * - The same, internal plus switching power against the supply power beyond static
     - -1.75 uW (-64.97 plus 63.22 uW)
     - -1.88 uW
     - 35 % of the switching power, 22.1 uW
   * - Setup of a rising D at tt, 8 fF on Q and Q_N
     - 58.01 ps
     - 57.97 ps, a search with 4x the steps and 0.04 ps bisection
     - 1 ps
   * - Hold of a rising D at tt, 2 fF on Q and Q_N
     - -10.35 ps
     - -10.47 ps, a search with 4x the steps and 0.04 ps bisection
     - 1 ps

The latch also works with its data 2 ps inside each value, and fails the same criterion 30 % short of
it. The factor 0.772 is -ln(1 - 0.538), the time a single pole takes to cover the output share of
section 7.1. The whole delay of the latch against 0.772 x R_load x C fails at 10 ps and 8 fF; it is a
listed miss in ``signoff/pending``. The same check on the buffer passes within 12 %, so the extra 27 ps
of the latch lies in its own path from D to Q, which the single pole of Q does not model. The single pole
is therefore also held against the delay that a load adds, with the same factor for both cells. The capacitances on the output are small-signal
capacitances of the extracted netlist with the load. The second value of a pin capacitance is the
small-signal capacitance of the extracted netlist on that net, taken at the ends and the middle of the
swing and averaged by Simpson's rule, because the extracted capacitors alone (0.66 fF on A, 0.98 fF on
D and 1.67 fF on CK) hold only the wiring and not the gates.

The power of a chain of CML cells is almost all static. In the chain the switching power that a power
run adds for the output nets (63.22 uW) and the internal power of the pins (-64.97 uW) cancel to within
1.8 uW, as the supply does to within 1.9 uW. The Liberty files of commit 942a872, which gave each pin
the whole internal energy, fail the second comparison.

7.7 Run time
------------

The characterisation of both cells at both corners took 176.3 s for the CI step ``make char`` on 2
workers in the run of section 8. It makes 244 ngspice runs: 108 arc transients, 16 operating
points and 120 transients of the setup and hold searches (15 for each of eight searches). The
specification gives the whole library's characterisation 14 minutes on 2 cores, so these two cells take
21 % of it. The sign-off's checks of the views in the same run are timed below; they ran side by side
within the signoff step.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Wall time
     - Items
   * - signoff logic
     - 82 s
     - 18 items
   * - signoff liberty
     - 2 s
     - 42 items
   * - signoff arcs
     - 149 s
     - 138 items

8 Run time
==========

The wall time of each CI step in one run of ``CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of
commit dc153df on 2026-12-23, with an empty HOME, on two cores, is
given below against the budget of the specification. The characterisation and pytest ran with two
workers, one a core, and the router with two threads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Wall time
     - Budget
   * - install (venv, pip)
     - 25.7 s
     - 2 min
   * - draw and LEF
     - 1.8 s
     - 5 min with extraction and the QA decks
   * - extract
     - 3.4 s
     - (as above)
   * - QA rules R1 and R2, library
     - 2.2 s
     - (as above)
   * - QA rules R1 and R2, sg13g2_stdcell
     - 5.5 s
     - (as above)
   * - kit LVS, four cells
     - 22.4 s
     - (as above)
   * - block, netlist judged, place and route, merge, check and pair figures
     - 70.6 s
     - 10 min
   * - QA rules on the block and its netlist
     - 3.0 s
     - (with the QA decks above)
   * - characterisation, two cells at two corners
     - 176.3 s
     - 14 min
   * - Verilog models
     - 1.1 s
     - (with the characterisation)
   * - signoff run, four faults included
     - 315.5 s
     - 17 min
   * - pytest, 1067 tests and two listed misses, two workers
     - 629.6 s
     - 10 min
   * - make test in all
     - 1257 s
     - 60 min

The wall time of each check of ``signoff run`` in the same run is given below, as the sign-off prints
it to the second. Checks not listed took under 0.5 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Wall time
     - Items
   * - spec
     - 300 s
     - 28 rows, twelve testbench runs and four wiring reads
   * - arcs
     - 149 s
     - 138 items at tt and ss
   * - logic
     - 82 s
     - 18 items at tt and ss
   * - abutment
     - 76 s
     - side-by-side junctions in 7 rows
   * - routed
     - 60 s
     - DRC and LVS of the block
   * - drc
     - 42 s
     - four cells
   * - faults
     - 10 s
     - four faults: three remake cml_buf_1 in a copy, one reads the block netlist
   * - lvs
     - 3 s
     - four cells
   * - pex
     - 3 s
     - four cells
   * - liberty
     - 2 s
     - 42 items

The checks add up to more than the step, because the sign-off runs some of them side by side. The run
ended with SIGNOFF PASS; the lock check has nothing to compare in a clone that has no locked copy beside
it. pytest takes 10.5 min against its 10 min budget on two cores, a listed miss in ``signoff/pending``
(578.8 s in the CI run of commit 3763f84). Every step took longer than in the run of commit 7869c94 (the
install 25.7 s against 12.7 s, the block 70.6 s against 29.5 s), so part of the growth lies in the
machine. Since then the characterisation, the sign-off's arcs check and the tests that repeat its runs
drive the 33-point edge of section 7.1, and pytest adds the chain of ``tests/test_sta_path.py`` and four
loaded setup searches. The two routed divider runs of
``tests/test_routed_landing.py`` took 68.5 s of wall time together in a run of that file alone with two
workers, on the working tree that became commit 7869c94. The OpenSTA chain and its ngspice power run
(``tests/test_sta_chain.py``) and the setup and hold searches (``tests/test_constraints.py``) took 98.7 s
of CPU time between them in a run of those two files alone with one worker at commit 9d734b9.

8.1 QA decks against the kit's DRC
----------------------------------

The QA rules R1 and R2 are timed below against the kit's run_drc.py on the same cells, in one run of
``taskset -c 0,1 .venv/bin/python -m tailcheck.qa.bench`` in a clean clone of commit 4ba3951 on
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

9 Probe runs
============

Seven probe testbenches under ``benches/probes/`` measure single points for design decisions and for
cases of the second review of the plan. Each was run with ``tailcheck bench DECK --corner C`` in the
clone of section 6 (commit 3c4aee1) on 2026-12-22, on the extracted netlists where a cell is used. The
kit's sg13g2_dfrbp_1 and sg13g2_buf_1 were extracted for their probes with ``signoff extract
signoff/tailcheck.toml CELL`` and given with ``--netlist``; delay_buf_kit.sp was run the same way on the
same day with the deck that commit 2e06b49 adds. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Probe
     - Figure
     - tt
     - ss
   * - rload_parallel.sp, cml_buf_1 with a second 3 kohm rppd pair on its outputs
     - swing
     - 0.143 V
     - 0.143 V
   * - tail_switched.sp, cml_buf_1 alone with the pair fully switched
     - tail current against 100 uA
     - +0.5 %
     - -6.6 %
   * - div2_dfrbp.sp, sg13g2_dfrbp_1 with QN to D, rail-to-rail clock
     - highest clock frequency
     - 3.213 GHz
     - 1.940 GHz
   * - delay_buf_kit.sp, sg13g2_buf_1, fanout of one with 2 fF, slower edge
     - delay
     - 60.11 ps
     - 97.07 ps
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

The figures of ibias_size.sp and vdsat_sweep.sp come from the clone of commit 4ba3951; those probes use no
cell of the library and are unchanged since. The parallel load pair halves the swing below the 0.25 V
limit, which is why cml_rload_1 must terminate only a buffer without internal loads. The kit's flip-flop
divider passes the same toggle and interval tests as ``benches/div2.sp``, with a swing of at least 80 % of
vdd in place of 0.25 V.

The schematic probes ``buf_sizing.sp``, ``dlat_sizing.sp``, ``div2_sizing.sp`` and ``pair_caps.sp`` hold
the sizing study of the redraw; each runs one size point with the sizes at the top of the deck, and their
figures are not recorded here.

10 Block
========

10.1 Netlist
------------

The project's block, ``block/cml_block.v``, is a hand-written structural netlist of the central cells:
the front of a 2:1 serialiser slice without its selector (cml_mux2_1 is not built yet). A buffered clock
drives a divide-by-two, whose buffered half-rate clock retimes D0 and D1 on opposite phases and drives a
second divide-by-two, and a chain of three buffers runs beside them. Four cml_ibias_4 cells feed the
sixteen gates, one output to one IREF, and every output reaches a block port or a gate. The instances are
given below. Eight of each gate master and four cml_ibias_4 let the block place every master in all four
orientations. The place and route adds cml_tap end cells at both ends of every row and the kit's
sg13g2_fill_1 and sg13g2_fill_2 fillers, and nothing else (``tests/test_block.py``).

.. list-table::
   :header-rows: 1
   :widths: 22 15 33 30

   * - Instances
     - Cell
     - Inputs
     - Outputs
   * - u_bias0 to u_bias3
     - cml_ibias_4
     - IREF0 to IREF3 (block ports, 50 uA drawn out of each)
     - IOUT0 to IOUT3, one IREF of a gate each
   * - u_buf0, u_buf1, u_buf2
     - cml_buf_1
     - A, A_N (block ports), then mid0 and mid1
     - Y, Y_N (block ports)
   * - u_ck
     - cml_buf_1
     - CK, CK_N (block ports)
     - clk, clk_n
   * - u_master, u_slave
     - cml_dlat_1
     - clk and clk_n, in opposite senses
     - half, half_n (divided by two)
   * - u_half
     - cml_buf_1
     - half, half_n
     - half_b, half_b_n
   * - u_d0_master, u_d0_slave, u_out0
     - cml_dlat_1, cml_buf_1
     - D0, D0_N (block ports), half_b
     - Q0, Q0_N (block ports)
   * - u_d1_master, u_d1_slave, u_out1
     - cml_dlat_1, cml_buf_1
     - D1, D1_N (block ports), half_b in the other sense
     - Q1, Q1_N (block ports)
   * - u_quarter_master, u_quarter_slave, u_quarter
     - cml_dlat_1, cml_buf_1
     - half_b
     - DIV4, DIV4_N (block ports, divided by four)

u_half drives the clock pins of six latches, about four times the Liberty's max_capacitance on Y, and with
a 2 GHz clock on CK the second divide-by-two does not divide at tt or at ss.

No two nets or instances of a netlist may differ only in case. Magic and netgen read names without case,
so an internal net clk beside the port CK is one net to the routed LVS: a first version of this netlist
with nets ck, q0 and q1 beside the ports CK, Q0 and Q1 failed it with 94 nets in the layout against 88 in
the schematic, although the layout was connected.

10.2 Place and route
--------------------

``make block NETLIST=FILE DESIGN=NAME ROWS=N`` serves any structural netlist of the library's cells, the
project's block being the default, and writes build/block/NAME/. ``python -m tailcheck.block validate``
first judges the netlist and stops before OpenROAD starts on a missing netlist, a master that neither
the library's LEF nor the kit's sg13g2_stdcell LEF defines, a missing or unreadable bias table, a bias
net that fails the block form of R2 (an unconnected IREF, say) and names that differ only in case
(``tests/test_block_script.py``). ``block/place_route.tcl`` then reads the kit's technology LEF and
sg13g2_stdcell LEF, the committed cell LEFs and the netlist, and floorplans CoreSite rows at a cell usage
of 0.55, as many as ROWS gives or else for a core that is about square. It makes the tracks of
``block/tracks.tcl`` (Metal2 and Metal4 at 0.48 um on the site grid, Metal1, Metal3 and Metal5 at 0.42
um from the row origin), places cml_tap end cells, draws the grid of ``block/grid.tcl``, places the pins,
places the cells globally and in detail, sets their orientations, adds fillers and routes on Metal2 to
Metal5 with one router thread a core. It fails on any error, any DRT-0073 message, any violation that
detailed routing leaves and any unrouted net. ``python -m tailcheck.block merge`` writes the GDS from
the DEF with the flow's def2stream.py, and ``python -m tailcheck.block check`` reads the DEF back. The
sign-off's routed check runs DRC and LVS on the merged GDS.

Detailed placement sets every cell to its row's orientation, R0 in a plain row and MX in a flipped one.
The router finds pin access once for each master and orientation, so the script then gives each master
all four: while a master has more than two instances in one kind of row and fewer than two in the other,
its last instance by name moves to the nearest free site of the other kind, and the second instance by
name in each kind of row is mirrored about its vertical axis (MY or R180). A master with four or more
instances is thus placed in every orientation. The router-access test reads this run: every master of
the catalogue is placed in R0, MX, MY and R180, every signal pin is routed on an instance of each
orientation, and the log holds no DRT-0073 message (``tests/test_access.py``). A second netlist, the
five-gate divider of ``tests/cases/block/divider.v``, is routed through the same script and checks in
pytest.

10.3 Size and wiring
--------------------

The block's figures are given below, from ``make block`` in the CI run of section 8 (commit 7869c94).
The block is built the same way in every run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 89.28 um x 83.16 um, 7424.5 um2
   * - Rows
     - 20 rows of 166 sites (79.68 um), plain and flipped in turn
   * - Instances
     - 20 of the netlist, 40 cml_tap end cells, 716 sg13g2_fill_2, 12 sg13g2_fill_1
   * - Orientations
     - R0, MX, MY and R180 for each of cml_buf_1, cml_dlat_1, cml_ibias_4 and cml_tap
   * - Signal wire on Metal2, Metal3, Metal4, Metal5
     - 149.33 um, 730.00 um, 902.70 um, 30.24 um
   * - Signal vias
     - 80 Via1, 106 Via2, 121 Via3, 4 Via4

The two nets of each differential pair are given below, from ``python -m tailcheck.block pairs`` in the
same run: the routed length of each net from the DEF, and its wire capacitance from OpenRCX with the
platform's extraction rules (``block/parasitics.tcl``). Each difference is taken against the larger of
the two. The wiring inside the cells is not included.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Pair
     - Pins
     - Length, difference
     - Wire capacitance, difference
   * - A / A_N
     - block ports to u_buf0
     - 43.62 / 27.30 um, 37.4 %
     - 7.411 / 3.150 fF, 57.5 %
   * - mid0 / mid0_n
     - u_buf0 to u_buf1
     - 5.10 / 6.24 um, 18.3 %
     - 0.711 / 0.741 fF, 4.0 %
   * - mid1 / mid1_n
     - u_buf1 to u_buf2
     - 42.60 / 43.08 um, 1.1 %
     - 4.181 / 5.079 fF, 17.7 %
   * - Y / Y_N
     - u_buf2 to block ports
     - 26.79 / 46.56 um, 42.5 %
     - 4.355 / 7.495 fF, 41.9 %
   * - CK / CK_N
     - block ports to u_ck
     - 73.14 / 76.50 um, 4.4 %
     - 11.099 / 9.106 fF, 18.0 %
   * - clk / clk_n
     - u_ck to the divider
     - 43.19 / 43.37 um, 0.4 %
     - 7.019 / 6.902 fF, 1.7 %
   * - half / half_n
     - u_slave to u_master and u_half
     - 24.95 / 22.07 um, 11.5 %
     - 3.279 / 3.436 fF, 4.6 %
   * - master_q / master_q_n
     - u_master to u_slave
     - 8.46 / 7.56 um, 10.6 %
     - 1.036 / 0.814 fF, 21.4 %
   * - half_b / half_b_n
     - u_half to six latches
     - 58.65 / 54.87 um, 6.4 %
     - 8.678 / 9.450 fF, 8.2 %
   * - D0 / D0_N
     - block ports to u_d0_master
     - 23.34 / 17.46 um, 25.2 %
     - 3.687 / 2.836 fF, 23.1 %
   * - d0_q / d0_q_n
     - u_d0_master to u_d0_slave
     - 46.08 / 46.20 um, 0.3 %
     - 5.485 / 10.544 fF, 48.0 %
   * - data0 / data0_n
     - u_d0_slave to u_out0
     - 69.36 / 67.20 um, 3.1 %
     - 11.774 / 9.387 fF, 20.3 %
   * - D1 / D1_N
     - block ports to u_d1_master
     - 25.02 / 22.14 um, 11.5 %
     - 3.166 / 3.533 fF, 10.4 %
   * - d1_q / d1_q_n
     - u_d1_master to u_d1_slave
     - 51.36 / 48.24 um, 6.1 %
     - 8.849 / 6.869 fF, 22.4 %
   * - data1 / data1_n
     - u_d1_slave to u_out1
     - 10.08 / 10.56 um, 4.5 %
     - 0.992 / 1.223 fF, 18.9 %
   * - Q0 / Q0_N
     - u_out0 to block ports
     - 66.54 / 65.10 um, 2.2 %
     - 8.293 / 13.516 fF, 38.6 %
   * - Q1 / Q1_N
     - u_out1 to block ports
     - 57.54 / 47.46 um, 17.5 %
     - 7.829 / 6.704 fF, 14.4 %
   * - quarter / quarter_n
     - u_quarter_slave to u_quarter_master and u_quarter
     - 17.88 / 12.59 um, 29.6 %
     - 2.190 / 1.397 fF, 36.2 %
   * - quarter_q / quarter_q_n
     - u_quarter_master to u_quarter_slave
     - 7.08 / 7.56 um, 6.4 %
     - 0.868 / 1.066 fF, 18.6 %
   * - DIV4 / DIV4_N
     - u_quarter to block ports
     - 32.94 / 41.10 um, 19.9 %
     - 4.331 / 7.080 fF, 38.8 %

The pins of each pair sit side by side, but the router still takes the two nets of a pair by different
layers and ways. The worst pair by length is Y and Y_N to the block's ports (42.5 %), and by capacitance
A and A_N from them (57.5 %); d0_q and d0_q_n differ by 48.0 % in capacitance at equal length, because
one of them runs 17.8 um on Metal5. Nothing in the flow yet asks the router for equal routes, and the
block form of R4, which is to judge these differences, is not built (pending row rule:R4).

10.4 Grid
---------

``block/grid.tcl`` draws 0.44 um Metal1 followpins on the rails and pairs of TopMetal1 straps, 3.1 um
wide, VDD and VSS 2 um apart edge to edge, and every strap meets every rail of its net through a stack of
Via1 to TopVia1. The plan of ``block/grid_plan.tcl`` takes the fewest pairs that keep the pitch within 14
um, puts the first VDD strap 1.55 um from the left row end and the last VSS strap 1.55 um from the right
one, and rounds each pair's position onto the 5 nm grid on its own, so no rounding adds up across the
core. pdngen silently drops a strap of one stripe whose spacing margin meets another net's strap of
another stripe, so pairs of two stripes must stand at least 11.485 um apart. In cores of five gaps or
fewer whose even gaps differ, the first gap is therefore widened to part the stripes; of the core widths
of whole sites from 50.40 um to 2400 um, 64.32 um and 65.28 um are planned that way. The sweep of
``tests/test_grid.py`` holds every plan of that range to ends within 7 um and pitches within 14 um, and
``grid.tcl`` stops when pdngen's straps are not where the plan put them. The block of section 10.3 has 7
strap pairs in 3 stripes at pitches of 11.910 um to 11.915 um. The cuts at its 147 crossings are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Via level
     - Cuts at every crossing
     - Least required
   * - Via1, Via2, Via3, Via4
     - 7
     - 3
   * - TopVia1
     - 3
     - 3

10.5 Checks and run time
------------------------

The block passes the sign-off's routed check in the CI run of section 8: the merged GDS is clean in the
kit's KLayout DRC, its layout matches the netlist in LVS, and every row cell in it is the cell as now
drawn. The QA decks judge each placed master of the block's GDS once and find nothing. R2 on the top's
own Metal3 judges the IREF bands of the 20 placed gates and bias cells and finds no Metal3 of another
net on them, and the block form of R2 finds each of the 20 bias nets joined to one IREF input and one
supply (doc/qa_rules.rst, section 5). ``make block`` took 29.5 s in that run, against a budget of 10 min
on two cores, and its place and route 25.2 s of it.

10.6 Scale case
---------------

``block/make_scale.py`` writes ``block/cml_scale32.v``: a shift slice of 32 master and slave latch pairs
on complementary clocks, a cml_buf_1 on the clock for every four pairs, and a cml_ibias_4 for every four
gates, 90 instances in all. ``make block_scale`` routes it through the same script and then runs the
sign-off's routed check in ``signoff/scale.toml``, which names its GDS. It is not part of CI. The figures
of its run on the working tree that became commit 7869c94, on 2026-12-23, with two router threads on two
cores of a shared machine, are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 183.36 um x 181.44 um
   * - Rows
     - 46 rows of 362 sites (173.76 um), 13 strap pairs in 5 stripes
   * - Pin access
     - 16 unique instance patterns, four masters in four orientations
   * - Signal wire
     - 7689 um (598 um Metal2, 2801 um Metal3, 4279 um Metal4, 4 um Metal5, at the last iterations)
   * - Violations after detailed routing
     - 5 Metal2 shorts, each at the D pin of a cml_dlat_1
   * - Place and route wall time
     - 56.7 min, 3403 s of it before the outputs
   * - Peak memory
     - 0.85 GB

The slice does not route clean. Detailed routing came down from 234 violations after its first iteration
to 5 after its tenth, and its 46 further iterations never went below 5. Each short joins a route to the D
pin of a latch with that latch's own Metal2 line NH, which runs at y = 0.845 um to 1.045 um across x =
27.07 um to 51.99 um just above the D pin (y = 0.43 um to 0.64 um): a route can leave the pin's landings
only downward, and where latches are stacked in adjacent rows the row below is crowded too. The script
therefore stopped, so the sign-off's routed check and the pair figures were not produced (pending rows
block:scale_32 and layout:dlat_d_access). The block of section 10.3, with eight latches, routes clean.
