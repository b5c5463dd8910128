============================================
Review findings and the runs that cover them
============================================

1 Design
========

The library is a set of MOS current-mode logic cells for IHP SG13G2 at 1.2 V. Each logic cell is a
differential NMOS pair with rppd loads and an NMOS tail set by a local replica mirror, fed with a 50 uA
reference on a Metal3 track. The QA decks R1 and R2 judge the replica of every mirror output and the
bias port of every cell, which the kit's DRC and LVS decks do not. The built cells are cml_buf_1,
cml_dlat_1, cml_ibias_4 and cml_tap, each with its LEF abstract, its testbenches and its sign-off rows;
cml_buf_1 and cml_dlat_1 are redrawn for speed and router access.
The first routed block of these cells passes the sign-off's routed check, the decks judge placed and
flattened cells and the block's netlist, and cml_buf_1 and cml_dlat_1 are characterised into Liberty at
tt and ss with thresholds as shares of each pin's own swing. The specification rows are in the locked
limits file. R3, R4 and the later cells are not built yet.

This record holds every finding of Design review of the architecture, each case of a second review of
the plan, the findings of the build, and the findings of the reviews of the first cells and of the
redrawn cells with the first block and Liberty. For each it gives
the severity, the fix, and the test or run that covers it in the current build. The fixes are described
in ignis-tailcheck architecture, in the sections named in the fix column. A finding or case that is not
covered yet has a row in ``signoff/pending``, which the table names.

2 Findings of the design review
===============================

