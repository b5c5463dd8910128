==============================================
QA rules R1 and R2 on the kit's sg13g2_stdcell
==============================================

1 Design
========

Rules R1 and R2 of the QA decks run on every cell of the kit's sg13g2_stdcell GDS, read in place under
PDK_ROOT. The rules are described in the QA rules document of the library. R1 finds the references of a
cell (diode-connected devices), its mirror outputs (devices of a reference's polarity on its gate net) and
its tails (NMOS devices from VSS to the common source of a catalogued pair). It holds each mirror output
and tail to a replica of equal W, L, nf, gate direction, oxide and source net within d_replica (10 um),
and it holds their count to n. Devices under ThickGateOx are extracted as sg13_hv_nmos and sg13_hv_pmos
and are judged like thin-oxide devices. R2 holds every bias input of a cell to the drain of a
diode-connected device, on its own bias track.

The kit's cells take no bias current and hold no current mirror. The bias table
``cells/sg13g2_stdcell.toml`` therefore declares no bias input and n = 0 for every cell, and no
catalogued pair, so R1 seeks no tail in them. Any mirror output found in a kit cell would fail the count.
R2 has nothing to judge on the kit's cells and reports nothing. Its empty result does not show that the
cells' wiring would pass R2.

The results below come from one run on 2026-12-22 at commit 48062d4 of the command that ``make
qa_stdcell`` runs, ``tailcheck qa --run_dir build/qa/sg13g2_stdcell --any --bias_table
cells/sg13g2_stdcell.toml`` on the kit's GDS, called as ``python -m tailcheck.cli``. It wrote
``build/qa/sg13g2_stdcell/summary.txt`` (empty) and ``cells.txt``, and it ended with exit 0. CI runs
the same step.

2 Results
=========

The counts per rule over the 84 cells of the GDS are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Cells
     - Findings
   * - Cells read, none skipped or listed
     - 84
     -
   * - R1, cells with a reference
     - 2
     - 0
   * - R1, cells with a mirror output
     - 0
     - 0
   * - R1, cells with a tail
     - 0
     - 0
   * - R1, cells whose count of judged devices differs from n = 0
     - 0
     - 0
   * - R2, cells with a bias input or a bias pin
     - 0
     - 0

The two cells with a reference are the tie cells. They are listed below with the device names of the
kit's CDL.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Cell
     - Reference
     - Why there is no mirror output
   * - sg13g2_tiehi
     - MN0, a diode-connected sg13_lv_nmos of 0.30 um / 0.13 um
     - besides itself, its gate net drives only the PMOS MP0, of the other polarity
   * - sg13g2_tielo
     - MP0, a diode-connected sg13_lv_pmos of 0.30 um / 0.13 um
     - besides itself, its gate net drives only the NMOS MN0, of the other polarity

The same 84 cells were also placed side by side under one top cell, as the QA benchmark gathers them
(``tailcheck.qa.bench``), and the decks were run on that row with the same bias table, at the same commit.
Each master was judged once in its own frame, ``summary.txt`` gave one line for each of the 84
placements, and the run ended with 0 findings and exit 0. Without the bias table the kit cells of the row
are kit cells and are not judged, so nothing is checked and the run exits 2, also with ``--any``, which
skips the top and lists the 84 kit cells.

No cell of sg13g2_stdcell draws Metal3 or ThickGateOx, and every device extracted from the kit's cells is
a thin-oxide sg13_lv_nmos or sg13_lv_pmos.

3 Extraction against the kit's netlist
======================================

The test ``tests/test_stdcell.py::test_kit_cells_match_cdl`` extracts every cell of the kit's GDS with the
decks' extraction and compares, cell by cell, the sorted list of device type, W, L and nf with the list
from the kit's sg13g2_stdcell.cdl. Both files are read in place under PDK_ROOT. In the CDL, w is the
total width of a device over its ng fingers, and every MOS line carries m=1. CDL lines of one model and
length on the same gate, source, drain and bulk nets are merged as the deck merges parallel fingers, with
their widths and finger counts summed. The test fails when a cell's lists differ, when a cell is in one
file only, when either file is missing, and when a line of the CDL cannot be parsed.

The test passed in one run of ``pytest -q`` over the QA test files, ``tests/test_stdcell.py`` among
them, on 2026-12-22 at the same commit as section 1. The counts below were taken on the same day at the
same commit with the test's own CDL reader, merge and comparison, called from a separate Python session.
The decks' extraction now copies each cell with its whole hierarchy into a frame of its own and stops on
any gate area that forms no device. Neither changed a count.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells in both the GDS and the CDL
     - 84
   * - Cells whose lists differ
     - 0
   * - MOS devices compared
     - 924 (462 sg13_lv_nmos, 462 sg13_lv_pmos)
   * - CDL lines merged into another line
     - 0
   * - Devices outside the comparison
     - 2 (the dantenna and dpantenna diodes of sg13g2_antennanp)

The deck extracts MOS devices only, so the two antenna diodes are counted by the CDL reader but not
compared. For the library's own cells the same comparison is a test in ``tests/test_qa.py``.
