"""The current-source driver played back in ngspice beside the kit's transistor-level cell, on the same loads."""

import json
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..cells import characterise, measure
from ..kit import corner as find_corner, full_name
from ..ngspice import SpiceError, fill, run_session
from ..tech import lef
from ..tools import DECKS, cores_text
from . import driver, playback, receiver
from .playback import BOUND_FLOOR, BOUND_SHARE, BUDGET_SHARE, LOAD_STRETCH, SLEW_SHARE, PlaybackError

DECK = DECKS / "playback_current.sp"
RETRIES = 6                 # doublings of the hold before a point is an error
COMMAND = "make driver-report (kuwirecalc playback --model current --report reports/driver.md)"


# the points of an arc

def arc_points(slews, loads, pis, cases):
    """Lumped loads between trajectories, between slews and at the last slew, twice the last load,
    the pi loads at the off-grid slews, and any written case of the arc."""
    points = []
    between = playback.off_grid(loads, playback.LOAD_SHARE) + [LOAD_STRETCH * loads[-1]]
    for slew in playback.off_grid(slews, SLEW_SHARE) + [slews[-1]]:
        for load in between:
            points.append({"kind": "lumped", "label": "lumped", "slew": slew, "c1": load, "r": 1.0, "c2": 0.0})
    for slew in playback.off_grid(slews, SLEW_SHARE):
        for label, pi in pis:
            points.append({"kind": "pi", "label": label, "slew": slew, "c1": pi.c1, "r": pi.r, "c2": pi.c2})
    for case in cases:
        points.append({"kind": "case", "label": case["label"], "slew": case["slew"], "c1": case["load"], "r": 1.0,
                       "c2": 0.0})
    return points


def read_cases(path):
    """Written cases of tests/cases/current_source.toml: cell, arc, input slew and load in ps and fF."""
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    cases = []
    for entry in found.get("case", []):
        try:
            cases.append({"cell": full_name(entry["cell"]), "arc": entry["arc"], "label": entry["label"],
                          "slew": float(entry["slew_ps"]) * 1e-12, "load": float(entry["load_ff"]) * 1e-15})
        except (KeyError, TypeError, ValueError) as error:
            raise PlaybackError(f"{path}: a case lacks a readable {error}") from None
    return cases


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
    library: str
    drivers: str
    arcs: list
    pin: str = ""

    @property
    def name(self):
        return f"{self.cell}.{self.corner}.current" + (f".{self.pin}" if self.pin else "")


def plan(library, cells, corner_name, build, kit, resistive=True, cases=(), arcs=()):
    """A work unit per cell, with the points of every arc, or of those that arcs names as
    playback.chosen_arcs takes them; the worker reads the current sources itself."""
    corner = find_corner(corner_name)
    pis = playback.wire_loads(lef.read(kit.techlef(corner.rc))) if resistive else []
    units = []
    for cell in cells:
        facts = characterise.cell_facts(kit, cell, corner_name)
        if len(facts.outputs) != 1:
            raise PlaybackError(f"{facts.name}: playback takes cells of one output, not {facts.outputs}")
        meta = characterise.read_meta(Path(library.drivers) / f"{facts.name}.npz")
        states = {f"{arc['pin']}->{arc['output']} {arc['sense']}": arc["states"] for arc in meta["arcs"]}
        planned = []
        for arc in playback.chosen_arcs(facts, arcs):
            name = driver.arc_name(arc.pin, arc.output, arc.sense)
            if name not in states:
                raise PlaybackError(f"{facts.name}: the trajectory file has no arc {name}")
            tables = driver.lookup(library, facts.name, name, "rise")
            own = [case for case in cases if case["cell"] == facts.name and case["arc"] == name]
            planned.append({"name": name, "pin": arc.pin, "output": arc.output, "sense": arc.sense,
                         "states": states[name], "points": arc_points(list(tables.slews), list(tables.loads), pis, own)})
        units.append(asdict(Unit(
            cell=facts.name, corner=corner_name, folder=str(Path(build) / "playback_current" / facts.name),
            models=str(kit.models), spice=str(kit.spice), process=corner.process, vdd=corner.vdd, temp=corner.temp,
            ports=facts.ports, inputs=facts.inputs, output=facts.outputs[0], thresholds=asdict(library.thresholds),
            library=library.path, drivers=library.drivers, arcs=planned)))
    return units


# the tables that ngspice reads

