"""The Thevenin driver played back in ngspice beside the kit's transistor-level cell, on the same loads."""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..cells import characterise, measure
from ..cells.logic import arcs as find_arcs
from ..kit import corner as find_corner
from ..ngspice import SpiceError, fill, run_session
from ..tech import lef
from ..tools import DECKS, cores_text
from . import ceff, driver, wire

DECK = DECKS / "playback.sp"
BOUND_SHARE, BOUND_FLOOR = 0.05, 2e-12      # the specification's bound: 5% or 2 ps
BUDGET_SHARE = 0.02                         # our design budget for playback, with the same floor
SLEW_SHARE, LOAD_SHARE = 0.4, 0.6           # where an off-grid point lies in its interval
LOAD_STRETCH = 2.0                          # the last point, as a multiple of the last grid load
# resistive pi loads from the layer RC of the nominal technology LEF, at each layer's minimum width
WIRES = (("short li1", "li1", 20.0), ("long li1", "li1", 200.0), ("long met1", "met1", 2000.0))
SETTLED = 0.005                             # share of the swing within which a node counts as at its rail
RETRIES = 6                                 # doublings of the hold before a point is an error
SETTLING = 6.0                              # time constants after a driver's ramp in the first hold
SHORTEST_RAMP = 1e-15                       # s, the deck's ramp for a driver solved with dt = 0
FITS = ("delay", "slew")
COMMAND = "make driver-report (kuwirecalc playback --report reports/driver.md)"


class PlaybackError(Exception):
    pass


# the points of an arc

