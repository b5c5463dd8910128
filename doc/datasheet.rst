=====================================
ignis-tailcheck CML library datasheet
=====================================

1 Design
========

ignis-tailcheck is a MOS current-mode logic (CML) cell library for IHP SG13G2 at 1.2 V. Each logic cell
is a differential NMOS pair with rppd load resistors and an NMOS tail of n identical devices. One
diode-connected replica of the same W, L, nf and gate direction sits beside the tail. A reference current
of 50 uA is sourced into IREF, which lands on the replica's drain, so the tail carries n x 50 uA to first
order. Only sg13_lv_nmos, sg13_lv_pmos and rppd are used.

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
     - at most 0.06 V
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
with klayout.db on the GDS of the run in section 4.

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
figures of the run in section 4.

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

2.4 Stack budget at ss
----------------------

The stack budget at the slow corner is given below with the pair fully switched (A at vdd, A_N at
vdd - 0.30 V). The voltages come from the probe ``benches/probes/tail_switched.sp`` at ss, run as
``tailcheck bench benches/probes/tail_switched.sp --corner ss`` on the extracted netlist of section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Node
     - tt
     - ss
   * - Supply
     - 1.200 V
     - 1.080 V
   * - Low output, the conducting drain (vdd less the low drop of section 4)
     - 0.908 V
     - 0.776 V
   * - Tail node (V_DS of MT1 and MT2)
     - 0.488 V
     - 0.370 V
   * - IREF (V_GS of MR and the tail)
     - 0.498 V
     - 0.536 V
   * - Tail current
     - 99.65 uA
     - 94.16 uA

At ss the conducting pair device keeps 0.41 V from drain to source, and the tail keeps 0.37 V. V_dsat of
the tail is not measured yet, so the saturation margin of section 3.1 of the specification waits for the
tail saturation row.

3 cml_tap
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

4 Sign-off figures
==================

The figures of this section come from one run of ``CI=true taskset -c 0,1 bash .ci/run`` on a clean clone
of commit 2c6175e on 2026-12-22, with two cores. The output levels measured by the swing testbench
(``benches/swing.sp``) on the extracted cml_buf_1 are given below.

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

The swing is checked once against the hand value I_tail x R_load = 100 uA x 3.0 kohm = 0.300 V in
``tests/test_swing.py``, with a tolerance of 15 %.

The delay and the extracted wiring of the same run are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - Delay, fanout of one with 2 fF of wiring, slower edge, tt (``benches/delay_fo1.sp``)
     - 35.96 ps
     - at most 25 ps, not met
   * - Wiring capacitance of cml_buf_1 (pex)
     - 13.46 fF
     -
   * - Wiring capacitance of cml_tap (pex)
     - 0.12 fF
     -

The delay misses its limit by 11 ps. The pair is sized for the tail's headroom at ss, and the trade of
pair size against delay is not studied yet. The row is listed in ``signoff/pending``.

5 Run time
==========

The wall time of each CI step of the run in section 4 is given below against the budget of the
specification. Characterisation, the QA decks and the block are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Wall time
     - Budget
   * - install (venv, pip)
     - 9.1 s
     - 2 min
   * - draw and LEF
     - 0.3 s
     - 5 min with extraction and the QA decks
   * - extract
     - 0.9 s
     - (as above)
   * - kit LVS, two cells
     - 6.1 s
     - (as above)
   * - pytest, 78 tests
     - 18.8 s
     - 4 min
   * - signoff run
     - 15.8 s
     - 20 min
   * - make test in all
     - 51 s
     - 60 min

The wall time of each check of ``signoff run`` in the same run is given below. Checks not listed took
under 0.2 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Wall time
     - Items
   * - drc
     - 9.5 s
     - two cells
   * - abutment
     - 14.3 s
     - 15 side-by-side junctions in 7 rows
   * - spec
     - 12.5 s
     - swing at tt and ss, delay at tt
   * - lvs
     - 0.9 s
     - two cells
   * - pex
     - 0.9 s
     - two cells

The checks add up to more than the step, because the sign-off runs some of them side by side.

6 Probe runs
============

Two probe testbenches under ``benches/probes/`` measure cases of the second review of the plan before
their cells exist. Each was run with ``tailcheck bench DECK --corner C`` on the extracted netlist of the
run in section 4, and the figures are given below.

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
   * - tail_switched.sp, cml_buf_1 with the pair fully switched
     - tail current against 100 uA
     - -0.3 %
     - -5.8 %

The parallel load pair halves the swing below the 0.25 V limit, which is why cml_rload_1 must terminate
only a buffer without internal loads. The tail error of -5.8 % at ss leaves about 4 % for the mirror of
cml_ibias_4 in the 10 % budget of a one-level cell.
