=====================================
QA rules R1 and R2 of ignis-tailcheck
=====================================

1 Design
========

The QA decks hold the library to the local bias scheme of the modulator-driver design paper (Pavan et
al., section 4). Rule R1 holds every current-mirror output and every tail of a differential pair to a
replica beside it. Rule R2 holds every bias pin of a cell to the device that makes or takes its current,
and every bias net of a block to one input and one supply of the opposite direction.

The decks are the Python package ``tailcheck.qa``. They run as ``tailcheck qa GDS [--cell NAME]`` on
layouts, as ``tailcheck qa --netlist FILE`` on a block's structural netlist, or through
``klayout -b -r decks/run_qa.py -rd path=GDS`` (``-rd netlist=FILE`` for a block). Each run writes a
KLayout report database for every judged cell, one for every top cell that places judged cells, a line a
finding to ``summary.txt`` and a count table to ``cells.txt``. Lengths are held in database units (1 nm)
and compared exactly, so a case at a limit is judged exactly.

The exit codes are given below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit
     - Meaning
   * - 0
     - every judged cell and bias net passes
   * - 1
     - at least one finding
   * - 2
     - the decks cannot run: a missing or garbled GDS, netlist, rule table, catalogue, bias table or bias
       port file, a cell without an entry, a layout that cannot be resolved into cells and devices, or a
       crash

2 Reading a layout
==================

2.1 Judged cells
----------------

A cell is judged when the catalogue ``cells/catalog.toml`` or a bias table given with ``--bias_table``
has an entry for it. A judged cell is copied with the shapes of its whole hierarchy into its own frame
before extraction, so devices drawn inside subcells, such as the kit's PCells, are extracted with it.

A top cell without an entry is read as a block. Its instances are sorted as given below, and every judged
master is judged once in its own frame, whatever the orientation of its placements. Its findings are
marked at every placement in the top's report database, and ``summary.txt`` names every placement with its
position and orientation.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Placed master
     - Treatment
   * - catalogued or in the bias table
     - judged once in its own frame
   * - name matches ``cells/sg13g2_stdcell.toml`` (``sg13g2_*``)
     - listed as a kit cell, not judged
   * - holds a judged master below it
     - entered, its own shapes join the top's flat shapes
   * - holds no gate (fillers of other libraries, via cells)
     - listed, not judged
   * - any other master with gates
     - flattened into the top's flat shapes

2.2 Flat layouts
----------------

The top's flat shapes are split into cells by their prBoundary shapes. A box that holds another box is
taken as the frame of a block and is not a cell. The shapes inside each remaining box are clipped to it.
The cell is named by its labels and its size: the set of Metal1 and Metal3 labels inside the box must
equal the ports of one catalogue entry, and the box must have the size that the master's committed LEF
(``lef/NAME.lef``, ``SIZE``) gives, in the frame that its rails give. A box that fails either is listed
as a flat region and never judged, so a kit filler with only VDD and VSS labels is not taken for
cml_tap. Its orientation is read from its rails: a Metal1 rail labelled VSS must run along
one whole side and a rail labelled VDD along the opposite side. The shapes are then turned so that VSS
lies at the bottom, as in the master, and the cell is judged in that frame. A flipped or turned row is
therefore judged like the master.

A mirror about the cell's vertical axis cannot be told from the rails. The frame is found up to that
mirror, on which no rule depends, so the verdict is the master's. The device names and x coordinates in
the findings of a flat cell can differ from the master's.

The layouts that the decks cannot resolve are given below. Each stops the run with exit 2 and a message
that names the cause.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Layout
     - Message names
   * - gates in the flat shapes outside every prBoundary
     - the gate count and their extent
   * - a prBoundary box with gates whose labels fit no entry
     - the box and its labels (``--any`` lists it instead)
   * - labels that fit more than one entry
     - the box and the entries
   * - no VSS rail along exactly one side, or no VDD rail facing it
     - the box and the sides found
   * - a master placed off the 90 degree grid or magnified
     - the master and its placement
   * - a judged cell with gates but no extracted device, or a gate area that forms no device
     - the cell, the count and the extent of the gates
   * - a top without an entry that places no judged cell (``--any`` skips it)
     - the cell and the GDS