The table below gives findings 1 to 17 of Design review of the architecture, from the review of the
first plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - PMOS triode loads with a fixed gate cannot hold the swing window at both tt and ss.
     - critical
     - rppd loads sized for a 0.30 V nominal swing, with a window of 0.25 V to 0.40 V (section 3.1).
     - The swing testbench run by the sign-off on the extracted cml_buf_1 at tt and ss, in the rows
       output_high, output_low, swing_min and swing_max, and the latch testbench
       (benches/dlat_levels.sp) on the extracted cml_dlat_1 in the transparent and hold rows.
   * - 2
     - Two-level stacks drive the tail out of saturation at ss and lose tail current.
     - major
     - Lower pairs of at least 8 um, a tail V_dsat of at most 0.12 V at ss, budgets of 10 % and 20 %, a
       saturation row, and separate one-level and two-level generators (sections 3.3 and 4).
     - The tail testbench (benches/tail.sp) on the extracted cells at tt and ss, in the rows
       dlat_tail_saturation, dlat_tail_vov, dlat_tail_error_min and dlat_tail_error_max, with the latch
       fed by cml_ibias_4. At ss the latch tail keeps 0.121 V above its V_dsat and is at most 8.4 % low
       (datasheet section 6). The clock pair is 8.4 um and the tail 10.8 um / 0.3 um. The V_dsat ceiling is now an
       overdrive target (finding 31). The generator study (two generators, equation 5) is not covered
       yet (pending row study:equation5).
   * - 3
     - The mirror of the local replica-bias cell exceeds the error budget at ss and leaves the sink that
       feeds IREF no headroom.
     - major
     - PMOS devices of at least 4 um / 0.5 um, IREF at least 0.35 V above VSS at ss, and the mirror error
       counted in the uncompensated budget (section 3.2).
     - The bias testbench (benches/ibias.sp) on the extracted cml_ibias_4, in the rows iref_headroom,
       out_error_min, out_error_max and out_spread. The devices are 8 um / 0.5 um, because 4 um / 0.5 um
       left IREF at 0.29 V at ss in the probe benches/probes/ibias_size.sp. IREF sits 0.420 V above VSS at ss, and each output
       is 1.1 % low (datasheet section 6). The mirror error also enters the tail rows, whose cells are fed
       by cml_ibias_4.
   * - 4
     - R3 charged the whole current of a net to each of its shapes, so legal rails failed.
     - major
     - Current is taken per shape, a cell above 0.40 mA widens its rails inward, and block rails are
       judged per segment between straps (sections 2 and 5).
     - Not covered yet, because rule R3 is not built.
   * - 5
     - The block power grid had no margin in strap current, via cuts or end segment.
     - major
     - A strap pitch of at most 15 um, the first strap within half a pitch of a row end, and three cuts on
       every via level (section 7).
     - Not covered yet, because the block is not built.
   * - 6
     - The bias_to_tail_gate fault as first described changed no net.
     - major
     - The patch cuts the replica's drain-to-gate strap and wires IREF to the tail gates only
       (section 8).
     - The fault bias_to_tail_gate (tests/faults/bias_to_tail_gate.patch) in the sign-off's faults
       check, where R2 reports that IREF is the drain of no diode-connected device, and its clean twin
       (IREF pin moved along its track) in tests/test_twins.py.
   * - 7
     - Liberty thresholds set as a share of vdd miss the swing midpoint of some cells, and a 20 % slew
       threshold is never crossed by a CML edge.
     - major
     - One nominal swing for the library, thresholds for each corner from that corner's nominal levels,
       and benches that measure at those voltages (section 6). The revised plan takes the thresholds as
       shares of each pin's own swing instead (finding 38).
     - The sign-off's arcs and liberty checks at tt and ss on lib/cml_tt.lib and lib/cml_ss.lib, whose
       thresholds are shares of each pin's swing (delays at 50 % in and 53.8 % out, slews at 30 % and
       70 %), so every cell's outputs cross them whatever its swing.
   * - 8
     - The block form of R2 failed every legal bias net, because each such net joins two cells.
     - major
     - A bias net fails when it joins more than one IREF input or more than one current output
       (section 4).
     - The fault shared_bias_net (one IREF net to two cells) fails through the sign-off's faults check,
       and its clean twin (the same two cells on separate nets) passes in ``tests/test_twins.py``.
   * - 9
     - Twins at exactly a limit fail on floating-point rounding.
     - minor
     - Lengths in database units and currents in integer nA (section 5).
     - Partly covered. Pytest checks that the rule table loader rejects a length that is not a whole
       number of nm or is off the 5 nm grid, and that the catalogue holds currents in nA. R1 compares
       squared distances in whole nm, and tests/test_qa.py passes a replica at exactly d_replica and
       fails one 5 nm further; the twin of replica_moved sits at exactly d_replica and passes. The twin
       of strap_narrowed is not covered yet, because R3 is not built.
   * - 10
     - The reference device of the predistortion generator cannot be diode-connected, so R1 and R2
       misjudge the generator and its loop was not stated.
     - major
     - IREF lands on an input diode M0, the catalogue names the loop-set reference Mt for R1, and each
       loop has 60 degrees of phase margin and a start-up path (section 4).
     - Not covered yet, because the generators are not built. R1 and R2 run, but the catalogue does
       not yet name loop-set references (pending row rule:R1:loop_set).
   * - 11
     - The planned characterisation needed about 41 minutes on 2 cores against 15 minutes budgeted.
     - critical
     - 3 x 3 tables, single-value setup and hold, toggle rate by bisection, 20 minutes for
       characterisation, and the wall time printed for each step (sections 6 and 10).
     - Partly covered. CI prints the wall time of each step, and the datasheet keeps the last measured
       split. Characterisation and the faults are not covered yet, because they are not built.
   * - 12
     - The shared_bias_net fault patched the block netlist while R2 read the routed block, so each fault
       build would route the block again.
     - major
     - The block form of R2 reads the structural netlist, to which routed LVS holds the layout
       (section 4).
     - Not covered yet, because the shared_bias_net fault is not built.
   * - 13
     - The equation 3 tolerance rejected correct predictions and let small errors pass.
     - major
     - Lambda from a linear fit between V_dsat + 0.1 V and vdd, and a check only on saturated tails with
       at least 2 % simulated error, to within 30 % of that error (section 6).
     - Partly covered. ``tests/test_benches.py`` applies this rule to the tails of the tail testbench at ss
       and to the PMOS mirror of cml_ibias_4 at tt and ss, and shows a swapped sign failing on the mirror.
       The study over the R1 device list at every corner is not built (pending row study:equation3).
   * - 14
     - The equation 3 figures of the plan came from a different probe bench and did not reproduce.
     - minor
     - The figures are restated for the stated bench, -3.4 % at tt and -6.0 % at ss (section 4).
     - Not covered yet (pending row study:equation3).
   * - 15
     - The energy comparison had no common data rate, and the static-current estimate means nothing for a
       CMOS cell.
     - major
     - Comparison at the highest rate at which each kit cell reaches its rails, CML also at its own rate,
       and kit figures checked against C V^2 x activity from Liberty (section 6).
     - Not covered yet, because the energy bench is not built.
   * - 16
     - R4 ran before extraction, and the build wrote over the committed views, so the rebuilt check
       compared each file with itself.
     - major
     - Extraction before the QA decks, views built under ``build/`` and copied by ``make views``, and a
       rebuilt check that compares the two (sections 1.1 and 8).
     - The rebuilt check of the sign-off, which compares ``lef/`` with ``build/lef``, and CI, which
       builds from a clean clone. The order of R4 after extraction is not covered yet, because R4 is
       not built.
   * - 17
     - With PMOS loads the fanout-of-one delay sat at the 25 ps limit.
     - minor
     - rppd loads, and a target that states 2 fF of wiring (section 3.1).
     - The sign-off row delay_fo1 (testbench benches/delay_fo1.sp on the extracted cml_buf_1 at tt). It
       measured 36.0 ps against 25 ps in the run of datasheet section 6, so the target is not met and
       the row is listed. The delay tables wait for characterisation.