def table_text(source, slew, found=None):
    """The table2d file of I(t, v) at one input slew: times as x, voltages as y, current in amperes.
    found is the table, when it is at hand."""
    found = found or driver.table(source, slew)
    lines = [f"* {source.name} at input slew {slew * 1e12:.6g} ps, written by kuwirecalc.stage.current_playback",
             str(found.times.size), str(found.voltages.size), " ".join(f"{time:.9g}" for time in found.times),
             " ".join(f"{voltage:.6g}" for voltage in found.voltages)]
    lines += [" ".join(f"{value:.6g}" for value in found.values[:, row]) for row in range(found.voltages.size)]
    return "\n".join(lines) + "\n"


def charge_lines(vdd):
    names = {edge: [f"q_{edge}_{index}" for index in range(driver.charge_points(vdd).size)] for edge in driver.EDGES}
    params = [f".param {' '.join(f'{name}=0' for name in names[edge])}" for edge in driver.EDGES]
    pwl = {edge: receiver.pwl(driver.charge_points(vdd), names[edge]) for edge in driver.EDGES}
    return "\n".join(params), pwl


# the work unit

def deck_text(unit, tables):
    levels, sources = characterise.input_lines(unit.inputs)
    params, pwl = charge_lines(unit.vdd)
    return fill(DECK.read_text(), {
        "CELL": unit.cell, "CORNER": unit.corner, "MODELS": unit.models, "PROCESS": unit.process,
        "SPICE": unit.spice, "TEMP": unit.temp, "VDD": unit.vdd, "LEVELS": "\n".join(levels),
        "CHARGES": params, "SOURCES": "\n".join(sources), "PINS": " ".join(unit.ports), "OUTPUT": unit.output,
        "TABLE_RISE": tables["rise"], "TABLE_FALL": tables["fall"], "CHARGE_RISE": pwl["rise"],
        "CHARGE_FALL": pwl["fall"],
    })


def first_edge(sources, slew, lead, step):
    """Time of the first input edge's start: 20 print steps, or later where a source's first column
    lies further than lead (the ramp's start to its delay threshold) before the threshold. A blend's
    slower table starts its current before the query's own ramp does, and every source must be at
    rest when the transient begins."""
    earliest = min(driver.time_columns(source, slew)[1] for source in sources.values())
    return 20 * step + max(0.0, -earliest - lead)


def simulate_point(session, unit, arc, point, sources, files, states, written):
    """The cell's edges in each edge's own side state, and both current sources, near and far.
    written holds the source and slew of each edge's table file, which is rewritten only when they change."""
    marks = measure.Thresholds(**unit.thresholds)
    vdd = unit.vdd
    full = marks.ramp(point["slew"], True)
    first = "rise" if arc["sense"] == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    for edge, source in sources.items():
        if written.get(edge) != (source.name, point["slew"]):
            Path(files[edge]).write_text(table_text(source, point["slew"]))
            written[edge] = (source.name, point["slew"])
    step = characterise.print_step(point["transition"])
    t1 = first_edge(sources, point["slew"], marks.input_rise * full, step)
    load_values = {"c1": point["c1"], "r": point["r"], "c2": point["c2"]}
    charge_values = {f"q_{edge}_{index}": value for edge, source in sources.items()
                     for index, value in enumerate(driver.charges(source, vdd))}
    rail = {"rise": vdd, "fall": 0.0}

    measured = {"cell": {}, "model": {}}
    # each input edge from the DC operating point before it, as characterisation runs it
    for input_rising in (True, False):
        edge = first if input_rising else second
        reference = t1 + (marks.input_rise if input_rising else 1 - marks.input_fall) * full
        levels = characterise.side_levels(unit.inputs, arc, states[edge], vdd, input_rising)
        hold = driver.first_hold(sources, point, full)
        for attempt in range(RETRIES + 1):
            stop = t1 + full + hold
            # the other edge's source is clocked past the stop
            session.alter({**levels, **load_values, **charge_values, "full": full, "t1": t1, "t2": 2 * stop,
                           f"reference_{edge}": reference,
                           f"reference_{'fall' if edge == 'rise' else 'rise'}": 2 * stop})
            characterise.transient(session, step, stop)
            axis = session.vector("time")
            names = [unit.output.lower(), "far_cell", f"near_{edge}", f"far_{edge}"]
            waves = {name: session.vector(name) for name in names}
            session.clear()
            if axis[-1] < stop - step / 2:
                raise SpiceError(f"waveform ends at {axis[-1]:.4g} s, before the stop time {stop:.4g} s")
            # Only the cell must settle. A source's node is measured as it stands, because a source
            # that never makes its edge is a miss of the model, which a longer hold would not mend.
            if all(playback._settled(axis, waves[name], stop, rail[edge], vdd) for name in (unit.output.lower(), "far_cell")):
                break
            hold *= 2
        else:
            raise PlaybackError(f"the cell did not settle within a hold of {hold / 2:.3g} s")
        measured["cell"][edge] = {side: playback._edge(axis, waves[name], vdd, edge, t1, reference, marks)
                                  for side, name in (("near", unit.output.lower()), ("far", "far_cell"))}
        measured["model"][edge] = {side: playback._edge(axis, waves[f"{side}_{edge}"], vdd, edge, 0.0, reference, marks)
                                   for side in ("near", "far")}
    return measured


