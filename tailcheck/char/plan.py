# ==============================================================================
# plan.py : what the characterisation runs for each cell
# ==============================================================================
import tomllib
from dataclasses import dataclass, field

from tailcheck import ROOT, read_text
from tailcheck import catalog as catalog_module
from tailcheck.char import edges

CONFIG        = ROOT / "signoff" / "tailcheck.toml"
COMBINATIONAL = "combinational"
RISING_EDGE   = "rising_edge"

# grid, input slew by load
SLEWS = (10e-12, 30e-12, 100e-12)
LOADS = (2e-15, 8e-15, 24e-15)

# constraint loads on each output; setup grows with the load and hold shrinks
SETUP_LOAD = LOADS[1]
HOLD_LOAD  = LOADS[0]


class PlanError(Exception):
    """A cell or configuration the characterisation cannot plan."""


# ------------------------------------------------------------------------------
# Cell logic
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Arc:
    related: str                        # true pin of the input pair that switches
    kind:    str                        # combinational or rising_edge
    held:    tuple = ()                 # (true pin, value) held through the run
    data:    str = ""                   # rising_edge: the pin held at the output's new value


@dataclass(frozen=True)
class Constraint:
    pin:     str                        # constrained true pin
    related: str                        # true pin whose falling edge closes the latch


@dataclass(frozen=True)
class Plan:
    functions:   tuple                  # (output, Liberty function)
    arcs:        tuple
    states:      tuple                  # leakage states, each ((pin, value), ...)
    constraints: tuple = ()
    latch:       tuple = ()             # (enable, data_in)


PLANS = {
    "cml_buf_1": Plan(
        functions=(("Y", "A"), ("Y_N", "!A")),
        arcs=(Arc("A", COMBINATIONAL),),
        states=((("A", 0),), (("A", 1),)),
    ),
    "cml_dlat_1": Plan(
        functions=(("Q", "IQ"), ("Q_N", "IQN")),
        arcs=(Arc("D", COMBINATIONAL, held=(("CK", 1),)),
              Arc("CK", RISING_EDGE, data="D")),
        states=tuple(tuple(state) for state in (
            (("D", 0), ("CK", 1), ("Q", 0)), (("D", 1), ("CK", 1), ("Q", 1)),
            (("D", 0), ("CK", 0), ("Q", 0)), (("D", 0), ("CK", 0), ("Q", 1)),
            (("D", 1), ("CK", 0), ("Q", 0)), (("D", 1), ("CK", 0), ("Q", 1)))),
        constraints=(Constraint("D", "CK"),),
        latch=("CK", "D"),
    ),
}


def middle(values):
    """The middle entry of a grid axis."""
    return values[len(values) // 2]


def plan(cell):
    if cell not in PLANS:
        raise PlanError(f"no characterisation plan for {cell}")
    return PLANS[cell]


# ------------------------------------------------------------------------------
# Setting from the sign-off configuration and the catalogue
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    name:     str
    ports:    tuple                     # subcircuit order
    pairs:    dict = field(hash=False)  # true input pin -> complement
    outputs:  tuple = ()                # (true, complement)
    levels:   dict = field(default_factory=dict, hash=False)   # pin -> (low, high) texts
    fixture:  tuple = ()
    driver:   edges.Driver = edges.STRAIGHT

    def complement(self, pin):
        if pin not in self.pairs:
            raise PlanError(f"{self.name}: {pin} is not the true pin of an input pair")
        return self.pairs[pin]

    def level(self, pin, vdd):
        """Low and high level of a pin in V."""
        if pin not in self.levels:
            raise PlanError(f"{self.name}: the configuration gives no levels for {pin}")
        low, high = (edges.level(text, vdd) for text in self.levels[pin])
        if not low < high <= vdd:
            raise PlanError(f"{self.name}: levels of {pin} are {low:g} V and {high:g} V at vdd {vdd:g} V")
        return low, high


def _toml(path):
    text = read_text(path, PlanError, "configuration")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"configuration {path}: cannot read ({error})") from None


def read_config(path=CONFIG):
    """A sign-off configuration with its included files: lists add up, other keys are set once."""
    config   = _toml(path)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in _toml(ROOT / name).items():
            if isinstance(value, list) and isinstance(config.get(key, []), list):
                config[key] = config.get(key, []) + value
            elif key in config:
                raise PlanError(f"configuration {path}: {key} is set both there and in {name}")
            else:
                config[key] = value
    return config


def setting(cell, config=None, catalog=None):
    """The ports, pairs, levels and fixture of one cell."""
    config  = read_config() if config is None else config
    catalog = catalog_module.load() if catalog is None else catalog
    models  = config.get("models", {})
    try:
        driver = edges.Driver(models["waveform"]) if "waveform" in models else edges.STRAIGHT
    except edges.EdgeError as error:
        raise PlanError(f"configuration: [models] {error}") from None

    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise PlanError(f"configuration: {len(entries)} [[cell]] entries name {cell}, expected one")
    entry   = entries[0]
    library = config.get("library", {})
    levels  = entry.get("levels", library.get("levels"))
    fixture = entry.get("fixture", library.get("fixture", ""))
    if not levels:
        raise PlanError(f"configuration: [[cell]] {cell} gives no levels")

    catalogued = catalog.entry(cell)
    pairs      = [tuple(pair) for pair in catalogued.pairs]
    inputs     = {a: b for a, b in pairs if a in catalogued.inputs and b in catalogued.inputs}
    outputs    = [pair for pair in pairs if all(p in catalogued.outputs for p in pair)]
    if not inputs or len(outputs) != 1:
        raise PlanError(f"catalogue: {cell} has {len(inputs)} input pairs and {len(outputs)} output pairs")
    for pin in [*inputs, *inputs.values(), *outputs[0]]:
        if pin not in levels or len(levels[pin]) != 2:
            raise PlanError(f"configuration: [[cell]] {cell} gives no two levels for {pin}")
    return Setting(name=cell, ports=catalogued.ports, pairs=inputs, outputs=outputs[0],
                   levels={pin: tuple(value) for pin, value in levels.items()},
                   fixture=tuple(line.strip() for line in fixture.splitlines() if line.strip()),
                   driver=driver)