3 Rule R1 replica
=================

3.1 Devices judged
------------------

A reference is a diode-connected MOS device: its gate net is one of its S/D nets, and the other S/D net is
its source. Two kinds of device are judged against the references.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Device
     - Definition
   * - mirror output
     - a device of a reference's polarity with its gate on that reference's gate net, whatever its source
   * - tail
     - an NMOS from the net labelled VSS to the common source of a catalogued pair; the common source is an
       S/D net, other than VDD and VSS, that an NMOS gated by one net of the pair shares with an NMOS gated
       by the other

A device that is both is judged once. Devices under ThickGateOx are extracted as sg13_hv_nmos and
sg13_hv_pmos and are judged like thin-oxide devices.

3.2 Conditions
--------------

Each judged device passes when a reference of its polarity on its gate net has equal W (all fingers), L,
nf, gate direction and oxide, has the device's source net (VSS for a tail, either S/D net for a mirror
output), and lies within d_replica, centre to centre. The centre of a device is the exact mean of its
finger centres. The number of judged devices must equal the entry's n. The findings of R1 are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Typical cause
   * - no reference on its gate net
     - a tail gated from a supply, or a replica left off
   * - no replica of equal W, L, nf, gate direction and oxide with source net S, nearest replica differs
       in a named field
     - a replica with its source cut, a turned replica, a replica of another size or oxide
   * - nearest replica of equal fields is d nm away, over d_replica
     - a replica too far from its output
   * - N device(s) judged against a replica, but the catalogue's n is M
     - a tail or copy added or lost, a copy turned into a diode
   * - the cell has no net labelled VSS, or a pair port has no label
     - the tails cannot be sought

When several references qualify, the nearest one is named, ties broken by name. For the kit's cells the
bias table ``cells/sg13g2_stdcell.toml`` gives n = 0 and no pairs.

4 Rule R2 bias port, cell form
==============================

