# ==============================================================================
# tailcheck : CML cell library and QA decks for SG13G2
# ==============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_text(path, error, what):
    """The text of a file; error names the file as what it should be when it cannot be read."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{what} {path}: file not found") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{what} {path}: cannot read ({problem})") from None
