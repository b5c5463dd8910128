# ==============================================================================
# rules.py : loader for the one rule table
# ==============================================================================
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tailcheck import ROOT

KIT           = "ihp-sg13g2"
DEFAULT_TABLE = ROOT / "rules" / "sg13g2.toml"
SOURCE        = re.compile(r"^(SG13G2 Layout Rules Rev\. 0\.4|SG13G2 Process Specification Rev\. 1\.2"
                           r"|ignis-tailcheck architecture), section [0-9][0-9.]*, .+")
REASON        = re.compile(r"^Design considerations for integrated modulator drivers in silicon germanium"
                           r" technology, section [0-9][0-9.]*, .+")


class RuleError(Exception):
    """The rule table is missing, garbled or incomplete."""


# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------
LAYERS = ("Activ GatPoly Cont Metal1 Metal1_pin Metal1_txt Metal2 pSD Via1 SalBlock Via2 Metal3 "
          "Metal3_pin Metal3_txt Via3 Metal4 Via4 Metal5 NWell ThickGateOx EXTBlock PolyRes prBoundary").split()

RULES = {
    "grid": "nm",
    "activ_width": "nm", "activ_space": "nm", "activ_sd_extension": "nm", "activ_area": "nm2",
    "poly_width": "nm", "poly_space": "nm", "poly_endcap": "nm", "poly_space_activ": "nm",
    "poly_area": "nm2",
    "psd_width": "nm", "psd_space": "nm", "psd_enclose_pactiv": "nm", "psd_space_nactiv": "nm",
    "psd_space_nactiv_nwell": "nm",
    "psd_space_nfet_gate": "nm", "psd_enclose_pfet_gate": "nm", "psd_area": "nm2",
    "nwell_width": "nm", "nwell_space": "nm", "nwell_enclose_pactiv": "nm", "nwell_space_nactiv": "nm", "nwell_enclose_ntap": "nm",
    "nwell_space_ptap": "nm", "nwell_space_other_net": "nm",
    "extblock_width": "nm", "extblock_space": "nm", "extblock_space_psd": "nm",
    "salblock_width": "nm", "salblock_space": "nm", "salblock_extension": "nm",
    "salblock_space_other": "nm", "salblock_space_cont": "nm",
    "cont_size": "nm", "cont_space": "nm", "cont_activ_enclose": "nm", "cont_poly_enclose": "nm",
    "cont_poly_space_activ": "nm", "cont_activ_space_poly": "nm", "cont_psd_overlap": "nm",
    "metal1_width": "nm", "metal1_space": "nm", "metal1_enclose_cont": "nm", "metal1_endcap_cont": "nm",
    "metal1_area": "nm2", "metal1_space_wide": "nm",
    "metal2_width": "nm", "metal2_space": "nm", "metal2_enclose_via1": "nm", "metal2_endcap_via1": "nm",
    "metal2_area": "nm2", "metal2_space_wide": "nm",
    "metal3_width": "nm", "metal3_space": "nm", "metal3_enclose_via2": "nm", "metal3_endcap_via2": "nm",
    "metal3_area": "nm2",
    "via1_size": "nm", "via1_space": "nm", "via1_metal1_enclose": "nm", "via1_metal1_endcap": "nm",
    "via2_size": "nm", "via2_space": "nm", "via2_metal2_enclose": "nm", "via2_metal2_endcap": "nm",
    "rppd_width": "nm", "rppd_psd_enclose": "nm", "rppd_salblock_cont": "nm",
    "rppd_extblock_enclose": "nm", "rppd_salblock_length": "nm",
}

DEVICES  = {"rppd_sheet_ohm": "value", "rppd_width_delta_nm": "value", "rppd_head_ohm_um": "value"}

CURRENT  = {"Metal1": ("narrow_ua", "narrow_nm", "ua_per_um"),
            "Metal2": ("narrow_ua", "narrow_nm", "ua_per_um"),
            "Metal3": ("narrow_ua", "narrow_nm", "ua_per_um"),
            "Cont": ("ua_per_cut",), "Via1": ("ua_per_cut",), "Via2": ("ua_per_cut",)}

TEMPLATE = {"site_name": "text", "site_width": "nm", "height": "nm", "track_pitch": "nm",
            "rail_width": "nm", "rail_current_ua": "value", "nwell_bottom": "nm", "nwell_top": "nm",
            "nwell_overhang": "nm", "tap_half_height": "nm", "bias_tracks": "nm", "iref_track": "nm",
            "bias_pin_side": "nm", "i_ref_ua": "value", "swing_mv": "value"}

QA       = {"d_replica": "nm", "f_cap": "percent"}

SECTIONS = {"kit", "layers", "rules", "devices", "current", "template", "qa"}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
@dataclass
class RuleTable:
    path:     Path
    kit:      str
    layers:   dict = field(default_factory=dict)
    rules:    dict = field(default_factory=dict)
    devices:  dict = field(default_factory=dict)
    current:  dict = field(default_factory=dict)
    template: dict = field(default_factory=dict)
    qa:       dict = field(default_factory=dict)
    sources:  dict = field(default_factory=dict)
    reasons:  dict = field(default_factory=dict)

    def nm(self, name):
        """A layout rule or template length in nm."""
        if name in self.rules:
            return self.rules[name]
        if name in self.template:
            return self.template[name]
        raise RuleError(f"rule table {self.path}: no rule named '{name}'")

    def layer(self, name):
        return self.layers[name]

    @property
    def grid(self):
        return self.rules["grid"]