3 Cases of the second review
============================

The table below gives the five cases of the second review of the plan. The fix of case 5 is built, the others are not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The block check of R2 passes a bias net with two facing sources or with no source, because it
       fails only on more than one.
     - major
     - Each bias pin has a source or sink direction in the catalogue. The block check fails a bias net
       unless it joins one IREF input to one current output of the matching direction.
     - The block form of R2 with the catalogue's directions (the IREF of cml_buf_1 and cml_dlat_1 a
       sink, the IREF and outputs of cml_ibias_4 sources): the block cases facing, no_supply, port_sink,
       two_supplies and open_iref fail and their twins pass (``tests/test_qa_block.py``).
   * - 2
     - R4 reads only the cell netlists, so unequal block routing on Y and Y_N passes every deck.
     - major
     - The wiring capacitance of the routed block is extracted, and R4 judges each differential output
       pair with cell and route together at the 5 % limit.
     - Not covered yet, because rule R4 and the block are not built.
   * - 3
     - The block form of R3 does not judge the width of the power straps, and a strap fed from one end
       across five rails can carry 4.5 mA.
     - major
     - Rail currents are summed along each strap from its feed, and each strap segment is checked
       against the limit of its layer.
     - Not covered yet, because rule R3 and the block are not built.
   * - 4
     - cml_rload_1 in parallel with the loads of a cell halves the swing and lifts the low level above
       its limit.
     - major
     - A buffer without internal loads for cml_rload_1 to terminate, a testbench of the pair against the
       output levels, and a block check that rejects cml_rload_1 on any other output.
     - Not covered yet, because cml_rload_1 and the unloaded buffer are not built. The case holds. A
       probe (benches/probes/rload_parallel.sp) gives cml_buf_1 with a second 3 kohm rppd pair a swing
       of 0.146 V at tt and 0.151 V at ss (datasheet section 8). The rule is written into the pending
       row of cml_rload_1.
   * - 5
     - A one-level tail fed by cml_ibias_4 can miss the 10 % target once the error of the fully switched
       pair at ss and the -4 % of the mirror add up.
     - major
     - The tail current row is measured with cml_ibias_4 feeding the cell and the pair fully switched, and
       the mirror devices are lengthened until the total is within 10 %.
     - The tail testbench (benches/tail.sp) feeds cml_buf_1 and cml_dlat_1 from the extracted
       cml_ibias_4 with the pairs fully switched, in the rows buf_tail_error_min and buf_tail_error_max.
       cml_buf_1 is 6.8 % low at ss, inside 10 %, because the mirror of cml_ibias_4 (8 um / 0.5 um) costs
       1.1 % rather than 4 % (datasheet section 6). The mirror devices were not lengthened. Alone, the
       tail of cml_buf_1 is 5.8 % low at ss in the probe benches/probes/tail_switched.sp (datasheet
       section 8).

4 Findings of the build
=======================

