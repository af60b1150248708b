"""The stage check's errors by arc class: the results file that a run leaves, the worst and median
error of each class and figure, and their histograms."""

import csv
import statistics
from dataclasses import dataclass
from pathlib import Path

from .playback import BOUND_FLOOR, BOUND_SHARE, Bounded

CLASSES = ("inverting", "buffering", "non-unate")
MODELS = ("published", "thevenin", "elmore", "d2m")
FIGURES = (("published", "delay"), ("published", "slew"), ("thevenin", "delay"), ("thevenin", "slew"),
           ("elmore", "wire delay"), ("d2m", "wire delay"))
NAMES = {"published": "published", "thevenin": "Thevenin and Ceff", "elmore": "Elmore", "d2m": "D2M"}
COLUMNS = ("net", "set", "cell", "arc", "class", "edge", "sink", "model", "status", "quantity", "reference_ps",
           "value_ps")
SETS = ("sample", "held out")
STATUSES = ("published", "withheld", "left out")
QUANTITIES = ("delay", "slew", "wire delay")
BINS = 40                   # histogram bins over the span of each panel
SPAN = 25.0                 # %, each panel's half width; errors past it are counted in its outer bins
SMALL = (7.5, 4.6), 60      # the committed figure's size in inches and its dots per inch


class ResultsError(Exception):
    pass


def arc_class(arc, arcs):
    """Inverting, buffering or non-unate, from the arc's sense and the other arcs of its cell: a pin
    that has arcs of both senses is non-unate."""
    pin, sense = arc.split("->")[0], arc.split()[-1]
    senses = {other.split()[-1] for other in arcs if other.split("->")[0] == pin}
    if senses == {"positive_unate", "negative_unate"}:
        return "non-unate"
    if sense == "negative_unate":
        return "inverting"
    if sense == "positive_unate":
        return "buffering"
    raise ResultsError(f"{arc}: no class for the sense {sense}")


@dataclass(frozen=True)
class Row(Bounded):
    net: str
    set: str
    cell: str
    arc: str
    arc_class: str
    edge: str
    sink: str
    model: str
    status: str
    quantity: str
    reference: float        # s
    value: float            # s

    @property
    def where(self):
        return f"{self.net} {self.cell.split('__')[-1]} {self.arc} {self.edge}, {self.sink} {self.quantity}"


# the results file

def write(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(COLUMNS)
        for row in rows:
            out.writerow([row.net, row.set, row.cell, row.arc, row.arc_class, row.edge, row.sink, row.model,
                          row.status, row.quantity, f"{row.reference * 1e12:.6f}", f"{row.value * 1e12:.6f}"])


def read(path):
    """Every row of a results file; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ResultsError(f"{path}: the header must be {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(line) != len(COLUMNS):
            raise ResultsError(f"{where}: {len(line)} fields, not {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, line))
        for key, allowed in (("set", SETS), ("class", CLASSES), ("model", MODELS), ("status", STATUSES),
                             ("quantity", QUANTITIES)):
            if entry[key] not in allowed:
                raise ResultsError(f"{where}: {key} {entry[key]!r} is none of {', '.join(allowed)}")
        try:
            reference, value = float(entry["reference_ps"]) * 1e-12, float(entry["value_ps"]) * 1e-12
        except ValueError as error:
            raise ResultsError(f"{where}: {error}") from None
        # a zero-length wire has no wire delay, which only a sink's delay or slew must not be
        if reference != reference or value != value or (reference == 0.0 and entry["quantity"] != "wire delay"):
            raise ResultsError(f"{where}: the reference and the value must be numbers, a delay or slew not zero")
        rows.append(Row(entry["net"], entry["set"], entry["cell"], entry["arc"], entry["class"], entry["edge"],
                        entry["sink"], entry["model"], entry["status"], entry["quantity"], reference, value))
    if not rows:
        raise ResultsError(f"{path}: no row")
    return rows


# worst and median by class

def compared(rows):
    """The rows that the class figures count: the sinks of the arcs that the stage publishes, and of the
    wire delays only those that ngspice puts at the bound's floor or more, because a relative error of a
    shorter wire delay says nothing."""
    return [row for row in rows if row.status == "published"
            and (row.quantity != "wire delay" or row.reference >= BOUND_FLOOR)]


def worst(rows):
    if not rows:
        raise ResultsError("no error to choose the worst of")
    return max(rows, key=lambda row: (row.share(), row.where))


def class_figures(rows):
    """Per class and figure: the rows counted, the median size of the relative error and the worst row."""
    found = []
    chosen = compared(rows)
    for name in CLASSES:
        for model, quantity in FIGURES:
            picked = [row for row in chosen if (row.arc_class, row.model, row.quantity) == (name, model, quantity)]
            if picked:
                found.append((name, model, quantity, len(picked),
                              statistics.median(abs(row.relative) for row in picked), worst(picked)))
    if not found:
        raise ResultsError("no figure of a published arc to count")
    return found


# histograms

def panels(rows):
    """Per class and quantity, the relative errors in % of the published and the Thevenin figures."""
    chosen = compared(rows)
    return {(name, quantity): {model: [row.relative * 100 for row in chosen
                                       if (row.arc_class, row.model, row.quantity) == (name, model, quantity)]
                               for model in ("published", "thevenin")}
            for name in CLASSES for quantity in ("delay", "slew")}


def _draw(figure, found, names):
    import numpy as np

    edges = np.linspace(-SPAN, SPAN, BINS + 1)
    axes = figure.subplots(len(names), 2, squeeze=False, sharex=True)
    for row, name in enumerate(names):
        for column, quantity in enumerate(("delay", "slew")):
            axis = axes[row][column]
            for model, colour in (("published", "tab:blue"), ("thevenin", "tab:orange")):
                values = np.clip(found[(name, quantity)][model], -SPAN, SPAN)
                axis.hist(values, bins=edges, histtype="step", color=colour,
                          label=f"{NAMES[model]} ({len(values)})")
            for bound in (-BOUND_SHARE * 100, BOUND_SHARE * 100):
                axis.axvline(bound, color="grey", linestyle=":", linewidth=0.8)
            axis.set_title(f"{name} {quantity}", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.legend(fontsize=6, frameon=False)
        axes[-1][0].set_xlabel("error against ngspice (%)", fontsize=7)
        axes[-1][1].set_xlabel("error against ngspice (%)", fontsize=7)


def draw(rows, folder, small=None):
    """One PNG per arc class into folder, and with small all classes in one small PNG there; the
    paths written."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    found = panels(rows)
    names = [name for name in CLASSES if any(found[(name, quantity)]["published"] for quantity in ("delay", "slew"))]
    if not names:
        raise ResultsError("no figure of a published arc to draw")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        figure = Figure(figsize=(9, 3.5))
        _draw(figure, found, [name])
        figure.tight_layout()
        path = folder / f"stage_{name}.png"
        figure.savefig(path, dpi=100)
        written.append(path)
    if small:
        size, dots = SMALL
        figure = Figure(figsize=size)
        _draw(figure, found, names)
        figure.tight_layout()
        Path(small).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(small, dpi=dots)
        written.append(Path(small))
    return written
