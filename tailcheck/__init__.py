# ==============================================================================
# tailcheck : CML cell library and QA decks for SG13G2
# ==============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