The table below gives what the build of the central cells found beyond the two reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - With 3.6 um track and hold pairs, cml_dlat_1 loses its stored value at ss when D turns against it
       while CK is low. The upper pair needs about 0.7 V of V_GS at 100 uA, so the tail node sits low and
       the clock device that should be off still leaks into the track pair. The latch testbench
       (benches/dlat_levels.sp) on the schematic of that draft gave a hold swing of -0.297 V at ss.
     - major
     - First track and hold pairs of 7.2 um; since the redraw for speed, a 0.36 V swing (3.6 kohm loads)
       with a 3.6 um track pair and a 5.4 um hold pair, whose extra loop gain holds the state at ss.
     - The hold rows of the latch testbench on the extracted cml_dlat_1 (hold swing 0.316 V at ss,
       datasheet section 6) and the row dlat_tail_held of the tail testbench.
   * - B2
     - An operating point of the tail testbench settled the holding latch at its metastable point at tt
       (Q less Q_N of -0.02 V), where a node set was not enough.
     - minor
     - The tail testbench reads the end of a 4 ns transient that starts from the held state.
     - The row dlat_tail_held.
   * - B3
     - Magic and netgen read net names without case. A first version of the 16-gate block with internal
       nets ck, q0 and q1 beside the ports CK, Q0 and Q1 routed clean and was connected in KLayout, but
       the routed LVS found 94 nets in the layout against 88 in the schematic.
     - major
     - The netlist's nets renamed (clk, data0, data1); ``python -m tailcheck.block validate`` stops on
       nets or instances that differ only in case.
     - ``tests/test_block_script.py`` (nets Y and y, instances u_buf0 and U_BUF0); the routed check of
       the block in CI.
   * - B4
     - The 32-pair scale slice leaves 5 Metal2 shorts at the D pins of cml_dlat_1, whose landings the
       cell's own Metal2 line NH bounds from above, where latches stand in adjacent rows.
     - major
     - Not fixed: the D landings need room to leave upward on Metal2.
     - The run of ``make block_scale`` (datasheet section 10.6); pending rows block:scale_32 and
       layout:dlat_d_access.
   * - B5
     - The divider rows named no load on Q and Q_N. The block's second divide-by-two, clocked by u_half
       on six latches, does not divide at a 2 GHz clock.
     - minor
     - Datasheet sections 1.2, 3.5 and 10.1 narrowed.
     - None. The block is not simulated.
   * - B6
     - OpenSTA timed a rising path of ten cml_buf_1 19 % early: arcs ended at Y's 50 % point, which a
       rising Y passes before it meets Y_N.
     - major
     - Driver edge from the chain; outputs timed at 53.8 %.
     - ``tests/test_sta_path.py``.
   * - B7
     - cml_dlat_1's setup was searched with nothing on Q and Q_N, 17 ps short at 8 fF. A hold taken at
       8 fF failed the sign-off's check.
     - major
     - Setup at 8 fF, hold at 2 fF.
     - ``tests/test_constraints.py``.

5 Findings of the review of the first cells
===========================================

