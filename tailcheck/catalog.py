# ==============================================================================
# catalog.py : loader for the cell catalogue
# ==============================================================================
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT

DEFAULT_CATALOG = ROOT / "cells" / "catalog.toml"
SUPPLIES        = ("VDD", "VSS")
KEYS            = {"ports": list, "inputs": list, "outputs": list, "pairs": list, "bias_inputs": list,
                   "current_outputs": list, "bias_current": dict, "tail_na": int, "n": int,
                   "i_ref_na": int}
SINK            = "sink"                # the pin takes current from its net into the cell
SOURCE          = "source"              # the pin drives current from the cell onto its net
DIRECTIONS      = (SINK, SOURCE)


class CatalogError(Exception):
    """The catalogue is missing, garbled or lacks a cell."""


@dataclass(frozen=True)
class Entry:
    name:            str
    ports:           tuple
    inputs:          tuple
    outputs:         tuple
    pairs:           tuple
    bias_inputs:     tuple
    current_outputs: tuple
    tail_na:         int
    n:               int
    i_ref_na:        int
    bias_current:    tuple = ()         # (pin, sink or source) of every bias pin

    def direction(self, pin):
        """sink or source for a bias pin, else None."""
        return dict(self.bias_current).get(pin)


class Catalog:
    def __init__(self, path, entries):
        self.path    = path
        self.entries = entries

    def __contains__(self, name):
        return name in self.entries

    def __iter__(self):
        return iter(self.entries)

    def entry(self, name):
        if name not in self.entries:
            raise CatalogError(f"catalogue {self.path}: cell '{name}' has no entry")
        return self.entries[name]


def _check(path, name, data):
    where = f"catalogue {path}: [{name}]"
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise CatalogError(f"{where}: unknown key(s) {', '.join(unknown)}")
    missing = sorted(set(KEYS) - set(data))
    if missing:
        raise CatalogError(f"{where}: lacks {', '.join(missing)}")
    for key, kind in KEYS.items():
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise CatalogError(f"{where}: '{key}' must be a {kind.__name__}")
    ports = data["ports"]
    if len(set(ports)) != len(ports):
        raise CatalogError(f"{where}: a port is listed twice")
    for supply in SUPPLIES:
        if supply not in ports:
            raise CatalogError(f"{where}: ports lack {supply}")
    for key in ("inputs", "outputs", "bias_inputs", "current_outputs"):
        for port in data[key]:
            if port not in ports:
                raise CatalogError(f"{where}: {key} names '{port}', which is not a port")
    for pair in data["pairs"]:
        if not (isinstance(pair, list) and len(pair) == 2 and all(p in ports for p in pair)):
            raise CatalogError(f"{where}: pair {pair} is not two ports")
    pins = list(data["bias_inputs"]) + list(data["current_outputs"])
    if len(set(pins)) != len(pins):
        raise CatalogError(f"{where}: a port is both a bias input and a current output, or listed twice")
    for pin, direction in data["bias_current"].items():
        if pin not in pins:
            raise CatalogError(f"{where}: bias_current names '{pin}', which is no bias input or current output")
        if direction not in DIRECTIONS:
            raise CatalogError(f"{where}: bias_current of '{pin}' is '{direction}', not {' or '.join(DIRECTIONS)}")
    unset = [pin for pin in pins if pin not in data["bias_current"]]
    if unset:
        raise CatalogError(f"{where}: bias_current lacks {', '.join(unset)}")
    for key in ("tail_na", "n", "i_ref_na"):
        if data[key] < 0:
            raise CatalogError(f"{where}: '{key}' is negative")
    if data["tail_na"] != data["n"] * data["i_ref_na"]:
        raise CatalogError(f"{where}: tail_na {data['tail_na']} is not n x i_ref_na")
    values = {key: tuple(tuple(v) if isinstance(v, list) else v for v in data[key])
              if isinstance(data[key], list) else data[key] for key in KEYS}
    values["bias_current"] = tuple((pin, data["bias_current"][pin]) for pin in pins)
    return Entry(name=name, **values)


def load(path=None):
    path = Path(path) if path else DEFAULT_CATALOG
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CatalogError(f"catalogue {path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CatalogError(f"catalogue {path}: not valid TOML ({error})") from None
    except UnicodeDecodeError:
        raise CatalogError(f"catalogue {path}: not valid UTF-8 text") from None
    except OSError as error:
        raise CatalogError(f"catalogue {path}: cannot read ({error.strerror})") from None
    entries = {}
    for name, cell in data.items():
        if not isinstance(cell, dict):
            raise CatalogError(f"catalogue {path}: '{name}' is not a cell table")
        entries[name] = _check(path, name, cell)
    return Catalog(path, entries)
