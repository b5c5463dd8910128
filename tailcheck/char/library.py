# ==============================================================================
# library.py : characterisation runs in a pool and their tables
# ==============================================================================
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT, read_text
from tailcheck import catalog as catalog_module
from tailcheck.char import arcs, edges, plan, runner

GENERATOR = "tailcheck.char.library"
RUNS      = ROOT / "build" / "char"
KINDS     = ("setup", "hold")


def default_workers():
    """One worker a core this process may use."""
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Task:
    kind:   str                         # arc, search or static
    cell:   str
    corner: str
    args:   tuple

    @property
    def name(self):
        return "_".join([self.kind] + [format_arg(a) for a in self.args])


def format_arg(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    if isinstance(value, tuple):
        return "".join(f"{k}{v}" for k, v in value)
    return str(value)


# ------------------------------------------------------------------------------
# Tasks
# ------------------------------------------------------------------------------
def tasks(cell, corner, cell_plan):
    """Every run of one cell at one corner."""
    found = []
    for constraint in cell_plan.constraints:
        for kind in KINDS:
            for value in (1, 0):
                found.append(Task("search", cell, corner, (constraint.pin, kind, value)))
    for index, arc in enumerate(cell_plan.arcs):
        for slew in plan.SLEWS:
            for load in plan.LOADS:
                for value in (1, 0):
                    found.append(Task("arc", cell, corner, (index, value, slew, load)))
    for state in cell_plan.states:
        found.append(Task("static", cell, corner, (state,)))
    return found


def perform(task, setting, corner, limits, run_dir):
    """One task in its own run folder; returns the task and what it measured."""
    job       = arcs.Job(setting, corner, limits, Path(run_dir))
    cell_plan = plan.plan(task.cell)
    if task.kind == "arc":
        index, value, slew, load = task.args
        return task, arcs.arc_run(job, cell_plan.arcs[index], value, slew, load)
    if task.kind == "search":
        pin, kind, value = task.args
        constraint = next(c for c in cell_plan.constraints if c.pin == pin)
        load = plan.SETUP_LOAD if kind == "setup" else plan.HOLD_LOAD
        return task, arcs.constraint_search(job, constraint, kind, value, plan.middle(plan.SLEWS), load)
    if task.kind == "static":
        return task, arcs.static_power(job, task.args[0])
    raise plan.PlanError(f"task kind {task.kind}")


def characterise(cells, corner_names, workers, runs=RUNS):
    """Run every task of the cells at the corners in a pool; return the tables by corner."""
    all_corners = runner.corners()
    config      = plan.read_config()
    catalog     = catalog_module.load()
    settings    = {cell: plan.setting(cell, config, catalog) for cell in cells}
    for name in corner_names:
        if name not in all_corners:
            raise plan.PlanError(f"no corner '{name}' in {runner.LIMITS}")
    for cell in cells:
        arcs.netlist(cell)

    # searches first, so that the longest tasks do not end the run on one worker
    work = []
    for name in corner_names:
        corner = all_corners[name]
        limits = edges.thresholds()
        for cell in cells:
            for task in tasks(cell, name, plan.plan(cell)):
                work.append((task, settings[cell], corner, limits, Path(runs) / name / cell / task.name))
    work.sort(key=lambda item: item[0].kind != "search")

    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(perform, *item) for item in work]
        try:
            results = [future.result() for future in futures]
        except Exception:
            for future in futures:
                future.cancel()
            raise
    wall = time.monotonic() - start

    tables = {}
    for name in corner_names:
        corner = all_corners[name]
        limits = edges.thresholds()
        tables[name] = {
            "generator":  GENERATOR,
            "corner":     {"name": name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "thresholds": {"input": limits.input, "output": limits.output, "lower": limits.lower,
                           "upper": limits.upper},
            "slews":      list(plan.SLEWS),
            "loads":      list(plan.LOADS),
            "constraint_slew": plan.middle(plan.SLEWS),
            "setup_load": plan.SETUP_LOAD,
            "hold_load":  plan.HOLD_LOAD,
            "workers":    workers,
            "wall_s":     wall,
            "cells":      {cell: assemble(cell, settings[cell], corner,
                                          [r for r in results if r[0].cell == cell and r[0].corner == name])
                           for cell in cells},
        }
    return tables


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def when(state):
    """A Liberty condition of a state, such as '!D&CK&!Q'."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def grid(measured, pick):
    """A slew by load table of picked values."""
    return [[pick(measured[(slew, load)]) for load in plan.LOADS] for slew in plan.SLEWS]


def internal(runs, vdd):
    """Internal energy of each pin of a pair: half the supply energy of the transition less C_L x vdd^2,
    the switching energy of the two loads that a power run adds, 0.5 C_L vdd^2 on each net."""
    return [[(runs[(s, c)]["energy"] - c * vdd ** 2) / 2 for c in plan.LOADS] for s in plan.SLEWS]


def assemble(cell, setting, corner, results):
    """Tables, capacitances, leakage and constraints of one cell at one corner."""
    cell_plan = plan.plan(cell)
    vdd       = corner.vdd
    runs      = {task.args: value for task, value in results if task.kind == "arc"}
    searches  = {task.args: value for task, value in results if task.kind == "search"}
    statics   = {task.args[0]: value for task, value in results if task.kind == "static"}
    true, comp = setting.outputs

    timing = []
    for index, arc in enumerate(cell_plan.arcs):
        up   = {(slew, load): runs[(index, 1, slew, load)] for slew in plan.SLEWS for load in plan.LOADS}
        down = {(slew, load): runs[(index, 0, slew, load)] for slew in plan.SLEWS for load in plan.LOADS}
        for pin in (true, comp):
            rises = up if up[(plan.SLEWS[0], plan.LOADS[0])]["outputs"][pin]["rising"] else down
            falls = down if rises is up else up
            if arc.kind == plan.RISING_EDGE:
                sense = "non_unate"
            else:
                sense = "positive_unate" if rises is up else "negative_unate"
            timing.append({
                "pin": pin, "related": arc.related, "type": arc.kind, "sense": sense,
                "cell_rise":       grid(rises, lambda r: r["outputs"][pin]["delay"]),
                "cell_fall":       grid(falls, lambda r: r["outputs"][pin]["delay"]),
                "rise_transition": grid(rises, lambda r: r["outputs"][pin]["slew"]),
                "fall_transition": grid(falls, lambda r: r["outputs"][pin]["slew"]),
                "rise_power":      internal(rises, vdd),
                "fall_power":      internal(falls, vdd),
            })

    capacitance = {}
    middle = (plan.middle(plan.SLEWS), plan.middle(plan.LOADS))
    for index, arc in enumerate(cell_plan.arcs):
        for pin in (arc.related, setting.complement(arc.related)):
            both = [runs[(index, value, *middle)]["capacitance"][pin] for value in (1, 0)]
            capacitance[pin] = sum(both) / 2

    constraints = []
    for constraint in cell_plan.constraints:
        for kind in KINDS:
            constraints.append({"pin": constraint.pin, "related": constraint.related, "type": f"{kind}_falling",
                                "rise": searches[(constraint.pin, kind, 1)],
                                "fall": searches[(constraint.pin, kind, 0)]})

    leakage = [{"when": when(state), "power": statics[state]} for state in cell_plan.states]
    return {"functions": [list(f) for f in cell_plan.functions], "latch": list(cell_plan.latch),
            "timing": timing, "capacitance": capacitance, "constraints": constraints, "leakage": leakage}


def write_tables(tables, folder):
    """One JSON file a corner, build/tables/cml_CORNER.json."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, table in tables.items():
        path = folder / f"cml_{name}.json"
        path.write_text(json.dumps(table, indent=1) + "\n")
        paths.append(path)
    return paths


def read_tables(path):
    text = read_text(path, plan.PlanError, "tables")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise plan.PlanError(f"tables {path}: cannot read ({error})") from None
