"""How far freshly characterised tables lie from the committed ones, entry by entry, as a share of
the rebuilt tolerance. It measures a change of method, such as the step rule; sign-off's rebuilt
check stays the gate of the committed fragments."""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..ngspice import run_units
from . import characterise, grids, measure
from .kitlib import LibertyError, text_of

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the rebuilt tolerance, relative and in the fragments' time unit (ns)
TOLERANCE = 0.01
FLOOR = 0.0005
# how many times finer the reference run's steps are than the rule's
REFINEMENT = 16.0
TABLE_EDGES = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1), "cell_fall": ("fall", 0),
               "fall_transition": ("fall", 1)}


def tables(path):
    """Every timing table of a cell fragment, keyed by output pin, related pin, sense and table."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no cell fragment {path}")
    try:
        library = parse_liberty("library (fragment) {\n" + path.read_text() + "\n}\n")
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                arc = (text_of(pin.args[0]), text_of(timing.get_attribute("related_pin")),
                       text_of(timing.get_attribute("timing_sense")))
                for name in TABLES:
                    for table in timing.get_groups(name):
                        found[arc + (name,)] = np.array(table.get_array("values"), dtype=float)
    if not found:
        raise LibertyError(f"{path}: no timing table")
    return found


def shares(committed, fresh):
    """Each entry's difference as a share of the tolerance; tables that one side lacks, or whose
    shapes differ, are an error."""
    if set(committed) != set(fresh):
        raise LibertyError(f"the tables differ in kind: {sorted(set(committed) ^ set(fresh))}")
    found = {}
    for key, old in committed.items():
        new = fresh[key]
        if old.shape != new.shape:
            raise LibertyError(f"table {key} is {old.shape} against {new.shape}")
        found[key] = np.abs(new - old) / np.maximum(TOLERANCE * np.abs(old), FLOOR)
    return found


def worst(found):
    """The largest share, with its table and the entry's row and column."""
    key = max(found, key=lambda name: found[name].max())
    row, column = np.unravel_index(int(np.argmax(found[key])), found[key].shape)
    return float(found[key][row, column]), key, (int(row), int(column))


def rising_input(key):
    """Whether a table is of the output edge that the switching input's rise makes."""
    _, _, sense, table = key
    return table.endswith("rise") == (sense == "positive_unate") if table.startswith("cell") else \
        table.startswith("rise") == (sense == "positive_unate")


def compare(committed_folder, fresh_folder, cells, rising_only=False):
    """Per cell the worst share and where, and the count of entries past the tolerance. With
    rising_only, only the tables of the edge that the input's rise makes are compared."""
    report = {}
    for cell in cells:
        found = shares(tables(Path(committed_folder) / f"{cell}.lib"), tables(Path(fresh_folder) / f"{cell}.lib"))
        if rising_only:
            found = {key: values for key, values in found.items() if rising_input(key)}
        share, key, where = worst(found)
        report[cell] = {"worst": share, "table": key, "entry": where,
                        "over": int(sum((values > 1).sum() for values in found.values())),
                        "entries": int(sum(values.size for values in found.values()))}
    return report


def worst_entries(found, count):
    """The count largest shares of a cell, each with its table and entry."""
    entries = [(float(values[row, column]), key, (row, column)) for key, values in found.items()
               for row, column in zip(*np.unravel_index(np.argsort(values, axis=None)[::-1][:count], values.shape))]
    return sorted(entries, key=lambda entry: entry[0], reverse=True)[:count]


def reference(kit, cell, corner_name, kind, build, entries, cores=None):
    """Each entry simulated again at every side state of its arc with steps REFINEMENT times finer,
    in one session per arc and side state, as the slowest state's figure in ns."""
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    facts = characterise.cell_facts(kit, cell, corner_name)
    slews, loads = grids.grid(facts.name, thresholds)
    folder = Path(build) / "drift" / f"{facts.name}.{kind}"
    whole = characterise.unit_for(kit, facts, corner_name, kind, folder, [], Path(build) / "netlists" / kind,
                                  thresholds)
    units, wanted = [], []
    for _, (output, pin, sense, table), (row, column) in entries:
        arc_index = next(index for index, arc in enumerate(whole["arcs"])
                         if (arc["output"], arc["pin"], arc["sense"]) == (output, pin, sense))
        point = (slews[row], loads[column])
        # the smaller load before it at the same slew, so that the step rule sees a history
        points = [(slews[row], loads[column - 1]), point] if column else [point]
        for state in range(len(whole["arcs"][arc_index]["states"])):
            units.append({**whole, "folder": str(folder / f"{len(units)}"), "pairs": [(arc_index, state)],
                          "points": points, "refinement": REFINEMENT})
        wanted.append((arc_index, table, point, len(whole["arcs"][arc_index]["states"])))
    results, _ = run_units(characterise.run, units, cores)
    figures, start = [], 0
    for arc_index, table, (slew, load), states in wanted:
        edge, which = TABLE_EDGES[table]
        values = [next(found[edge][which] for found in result["points"] if found["load"] == load)
                  for result in results[start:start + states]]
        figures.append(max(values) / thresholds.time_unit)
        start += states
    return figures
