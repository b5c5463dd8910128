==============================================
QA rules R1 and R2 on the kit's sg13g2_stdcell
==============================================

1 Design
========

Rules R1 and R2 of the QA decks run on every cell of the kit's sg13g2_stdcell GDS, read in place under
PDK_ROOT. R1 finds the references of a cell (diode-connected devices) and its mirror outputs (devices of
the same type with a reference's gate and source nets), and holds every mirror output to a replica of
equal W, L, nf and gate direction within d_replica (10 um). R2 holds every bias input of a cell to the
drain of a diode-connected device, on its own bias track. The kit's cells take no bias current, so the
bias table ``cells/sg13g2_stdcell.toml`` gives each of them no bias input.

The results below come from one run of ``make qa_stdcell`` at commit 54c4744 on 2026-12-22, which runs
``tailcheck qa --any --bias_table cells/sg13g2_stdcell.toml`` on the kit's GDS and writes
``build/qa/sg13g2_stdcell/summary.txt`` and ``cells.txt``. CI runs the same step.

2 Results
=========

The counts per rule over the 84 cells of the GDS are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Cells
     - Findings
   * - Cells read, none skipped
     - 84
     -
   * - R1, cells with a reference
     - 2
     - 0
   * - R1, cells with a mirror output
     - 0
     - 0
   * - R2, cells with a bias input or a bias pin
     - 0
     - 0

The two cells with a reference are the tie cells. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Cell
     - Reference
     - Why there is no mirror output
   * - sg13g2_tiehi
     - MN0, a diode-connected sg13_lv_nmos of 0.30 um / 0.13 um
     - besides itself, its gate net drives only the PMOS MP0, of the other type
   * - sg13g2_tielo
     - MP0, a diode-connected sg13_lv_pmos of 0.30 um / 0.13 um
     - besides itself, its gate net drives only the NMOS MN0, of the other type

No cell of sg13g2_stdcell draws Metal3, and none has a ThickGateOx gate, so no device was left out of the
extraction.

3 Extraction against the kit's netlist
======================================

The device list of the decks was compared once with the kit's sg13g2_stdcell.cdl for all 84 cells (924
devices, type, W, L and nf) and was equal. That comparison was run by hand and is not a committed test.
For the library's own cells the same comparison is a test (``tests/test_qa.py``).