def run(unit):
    """Every point of every arc of one cell, in one ngspice session."""
    unit = Unit(**unit)
    library = driver.read(unit.library, [unit.cell], unit.drivers)
    folder = Path(unit.folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {edge: str((folder / f"current_{edge}.table").resolve()) for edge in driver.EDGES}

    # a first table of each edge, because ngspice reads the files when it loads the deck
    first_arc = unit.arcs[0]
    for edge in driver.EDGES:
        source = driver.lookup(library, unit.cell, first_arc["name"], edge, model="current", withheld=True)
        Path(files[edge]).write_text(table_text(source, source.slews[0]))

    def work(session):
        results, written = [], {}
        for arc_index, arc in enumerate(unit.arcs):
            sources = {edge: driver.lookup(library, unit.cell, arc["name"], edge, model="current", withheld=True)
                       for edge in driver.EDGES}
            tables = {edge: driver.lookup(library, unit.cell, arc["name"], edge) for edge in driver.EDGES}
            for point_index, point in enumerate(arc["points"]):
                point = {**point, "transition": min(driver.slew_at(found, point["slew"], point["c1"])
                                                    for found in tables.values()) * library.thresholds.derate}
                where = (f"{unit.cell} arc {arc['name']}, {point['label']} load, "
                         f"input slew {point['slew'] * 1e12:.4g} ps")
                try:
                    measured = simulate_point(session, unit, arc, point, sources, files, arc["states"], written)
                except (SpiceError, PlaybackError, driver.DriverError) as error:
                    raise PlaybackError(f"{where}: {error}") from None
                results.append({"arc": arc_index, "point": point_index, **measured})
        return results

    return run_session(unit.folder, unit.name, DECK.name, deck_text(unit, files), work)


# comparison

def compare(units, results):
    """Errors of every current-source figure against the cell in the same side state, and the points
    where the source's node never made its edge, which are misses too."""
    errors, failures = [], []
    for unit, result in zip(units, results):
        by_point = {(entry["arc"], entry["point"]): entry for entry in result["points"]}
        for arc_index, arc in enumerate(unit["arcs"]):
            for point_index, point in enumerate(arc["points"]):
                entry = by_point.get((arc_index, point_index))
                if entry is None:
                    raise PlaybackError(f"{unit['cell']} {arc['name']}: no result for point {point_index}")
                load = point["c1"] + point["c2"]
                sides = ("near",) if point["kind"] != "pi" else ("near", "far")
                for edge in driver.EDGES:
                    for side in sides:
                        where = f"{unit['cell']} {arc['name']} {edge}, {point['label']}, {side}"
                        reference, model = entry["cell"][edge][side], entry["model"][edge][side]
                        if reference is None:
                            raise PlaybackError(f"{where}: the cell has no crossing to measure")
                        if model is None:
                            failures.append(playback.Failure(unit["cell"], arc["name"], edge, point["kind"],
                                                             point["label"], point["slew"], load,
                                                             f"the current source's {side} end never crosses "
                                                             f"its thresholds"))
                            continue
                        for index, quantity in enumerate(playback.FITS):
                            errors.append(playback.Error(unit["cell"], arc["name"], edge, point["kind"],
                                                         point["label"], point["slew"], load, quantity, side,
                                                         float(reference[index]), float(model[index])))
    return errors, failures


def withheld(entry):
    return (entry.cell, entry.arc, entry.edge) in driver.WITHHELD


def misses(errors, failures):
    """Every figure outside the bound and every edge that the source never made, on any load, of the
    sources that the lookup hands out and of the withheld ones apart."""
    missed = [error for error in errors if not error.within]
    return ([error for error in missed if not withheld(error)], [failure for failure in failures if not withheld(failure)],
            [entry for entry in missed + list(failures) if withheld(entry)])


# what the command prints

def summary(errors, failures, results):
    """A line per arc and edge: the worst figure as a share of the bound and of the budget."""
    lines = []
    for cell, arc, edge in sorted({(error.cell, error.arc, error.edge) for error in errors} |
                                  {(failure.cell, failure.arc, failure.edge) for failure in failures}):
        chosen = [error for error in errors if (error.cell, error.arc, error.edge) == (cell, arc, edge)
                  and error.kind != "case"]
        unmade = [failure for failure in failures if (failure.cell, failure.arc, failure.edge) == (cell, arc, edge)]
        text = f"{cell} {arc} {edge}:"
        if chosen:
            bad = playback.worst(chosen)
            text += (f" worst {bad.share():.2f} of the bound, {bad.share(BUDGET_SHARE):.2f} of the budget "
                     f"({bad.label}, {bad.quantity} at the {bad.node} end {bad.relative * 100:+.2f}%)")
        if unmade:
            text += f"; {len(unmade)} points where the source never made its edge"
        lines.append(text)
    transients = sum(result["transients"] for result in results)
    cpu = sum(result["cpu_seconds"] for result in results)
    lines.append(f"{len(results)} units: {transients} transients in {cpu:.0f} CPU s, "
                 f"model loads per unit: {sorted({result['loads'] for result in results})}")
    return lines


# the report section

HEADING = "## Current source"


def _costs(units, build):
    """Per arc: the transients and CPU seconds of the characterisation units that ran it, each unit's
    shared by its points where it ran several arcs, and an even share of the output runs. Units of one
    cell's pins are joined again in their order, which is the cell's arc order, because the arcs of a
    cell are listed pin by pin."""
    lines = ["| cell | arc | transients | characterisation, CPU s | output runs, CPU s |", "|---|---|---|---|---|"]
    cells = {}
    for unit in units:
        cells.setdefault((unit["cell"], unit["corner"]), []).extend(unit["arcs"])
    for (cell, corner), arcs in cells.items():
        folder = Path(build) / "runs"
        cell_runs = folder / f"{cell}.{corner}.plain"
        parts = [_result(path) for path in sorted(cell_runs.glob("*/result.json"))]
        if not parts:
            raise PlaybackError(f"{cell_runs}: no characterisation unit results")
        outputs = [_result(folder / f"{cell}.{corner}.plain.output_{name}" / "result.json")
                   for name in ("capacitance", "current")]
        transients, seconds = {}, {}
        for part in parts:
            for index in {point["arc"] for point in part["points"]}:
                share = sum(point["arc"] == index for point in part["points"]) / len(part["points"])
                transients[index] = transients.get(index, 0.0) + part["transients"] * share
                seconds[index] = seconds.get(index, 0.0) + part["cpu_seconds"] * share
        output_cpu = sum(result["cpu_seconds"] for result in outputs)
        for index, arc in enumerate(arcs):
            lines.append(f"| {playback._short(cell)} | {arc['name']} | {transients.get(index, 0):.0f} | "
                         f"{seconds.get(index, 0):.1f} | {output_cpu / len(arcs):.1f} |")
    return lines


def _result(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlaybackError(f"{path}: no readable run result ({error})") from None


def _resistive_rows(errors, thevenin):
    lines = ["| cell | load | far delay | far slew | Thevenin far delay | Thevenin far slew |", "|---|---|---|---|---|---|"]
    for cell in sorted({error.cell for error in errors}):
        for label, _, _ in playback.WIRES:
            cells = []
            for found in (errors, thevenin):
                for quantity in playback.FITS:
                    picked = [error for error in found if error.cell == cell and error.label == label
                              and error.node == "far" and error.quantity == quantity]
                    cells.append(playback._signed(playback.worst(picked, 1.0)) if picked else "not run")
            lines.append(f"| {playback._short(cell)} | {label} | {' | '.join(cells)} |")
    return lines


def _case_rows(errors):
    lines = ["| case | edge | near delay | near slew | share of bound |", "|---|---|---|---|---|"]
    for label, edge in sorted({(error.label, error.edge) for error in errors if error.kind == "case"}):
        chosen = [error for error in errors if error.kind == "case" and error.label == label and error.edge == edge]
        delay = [error for error in chosen if error.quantity == "delay"]
        slew = [error for error in chosen if error.quantity == "slew"]
        lines.append(f"| {label} | {edge} | {playback._signed(delay[0])} | {playback._signed(slew[0])} | "
                     f"{playback.worst(chosen).share():.2f} |")
    return lines


def _load_sentence(errors, failures):
    """Whether playback between trajectories asks for more load points in the grids."""
    between = [error for error in errors if error.kind == "lumped" and not error.within]
    between += [failure for failure in failures if failure.kind == "lumped"]
    if not between:
        return ("No figure on a lumped load between trajectories or past the last one missed, so the committed "
                "grids gained no load point for the current source.")
    return (f"{len(between)} figures on lumped loads between trajectories or past the last one missed, and the "
            "load points that they ask for are not in the grids yet (`signoff/pending`).")


def section(units, results, errors, failures, thevenin, wall, cores, build="build"):
    """The current-source section of reports/driver.md from one run of every cell."""
    import os

    cores = cores or len(os.sched_getaffinity(0))
    gated = [error for error in errors if error.kind != "case" and not withheld(error)]
    unmade = [failure for failure in failures if failure.kind != "case" and not withheld(failure)]
    missed = [error for error in gated if not error.within]
    held = sorted(driver.WITHHELD)
    transients = sum(result["transients"] for result in results)
    cpu = sum(result["cpu_seconds"] for result in results)
    lines = [
        HEADING,
        "",
        f"This section was generated by `{COMMAND}` on {cores_text(cores)} in {wall:.0f} s ({transients} transients, "
        f"{cpu:.0f} CPU s), from the load trajectories and output runs of `kuwirecalc characterise` in "
        f"`{units[0]['drivers']}`.",
        "",
        "### Design",
        "",
        "The current source of an arc and output edge is I(t, v) in parallel with the output's own capacitance "
        "C(v), with t taken from the input's delay threshold. Characterisation keeps the output of every "
        "transient of the arc's slowest side state (the state whose delays summed over the grid are largest), "
        "and along each of those load trajectories the cell's current is (C_load + C(V)) dV/dt. C(V) comes from "
        "an AC run at each output level and I_dc(V) from a DC sweep, both with the inputs at their final levels. "
        "At one time the current between two trajectories is interpolated linearly in v as its ratio to I_dc(v), "
        "and the ratio of the outermost trajectory is held past them. Close to the final rail, where I_dc is "
        "under 5% of its value at the starting rail, each trajectory holds its last ratio. Between characterised "
        "slews each table is shifted to the switching time of the query, interpolated linearly in slew from the "
        "lightest load's delays, and the shifted ratios are blended.",
        "",
        "In ngspice the source is an XSPICE table2d model whose table is I(t, v) on every sample time of the "
        "trajectories and on voltage rows 25 mV apart, read from a file at each reset, beside a capacitor whose "
        "charge is the integral of C(v) (`decks/playback_current.sp`). The cell runs in the side state that the "
        "source was sampled in, and is the reference.",
        "",
        "### Cost",
        "",
        "The trajectories cost no run of their own, because they are the transients that the tables come from. "
        "An arc's characterisation CPU seconds below are its unit's shared out by transient count, and the output "
        "runs' are their two sessions' shared out by arc.",
        "",
        *_costs(units, build),
        "",
        "### Playback",
        "",
        "Each arc is played back at the off-grid slews of the Thevenin driver and at the last grid slew, by the "
        "off-grid loads and twice the last load, and on the three pi loads at the off-grid slews. Every figure "
        f"is held to {BOUND_SHARE:.0%} or {BOUND_FLOOR * 1e12:g} ps and reported against the design budget of "
        f"{BUDGET_SHARE:.0%}. Of the sources that the lookup hands out, {len(gated) - len(missed)} of "
        f"{len(gated) + len(unmade)} figures are within the bound, and the source's node never made its edge at "
        f"{len(unmade)} points. A source that misses is withheld: the lookup refuses it to a stage, playback "
        f"still measures it, and it stands on `signoff/pending` with its worst figure. {len(held)} sources are "
        "withheld, and their rows below are among the rest.",
        "",
        *playback._arc_rows([error for error in errors if error.kind != "case"],
                            [failure for failure in failures if failure.kind != "case"]),
        "",
        _load_sentence(errors, failures),
        "",
        "### Resistive loads beside the Thevenin driver",
        "",
        "Each entry is the worst far-end figure over a cell's arcs, edges and off-grid slews. The Thevenin "
        "figures are those of the Thevenin run above on the same pi loads and slews.",
        "",
        *_resistive_rows([error for error in errors if error.kind == "pi"],
                         [error for error in thevenin if error.kind == "pi"]),
    ]
    cases = _case_rows(errors)
    if len(cases) > 2:
        lines += ["", "### Written cases", "",
                  "The cases of `tests/cases/current_source.toml` are measured and listed, and gate nothing.", "",
                  *cases]
    return "\n".join(lines).rstrip() + "\n"


def with_section(text, new):
    """The report with its current-source section replaced, or added at the end."""
    at = text.find("\n" + HEADING + "\n")
    kept = text if at < 0 else text[:at + 1]
    return kept.rstrip() + "\n\n" + new
