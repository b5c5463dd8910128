# ==============================================================================
# pcell_mirror.py : generates pcell_mirror.gds from the kit's PCells
# ==============================================================================
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r tests/cases/qa/pcell_mirror.py -rd out=OUT_DIR/pcell_mirror.gds
# It writes pcell_mirror.gds to the path given as out, with two top cells, each an NMOS mirror of two
# nmos PCells of the kit's SG13_dev library (model sg13_lv_nmos), placed as instances:
#   pcell_mirror_near  mirror output exactly d_replica from its replica (must pass R1)
#   pcell_mirror_far   mirror output d_replica + 5 nm from its replica (must fail R1)
import sys
import tomllib
from pathlib import Path

import pya

ROOT    = Path(__file__).resolve().parents[3]
LAYERS  = tomllib.loads((ROOT / "rules" / "sg13g2.toml").read_text())["layers"]
LIMIT   = tomllib.loads((ROOT / "rules" / "sg13g2.toml").read_text())["qa"]["d_replica"]["nm"]
PCELL   = {"w": "2u", "l": "0.5u", "ng": "2"}

# nmos PCell of w 2u, l 0.5u, ng 2, as the kit draws it, in nm
ACTIV_TOP = 1000                        # finger width
POLY_TOP  = 1180                        # finger poly end above Activ
DRAIN_X   = (950, 1110)                 # middle S/D strip on Metal1
SOURCE_X  = ((70, 230), (1830, 1990))   # outer S/D strips on Metal1
WIDTH     = 2060                        # Activ


def layer(layout, name):
    return layout.layer(*LAYERS[name]["gds"])


def box(cell, index, x0, y0, x1, y1):
    cell.shapes(index).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def mirror(layout, name, device, dx):
    """A diode-connected replica at x = 0 and a mirror output at x = dx, one gate net, one VSS rail."""
    top = layout.create_cell(name)
    for x in (0, dx):
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(x, 0)))
    poly, cont, metal1, text = (layer(layout, n) for n in ("GatPoly", "Cont", "Metal1", "Metal1_txt"))

    # shared gate bar above both, contact at the replica's drain
    box(top, poly, 340, POLY_TOP, dx + WIDTH - 340, POLY_TOP + 400)
    centre = sum(DRAIN_X) // 2
    box(top, cont, centre - 80, POLY_TOP + 120, centre + 80, POLY_TOP + 280)
    box(top, metal1, DRAIN_X[0], ACTIV_TOP, DRAIN_X[1], POLY_TOP + 350)

    # sources down to the VSS rail, output drain labelled
    for x in (0, dx):
        for left, right in SOURCE_X:
            box(top, metal1, x + left, -1000, x + right, 0)
    box(top, metal1, -500, -1300, dx + WIDTH + 500, -1000)
    top.shapes(text).insert(pya.Text("VSS", pya.Trans(0, -1150)))
    top.shapes(text).insert(pya.Text("OUT", pya.Trans(dx + centre, ACTIV_TOP // 2)))
    return top


# output path from -rd out=...
OUT = Path(globals().get("out") or "")
if OUT.suffix != ".gds":
    print("pcell_mirror: give the GDS to write as -rd out=PATH.gds", file=sys.stderr)
    sys.exit(2)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
device = layout.create_cell("nmos", "SG13_dev", PCELL)
if device is None:
    print("pcell_mirror: no nmos PCell in library SG13_dev; set KLAYOUT_PATH to the kit's klayout folder",
          file=sys.stderr)
    sys.exit(2)
mirror(layout, "pcell_mirror_near", device, LIMIT)
mirror(layout, "pcell_mirror_far", device, LIMIT + 5)
layout.write(str(OUT))
print(f"pcell_mirror: wrote {OUT}")