def _entry(path, section, key, entry, unit):
    where = f"rule table {path}: [{section}] {key}"
    if not isinstance(entry, dict):
        raise RuleError(f"{where}: expected a table with a value and a source")
    source = entry.get("source")
    if not isinstance(source, str) or not source.strip():
        raise RuleError(f"{where}: value without a source")
    if not SOURCE.match(source):
        raise RuleError(f"{where}: source '{source}' does not name a document, section and rule")
    keys = {unit, "source", "reason"} if section == "qa" else {unit, "source"}
    if unit not in entry or set(entry) - keys:
        raise RuleError(f"{where}: expected keys {sorted(keys)}, found {sorted(entry)}")
    if section == "qa" and not (isinstance(entry.get("reason"), str) and REASON.match(entry["reason"])):
        raise RuleError(f"{where}: a QA limit needs a reason that names the paper's section")
    value = entry[unit]
    if unit in ("nm", "nm2"):
        values = value if isinstance(value, list) else [value]
        if not values or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in values):
            raise RuleError(f"{where}: '{unit}' must be a whole non-negative number of {unit}")
    elif unit == "gds":
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise RuleError(f"{where}: 'gds' must be [layer, datatype]")
    elif unit == "text":
        if not isinstance(value, str):
            raise RuleError(f"{where}: 'text' must be a string")
    elif not isinstance(value, (int, float)) or isinstance(value, bool):
        raise RuleError(f"{where}: '{unit}' must be a number")
    return value, source


def _known(path, section, table, schema):
    if not isinstance(table, dict):
        raise RuleError(f"rule table {path}: [{section}] must be a table")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise RuleError(f"rule table {path}: [{section}] has unknown key(s) {', '.join(unknown)}")
    missing = sorted(set(schema) - set(table))
    if missing:
        raise RuleError(f"rule table {path}: [{section}] lacks {', '.join(missing)}")


def load(path=None, kit=KIT):
    """Read and check the rule table; raise RuleError on any fault."""
    path = Path(path) if path else DEFAULT_TABLE
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RuleError(f"rule table {path}: file not found") from None
    except OSError as error:
        raise RuleError(f"rule table {path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RuleError(f"rule table {path}: not valid UTF-8 text") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path}: not valid TOML ({error})") from None

    unknown = sorted(set(data) - SECTIONS)
    if unknown:
        raise RuleError(f"rule table {path}: unknown key(s) {', '.join(unknown)}")
    missing = sorted(SECTIONS - set(data))
    if missing:
        raise RuleError(f"rule table {path}: lacks {', '.join(missing)}")
    if data["kit"] != kit:
        raise RuleError(f"rule table {path}: kit '{data['kit']}' is not {kit}")

    table = RuleTable(path=path, kit=data["kit"])

    # layers
    _known(path, "layers", data["layers"], LAYERS)
    for key, entry in data["layers"].items():
        gds, source = _entry(path, "layers", key, entry, "gds")
        table.layers[key] = tuple(gds)
        table.sources[f"layers.{key}"] = source

    # scalar sections
    for section, schema, target in (("rules", RULES, table.rules), ("devices", DEVICES, table.devices),
                                    ("template", TEMPLATE, table.template), ("qa", QA, table.qa)):
        _known(path, section, data[section], schema)
        for key, entry in data[section].items():
            value, source = _entry(path, section, key, entry, schema[key])
            target[key] = value
            table.sources[f"{section}.{key}"] = source
            if "reason" in entry:
                table.reasons[f"{section}.{key}"] = entry["reason"]

    # current limits
    _known(path, "current", data["current"], CURRENT)
    for key, entry in data["current"].items():
        where = f"rule table {path}: [current] {key}"
        if not isinstance(entry, dict) or not isinstance(entry.get("source"), str):
            raise RuleError(f"{where}: value without a source")
        if not SOURCE.match(entry["source"]):
            raise RuleError(f"{where}: source '{entry['source']}' does not name a document, section and rule")
        fields = set(CURRENT[key])
        if set(entry) - {"source"} != fields:
            raise RuleError(f"{where}: expected keys {sorted(fields)} and 'source', found {sorted(entry)}")
        for name in fields:
            if not isinstance(entry[name], int) or isinstance(entry[name], bool) or entry[name] <= 0:
                raise RuleError(f"{where}: '{name}' must be a whole positive number")
        table.current[key] = {name: entry[name] for name in fields}
        table.sources[f"current.{key}"] = entry["source"]

    # grid
    grid = table.rules["grid"]
    for section, schema, values in (("rules", RULES, table.rules), ("template", TEMPLATE, table.template),
                                    ("qa", QA, table.qa)):
        for key, unit in schema.items():
            if unit != "nm" or key == "grid":
                continue
            for value in values[key] if isinstance(values[key], list) else [values[key]]:
                if value % grid:
                    raise RuleError(f"rule table {path}: [{section}] {key} = {value} nm is off the {grid} nm grid")
    return table
