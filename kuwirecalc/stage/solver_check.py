"""Our solver against ngspice on the current-source playback loads, with receivers at the far end of
the resistive ones: the same table, charges and wire on both sides."""

import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import measure
from ..ngspice import Session, fill, run_units
from ..rc import mna, rctree
from ..rc.rcnet import BOUND_FLOOR, BOUND_SHARE
from ..tools import DECKS
from . import current_playback, driver, receiver

DECK = DECKS / "solver_nonlinear.sp"
RECEIVER = ("sky130_fd_sc_hd__nand3_1", "A")    # the receiver cell and pin at the far end of each pi
FANOUT = 4
STEPS_PER_SPAN = 4000                           # ngspice's largest step is the span over this
FIRST_SHARE = 1e-6                              # ngspice's print step, from which it takes its first step
LEAD = 1e-12                                    # s, from the start of the run to the table's zero columns
SETTLING = 1.5                                  # the playback's first hold, as a multiple, in the span
COMMAND = "make solver-nonlinear-report (kuwirecalc nonlinear-check --report reports/solver.md)"
HEADING = "## Nonlinear nodes"


class CheckError(Exception):
    pass


# one point

def mirrored(element, vdd):
    """An element of a falling edge seen from the other rail, v' = vdd - v, where the solver's
    network starts discharged: its current turns over and its charge with it."""
    current = charge = None
    if element.current is not None:
        def current(time, voltage, inner=element.current):
            value, slope = inner(time, vdd - voltage)
            return -value, slope
    if element.charge is not None:
        def charge(voltage, inner=element.charge):
            value, slope = inner(vdd - voltage)
            return -value, slope
    turned = tuple(sorted(vdd - limit for limit in element.voltage_range))
    return mna.Nonlinear(element.node, current, charge, element.corners, element.scale, turned)


def ours(source, slew, point, receivers, span, threshold, found):
    """Near and far (delay, slew) of one point by our solver, with the source's table found."""
    vdd = source.vdd
    pi = point["kind"] == "pi"
    nodes = ["near", "far"] if pi else ["near"]
    capacitors = [(0, None, point["c1"])] + ([(1, None, point["c2"])] if pi else [])
    resistors = [(0, 1, point["r"])] if pi else []
    network = rctree.Network(point["label"], nodes, resistors, capacitors, rctree.drive(vdd, 0.0), [])
    elements = [driver.element(source, slew, 0, threshold, found)]
    if pi:
        elements.append(receiver.element(receivers, RECEIVER[1], source.edge, receiver_slew(receivers, source.edge),
                                         1, FANOUT))
    if source.edge == "fall":
        elements = [mirrored(element, vdd) for element in elements]
    marks = source.marks
    found = mna.simulate(network, span, (marks.delay * vdd, marks.lower * vdd, marks.upper * vdd), nonlinear=elements)
    at_middle, at_lower, at_upper = found.crossings
    return {node: (float(at_middle[index] - threshold), float(abs(at_upper[index] - at_lower[index])))
            for index, node in enumerate(nodes)}, found.steps


