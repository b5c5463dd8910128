# ignis-tailcheck

MOS current-mode logic (CML) cells for IHP SG13G2 at 1.2 V, and KLayout QA decks that catch what the
kit's DRC and LVS pass: a tail far from its replica, bias carried as a voltage, a strap too narrow for its
current, and unequal output capacitance. Every cell is drawn with gdstk from one rule table
(rules/sg13g2.toml) on the kit's CoreSite, 3.78 um high, with its tail set by a local replica mirror fed
with 50 uA on the Metal3 bias track.

Cells built so far: cml_buf_1 (buffer, 100 uA), cml_dlat_1 (D-latch, 100 uA), cml_ibias_4 (local
replica bias, four 50 uA PMOS copies) and cml_tap (tap and end cell). The datasheet is doc/datasheet.rst
and the review record doc/design_review.rst. Everything not built yet, and every unmet figure, is listed in signoff/pending.

## Commands

    make          # install into .venv, draw every built cell, write views under build/
    make test     # everything CI runs, each step timed, ending with signoff run
    make char     # characterise the logic cells, build/lib/cml_tt.lib and cml_ss.lib (WORKERS=N)
    make driver   # the characterisation's input edge, signoff/driver.toml, from a chain of cml_buf_1
    make views    # copy build/lef, build/lib and build/verilog into lef/, lib/ and verilog/
    make block    # place and route the block, build/block/cml_block/cml_block.{odb,def,gds,spef}, and its pairs
    make block NETLIST=FILE DESIGN=NAME ROWS=N   # any netlist of the library's cells, into build/block/NAME
    make block_scale   # the 32-pair scale case and its routed check (signoff/scale.toml); not in CI
    make qa       # QA rules R1 and R2 on every built cell, build/qa/summary.txt

The QA decks also run on their own, from the package or from KLayout:

    tailcheck qa build/gds/cml_buf_1.gds [--cell NAME] [--run_dir DIR]
    klayout -b -r decks/run_qa.py -rd path=build/gds/cml_buf_1.gds -rd run_dir=build/qa

They exit 0 when clean, 1 on any finding and 2 when they cannot run. Each cell gets a marker database
(RUN_DIR/CELL.lyrdb), and summary.txt holds one line a finding. `make qa_stdcell` runs them on the kit's
sg13g2_stdcell with `--any` and the bias table cells/sg13g2_stdcell.toml.

`make test` runs, in this order: install, drawing and LEF, extraction (`signoff extract`), the QA decks
(`make qa`, `make qa_stdcell`), the kit's own KLayout LVS deck on each cell (`make kitlvs`), the block
(`make block`: block/cml_block.v judged by `python -m tailcheck.block validate`, placed and routed by
block/place_route.tcl in OpenROAD with one router thread a core, merged to GDS and checked, and the
routed length and OpenRCX wire capacitance of each differential pair's two nets reported by `python -m
tailcheck.block pairs`), the QA decks on the block and its netlist (`make
qa_block`), the characterisation (`make char`) and the Verilog models (`make models`), `signoff run
signoff/tailcheck.toml`, and pytest. The characterisation and pytest use one worker a core (`WORKERS=N`
sets the count). pytest comes last because the divider test confirms the sign-off's bisection.

## Blocks

`make block NETLIST=FILE DESIGN=NAME ROWS=N` places and routes a structural Verilog netlist of the
library's cells into build/block/NAME/ (ODB, DEF, GDS, SPEF and place_route.log). DESIGN defaults to the
netlist's file name and must be its module; without ROWS the core is about square. The netlist needs a
bias table NAME.bias.toml beside it that gives the direction of each bias port (block/cml_block.bias.toml
is an example). Before OpenROAD starts, `python -m tailcheck.block validate` stops on a missing netlist, a
master that neither the library's LEF nor the kit's sg13g2_stdcell LEF defines, a missing or unreadable
bias table, and any bias net that fails the block form of R2 (an unconnected IREF, say). The first
instances of each master take all four orientations. block/make_scale.py writes the 32-pair scale
case, block/cml_scale32.v.

## Tools

The project needs, on PATH: KLayout, Magic, Netgen, ngspice 45, OpenROAD and `signoff`, with the
IHP SG13G2 kit under $PDK_ROOT and $PYTHON_EXE pointing to a Python with the klayout module (for the
kit's run_lvs.py). `signoff` is the project's sign-off. Only its last line SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is a row of signoff/pending.
