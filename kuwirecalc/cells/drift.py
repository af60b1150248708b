"""How far freshly characterised tables lie from the committed ones, entry by entry, as a share of
the rebuilt tolerance. It measures a change of method, such as the step rule; sign-off's rebuilt
check stays the gate of the committed fragments."""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .kitlib import LibertyError, text_of

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the rebuilt tolerance, relative and in the fragments' time unit (ns)
TOLERANCE = 0.01
FLOOR = 0.0005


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


def compare(committed_folder, fresh_folder, cells):
    """Per cell the worst share and where, and the count of entries past the tolerance."""
    report = {}
    for cell in cells:
        found = shares(tables(Path(committed_folder) / f"{cell}.lib"), tables(Path(fresh_folder) / f"{cell}.lib"))
        share, key, where = worst(found)
        report[cell] = {"worst": share, "table": key, "entry": where,
                        "over": int(sum((values > 1).sum() for values in found.values())),
                        "entries": int(sum(values.size for values in found.values()))}
    return report
