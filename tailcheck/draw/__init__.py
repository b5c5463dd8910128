# ==============================================================================
# draw : gdstk primitives driven by the rule table
# ==============================================================================
from tailcheck.draw.canvas import Canvas, DrawError
from tailcheck.draw.devices import (FingerRow, Resistor, finger_row, gate_bar, mosfet, ntap1, ptap1,
                                    row_width, rppd, via1, via2, via_stack)
from tailcheck.draw.template import Frame, frame, iref_track

__all__ = ["Canvas", "DrawError", "FingerRow", "Frame", "Resistor", "finger_row", "frame", "gate_bar", "iref_track",
           "mosfet", "ntap1", "ptap1", "row_width", "rppd", "via1", "via2", "via_stack"]