Every bias input of an entry is found by its Metal3 label, which must lie on a Metal3 pin shape. Every
current output is found the same way. The conditions are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Passes when
   * - bias input
     - its net is the drain of a diode-connected device, is neither VDD nor VSS, its pin is centred on a
       bias track and lies at least bias_pin_side from each side of the prBoundary, and no Metal3 of another
       net overlaps or touches the track band (the pin's y range across the cell)
   * - current output
     - its net is an S/D net of a mirror output, is neither VDD nor VSS, and reaches no gate in the cell

Current outputs have no track rule, because cml_ibias_4 places two outputs on each of two tracks.

5 Rule R2 bias port, block form
===============================

5.1 Netlist
-----------

The block form reads one structural Verilog module. The module holds port, ``wire``, ``supply0`` and
``supply1`` declarations and instances with named connections only. A connection is empty, a net, one
bit of a bus or a constant. Any other statement (``assign``, parameters, positional connections,
concatenations, a second module) stops the run with exit 2, as does an instance of a cell that is neither
catalogued nor a kit cell, or a pin that the cell lacks.

5.2 Directions
--------------

Every bias pin of the catalogue has a direction in its key ``bias_current``. A sink takes current from its
net into the cell, and a source drives current from the cell onto its net. The library's pins are given
below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Pin
     - Direction
     - Device behind it
   * - cml_buf_1 IREF
     - sink
     - NMOS replica diode to VSS
   * - cml_dlat_1 IREF
     - sink
     - NMOS replica diode to VSS
   * - cml_ibias_4 IREF
     - source
     - PMOS replica diode from VDD
   * - cml_ibias_4 IOUT0 to IOUT3
     - source
     - PMOS copies from VDD

A block port that carries bias current is declared in a TOML file beside the netlist, named after it
(``block/cml_block.bias.toml`` for ``block/cml_block.v``), or given with ``--bias_ports``. The file holds
one table ``[ports]`` in which each bias port is ``"sink"`` or ``"source"``, seen from the block's net: a
port through which an outside source feeds an IREF is a source, and a port through which the IREF of a
cml_ibias_4 is drawn out is a sink. The file must exist, even with an empty table. A port it names must be
a port of the module.

5.3 Conditions
--------------

A bias net is a net that joins a bias input, a current output or a declared bias port. It passes when it
joins exactly one bias input and exactly one supply (a current output or a declared port), their
directions differ, it is not a supply or constant, and it reaches no other pin. An open bias input fails.
An open current output is noted. The findings are given below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Finding
     - Example
   * - joins N bias inputs
     - one IREF net to two buffers
   * - joins no bias input
     - a current output wired to a net that ends there
   * - has no supply
     - an IREF on a net of its own, or on an undeclared port
   * - joins N supplies
     - an IREF fed from IOUT0 and a source port at once
   * - bias input faces a supply of the same direction
     - the IREF of a second cml_ibias_4 fed from IOUT3 of the first
   * - also reaches a pin
     - a bias net that drives a kit cell's input
   * - is the supply or constant
     - an IREF tied to VDD
   * - bias input is unconnected
     - ``.IREF()`` or no IREF connection

5.4 Top shapes
--------------

On a block's GDS, R2 also judges the top's own Metal3, which is every shape outside the placed masters
of the catalogue and the kit (the routes and the via cells). For every placed master with a bias input,
the band of that input (the master's prBoundary width by the y range of its Metal3 pin) is brought into
the top by the placement. A piece of the top's Metal3 that lies on or touches the band is a finding
unless metal joins it to the pin: the nets are formed over the whole flattened top from Metal1 to
Metal5 and Via1 to Via4. A master without a prBoundary or a labelled pin shape is a finding of its own,
since its band cannot be placed.

6 Limits and sources
====================

The limits that the rules read from ``rules/sg13g2.toml`` are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Limit
     - Value
     - Source
   * - d_replica
     - 10 um
     - ignis-tailcheck architecture, section 5; the paper's section 4 argues for a local replica but gives
       no distance
   * - bias tracks
     - y = 0.84, 1.68, 2.52, 3.36 um
     - ignis-tailcheck architecture, section 2, bias pins
   * - bias_pin_side
     - 0.12 um
     - ignis-tailcheck architecture, section 2, bias pins
   * - n, pairs, bias pins and directions
     - per cell
     - the catalogue

7 What the rules cannot judge
=============================

Each rule judges connectivity and drawn geometry only. The limits of each are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Not judged
   * - R1
     - matching beyond equal sizes and distance: finger order, common centroid, dummies, well proximity,
       stress, and the resistance of the source path between a tail and its replica
   * - R1
     - references whose gate a loop sets (the generators' Mt); the catalogue does not name them yet
   * - R1
     - tails of pairs the catalogue does not list, unless they are mirror outputs; cells of a bias table
       have no pairs
   * - R1
     - which S/D is the drain, since a MOS device is symmetric; a common source is any shared S/D net of
       the two sides of a pair other than VDD and VSS
   * - R2 cell
     - Metal2 or Metal4 of other nets near a bias track, and Metal3 that is near a track without touching
       its band
   * - R2 cell
     - the current a pin carries or the headroom it leaves
   * - R2 block
     - the layout itself, which the routed LVS holds to the netlist; whether the current of a supply is the
       current its input needs
   * - R2 top
     - another net's Metal3 that is shorted to the bias net (the routed LVS finds the short); the tracks of
       current outputs (IOUT0 to IOUT3); the band of a flat cell, whose top shapes inside its prBoundary the
       cell form judges, while a piece that only touches the box from outside is not judged
   * - layout reading
     - a mirror of a flat cell about its vertical axis; cells of a bias table in a flat layout, which have
       no ports to be named by; shapes of a flat cell outside its prBoundary, which are cut off, while
       block wiring inside it is judged with the cell

8 Cases
=======

The decks' own cases are in ``tests/cases/qa``. ``make_cases.py`` generates the GDS cases from a drawn
cml_buf_1 and from cells it sketches, ``pcell_mirror.py`` generates ``pcell_mirror.gds`` from the kit's
nmos PCell under KLayout, and ``catalog.toml`` enters the sketched cells. The block cases are in
``tests/cases/qa/block``. Each fault has a clean twin. The cases and their expected results are given
below. The tests ``tests/test_qa_cases.py``, ``tests/test_qa_placed.py`` and ``tests/test_qa_block.py``
run them.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Fault
     - Result
   * - qa_tail_gated
     - tail gated from VDD
     - R1, no reference
   * - qa_source_cut
     - replica's source on a net of its own
     - R1, source net
   * - qa_output_gate, qa_output_diode
     - bias output on an NMOS gate, on the PMOS diode's gate net
     - R2 (and R1 count)
   * - placed_fault, flat_fault
     - cml_buf_1 with its replica on thick oxide and IREF 5 nm off its track, in eight orientations
     - 3 findings once, 3 in each flat cell
   * - pcell_mirror_far
     - output of kit PCells d_replica + 5 nm from its replica
     - R1, distance
   * - unresolved.gds
     - loose gates, unknown labels, a 45 degree placement, no VSS rail
     - exit 2
   * - qa_no_device, qa_loose_gate
     - gates that form no device
     - exit 2
   * - facing, shared, no_supply, port_sink, port_undeclared, two_supplies, kit_pin, on_supply, open_iref
     - block bias nets
     - R2 block
   * - qa_tail_gated_twin, qa_source_cut_twin, qa_output_twin, placed_clean, flat_clean,
       pcell_mirror_near, clean, facing_twin, port_source
     - none
     - pass

Every case gave its expected result in one run of ``pytest -q -n 4`` over ``tests/test_qa.py``,
``tests/test_qa_cases.py``, ``tests/test_qa_placed.py``, ``tests/test_qa_block.py``,
``tests/test_catalog.py``, ``tests/test_twins.py``, ``tests/test_stdcell.py``,
``tests/test_qa_bench.py`` and ``tests/test_pending.py`` on 2026-12-22 at commit 48062d4, in which 224
tests passed. No case of the decks is a listed miss.

9 Runs
======

Every CI run puts the decks on the library, on the kit's sg13g2_stdcell, on the routed block and on the
block's netlist. The results are given below, from ``make qa`` and ``make qa_stdcell`` at commit 48062d4
on 2026-12-22, and for the block from ``make qa_block`` in the CI run of commit 7869c94 on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Input
     - Judged
     - Listed
     - Findings
   * - build/gds, the four library cells
     - 4 cells
     - none
     - 0
   * - sg13g2_stdcell, with ``--any`` and its bias table
     - 84 cells
     - none
     - 0
   * - build/block/cml_block/cml_block.gds, the routed block
     - 4 masters, each at every placement, and the IREF bands of its 20 biased instances against the
       top's own Metal3
     - 12 via cells, 2 fillers, the block's own region
     - 0
   * - block/cml_block.v, the block form of R2
     - 20 bias nets
     - none
     - 0

In the routed block the decks judge cml_ibias_4, cml_buf_1, cml_dlat_1 and cml_tap once each in their own
frame and point their markers at every placement, in all four orientations of each. The block's own
shapes form one region without gates, which is listed. The fault shared_bias_net of the sign-off's
faults check feeds both divider latches from IOUT0 of u_bias1 and leaves IOUT1 open; the block form of R2
reports "bias net bias_master: joins 2 bias inputs (u_master.IREF, u_slave.IREF)" and exits 1, and its
twin, which gives the latches IOUT1 and IOUT0, passes (``tests/test_twins.py``).