def off_grid(index, share):
    """Points at share of three intervals: about a third and two thirds of the way, and the last."""
    count = len(index) - 1
    chosen = sorted({count // 3, (2 * count) // 3, count - 1})
    return [index[i] + share * (index[i + 1] - index[i]) for i in chosen]


def lumped_points(slews, loads):
    """Input slews between grid points by loads between grid points and twice the last load."""
    return [(slew, load) for slew in off_grid(slews, SLEW_SHARE)
            for load in off_grid(loads, LOAD_SHARE) + [LOAD_STRETCH * loads[-1]]]


def wire_loads(tech):
    """The pi model of each resistive load."""
    found = []
    for label, layer, length in WIRES:
        rc = lef.wire_rc(tech, layer)
        network = wire.line(f"{label} ({length:g} um of {layer})", rc.r_per_um, rc.c_per_um, length)
        found.append((label, ceff.wire_pi(network)))
    return found


def _fit(tables, slew, load):
    try:
        found = driver.thevenin(tables, slew, load)
    except driver.DriverError as error:
        return None, str(error)
    return (found.rd, found.t0, found.dt), None


def plan_arc(library, cell, arc, pis, log):
    """Every point of one arc with the drivers solved for it, as plain data for the work unit."""
    name = driver.arc_name(arc.pin, arc.output, arc.sense)
    edges = {edge: driver.lookup(library, cell, name, edge) for edge in driver.EDGES}
    slews, loads = edges["rise"].slews, edges["rise"].loads
    marks = library.thresholds

    def fastest(slew, load):
        """The faster output edge's table slew at the point, which sets the print step."""
        return min(driver.slew_at(tables, slew, load) for tables in edges.values()) * marks.derate

    points = []
    for slew, load in lumped_points(slews, loads):
        point = {"kind": "lumped", "label": "lumped", "slew": slew, "c1": load, "r": 1.0, "c2": 0.0,
                 "transition": fastest(slew, load), "drivers": {}, "failures": {}, "ceff": {}}
        for edge, tables in edges.items():
            fitted, failure = _fit(tables, slew, load)
            for fit in FITS:
                point["drivers"][f"{edge}_{fit}"] = fitted
            if failure:
                point["failures"][edge] = failure
        points.append(point)
    for slew in off_grid(slews, SLEW_SHARE):
        for label, pi in pis:
            point = {"kind": "pi", "label": label, "slew": slew, "c1": pi.c1, "r": pi.r, "c2": pi.c2,
                     "transition": fastest(slew, pi.c1), "drivers": {}, "failures": {}, "ceff": {}}
            for edge, tables in edges.items():
                net = f"{cell} {name} {edge}, {label}, input slew {slew * 1e12:.4g} ps"
                try:
                    found = ceff.loops(tables, slew, pi, net, log)
                except (ceff.CeffError, driver.DriverError) as error:
                    point["failures"][edge] = str(error)
                    for fit in FITS:
                        point["drivers"][f"{edge}_{fit}"] = None
                    continue
                for fit in FITS:
                    loop = getattr(found, fit)
                    point["drivers"][f"{edge}_{fit}"] = (loop.driver.rd, loop.driver.t0, loop.driver.dt)
                    point["ceff"][f"{edge}_{fit}"] = (loop.ceff, loop.iterations)
            points.append(point)
    return {"name": name, "pin": arc.pin, "output": arc.output, "sense": arc.sense, "states": arc.states,
            "points": points}


@dataclass
class Unit:
    cell: str
    corner: str
    folder: str
    models: str
    spice: str
    process: str
    vdd: float
    temp: float
    ports: list
    inputs: list
    output: str
    thresholds: dict
    arcs: list
    pin: str = ""

    @property
    def name(self):
        return f"{self.cell}.{self.corner}" + (f".{self.pin}" if self.pin else "")


def chosen_arcs(facts, names):
    """The cell's arcs, or those whose pin and output are among names ("A->X" takes both senses);
    a name that picks no arc of the cell is an error."""
    found = find_arcs(facts.inputs, facts.functions)
    if not names:
        return found
    chosen = [arc for arc in found if f"{arc.pin}->{arc.output}" in names]
    if not chosen:
        raise PlaybackError(f"{facts.name} has no arc {' or '.join(sorted(names))}")
    return chosen


def plan(library, cells, corner_name, build, kit, log, resistive=True, arcs=()):
    """A work unit per cell, with every driver of every point solved from the library's tables.

    Without resistive, only the lumped loads are planned, which are the ones that the bound gates.
    With arcs, only those arcs of each cell are planned.
    """
    corner = find_corner(corner_name)
    pis = wire_loads(lef.read(kit.techlef(corner.rc))) if resistive else []
    units = []
    for cell in cells:
        facts = characterise.cell_facts(kit, cell, corner_name)
        if len(facts.outputs) != 1:
            raise PlaybackError(f"{facts.name}: playback takes cells of one output, not {facts.outputs}")
        chosen = chosen_arcs(facts, arcs)
        units.append(asdict(Unit(
            cell=facts.name, corner=corner_name, folder=str(Path(build) / "playback" / facts.name),
            models=str(kit.models), spice=str(kit.spice), process=corner.process, vdd=corner.vdd,
            temp=corner.temp, ports=facts.ports, inputs=facts.inputs, output=facts.outputs[0],
            thresholds=asdict(library.thresholds), arcs=[plan_arc(library, facts.name, arc, pis, log) for arc in chosen])))
    return units


def by_pin(units):
    """A unit per input pin of each cell's unit, so that one cell's pins run on several cores. xor2_4's
    two pins took three quarters of the sample's playback, one core's work while the other idled."""
    split = []
    for unit in units:
        for pin in dict.fromkeys(arc["pin"] for arc in unit["arcs"]):
            split.append({**unit, "pin": pin, "folder": str(Path(unit["folder"]) / pin),
                          "arcs": [arc for arc in unit["arcs"] if arc["pin"] == pin]})
    return split


# the work unit

def deck_text(unit):
    levels, sources = characterise.input_lines(unit.inputs)
    return fill(DECK.read_text(), {
        "CELL": unit.cell, "CORNER": unit.corner, "MODELS": unit.models, "PROCESS": unit.process,
        "SPICE": unit.spice, "TEMP": unit.temp, "VDD": unit.vdd, "LEVELS": "\n".join(levels),
        "SOURCES": "\n".join(sources), "PINS": " ".join(unit.ports), "OUTPUT": unit.output,
    })


def voltage_marks(marks, edge):
    """Delay, lower and upper thresholds of an output edge as shares of VDD, as characterisation takes them."""
    if edge == "rise":
        return marks.output_rise, marks.slew_lower_rise, marks.slew_upper_rise
    return marks.output_fall, marks.slew_lower_fall, marks.slew_upper_fall


def _edge(axis, voltage, vdd, edge, start, reference, marks):
    found = measure.edge(axis, voltage, vdd, edge == "rise", start, reference, voltage_marks(marks, edge))
    if found is None:
        return None
    return found[0], found[1] / marks.derate


def _settled(axis, voltage, at, rail, vdd):
    return abs(float(np.interp(at, axis, voltage)) - rail) <= SETTLED * vdd


def simulate_point(session, unit, arc, state, point):
    """The cell's two output edges and the four drivers' edges, near and far. Each input edge is a
    transient of its own from the DC operating point before it, as characterisation runs it, and
    the drivers of that edge's output ramp in the same transient."""
    marks = measure.Thresholds(**unit.thresholds)
    vdd = unit.vdd
    full = marks.ramp(point["slew"], True)
    if abs(marks.ramp(point["slew"], False) - full) > 1e-6 * full:
        raise PlaybackError("rise and fall slew thresholds differ; the deck has one ramp for both")
    drivers = point["drivers"]
    fitted = [value for value in drivers.values() if value is not None]

    # the earliest driver start sets t1, and the slowest driver's settling the first hold
    load = point["c1"] + point["c2"]
    early = max([0.0] + [-t0 for _, t0, _ in fitted])
    settle = max([full] + [abs(t0) + dt + SETTLING * (rd + point["r"]) * load for rd, t0, dt in fitted])
    step = characterise.print_step(point["transition"])
    t1 = early + 20 * step
    load_values = {"c1": point["c1"], "r": point["r"], "c2": point["c2"]}
    rail = {"rise": vdd, "fall": 0.0}

    measured = {"cell": {}, "model": {}}
    for input_rising in (True, False):
        edge = "rise" if input_rising == (arc["sense"] == "positive_unate") else "fall"
        reference = t1 + (marks.input_rise if input_rising else 1 - marks.input_fall) * full
        mine = {key: fit for key, fit in drivers.items() if key.split("_")[0] == edge}
        hold = full + settle
        for attempt in range(RETRIES + 1):
            stop = t1 + full + hold
            # the input's second ramp and the other edge's drivers lie past the stop
            values = {**characterise.side_levels(unit.inputs, arc, state, vdd, input_rising), **load_values,
                      "full": full, "t1": t1, "t2": 2 * stop}
            for key, fit in drivers.items():
                rd, t0, dt = fit if key in mine and fit is not None else (1e3, 2 * stop, full)
                values.update({f"rd_{key}": rd, f"start_{key}": reference + t0 if key in mine else t0,
                               f"ramp_{key}": max(dt, SHORTEST_RAMP)})
            session.alter(values)
            characterise.transient(session, step, stop)
            axis = session.vector("time")
            waves = {name: session.vector(name) for name in
                     [unit.output.lower(), "far_cell"] + [f"{side}_{key}" for key in mine for side in ("near", "far")]}
            session.clear()
            if axis[-1] < stop - step / 2:
                raise SpiceError(f"waveform ends at {axis[-1]:.4g} s, before the stop time {stop:.4g} s")

            # every node of the edge at its rail at the end
            settled = all(_settled(axis, waves[name], stop, rail[edge], vdd) for name in (unit.output.lower(), "far_cell"))
            for key, fit in mine.items():
                if fit is not None:
                    settled &= all(_settled(axis, waves[f"{side}_{key}"], stop, rail[edge], vdd) for side in ("near", "far"))
            if settled:
                break
            hold *= 2
        else:
            raise PlaybackError(f"the nodes did not settle within a hold of {hold / 2:.3g} s")

        measured["cell"][edge] = {side: _edge(axis, waves[name], vdd, edge, t1, reference, marks)
                                  for side, name in (("near", unit.output.lower()), ("far", "far_cell"))}
        for key, fit in mine.items():
            if fit is not None:
                measured["model"][key] = {side: _edge(axis, waves[f"{side}_{key}"], vdd, edge, 0.0, reference, marks)
                                          for side in ("near", "far")}
    return measured


def run(unit):
    """Every point of every arc and side state of one cell, in one ngspice session."""
    unit = Unit(**unit)

    def work(session):
        results = []
        for arc_index, arc in enumerate(unit.arcs):
            for state_index, state in enumerate(arc["states"]):
                for point_index, point in enumerate(arc["points"]):
                    where = (f"{unit.cell} arc {arc['name']} (side {state or 'none'}), {point['label']} load, "
                             f"input slew {point['slew'] * 1e12:.4g} ps")
                    try:
                        measured = simulate_point(session, unit, arc, state, point)
                    except (SpiceError, PlaybackError) as error:
                        raise PlaybackError(f"{where}: {error}") from None
                    results.append({"arc": arc_index, "state": state_index, "point": point_index, **measured})
        return results

    return run_session(unit.folder, unit.name, "playback.sp", deck_text(unit), work)


# comparison

class Bounded:
    """A figure held to the specification's bound against its reference: its value and reference in
    seconds, as the dataclasses that take this in give them."""

    @property
    def relative(self):
        return (self.value - self.reference) / self.reference

    def share(self, fraction=BOUND_SHARE):
        """The error as a share of fraction of the reference or the floor, whichever is larger."""
        return abs(self.value - self.reference) / max(fraction * abs(self.reference), BOUND_FLOOR)

    @property
    def within(self):
        return self.share() <= 1.0


@dataclass(frozen=True)
class Point:
    """Where a figure was played back: cell, arc, output edge, load kind and label, input slew and load."""
    cell: str
    arc: str
    edge: str
    kind: str
    label: str
    slew: float
    load: float

    @property
    def name(self):
        return f"{self.cell} {self.arc} {self.edge}"


@dataclass(frozen=True)
class Error(Point, Bounded):
    quantity: str
    node: str
    reference: float
    value: float

    @property
    def where(self):
        return (f"{self.name}, {self.label} load {self.load * 1e15:.4g} fF, input slew {self.slew * 1e12:.4g} ps, "
                f"{self.quantity} at the {self.node} end")


@dataclass(frozen=True)
class Failure(Point):
    """A point whose driver could not be solved. On a lumped load it is a miss."""
    message: str


def slowest(figures):
    """The slowest side state's delay and slew, each taken on its own, as the tables take them."""
    if any(figure is None for figure in figures):
        raise PlaybackError("a side state has no crossing to measure")
    stacked = np.array(figures, dtype=float)
    if stacked.ndim != 2 or stacked.shape[0] == 0 or not np.all(np.isfinite(stacked)):
        raise PlaybackError("a side state has a missing figure")
    return stacked.max(axis=0)


def compare(units, results):
    """Errors of every driver figure against the slowest side state of the cell, and the failures."""
    errors, failures, loops = [], [], []
    for unit, result in zip(units, results):
        by_point = {}
        for entry in result["points"]:
            by_point.setdefault((entry["arc"], entry["point"]), []).append(entry)
        for arc_index, arc in enumerate(unit["arcs"]):
            for point_index, point in enumerate(arc["points"]):
                entries = by_point.get((arc_index, point_index), [])
                if len(entries) != len(arc["states"]):
                    raise PlaybackError(f"{unit['cell']} {arc['name']}: {len(entries)} results for "
                                        f"{len(arc['states'])} side states")
                load = point["c1"] + point["c2"]
                sides = ("near",) if point["kind"] == "lumped" else ("near", "far")
                for edge in driver.EDGES:
                    if edge in point["failures"]:
                        failures.append(Failure(unit["cell"], arc["name"], edge, point["kind"], point["label"],
                                                point["slew"], load, point["failures"][edge]))
                        continue
                    for fit in FITS:
                        if f"{edge}_{fit}" in point["ceff"]:
                            loops.append((unit["cell"], arc["name"], edge, point["label"], point["slew"], fit,
                                          *point["ceff"][f"{edge}_{fit}"]))
                    for side in sides:
                        where = f"{unit['cell']} {arc['name']} {edge}, {point['label']}, {side}"
                        try:
                            reference = slowest([entry["cell"][edge][side] for entry in entries])
                        except PlaybackError as error:
                            raise PlaybackError(f"{where}: {error}") from None
                        for index, quantity in enumerate(FITS):
                            model = entries[0]["model"][f"{edge}_{quantity}"][side]
                            if model is None:
                                raise PlaybackError(f"{where}: the driver's {quantity} has no crossing")
                            errors.append(Error(unit["cell"], arc["name"], edge, point["kind"], point["label"],
                                                point["slew"], load, quantity, side, float(reference[index]),
                                                float(model[index])))
    return errors, failures, loops


def write_errors(path, errors):
    """Every figure of a run, for the current-source report to set beside its own."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(error) for error in errors]))


def read_errors(path):
    try:
        return [Error(**entry) for entry in json.loads(Path(path).read_text())]
    except (OSError, ValueError, TypeError) as error:
        raise PlaybackError(f"{path}: no readable Thevenin playback figures ({error}); run make driver-report") from None


def misses(errors, failures):
    """Lumped-load figures outside the bound and lumped-load points with no driver."""
    return ([error for error in errors if error.kind == "lumped" and not error.within],
            [failure for failure in failures if failure.kind == "lumped"])


def worst(errors, fraction=BOUND_SHARE):
    if not errors:
        raise PlaybackError("no figure to choose the worst of")
    return max(errors, key=lambda error: (error.share(fraction), error.cell, error.arc, error.edge, error.quantity,
                                          error.slew, error.load, error.node))


# what the command prints

def summary(errors, failures, results):
    """A line per arc and edge: the worst lumped-load figure as a share of the bound and of the budget."""
    lines = []
    keys = sorted({(error.cell, error.arc, error.edge) for error in errors} |
                  {(failure.cell, failure.arc, failure.edge) for failure in failures})
    for cell, arc, edge in keys:
        chosen = [error for error in errors if (error.cell, error.arc, error.edge) == (cell, arc, edge)]
        lumped = [error for error in chosen if error.kind == "lumped"]
        unfitted = [failure for failure in failures if (failure.cell, failure.arc, failure.edge) == (cell, arc, edge)]
        text = f"{cell} {arc} {edge}:"
        if lumped:
            bad = worst(lumped)
            text += (f" lumped worst {bad.share():.2f} of the bound, {bad.share(BUDGET_SHARE):.2f} of the budget "
                     f"({bad.quantity} {bad.relative * 100:+.2f}%)")
        resistive = [error for error in chosen if error.kind == "pi"]
        if resistive:
            bad = worst(resistive)
            text += f"; pi loads worst {bad.relative * 100:+.2f}% ({bad.label}, {bad.quantity} at the {bad.node} end)"
        if unfitted:
            text += f"; {len(unfitted)} points with no driver"
        lines.append(text)
    transients = sum(result["transients"] for result in results)
    cpu = sum(result["cpu_seconds"] for result in results)
    lines.append(f"{len(results)} units: {transients} transients in {cpu:.0f} CPU s, "
                 f"model loads per unit: {sorted({result['loads'] for result in results})}")
    return lines


# the report

def _short(cell):
    return cell.split("__")[-1]


def _signed(error):
    return f"{error.relative * 100:+.2f}% ({(error.value - error.reference) * 1e12:+.2f} ps)"


def _arc_rows(errors, failures):
    """Per arc and edge: points, worst delay, worst slew, and the worst as shares of the bound and budget."""
    lines = ["| cell | arc | edge | points | worst delay | worst slew | share of bound | share of budget |",
             "|---|---|---|---|---|---|---|---|"]
    keys = sorted({(error.cell, error.arc, error.edge) for error in errors} |
                  {(failure.cell, failure.arc, failure.edge) for failure in failures})
    for cell, arc, edge in keys:
        chosen = [error for error in errors if (error.cell, error.arc, error.edge) == (cell, arc, edge)]
        unfitted = [failure for failure in failures if (failure.cell, failure.arc, failure.edge) == (cell, arc, edge)]
        delay = [error for error in chosen if error.quantity == "delay"]
        slew = [error for error in chosen if error.quantity == "slew"]
        row = f"| {_short(cell)} | {arc} | {edge} | {len(delay) + len(unfitted)} | "
        if chosen:
            row += (f"{_signed(worst(delay))} | {_signed(worst(slew))} | {worst(chosen).share():.2f} | "
                    f"{worst(chosen).share(BUDGET_SHARE):.2f} |")
        else:
            row += "no driver | no driver | | |"
        lines.append(row)
    return lines


def _pi_rows(errors, failures, pis):
    lines = ["| cell | load | near delay | near slew | far delay | far slew | no driver |",
             "|---|---|---|---|---|---|---|"]
    for cell in sorted({error.cell for error in errors} | {failure.cell for failure in failures}):
        for label, _ in pis:
            chosen = [error for error in errors if error.cell == cell and error.label == label]
            cells = []
            for node in ("near", "far"):
                for quantity in FITS:
                    picked = [error for error in chosen if error.node == node and error.quantity == quantity]
                    cells.append(_signed(worst(picked, 1.0)) if picked else "none")
            unfitted = sum(1 for failure in failures if failure.cell == cell and failure.label == label)
            lines.append(f"| {_short(cell)} | {label} | {' | '.join(cells)} | {unfitted} |")
    return lines


def _drive_rows(units, library, marks):
    """Rd at the last grid load and the zero-load delay at each grid slew, per arc and edge."""
    lines = []
    cells = {}
    for unit in units:
        cells.setdefault(unit["cell"], []).extend(unit["arcs"])
    for cell, arcs in cells.items():
        columns, values = [], []
        for arc in arcs:
            for edge in driver.EDGES:
                tables = driver.lookup(library, cell, arc["name"], edge)
                columns.append(f"{arc['name'].split()[0]} {arc['name'].split()[1].replace('_unate', '')} {edge}")
                figures = []
                for slew in tables.slews:
                    rd = driver.RD_SCALE * driver.delay_slope(tables, slew, tables.loads[-1])
                    figures.append(f"{rd / 1e3:.3g} / {driver.intrinsic_delay(tables, slew) * 1e12:.3g}")
                values.append(figures)
        lines += [f"### {_short(cell)}", "",
                  "| slew (ps) | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
        for index, slew in enumerate(tables.slews):
            lines.append(f"| {slew * 1e12:.4g} | " + " | ".join(figures[index] for figures in values) + " |")
        lines.append("")
    return lines


def report(units, results, errors, failures, loops, library, wall, cores):
    """reports/driver.md from one run of every cell."""
    import os

    cores = cores or len(os.sched_getaffinity(0))
    lumped = [error for error in errors if error.kind == "lumped"]
    resistive = [error for error in errors if error.kind == "pi"]
    missed, unfitted = misses(errors, failures)
    pis = [(label, None) for label, _, _ in WIRES]
    pi_values = {point["label"]: point for unit in units for arc in unit["arcs"] for point in arc["points"]
                 if point["kind"] == "pi"}
    transients = sum(result["transients"] for result in results)
    cpu = sum(result["cpu_seconds"] for result in results)
    iterations = [loop[-1] for loop in loops]
    lines = [
        "# Driver models",
        "",
        f"This report was generated by `{COMMAND}` from `{library.path}` at {units[0]['corner']}, on "
        f"{cores_text(cores)} in {wall:.0f} s ({transients} transients, {cpu:.0f} CPU s).",
        "",
        "## Thevenin driver",
        "",
        "The driver of an arc and output edge is a ramp from one rail to the other that starts t0 after the input's "
        "delay threshold and lasts dt, behind a resistance rd. It is solved at each query from the arc's own delay "
        "and slew tables, interpolated as Liberty does. rd is ln 2 times the local slope of delay against load, "
        "which `stage/driver.py` takes from a parabola through each grid load and its neighbours at the query "
        "slew, linear in load between grid loads and held outside the grid. dt then gives the table slew through "
        "rd and the load, and t0 the table delay. A point where the table slew is shorter than a step through rd "
        "would need a ramp of negative length and is an error.",
        "",
        "On a pi load the effective capacitance is iterated twice from the total: matched at the delay threshold "
        "for delay and at the end of the slew window for slew, both as shares of the swing from the starting rail "
        f"(`stage/ceff.py`). Over the pi loads of this run the loops took {min(iterations, default=0)} to "
        f"{max(iterations, default=0)} iterations.",
        "",
        "## Playback on lumped loads",
        "",
        "One ngspice session per cell loads the device models once and runs the kit's SPICE netlist beside the "
        "driver's PWL source behind rd, both into the same capacitor. Each arc is played back at input slews 40% "
        "of the way into three intervals of its grid (about a third and two thirds along, and the last), by "
        "loads 60% of the way into three intervals and at twice the last load. The cell is run in every side "
        "state that makes the arc sensitive, and the slowest state's delay and slew are the reference, as the "
        f"tables take them. The bound is {BOUND_SHARE:.0%} or {BOUND_FLOOR * 1e12:g} ps, whichever is larger, and "
        f"the design budget of playback is {BUDGET_SHARE:.0%} with the same floor. A share above 1 is outside.",
        "",
        f"{len(lumped) - len(missed)} of {len(lumped)} figures are within the bound, and {len(unfitted)} points "
        "had no driver.",
        "",
        *_arc_rows(lumped, [failure for failure in failures if failure.kind == "lumped"]),
        "",
        "## Resistive pi loads",
        "",
        "The same driver, solved at each loop's effective capacitance, drives a pi model of a wire beside the cell, "
        "at the three slews above. These figures are measured and reported, not gated, because the published "
        "stage will come from the current-source driver. Each wire is a line of its layer at minimum width "
        "from the nominal technology LEF, and its pi comes from the driving-point moments. The near end is the "
        "cell's output and the far end the pi's far capacitance. Each entry is the worst over the cell's arcs, "
        "edges and slews.",
        "",
        "| load | C1 (fF) | R (ohm) | C2 (fF) |",
        "|---|---|---|---|",
        *[f"| {label} | {pi_values[label]['c1'] * 1e15:.4g} | {pi_values[label]['r']:.4g} | "
          f"{pi_values[label]['c2'] * 1e15:.4g} |" for label, _ in pis if label in pi_values],
        "",
        *_pi_rows(resistive, [failure for failure in failures if failure.kind == "pi"], pis),
        "",
        "## Drive resistance and intrinsic delay",
        "",
        "Each entry is rd in kohm at the last grid load over the zero-load delay in ps, the first load interval "
        "extended to zero, at each slew of the grid.",
        "",
        *_drive_rows(units, library, library.thresholds),
    ]
    return "\n".join(lines).rstrip() + "\n"
