# ==============================================================================
# cml_tap.py : tap and end cell
# ==============================================================================
from tailcheck.draw import Canvas, frame

SITES = 3


def build(rules, entry):
    cv = Canvas(rules, entry.name)
    frame(cv, SITES)
    return cv