The table below gives findings 18 to 37 of Design review of the architecture, from the review of the
four central cells as they stood at commit 1b4f7e9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - 18
     - The router finds no access point for A and A_N of cml_buf_1 or for CK, CK_N, Q and Q_N of
       cml_dlat_1, because the cells' own Metal2 and Metal1 crowd the pins.
     - critical
     - Two Via1 landings that a Metal2 track can reach on every signal pin, and a block script that fails
       on DRT-0073 (section 7).
     - ``tests/test_access.py`` routes each row cell alone with OpenROAD in four orientations and fails
       on DRT-0073 or a violation; it fails on the cml_buf_1 abstract of commit 1b4f7e9.
       ``tests/test_landing.py`` counts at least two Via1 landings on every signal pin of each LEF, and
       ``tests/test_cells.py`` keeps the cells' Metal2 and Metal3 out of the bands of the grid's via
       stacks on the rails.
   * - 19
     - The flow scripts' hidden steps deleted the latches of a probe block, put kit buffers on CML outputs
       and cut the supplies of dont-touch cells.
     - major
     - One OpenROAD Tcl script with no synthesis and no Liberty (section 7).
     - ``make block`` runs ``block/place_route.tcl`` and fails on any error, DRT-0073 message, violation
       or unrouted net; the sign-off's routed check passes DRC and LVS on the merged GDS, and
       ``tests/test_block.py`` fails on any kit cell other than a filler or any instance the netlist does
       not name. The serialiser slice of the study is not built (pending row study:block).
   * - 20
     - A 2.2 um TopMetal1 strap leaves TopVia1 two cuts against three required.
     - minor
     - Straps about 3.1 um wide (section 7).
     - ``block/grid.tcl`` draws 3.1 um straps; ``python -m tailcheck.block check`` in ``make block`` and
       ``tests/test_block.py`` count at least three cuts on every via level at every strap crossing
       (seven on Via1 to Via4 and three on TopVia1 in the block), with a two-cut case that fails.
   * - 21
     - A divider of two extracted cml_dlat_1 toggles at 1.46 GHz at tt and 1.15 GHz at ss, below the kit's
       sg13g2_dfrbp_1, and each latch output carries 22 to 30 fF of wiring.
     - critical
     - Latch loads for a 0.36 V swing, pairs of about 4.8 um or a larger hold pair, at most 3 fF of wiring
       on each output, and divider targets of 4 GHz at tt and 3 GHz at ss (sections 3.1 and 3.4).
     - The rows div2_fmax_tt (4.046 GHz) and div2_fmax_ss (3.453 GHz) of ``benches/div2.sp`` and the row
       dlat_output_wiring (2.70 fF on Q, 2.68 fF on Q_N), datasheet sections 3.5 and 6. The stretch row of
       6 GHz is missed. The maximum toggle rate of every cell is not built yet (pending row
       row:toggle_rate).
   * - 22
     - cml_buf_1 takes 36.0 ps against 25 ps, with 80 % of the capacitance on Y in its devices.
     - major
     - A pair of about 2.5 um, a wider tail if the margin needs it, short output wiring and a stretch row
       at 20 ps (sections 3.1 and 3.4).
     - The row delay_fo1 (24.92 ps at tt with 2.1 um pairs), the stretch row (missed) and the row at ss
       (27.56 ps), and buf_output_wiring (0.567 fF), datasheet section 6. Its cross-checks, a run with a
       4x finer time step and 0.69 x R_load x C on Y, are in ``tests/test_delay.py``.
   * - 23
     - CML never uses less energy per bit than sg13g2_buf_1 where both run.
     - minor
     - The energy study reports this as measured (section 6).
     - Not built yet (pending row study:energy).
   * - 24
     - R1 leaves a tail unjudged when its replica's source is cut or when its gate is tied to a supply.
     - major
     - Tail devices found from the circuit, with source net and count judged against the catalogue's n
       (section 5).
     - The cases qa_source_cut and qa_tail_gated with their twins (``tests/test_qa_cases.py``,
       doc/qa_rules.rst section 8).
   * - 25
     - R2 never judges bias outputs, so an IOUT of cml_ibias_4 wired to a gate passes.
     - major
     - A bias output is the drain of a mirror output and reaches no gate (section 5).
     - The cases qa_output_gate and qa_output_diode with their twin (``tests/test_qa_cases.py``).
   * - 26
     - A cell placed as an instance makes the decks exit 2, and a flattened flipped cell puts IREF off its
       track in the top's frame.
     - major
     - Each placed master judged once in its own frame, and flat layouts split by prBoundary (sections 5
       and 7).
     - The cases placed_fault and flat_fault, cml_buf_1 in eight orientations as instances and flattened,
       with their clean twins (``tests/test_qa_placed.py``).
   * - 27
     - Thick-oxide gates were dropped with a note, and a test passed a mirror output 5 nm past d_replica
       under ThickGateOx.
     - major
     - Thick-oxide devices are extracted as sg13_hv_nmos and sg13_hv_pmos and judged like thin ones
       (section 5).
     - ``tests/test_qa.py`` expects the finding for that mirror output.
   * - 28
     - The swing hand value came from the generator's own inverse, and the second simulation of
       cml_ibias_4 replaced each replica by a source at its own V_GS, so neither could disagree.
     - major
     - The hand swing from the loads of the committed CDL, and equation 3 applied to the PMOS mirror
       (section 6).
     - ``tests/test_swing.py`` and ``tests/test_benches.py``, each with a test that a wrong input (R
       doubled, the mirror error's sign swapped) fails.
   * - 29
     - The replica_rotated twin fails the kit's DRC, so it is not a clean design.
     - minor
     - Every twin and fault passes the kit's DRC apart from what it plants (section 8).
     - ``tests/test_kitdrc.py`` runs the kit's run_drc.py on cml_buf_1 under every twin and fault patch.
   * - 30
     - d_replica and f_cap were cited to the paper, which argues for both rules but gives neither number.
     - minor
     - This specification is the source of both values (section 5).
     - The rule table cites ignis-tailcheck architecture, section 5, as the source and the paper as the
       reason, and ``tests/test_rules.py`` refuses a QA limit sourced to the paper.
   * - 31
     - The model's vdss cannot meet a V_dsat ceiling of 0.12 V at any width, while the tail stays
       saturated.
     - minor
     - The ceiling is on the overdrive V_GS - V_th, a sizing target, and saturation is judged by vdss
       (section 3.3).
     - The rows dlat_tail_vov and dlat_tail_saturation of the tail testbench. The former pending row on
       V_dsat is removed.
   * - 32
     - A redraft of R1 that finds tails only through pairs and bias pins fails cml_ibias_4, passes a
       generator's Mp unjudged and shows false tails in kit cells.
     - major
     - Mirror outputs and circuit tails both judged, and their count held to the catalogue's n (section 5).
     - The R1 device list of doc/qa_rules.rst section 3, run on every library cell, on the block and on
       every cell of sg13g2_stdcell (``make qa_stdcell``), with the count held to the catalogue's n.
       Loop-set references of the generators are not read yet (pending row rule:R1:loop_set).
   * - 33
     - With its input high at vdd - 0.06 V the 3.6 um buffer tail keeps 0.014 V of margin at ss, and the
       2.5 um buffer takes 32.4 ps with 3.7 fF of wiring a node.
     - major
     - Inputs benched high at vdd - 0.03 V, outputs high at least vdd - 0.03 V, a tail of about 7.2 um and
       about 0.8 fF of wiring a node (sections 3.1 and 3.4).
     - The level rows at 0.03 V and the tail rows with inputs high at vdd - 0.03 V. The buffer tail is
       9.0 um / 0.5 um and keeps 0.071 V of margin at ss; its outputs carry 0.567 fF of wiring (datasheet
       section 6).
   * - 34
     - The platform's make_tracks.tcl swaps the Metal2 and Metal3 pitches, so bias pins fall between
       Metal3 tracks.
     - major
     - Tracks made from the technology LEF's pitches (section 7).
     - ``block/tracks.tcl``, used by the access test and the block, and ``tests/test_access.py``, which
       checks the tracks it writes against the technology LEF.
   * - 35
     - The decks cannot pass on a block: fillers and the kit flop have no catalogue entry, and R4 has no
       extraction of the routed block.
     - major
     - Only catalogued masters judged and the others listed, and R4's block form on the project's own
       extraction (sections 5 and 7).
     - ``make qa_block`` runs the decks on the routed block's GDS, which judges each placed master once
       and lists fillers and via cells, and the block form of R2 on its netlist; both are clean, and the
       fault shared_bias_net fails the latter through the sign-off's faults check. R4 is not built
       (pending row rule:R4).
   * - 36
     - A 15 um strap pitch puts 450 uA on a 0.44 um rail rated 440 uA even when fed from both ends.
     - major
     - A pitch of at most 14 um, end segments of at most 7 um, and R3 with two-ended feed (section 7).
     - The block's straps are 12.95 um apart and ``python -m tailcheck.block check`` fails a pitch over
       14 um or a row end over 7 um from a strap (``tests/test_block.py``). R3 is not built (pending
       rows rule:R3 and study:block).
   * - 37
     - One set of Liberty thresholds a file mistimes cml_tocmos_1's full-swing output, and a 0.36 V output
       switches its receiver about 30 mV below the threshold.
     - minor
     - cml_tocmos_1 in Liberty files of its own with CMOS thresholds, and the mixed-swing error stated in
       the datasheet (section 6).
     - lib/cml_tt.lib and lib/cml_ss.lib take the thresholds as shares of each pin's own swing, so a
       0.36 V output crosses its receiver's threshold at the time the Liberty gives, and the datasheet
       (section 7.1) states the difference of edge rate that remains. cml_tocmos_1 and its own Liberty
       files are not built (pending row cell:cml_tocmos_1).

6 Findings of the review of the redrawn cells, the first block and the first Liberty
====================================================================================

The table below gives findings 38 to 56 of Design review of the architecture, from the review of the
redrawn cells, the first routed block and the first Liberty as they stood at commit 942a872, and from
the reading of the revised plan that followed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - 38
     - The Liberty thresholds were shares of vdd while the sign-off reads them as shares of the input
       swing, and OpenSTA timing ten cml_buf_1 in a row grew the slews to milliseconds.
     - critical
     - Thresholds as shares of each pin's own swing (finding B6 moved the output share to 53.8 %),
       outputs measured against their own levels, largest table slew at least 100 ps (section 6).
     - ``tests/test_sta_chain.py`` times ten cml_buf_1 in OpenSTA at tt and ss: the tenth slew stays
       inside the table and within twice the first, and the arrivals rise; the Liberty of commit 942a872
       fails the same run. The sign-off's arcs check passes at tt and ss. The threshold limits and a
       garbled threshold are held in ``tests/test_char_units.py`` and ``tests/test_char_views.py``.
   * - 39
     - Each output pin of a pair carried the whole transition energy, so a power run counted it twice.
     - major
     - The internal energy of a transition split equally between the two pins (section 6).
     - ``tests/test_sta_chain.py`` compares OpenSTA's report_power of the chain at 1 Gb/s with the
       ngspice supply power of the same chain (``benches/chain_power.sp``), in all and beyond static; the
       Liberty of commit 942a872 fails the second comparison. ``tests/test_char_runs.py`` adds both pins'
       internal energy and the switching energy of a rise and a fall against the supply energy of a
       second pair of runs.
   * - 40
     - Setup was found by a deadline of three clock-to-output delays, chosen to suit the sign-off, and
       came out at -21.9 ps.
     - critical
     - Setup by a 10 % push-out of the data-to-output delay (section 6).
     - The sign-off's arcs check works the latch at its setup and disturbs it 30 % short of it at tt and
       ss. ``tests/test_constraints.py`` holds the setup at tt against a second search with four times
       the steps, and works the latch 2 ps inside it and fails it 30 % short of it by the same criterion.
   * - 41
     - The specification rows sat in the unlocked configuration.
     - major
     - The rows of section 3.1 in the locked limits file (section 8).
     - ``signoff/tailcheck.limits.toml`` holds every [[spec]] row and ``signoff/tailcheck.toml`` none;
       the sign-off's lock check passes.
   * - 42
     - The kit's Magic input fuses a router's Via1 on a pin with the cell's own Via1 0.22 um away, and
       the routed LVS of large slices lost nets.
     - major
     - No pin landing within 0.22 um of a Via1 of another net in the cell (sections 2 and 7).
     - The LEF grows each Via1 cut of a cell by one grid step in its obstructions. The landing check
       counts only landings more than 0.22 um from every cut of the cell and fails a pin that a LEF
       leaves open nearer (``tests/test_landing.py``, cuts at 0.22 and 0.225 um). In
       ``tests/test_routed_landing.py`` the block is routed with a Q cut of cml_dlat_1 0.22 um beside the
       Q_N landing that the router takes: the sign-off's routed LVS passes on the grown obstructions and
       finds Q and Q_N shorted with the cuts as drawn. The 32-pair scale run of ``make block_scale`` does
       not route clean, for another reason (finding B4, pending row block:scale_32).
   * - 43
     - The grid script could not strap many cores wider than 520 um.
     - major
     - Straps spaced evenly between both row ends (section 7).
     - ``tests/test_grid.py``: the plan of ``block/grid_plan.tcl`` for every core width of whole sites from
       50.40 to 2400 um, every end within 7 um and every pitch within 14 um, and a width that needs 5 nm
       more than a 14 um pitch taking one more strap pair.
   * - 44
     - The block script held one netlist, one name and four rows.
     - major
     - ``make block NETLIST= DESIGN= ROWS=`` into build/block/NAME (section 7).
     - ``tests/test_block_script.py``: the divider case routed through the same script and checks, and a
       missing netlist, an unknown master, a missing or garbled bias table and an unconnected IREF each
       stopped before OpenROAD starts.
   * - 45
     - The routes of a pair differed a lot, because a pair's two pins sat up to 30 um apart.
     - major
     - A pair's pins side by side, at most 1.44 um apart, inputs left and outputs right (section 2).
     - ``tests/test_landing.py`` holds the pins of each catalogued pair of every row cell within
       1.44 um in both orders, and the inputs on average not right of the outputs; the datasheet,
       section 10.3, gives each routed pair's length and wire capacitance from ``make block``. The inputs
       of cml_buf_1 share one centre with its outputs (pending row layout:buf_pair_order), and the
       routed pairs still differ by up to 40.1 % in wire capacitance, which R4 is to judge (pending row
       rule:R4).
   * - 46
     - Every cml_ibias_4 needed an outside reference.
     - minor
     - cml_isink_4, a sink stage, so one reference serves sixteen gates (section 4).
     - Not covered yet (pending row cell:cml_isink_4).
   * - 47
     - Another net's Metal3 spur on a placed cell's IREF track band in the top of a routed block passed.
     - major
     - R2 also judges the top's own shapes inside each placed cell's bias track bands (section 7).
     - ``tests/test_qa_top.py``: a Metal3 spur on the IREF band of each placed master fails, touching
       either edge fails, and its twin 5 nm clear passes, in every orientation.
   * - 48
     - In a flat block every region labelled only VDD and VSS was named cml_tap.
     - minor
     - A region is named only when its labels and prBoundary size match a master (section 7).
     - ``tests/test_qa_placed.py``: a flattened row of kit fillers and a cml_tap lists the fillers and
       judges the cml_tap region only.
   * - 49
     - The latch's clock inputs carry 3.41 and 3.08 fF of wiring, and R4 as planned judged outputs only.
     - major
     - R4 judges every catalogued pair, inputs and outputs (section 5).
     - Not covered yet (pending row rule:R4).
   * - 50
     - The redrawn cml_buf_1 is 17 times the area of sg13g2_buf_1 while its binding rows are met by 0.1 ps
       and 1 %.
     - minor
     - The datasheet states each cell's area beside the kit cell.
     - Datasheet sections 2.3 and 3.3 give the area of the redrawn cells from the sign-off's lvs figures
       (145.15 um2, 20 times sg13g2_buf_1, and 215.91 um2, 7.0 times sg13g2_dlhq_1), and section 6 the
       binding rows (24.92 ps against 25 ps, 4.046 GHz against 4 GHz).
   * - 51
     - One replica cannot serve four or eight tails within d_replica.
     - critical
     - A replica and a bias pin for every two tails (section 3).
     - Not covered yet (pending rows cell:cml_buf_2, cell:cml_buf_4 and cell:cml_div2_1).
   * - 52
     - The cml_isink_4 copies sit at the IREF voltage of cml_ibias_4, far from their replica's V_GS.
     - major
     - Long common-centroid sink devices, tail rows benched through the whole tree (section 4).
     - Not covered yet (pending row cell:cml_isink_4).
   * - 53
     - Hold cannot be found by a push-out, which returns the setup boundary with its sign flipped.
     - major
     - Hold by a 10 % disturbance of the stored outputs against a run with no data change (section 6).
     - The sign-off's arcs check works the latch at its hold and disturbs it 30 % short of it at tt and
       ss. ``tests/test_constraints.py`` holds the hold at tt against a second search with four times the
       steps, and works the latch 2 ps inside it and fails it 30 % short of it. The outputs are judged
       where they settle. Judged at every moment of the run, the band is met from 133.6 ps after the
       closing edge at tt and from 362.3 ps at ss on the redrawn latch
       (``test_hold_by_disturbance_at_every_moment``, datasheet section 7.3).
   * - 54
     - Pin access on one thread makes a block of twelve masters and a router-access test per master too
       slow for the budgets.
     - major
     - Every master in four orientations in the block, the access test reading that run, one router
       thread per core (sections 7 and 10).
     - ``tests/test_access.py`` reads the block run of ``make block``, in which every master is placed in
       all four orientations; ``make test`` prints the time of each step (section 10).
   * - 55
     - A five-corner predistortion row cannot be locked with corners tt and ss.
     - minor
     - A command bench that runs its five corners itself, judged once (section 8).
     - Not covered yet (pending row row:tail_current_predistorted).
   * - 56
     - R3's block form planned a feed model of its own, while PDNSim solves the routed grid.
     - minor
     - R3's block form reads PDNSim's currents and reports IR drop per row (section 5).
     - Not covered yet (pending row rule:R3).