def receiver_slew(receivers, edge):
    """The receiver's middle characterised edge, which both sides take."""
    slews = receivers.edges[(RECEIVER[1], edge)].slews
    return slews[len(slews) // 2]


def _pwl(points, values, scale=1.0):
    return ", ".join(f"{point:.9g}, {scale * value:.9g}" for point, value in zip(points, values))


def deck_text(source, slew, point, receivers, span, threshold, table_file, name, found):
    vdd = source.vdd
    Path(table_file).write_text(current_playback.table_text(source, slew, found))
    wire = []
    if point["kind"] == "pi":
        volts, stored = receiver.stored_charge(*receiver.lookup(receivers, RECEIVER[1], source.edge,
                                                                receiver_slew(receivers, source.edge)), vdd, source.edge)
        # the receiver's charge runs on along its end segments, as its element in our solver does
        low = (stored[1] - stored[0]) / (volts[1] - volts[0])
        high = (stored[-1] - stored[-2]) / (volts[-1] - volts[-2])
        far_volts = [-driver.EXTENSION] + list(volts) + [vdd + driver.EXTENSION]
        far_stored = [stored[0] - (volts[0] + driver.EXTENSION) * low] + list(stored) + \
                     [stored[-1] + (vdd + driver.EXTENSION - volts[-1]) * high]
        wire = [f"r1 near far {point['r']:.9g}", f"c2 far 0 {point['c2']:.9g}",
                f"c_receivers far 0 q='{FANOUT}*pwl(v(far), {_pwl(far_volts, far_stored)})'",
                "rhold_far far rail 1e12"]
    step = span / STEPS_PER_SPAN
    return fill(DECK.read_text(), {
        "POINT": name, "START": 0.0 if source.edge == "rise" else vdd,
        "CLOCK_START": f"{-threshold:.12g}", "CLOCK_END": f"{1 - threshold:.12g}", "TABLE": table_file,
        "CHARGE": _pwl(driver.charge_points(vdd), driver.charges(source, vdd)), "LOAD": f"{point['c1']:.9g}",
        "WIRE": "\n".join(wire), "FIRST": f"{span * FIRST_SHARE:.6g}", "SPAN": f"{span:.9g}", "STEP": f"{step:.6g}",
    })


def theirs(axis, waves, source, threshold):
    """Near and far (delay, slew) of one point from ngspice's waveforms."""
    vdd = source.vdd
    rising = source.edge == "rise"
    shares = (source.marks.delay, source.marks.lower, source.marks.upper)
    levels = [share * vdd if rising else (1 - share) * vdd for share in shares]
    found = {}
    for node, wave in waves.items():
        at = [measure.crossing(axis, wave, level, rising, 0.0) for level in levels]
        if any(value is None for value in at):
            raise CheckError(f"ngspice's {node} node never crosses its thresholds")
        found[node] = (at[0] - threshold, abs(at[2] - at[1]))
    return found


def _rusage(lines, key, where):
    for line in lines:
        parts = line.split("=")
        if len(parts) == 2 and parts[0].replace("stdout", "").strip() == key:
            return float(parts[1].split()[0])
    raise CheckError(f"{where}: ngspice printed no '{key}'")


@dataclass
class Unit:
    cell: str
    folder: str
    library: str
    drivers: str
    receivers: str
    arcs: list


def run(unit):
    """Every point of every arc and edge of one cell: our solver, then ngspice on the same circuit."""
    unit = Unit(**unit)
    library = driver.read(unit.library, [unit.cell], unit.drivers)
    receivers = receiver.read(unit.receivers)
    folder = Path(unit.folder)
    folder.mkdir(parents=True, exist_ok=True)
    table_file = str((folder / "driver.table").resolve())
    session = Session(folder / "ngspice.log")
    results = []
    try:
        for arc in unit.arcs:
            for edge in driver.EDGES:
                source = driver.lookup(library, unit.cell, arc["name"], edge, model="current", withheld=True)
                for index, point in enumerate(arc["points"]):
                    name = (f"{unit.cell} {arc['name']} {edge}, {point['label']} load, input slew "
                            f"{point['slew'] * 1e12:.4g} ps")
                    slew = point["slew"]
                    found = driver.table(source, slew)
                    threshold = LEAD - found.times[1]
                    span = threshold + SETTLING * current_playback._first_hold({edge: source}, point, 0.0)
                    try:
                        started = clock.process_time()
                        solved, steps = ours(source, slew, point, receivers, span, threshold, found)
                        solver_seconds = clock.process_time() - started

                        deck = folder / "point.sp"
                        deck.write_text(deck_text(source, slew, point, receivers, span, threshold, table_file, name,
                                                  found))
                        session.source(deck)
                        session.command("run")
                        axis = session.vector("time")
                        waves = {node: session.vector(node) for node in solved}
                        usage = session.command("rusage trantime tranpoints")
                        spice_seconds = _rusage(usage, "Transient analysis time", name)
                        spice_points = _rusage(usage, "Transient timepoints", name)
                        session.command("destroy all")
                        session.command("remcirc")
                        reference = theirs(axis, waves, source, threshold)
                    except (mna.SolverError, driver.DriverError, receiver.ReceiverError, CheckError) as error:
                        raise CheckError(f"{name}: {error}") from None
                    results.append({"arc": arc["name"], "edge": edge, "point": index, "kind": point["kind"],
                                    "label": point["label"], "slew": slew, "load": point["c1"] + point["c2"],
                                    "ours": solved, "ngspice": reference,
                                    "seconds": {"solver": solver_seconds, "ngspice": spice_seconds},
                                    "steps": {"solver": steps, "ngspice": spice_points}})
    finally:
        session.close()
    return {"cell": unit.cell, "points": results}


def plan(library, cells, corner_name, build, kit, receivers):
    """A unit per cell, on the points of its current-source playback."""
    playback = current_playback.plan(library, cells, corner_name, build, kit, True, ())
    return [{"cell": unit["cell"], "folder": str(Path(build) / "solver_nonlinear" / unit["cell"]),
             "library": library.path, "drivers": library.drivers, "receivers": str(receivers),
             "arcs": [{"name": arc["name"], "points": arc["points"]} for arc in unit["arcs"]]} for unit in playback]


# comparison

@dataclass(frozen=True)
class Error:
    cell: str
    arc: str
    edge: str
    label: str
    slew: float
    load: float
    node: str
    quantity: str
    reference: float
    value: float

    def share(self):
        return abs(self.value - self.reference) / max(BOUND_SHARE * abs(self.reference), BOUND_FLOOR)

    @property
    def where(self):
        return (f"{self.cell} {self.arc} {self.edge}, {self.label} load {self.load * 1e15:.4g} fF, input slew "
                f"{self.slew * 1e12:.4g} ps, {self.quantity} at the {self.node} end")


def compare(results):
    errors = []
    for result in results:
        for entry in result["points"]:
            for node, figures in entry["ngspice"].items():
                for index, quantity in enumerate(("delay", "slew")):
                    errors.append(Error(result["cell"], entry["arc"], entry["edge"], entry["label"], entry["slew"],
                                        entry["load"], node, quantity, float(figures[index]),
                                        float(entry["ours"][node][index])))
    if not errors:
        raise CheckError("no point was compared")
    return errors


def misses(errors):
    return [error for error in errors if error.share() > 1.0]


def worst(errors):
    return max(errors, key=lambda error: (error.share(), error.where))


def seconds(results):
    found = {"solver": 0.0, "ngspice": 0.0}
    for result in results:
        for entry in result["points"]:
            for side in found:
                found[side] += entry["seconds"][side]
    return found


def section(results, errors, wall, cores):
    """The nonlinear section of reports/solver.md."""
    spent = seconds(results)
    lines = [HEADING, "",
             f"This section was generated by `{COMMAND}` on {cores} cores in {wall:.0f} s. Each point of the "
             "current-source playback of the cells below is solved twice on the same circuit: by our solver, with "
             "the driver's table and charge as a nonlinear element of the driver node and "
             f"{FANOUT} {RECEIVER[0].split('__')[-1]} {RECEIVER[1]} pins at their middle characterised edge as one "
             "at the far end of each pi, and by ngspice, with the same table read by XSPICE's table2d and the same "
             "charges as pwl capacitors (`decks/solver_nonlinear.sp`). A falling edge is solved from the other rail "
             f"in our solver. The bound is {BOUND_SHARE:.0%} or {BOUND_FLOOR * 1e12:g} ps at every node, delay and "
             "slew.", "",
             "| cell | points | worst delay | worst slew | share of bound |", "|---|---|---|---|---|"]
    for cell in sorted({error.cell for error in errors}):
        chosen = [error for error in errors if error.cell == cell]
        delay = worst([error for error in chosen if error.quantity == "delay"])
        slew = worst([error for error in chosen if error.quantity == "slew"])
        count = sum(len(result["points"]) for result in results if result["cell"] == cell)
        lines.append(f"| {cell.split('__')[-1]} | {count} | {(delay.value - delay.reference) * 1e12:+.3f} ps | "
                     f"{(slew.value - slew.reference) * 1e12:+.3f} ps | {worst(chosen).share():.2f} |")
    lines += ["", f"Our solver took {spent['solver']:.1f} CPU s and ngspice's transient analyses "
              f"{spent['ngspice']:.1f} s over the same points, measured side by side in this run."]
    return "\n".join(lines) + "\n"


def with_section(text, new):
    at = text.find("\n" + HEADING + "\n")
    kept = text if at < 0 else text[:at + 1]
    return kept.rstrip() + "\n\n" + new
