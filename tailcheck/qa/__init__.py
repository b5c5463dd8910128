# ==============================================================================
# qa : QA decks on drawn GDS
# ==============================================================================
from dataclasses import dataclass


class QaError(Exception):
    """The deck cannot run: a missing or garbled input."""


@dataclass(frozen=True)
class Finding:
    rule:    str
    message: str
    boxes:   tuple = ()                 # shapes to mark, nm
    line:    tuple | None = None        # two points to join, nm
