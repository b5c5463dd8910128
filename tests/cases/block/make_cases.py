# ==============================================================================
# make_cases.py : DEF and SPEF cases of the block checks
# ==============================================================================
# tests/test_block.py reads the cases from CASES; run as a script to write them:
#   python tests/cases/block/make_cases.py OUT_DIR
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
HEAD = '''VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN cml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( {w} 3780 ) ;
ROW ROW_0 CoreSite 0 0 N DO {sites} BY 1 STEP 480 0 ;
'''
VIAS = '''VIAS 5 ;
    - via1_2_3100_440_1_3 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 3  ;
    - via2_3_3100_440_1_3 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 3  ;
    - via3_4_3100_440_1_3 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 5 50  + ROWCOL 1 3  ;
    - via4_5_3100_440_1_3 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 3  ;
    - via5_6_3100_440_1_3 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 500 420  + ROWCOL 1 3  ;
END VIAS
'''


def stack(x, y):
    """Via1 to TopVia1 at one strap crossing."""
    out = []
    for lower, via in (("Metal5", "via5_6"), ("Metal4", "via4_5"), ("Metal3", "via3_4"), ("Metal2", "via2_3"), ("Metal1", "via1_2")):
        out.append(f"      NEW {lower} 0 + SHAPE STRIPE ( {x} {y} ) {via}_3100_440_1_3")
    return out


def net(name, use, straps, y, w):
    """One supply net: straps, its rail and the stacks."""
    lines = [f"    - {name} ( * {name} ) + USE {use}"]
    first = True
    for x in straps:
        lead = "      + ROUTED" if first else "      NEW"
        lines.append(f"{lead} TopMetal1 3100 + SHAPE STRIPE ( {x} 0 ) ( {x} 3780 )")
        first = False
    lines.append(f"      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 {y} ) ( {w} {y} )")
    for x in straps:
        lines += stack(x, y)
    lines.append("    ;")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def grid():
    """One strapped row, three cuts a level."""
    w = 14400
    return HEAD.format(w=w, sites=w // 480) + VIAS + '''COMPONENTS 3 ;
    - ENDCAP_EDGE_ROW_0_Left_0 cml_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 1440 0 ) N ;
    - ENDCAP_EDGE_ROW_0_Right_1 cml_tap + SOURCE DIST + FIXED ( 12960 0 ) FN ;
END COMPONENTS
SPECIALNETS 2 ;
''' + net("VDD", "POWER", (1550, 9750), 3780, w) + net("VSS", "GROUND", (4650, 12850), 0, w) + \
        "END SPECIALNETS\nEND DESIGN\n"


def two_cuts():
    """The grid case with two TopVia1 cuts on the VSS strap at 12.85 um."""
    text = grid()
    rule = re.search(r"^    - via5_6_3100_440_1_3 (.*) ;$", text, re.M).group(1).replace("ROWCOL 1 3", "ROWCOL 1 2")
    text = text.replace("VIAS 5 ;\n", f"VIAS 6 ;\n    - via5_6_3100_440_1_2 {rule} ;\n")
    return text.replace("+ SHAPE STRIPE ( 12850 0 ) via5_6_3100_440_1_3", "+ SHAPE STRIPE ( 12850 0 ) via5_6_3100_440_1_2")


def instances():
    """The instances of netlist.v with end cells and fillers."""
    w = 96000
    return HEAD.format(w=w, sites=w // 480) + '''COMPONENTS 8 ;
    - ENDCAP_EDGE_ROW_0_Left_0 cml_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - u_bias cml_ibias_4 + SOURCE NETLIST + PLACED ( 1440 0 ) N ;
    - u_buf0 cml_buf_1 + SOURCE NETLIST + PLACED ( 21120 0 ) N ;
    - FILLER_0_1 sg13g2_fill_2 + SOURCE DIST + PLACED ( 36960 0 ) N ;
    - u_buf1 cml_buf_1 + SOURCE NETLIST + PLACED ( 37920 0 ) N ;
    - u_master cml_dlat_1 + SOURCE NETLIST + PLACED ( 71040 0 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 94080 0 ) N ;
    - ENDCAP_EDGE_ROW_0_Right_1 cml_tap + SOURCE DIST + FIXED ( 94560 0 ) FN ;
END COMPONENTS
END DESIGN
'''


# wire length in DEF units by layer, and capacitance in pF (ground, coupling), of each net of pairs.v
PAIR_NETS = {
    "A":     ({"Metal2": 10000},                  (0.001, 0)),
    "A_N":   ({"Metal2": 10000},                  (0.001, 0)),
    "mid":   ({"Metal3": 20000},                  (0.0015, 0.0005)),
    "mid_n": ({"Metal3": 16000, "Metal4": 4000},  (0.0014, 0.0005)),
    "Y":     ({"Metal3": 10000},                  (0.001, 0)),
    "Y_N":   ({"Metal3": 12500},                  (0.00125, 0)),
    "CK":    ({"Metal2": 5000},                   (0.0005, 0)),
    "CK_N":  ({"Metal2": 5000},                   (0.0005, 0)),
    "Q":     ({"Metal3": 8000},                   (0.0008, 0)),
    "Q_N":   ({"Metal3": 8000},                   (0.0008, 0)),
}
COUPLED = ("mid", "mid_n")


def pairs_def():
    """The nets of pairs.v, one straight wire a layer each, on their own columns."""
    w    = 96000
    nets = []
    for column, (name, (lengths, _)) in enumerate(PAIR_NETS.items()):
        x     = 480 * (column + 1)
        paths = [f"{layer} ( {x} 0 ) ( * {length} )" for layer, length in lengths.items()]
        nets.append(f"    - {name} ( PIN {name} ) + USE SIGNAL\n      + ROUTED " + "\n      NEW ".join(paths) + " ;")
    return HEAD.format(w=w, sites=w // 480) + "COMPONENTS 0 ;\nEND COMPONENTS\n" + \
        f"NETS {len(nets)} ;\n" + "\n".join(nets) + "\nEND NETS\nEND DESIGN\n"


def pairs_spef():
    """OpenRCX's SPEF form for the nets of pairs.v, mid and mid_n coupled."""
    index = {name: number for number, name in enumerate(PAIR_NETS, 1)}
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "cml_block"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"*{number} {name}" for name, number in index.items()]
    for name, (_, (ground, coupling)) in PAIR_NETS.items():
        node  = f"*{index[name]}:1"
        other = COUPLED[1 - COUPLED.index(name)] if name in COUPLED else None
        lines += ["", f"*D_NET *{index[name]} {ground + coupling:g}", "*CONN", f"*P {name} I", "*CAP",
                  f"1 {node} {ground:g}"]
        if other:
            lines.append(f"2 {node} *{index[other]}:1 {coupling:g}")
        lines += ["*RES", f"1 {name} {node} 10", "*END"]
    return "\n".join(lines) + "\n"


CASES = {"grid.def": grid, "two_cuts.def": two_cuts, "instances.def": instances, "pairs.def": pairs_def,
         "pairs.spef": pairs_spef}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUT_DIR")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        (out / name).write_text(make())
