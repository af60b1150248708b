"""The stage check: every sink of the test nets against transistor-level stages in ngspice, and the
zero-wire stage against the kit's own tables."""

import re
import statistics
import time as clock
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from ..cells import characterise, measure, receiver as runs
from ..cells.table import TableError
from ..kit import corner as find_corner
from ..ngspice import SpiceError, fill, run_session
from ..tech import lef, wires
from ..tools import DECKS, cores_text
from . import arc_classes, driver, receiver, solver_check, stage, wire
from .playback import BOUND_FLOOR, BOUND_SHARE, Bounded

DECK = DECKS / "stage_ref.sp"
NETS = Path("tests/cases/nets.toml")
WIRES = Path("tests/cases/wire_rc_magic.csv")
CHECK_COMMAND = "make stage-check (kuwirecalc stage-check)"
REPORT_COMMAND = "make stage-report (kuwirecalc stage-check --held-out --report reports/stage.md)"
RESULTS = "reports/stage_errors.csv"            # under the build folder
HISTOGRAMS = "reports"                          # under the build folder
PICTURE = Path("reports/stage_histograms.png")  # the committed run's histograms, beside reports/stage.md
ZERO_COMMAND = "make stage-zero-report (kuwirecalc stage-zero --report reports/stage.md)"
GROUP = 4                   # nets in one ngspice session, which loads the models once
SLEW_SHARE = 1 / 25         # print step over the fastest sink slew of the session
# The first step is planned on this share of the driver tables' slew at the whole load, because the
# sink slews of the test nets measure as low as 0.9 of it.
GUESS_SHARE = 0.8
FINEST_STEP = 0.5e-12       # s, the least print step
INPUT_START = 50e-12        # s, before the input moves
HOLD = 2.0                  # expected settlings of the slowest edge after the input ramp
WIRE_SETTLING = 3.0         # Elmore delays of the loaded wire in an edge's expected settling
RETRIES = 4                 # transients after the first, each with the hold doubled or the step refined
ZERO_MEDIAN = 0.25          # the zero-wire median's bound
NET_KEYS = {"name", "driver", "pin", "input_slew", "layer", "length", "fanout"}
OPTIONAL_KEYS = {"sense", "trunk", "branches", "width"}
QUANTITIES = ("delay", "slew")
SETS = ("net", "held_out")  # the tables of CI's sample and of the held-out nets


class CheckError(Exception):
    pass


# the nets file

def _tables(path, data, key):
    """The nets of one array of tables; a name may stand once in the whole file."""
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: {key} must be an array of tables, [[{key}]]")
    nets = []
    for index, entry in enumerate(entries):
        where = f"{path} [[{key}]] {index + 1}"
        unknown, missing = set(entry) - NET_KEYS - OPTIONAL_KEYS, NET_KEYS - set(entry)
        if unknown or missing:
            raise CheckError(f"{where}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        try:
            nets.append(stage.net(entry["name"], entry["driver"], entry["pin"], entry["input_slew"], entry["layer"],
                                  entry["length"], entry["fanout"], entry.get("trunk"), entry.get("branches", ()),
                                  entry.get("sense", ""), entry.get("width")))
        except (stage.StageError, wire.WireError, TypeError, AttributeError) as error:
            raise CheckError(f"{where}: {error}") from None
    return nets


def read_sets(path):
    """CI's sample, the [[net]] tables, and the held-out nets, the [[held_out]] tables, of the nets file.
    Both are read and checked whichever of them is run."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    unknown = set(data) - set(SETS)
    if unknown or "net" not in data:
        raise CheckError(f"{path}: holds [[net]] tables and [[held_out]] tables only, not {sorted(unknown)}")
    sample, held_out = (_tables(path, data, key) for key in SETS)
    names = [item.name for item in sample + held_out]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CheckError(f"{path}: the names {', '.join(twice)} are used twice")
    if not sample:
        raise CheckError(f"{path}: no net in CI's sample")
    return sample, held_out


def read_nets(path, held_out=False):
    """CI's sample of the nets file, followed by its held-out nets with held_out."""
    sample, others = read_sets(path)
    return sample + others if held_out else sample


# the reference deck

def magic_wire(item, rows, rc):
    """The net's wire from Magic's figures at the layer's least drawn width, or the net's own width."""
    widths = sorted(row["width_um"] for row in rows if row["layer"] == item.layer and row["rc"] == rc)
    if not widths:
        raise CheckError(f"{item.name}: {WIRES} has no {item.layer} wire")
    r_per_um, c_af_per_um = wires.wire(rows, item.layer, item.width or widths[0], rc)
    return wire.build(f"{item.name} (Magic)", r_per_um, c_af_per_um * 1e-18, item.topology, item.layer,
                      item.width or widths[0])


def _instance(cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise CheckError(f"{cell}: no net for ports {missing}")
    return " ".join(connections[port] for port in ports) + f" {cell}"


def _levels(state):
    return {pin: "high" if level else "low" for pin, level in state.items()}


def copy_lines(net, edge):
    """One copy of a net for one output edge: input, driver, wire, receivers and their measurements."""
    tag = f"{net['index']}{edge[0]}"
    marks = measure.Thresholds(**net["thresholds"])
    vdd = net["vdd"]
    input_rises = (edge == "rise") == (net["sense"] == "positive_unate")
    full = marks.ramp(net["slew"], input_rises)
    start, end = (0.0, vdd) if input_rises else (vdd, 0.0)
    node = lambda name: f"w{tag}_{name}"
    lines = [f"* {net['name']}, output {edge}",
             f"v_in{tag} in{tag} 0 pwl(0 {start} {INPUT_START:.6g} {start} {INPUT_START + full:.9g} {end})"]

    # driver
    connections = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB", net["pin"]: f"in{tag}",
                   **_levels(net["states"][edge]), net["output"]: node(net["nodes"][0])}
    lines.append(f"xd{tag} {_instance(net['driver'], net['ports'], connections)}")

    # wire
    for index, (a, b, value) in enumerate(net["resistors"]):
        lines.append(f"r{tag}_{index} {node(net['nodes'][a])} {node(net['nodes'][b])} {value:.9g}")
    for index, (a, value) in enumerate(net["capacitors"]):
        lines.append(f"c{tag}_{index} {node(net['nodes'][a])} 0 {value:.9g}")

    # receivers
    measures = []
    input_level = (marks.input_rise if input_rises else marks.input_fall) * vdd
    rising = edge == "rise"
    delay_level = (marks.output_rise if rising else marks.output_fall) * vdd
    slew_levels = ((marks.slew_lower_rise, marks.slew_upper_rise) if rising
                   else (marks.slew_upper_fall, marks.slew_lower_fall))
    direction = "RISE" if rising else "FALL"
    # the driver's output, from which the wire delays are taken
    measures.append(f".meas tran r_{tag} TRIG v(in{tag}) VAL={input_level:.6g} {'RISE' if input_rises else 'FALL'}=1 "
                    f"TARG v({node(net['nodes'][0])}) VAL={delay_level:.6g} {direction}=1")
    for index, sink in enumerate(net["sinks"]):
        at = node(net["nodes"][sink["node"]])
        for copy in range(sink["count"]):
            name = f"{tag}_{index}_{copy}"
            connections = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB", sink["pin"]: at,
                           **_levels(sink["state"])}
            for output in sink["outputs"]:
                connections[output] = f"o{name}_{output.lower()}"
                lines.append(f"c_o{name}_{output.lower()} o{name}_{output.lower()} 0 {sink['load']:.9g}")
            lines.append(f"xr{name} {_instance(sink['cell'], sink['ports'], connections)}")
        measures.append(f".meas tran d_{tag}_{index} TRIG v(in{tag}) VAL={input_level:.6g} "
                        f"{'RISE' if input_rises else 'FALL'}=1 TARG v({at}) VAL={delay_level:.6g} {direction}=1")
        measures.append(f".meas tran s_{tag}_{index} TRIG v({at}) VAL={slew_levels[0] * vdd:.6g} {direction}=1 "
                        f"TARG v({at}) VAL={slew_levels[1] * vdd:.6g} {direction}=1")
    return lines, measures


def deck_text(unit):
    stages, measures = [], []
    for net in unit["nets"]:
        for edge in driver.EDGES:
            lines, found = copy_lines(net, edge)
            stages += lines + [""]
            measures += found
    return fill(DECK.read_text(), {
        "NETS": ", ".join(net["name"] for net in unit["nets"]), "CORNER": unit["corner"], "MODELS": unit["models"],
        "PROCESS": unit["process"], "SPICE": unit["spice"], "TEMP": unit["temp"], "VDD": unit["vdd"],
        "STAGES": "\n".join(stages).rstrip(), "MEASURES": "\n".join(measures), "STEP": f"{unit['step']:.6g}",
        "STOP": f"{unit['stop']:.9g}"})


MEASURED = re.compile(r"^stdout\s+([a-z]_\w+)\s*=\s*([-+0-9.eE]+)")
FAILED = re.compile(r"\.meas\w*\s+tran\s+(\w+)\b.*failed", re.I)


def measured(lines, names):
    """The .meas results that a transient printed; a measurement that failed or is missing is None."""
    found = {}
    for line in lines:
        match = MEASURED.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    failed = {match[1].lower() for line in lines for match in [FAILED.search(line)] if match}
    return {name: (None if name in failed else found.get(name)) for name in names}


def planned_step(slew):
    """The print step planned on a sink slew, which ngspice also takes as its largest step."""
    return max(FINEST_STEP, SLEW_SHARE * GUESS_SHARE * slew)


def fine_enough(step, slews):
    """Whether a transient's step lay within SLEW_SHARE of the fastest sink slew that it measured."""
    return step <= FINEST_STEP or step <= SLEW_SHARE * min(slews)


def reference(session, unit):
    """Each net's sink figures from one transient. The hold is doubled while a measurement fails, and
    the step is refined while it is coarser than the fastest measured slew allows."""
    names = [f"{kind}_{net['index']}{edge[0]}_{index}" for net in unit["nets"] for edge in driver.EDGES
             for index in range(len(net["sinks"])) for kind in "ds"]
    names += [f"r_{net['index']}{edge[0]}" for net in unit["nets"] for edge in driver.EDGES]
    marks = measure.Thresholds(**unit["nets"][0]["thresholds"])
    step, stop = unit["step"], unit["stop"]
    for attempt in range(RETRIES + 1):
        characterise.transient(session, step, stop)
        found = measured(session.lines, names)
        session.clear()
        failed = sorted(name for name, value in found.items() if value is None)
        slews = [abs(value) / marks.derate for name, value in found.items() if name[0] == "s" and value is not None]
        coarse = bool(slews) and not fine_enough(step, slews)
        if not failed and not coarse:
            break
        tried = (step, stop)
        if failed:
            stop = INPUT_START + 2 * (stop - INPUT_START)
        if coarse:
            step = planned_step(min(slews))
    else:
        if failed:
            raise CheckError(f"{unit['name']}: measurements {', '.join(failed)} never crossed their thresholds "
                             f"within {tried[1]:.4g} s")
        raise CheckError(f"{unit['name']}: the print step {tried[0]:.4g} s stayed coarser than {SLEW_SHARE:.3g} of "
                         f"the fastest sink slew, {min(slews):.4g} s")
    figures = []
    for net in unit["nets"]:
        figures.append({edge: [(found[f"d_{net['index']}{edge[0]}_{index}"],
                                abs(found[f"s_{net['index']}{edge[0]}_{index}"]) / marks.derate)
                               for index in range(len(net["sinks"]))] for edge in driver.EDGES})
        figures[-1]["root"] = {edge: found[f"r_{net['index']}{edge[0]}"] for edge in driver.EDGES}
    return figures


# the work unit: our stages, then ngspice on the same nets

def ours(unit):
    """Our figures of every net of the unit, with their CPU time."""
    library = driver.read(unit["library"], sorted({net["item"].driver for net in unit["nets"]}), unit["drivers"])
    cells = sorted({entry.cell for net in unit["nets"] for entry in net["item"].sinks})
    context = stage.Context(library, {cell: receiver.read(runs.table_path(unit["build"], "plain", unit["corner"], cell))
                                      for cell in cells}, stage.pin_capacitances(unit["library"], cells))
    tech = lef.read(unit["techlef"])
    found = []
    for net in unit["nets"]:
        started = clock.process_time()
        try:
            results = stage.estimate(net["item"], tech, context, lambda line: None, force=True)
        except (stage.StageError, wire.WireError, receiver.ReceiverError, driver.DriverError) as error:
            found.append({"error": str(error), "seconds": clock.process_time() - started})
            continue
        found.append({"results": results, "seconds": clock.process_time() - started})
    return found


def run(unit):
    estimates = ours(unit)

    def work(session):
        try:
            return reference(session, unit)
        except SpiceError as error:
            raise CheckError(f"{unit['name']}: {error}") from None

    summary = run_session(unit["folder"], unit["name"], "stage_ref.sp", deck_text(unit), work)
    return {**summary, "ours": estimates}


# planning

def expected(tables, slew, load, elmore):
    """The output slew and the settling that one edge's tables expect of the driver at a net's whole
    load, the settling being the delay and the slew with WIRE_SETTLING Elmore delays of the wire on top.
    Neither is ever taken as less than zero, which a table's straight extrapolation can give."""
    output = max(driver.slew_at(tables, slew, load), 0.0)
    return output, max(driver.delay_at(tables, slew, load), 0.0) + output + WIRE_SETTLING * elmore


def plan(nets, corner_name, library_path, build, kit, group=GROUP):
    """Units of up to group nets of like time scale, each net with its driver's arc and side states,
    its wire from Magic's figures and its receivers."""
    corner = find_corner(corner_name)
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    rows = wires.read(WIRES)
    drivers = Path(build) / "drivers" / "plain" / corner_name
    library = driver.read(library_path, sorted({item.driver for item in nets}), drivers)
    facts, tables, metas = {}, {}, {}
    pins = stage.pin_capacitances(library_path, sorted({entry.cell for item in nets for entry in item.sinks}))
    planned = []
    for item in nets:
        for cell in [item.driver] + item.cells:
            if cell not in facts:
                facts[cell] = characterise.cell_facts(kit, cell, corner_name)
        if item.driver not in metas:
            metas[item.driver] = characterise.read_meta(drivers / f"{item.driver}.npz")
        for cell in item.cells:
            if cell not in tables:
                tables[cell] = receiver.read(runs.table_path(build, "plain", corner_name, cell))

        # the arc and its side state for each output edge
        chosen = stage.arcs(library, item)
        if len(chosen) != 1:
            raise CheckError(f"{item.name}: pin {item.pin} of {item.driver} has the arcs {', '.join(chosen)}; "
                             f"the net must name its sense")
        arc = chosen[0]
        states = {f"{entry['pin']}->{entry['output']} {entry['sense']}": entry["states"]
                  for entry in metas[item.driver]["arcs"]}
        if arc not in states:
            raise CheckError(f"{item.name}: the trajectory file of {item.driver} has no arc {arc}")

        built = magic_wire(item, rows, corner.rc)
        sinks = []
        for entry in item.sinks:
            found = tables[entry.cell]
            if entry.pin not in found.states or (entry.cell, entry.pin) not in pins:
                raise CheckError(f"{item.name}: {entry.cell} has no input pin {entry.pin}")
            sinks.append({"cell": entry.cell, "pin": entry.pin, "count": entry.count, "node": built.ends[entry.end],
                          "state": found.states[entry.pin], "ports": facts[entry.cell].ports,
                          "outputs": facts[entry.cell].outputs, "load": found.load})
        loads = [(built.ends[entry.end], max(pins[(entry.cell, entry.pin)].values()) * entry.count)
                 for entry in item.sinks]
        network = stage.loaded(built.network, loads)
        elmore, _ = stage.wire_delays(network, [sink["node"] for sink in sinks], driver.edge_marks(thresholds, "rise"))

        # the time scale that the driver's tables expect of each edge
        try:
            edges = [expected(driver.lookup(library, item.driver, arc, edge), item.slew, network.total_capacitance(),
                              max(elmore)) for edge in driver.EDGES]
        except (driver.DriverError, TableError) as error:
            raise CheckError(f"{item.name}: {error}") from None
        planned.append({
            "item": item, "name": item.name, "driver": item.driver, "pin": item.pin, "sense": arc.split()[-1],
            "arc": arc, "states": states[arc], "ports": facts[item.driver].ports,
            "output": arc.split("->")[1].split()[0], "slew": item.slew, "vdd": corner.vdd,
            "thresholds": asdict(thresholds), "nodes": list(built.network.nodes),
            "resistors": [list(entry) for entry in built.network.resistors],
            "capacitors": [(node, value) for node, _, value in built.network.capacitors], "sinks": sinks,
            "fastest": min(slew for slew, _ in edges), "settling": max(settling for _, settling in edges),
            "full": thresholds.ramp(item.slew, True)})

    # nets of like slew share a deck, because one transient takes the finest step of its nets
    planned.sort(key=lambda net: (net["fastest"], net["name"]))
    units = []
    for start in range(0, len(planned), group):
        members = planned[start:start + group]
        for index, net in enumerate(members):
            net["index"] = index
        name = f"stage_{start // group + 1:02d}"
        units.append({
            "name": name, "folder": str(Path(build) / "stage_check" / name), "corner": corner_name,
            "models": str(kit.models), "spice": str(kit.spice), "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "library": str(library_path), "drivers": str(drivers), "build": str(build),
            "techlef": str(kit.techlef(corner.rc)), "nets": members,
            "step": planned_step(min(net["fastest"] for net in members)),
            "stop": INPUT_START + max(net["full"] for net in members) + HOLD * max(net["settling"] for net in members)})
    return units


def chosen_nets(nets, names):
    """The nets that names picks, in the file's order, or all of them; a name that picks no net is an error."""
    if not names:
        return nets
    unknown = sorted(set(names) - {item.name for item in nets})
    if unknown:
        raise CheckError(f"no net {', '.join(unknown)} in the nets file")
    return [item for item in nets if item.name in names]


# comparison

@dataclass(frozen=True)
class Error(Bounded):
    net: str
    cell: str
    arc: str
    edge: str
    sink: str
    model: str          # published or thevenin
    status: str         # the arc's status in the stage: published, withheld or left out
    quantity: str
    reference: float
    value: float

    @property
    def where(self):
        return f"{self.net} {self.cell.split('__')[-1]} {self.arc} {self.edge}, {self.sink} {self.quantity}"


@dataclass(frozen=True)
class Failure:
    net: str
    message: str


def compare(units, results):
    """Every sink's figures against the reference, and the nets that our stage could not estimate."""
    errors, failures = [], []
    for unit, result in zip(units, results):
        for net, figures, estimate in zip(unit["nets"], result["points"], result["ours"]):
            if "error" in estimate:
                failures.append(Failure(net["name"], estimate["error"]))
                continue
            for found in estimate["results"]:
                for index, sink in enumerate(found.sinks):
                    measured_delay, measured_slew = figures[found.edge][index]
                    for model, values in (("published", (sink.delay, sink.slew)),
                                          ("thevenin", (sink.thevenin_delay, sink.thevenin_slew))):
                        for quantity, value, reference_value in zip(QUANTITIES, values, (measured_delay, measured_slew)):
                            errors.append(Error(net["name"], found.cell, found.arc, found.edge, sink.sink, model,
                                                found.status, quantity, float(reference_value), float(value)))
    return errors, failures


def wire_errors(units, results):
    """Elmore and D2M of every sink against ngspice's wire delay, the sink's delay less the driver
    output's in the same transient, both at the delay threshold."""
    errors = []
    for unit, result in zip(units, results):
        for net, figures, estimate in zip(unit["nets"], result["points"], result["ours"]):
            for found in estimate.get("results", ()):
                for index, sink in enumerate(found.sinks):
                    measured_wire = figures[found.edge][index][0] - figures["root"][found.edge]
                    for model, value in (("elmore", sink.elmore), ("d2m", sink.d2m)):
                        errors.append(Error(net["name"], found.cell, found.arc, found.edge, sink.sink, model,
                                            found.status, "wire delay", float(measured_wire), float(value)))
    return errors


def result_rows(errors, classes, held_out):
    """The rows of the results file, each with its set and its arc's class."""
    return [arc_classes.Row(error.net, "held out" if error.net in held_out else "sample", error.cell, error.arc,
                            classes[(error.cell, error.arc)], error.edge, error.sink, error.model, error.status,
                            error.quantity, error.reference, error.value) for error in errors]


def worst(errors):
    if not errors:
        raise CheckError("no figure to choose the worst of")
    return max(errors, key=lambda error: (error.share(), error.where))


def gated(errors):
    """The published figures of the arcs that the stage publishes."""
    return [error for error in errors if error.model == "published" and error.status == "published"]


def misses(errors):
    return [error for error in gated(errors) if not error.within]


def seconds(results):
    ours = sum(entry["seconds"] for result in results for entry in result["ours"])
    return ours, sum(result["cpu_seconds"] for result in results)


def summary(units, results, errors, failures):
    lines = []
    failed = {failure.net: failure.message for failure in failures}
    for unit in units:
        for net in unit["nets"]:
            if net["name"] in failed:
                lines.append(f"{net['name']}: our stage failed: {failed[net['name']]}")
                continue
            chosen = [error for error in errors if error.net == net["name"] and error.model == "published"]
            bad = worst(chosen)
            status = {error.status for error in chosen} - {"published"}
            note = f" ({', '.join(sorted(status))}, not gated)" if status and bad.status != "published" else ""
            lines.append(f"{net['name']} {net['driver'].split('__')[-1]} {net['arc']}: {len(chosen)} figures, worst "
                         f"{bad.share():.2f} of the bound, {bad.edge} {bad.quantity} at {bad.sink} "
                         f"{bad.relative * 100:+.2f}%{note}")
    return lines


# the zero-wire check against the kit's tables

def zero_plan(library_path, kit_liberty, drivers, cells, build):
    return [{"cell": cell, "library": str(library_path), "kit": str(kit_liberty), "drivers": str(drivers),
             "folder": str(Path(build) / "stage_zero" / cell)} for cell in cells]


def zero_run(unit):
    """Our zero-wire stage at every point of the kit's tables that the current source covers."""
    started = clock.process_time()
    ours_library = driver.read(unit["library"], [unit["cell"]], unit["drivers"])
    kit_library = driver.read(unit["kit"], [unit["cell"]])
    points = []
    for arc in ours_library.arc_names(unit["cell"]):
        if (unit["cell"], arc) not in kit_library.arcs:
            continue
        for edge in driver.EDGES:
            source = driver.lookup(ours_library, unit["cell"], arc, edge, model="current", withheld=True)
            kit_tables = driver.lookup(kit_library, unit["cell"], arc, edge)
            heaviest = source.tables[0].trajectories[-1].load
            for row, slew in enumerate(kit_tables.slews):
                for column, load in enumerate(kit_tables.loads):
                    inside = source.slews[0] <= slew <= source.slews[-1] and load <= heaviest
                    entry = {"arc": arc, "edge": edge, "slew": slew, "load": load, "inside": inside,
                             "status": stage.status(unit["cell"], arc, edge),
                             "kit": (kit_tables.delay[row][column], kit_tables.slew[row][column])}
                    if inside:
                        entry["ours"] = stage.lumped_figures(source, slew, load)
                    points.append(entry)
    return {"cell": unit["cell"], "points": points, "cpu_seconds": clock.process_time() - started}


def zero_errors(results):
    """Relative errors of the delays and slews of the published arcs, and the count of points outside."""
    found = {"delay": [], "slew": []}
    outside = withheld = 0
    for result in results:
        for point in result["points"]:
            if not point["inside"]:
                outside += 1
                continue
            if point["status"] != "published":
                withheld += 1
                continue
            for index, quantity in enumerate(QUANTITIES):
                found[quantity].append(abs(point["ours"][index] - point["kit"][index]) / point["kit"][index])
    if not found["delay"]:
        raise CheckError("no point of the kit's tables lies inside the current sources")
    return found, outside, withheld


def median(values):
    if not values:
        raise CheckError("no value to take the median of")
    return statistics.median(values)


# the report

ZERO_HEADING = "## Zero-wire stage against the kit's tables"


def _short(cell):
    return cell.split("__")[-1]


def _signed(error):
    return f"{error.relative * 100:+.2f}% ({(error.value - error.reference) * 1e12:+.2f} ps)"


def _arc_rows(errors):
    """Per driver arc and output edge: the published worst and the Thevenin and Ceff worst on the same sinks."""
    lines = ["| driver | arc | edge | sinks | published worst | share of bound | where | Thevenin and Ceff worst |",
             "|---|---|---|---|---|---|---|---|"]
    keys = sorted({(error.cell, error.arc, error.edge) for error in errors})
    for cell, arc, edge in keys:
        chosen = [error for error in errors if (error.cell, error.arc, error.edge) == (cell, arc, edge)]
        published = worst([error for error in chosen if error.model == "published"])
        thevenin = worst([error for error in chosen if error.model == "thevenin"])
        sinks = len({(error.net, error.sink) for error in chosen})
        state = "" if published.status == "published" else f" ({published.status}, not gated)"
        lines.append(f"| {_short(cell)} | {arc} | {edge}{state} | {sinks} | {_signed(published)} | "
                     f"{published.share():.2f} | {published.net} {published.sink} {published.quantity} | "
                     f"{_signed(thevenin)} ({thevenin.share():.2f}) |")
    return lines


def _left_out(errors):
    """A sentence for each arc and edge that the stage check left out, with its worst measured error."""
    lines = []
    for cell, arc, edge in sorted({(error.cell, error.arc, error.edge) for error in errors
                                   if error.status == "left out"}):
        chosen = [error for error in errors if (error.cell, error.arc, error.edge) == (cell, arc, edge)
                  and error.model == "published"]
        bad = worst(chosen)
        outside = sorted({error.net for error in chosen if not error.within})
        lines += [f"{_short(cell)} {arc} {edge} is left out of the published figures, because it missed on "
                  f"{', '.join(outside) or 'no net of this run'}. Its worst figure is the {bad.quantity} at "
                  f"{bad.sink} of {bad.net}, {_signed(bad)}, {bad.share():.2f} of the bound.", ""]
    return lines


def _net_rows(units, errors, failures):
    lines = ["| net | driver | arc | input slew (ps) | wire | sinks | published worst | Thevenin and Ceff worst |",
             "|---|---|---|---|---|---|---|---|"]
    failed = {failure.net: failure.message for failure in failures}
    for unit in units:
        for net in sorted(unit["nets"], key=lambda entry: entry["name"]):
            item = net["item"]
            shape = (f"{item.topology.length:g} um of {item.layer}" +
                     (f", {len(item.topology.branches)} branches" if item.topology.branches else ""))
            sinks = ", ".join(entry.label for entry in item.sinks)
            if net["name"] in failed:
                lines.append(f"| {net['name']} | {_short(net['driver'])} | {net['arc']} | {item.slew * 1e12:.4g} | "
                             f"{shape} | {sinks} | failed: {failed[net['name']]} | |")
                continue
            chosen = [error for error in errors if error.net == net["name"]]
            published = worst([error for error in chosen if error.model == "published"])
            thevenin = worst([error for error in chosen if error.model == "thevenin"])
            lines.append(f"| {net['name']} | {_short(net['driver'])} | {net['arc']} | {item.slew * 1e12:.4g} | "
                         f"{shape} | {sinks} | {published.share():.2f} ({published.edge} {published.quantity}) | "
                         f"{thevenin.share():.2f} ({thevenin.edge} {thevenin.quantity}) |")
    return lines


def _time_rows(units, results):
    lines = ["| deck | nets | our stages (CPU s) | ngspice session (CPU s) | ngspice over ours |", "|---|---|---|---|---|"]
    for unit, result in zip(units, results):
        ours = sum(entry["seconds"] for entry in result["ours"])
        lines.append(f"| {unit['name']} | {', '.join(sorted(net['name'] for net in unit['nets']))} | {ours:.1f} | "
                     f"{result['cpu_seconds']:.1f} | {result['cpu_seconds'] / ours:.1f} |")
    return lines


CLASS_HEADING = "## Arc classes"


def class_section(rows):
    """The worst and median errors of each arc class beside the Thevenin and Ceff, Elmore and D2M figures."""
    lines = [
        CLASS_HEADING, "",
        "Each driver arc is put in a class by its cell's function. An arc whose input pin has arcs of both senses, "
        "as the A and B of xor2_4 and the S of mux2i_1, is non-unate. Any other arc is inverting when it is "
        "negative_unate and buffering when it is positive_unate, so the arcs of inv_1, nand2_1, nand3_1 and "
        "a221oi_2, the A0 and A1 of mux2i_1 and the A1_N and A2_N of o2bb2a_1 are inverting, and buf_8 and the B1 "
        "and B2 of o2bb2a_1 are buffering.",
        "",
        "The figures below count every sink of the arcs that the stage publishes, on CI's sample and the held-out "
        "nets, on both edges. The published and the Thevenin and Ceff figures are each sink's delay from the "
        "input's threshold and its slew, against the transistor-level stage. Elmore and D2M give the wire's "
        "own delay from the driver's output to the sink, with the Liberty pin capacitances on the wire and an "
        "ideal source, and they are compared with ngspice's wire delay, which is the sink's delay less the "
        "driver output's in the same transient, both at the delay threshold. A wire delay that ngspice puts "
        f"under {BOUND_FLOOR * 1e12:g} ps is not counted, because its relative error says nothing. The median is "
        f"that of the size of the relative error. The table was made by `{REPORT_COMMAND}` with the rest of this "
        "report.",
        "",
        "| class | figure | sinks | median error | worst error | share of bound | where |",
        "|---|---|---|---|---|---|---|"]
    for name, model, quantity, count, middle, bad in arc_classes.class_figures(rows):
        lines.append(f"| {name} | {arc_classes.NAMES[model]} {quantity} | {count} | {middle * 100:.2f}% | "
                     f"{bad.relative * 100:+.2f}% ({(bad.value - bad.reference) * 1e12:+.2f} ps) | "
                     f"{bad.share():.2f} | {bad.where} |")
    lines += [
        "",
        f"The same run writes its errors to `build/{RESULTS}` and draws the histograms of each class from them "
        f"into `build/{HISTOGRAMS}/stage_<class>.png`, one panel for the delays and one for the slews, with the "
        f"published and the Thevenin and Ceff errors in each. Errors past {arc_classes.SPAN:g}% are counted in "
        "the outer bins, and the dotted lines mark 5%. The histograms of the run of this report follow.",
        "",
        f"![Errors by arc class]({PICTURE.name})",
        ""]
    return lines


def _by_set(chosen, missed, held_out):
    """The published figures within the bound on CI's sample and on the held-out nets, when both were run."""
    unseen = [error for error in chosen if error.net in held_out]
    if not unseen:
        return ""
    missed_unseen = sum(1 for error in missed if error.net in held_out)
    return (f"On CI's sample {len(chosen) - len(unseen) - len(missed) + missed_unseen} of "
            f"{len(chosen) - len(unseen)} lie within it, and on the held-out nets {len(unseen) - missed_unseen} "
            f"of {len(unseen)}. ")


def report(units, results, errors, failures, wall, cores, rows=None, held_out=frozenset()):
    """reports/stage.md from one run of the whole set."""
    chosen = gated(errors)
    missed = misses(errors)
    held = [error for error in errors if error.model == "published" and error.status != "published"]
    thevenin = [error for error in errors if error.model == "thevenin"]
    ours, spice = seconds(results)
    nets = sum(len(unit["nets"]) for unit in units)
    unseen = sum(1 for unit in units for net in unit["nets"] if net["name"] in held_out)
    sets = (f"the {nets} nets" if not unseen else
            f"the {nets - unseen} nets of CI's sample and the {unseen} held-out nets")
    lines = [
        "# Stage",
        "",
        f"This report was generated by `{REPORT_COMMAND}` at {units[0]['corner']} on {cores_text(cores)} in {wall:.0f} s, "
        f"on {sets} of `{NETS}`.",
        "",
        "## Design",
        "",
        "The stage builds the net's wire from the technology LEF's layer RC at the layer's minimum width, as a "
        "line or as a trunk with named branches, cut into pi sections of at most one fortieth of the wire and "
        "never more than 10 um. The published delay and slew at every sink come from the driver arc's current "
        "source on the whole tree in our own solver, first with Liberty pin capacitances at the sinks, which "
        "gives each sink's slew, and then with each sink's receiver charge looked up at that slew. The Thevenin "
        "driver at the two effective capacitances of the wire's pi model, one matched for delay and one for "
        "slew, drives the same tree for the figures beside them.",
        "",
        "The reference of each net is a transistor-level stage in ngspice (`decks/stage_ref.sp`). Its driver and "
        "receivers are the kit's SPICE subcircuits, each receiver's output carries the fixed load of the "
        "receiver runs, and its wire has the same topology and sections with Magic's reference figures from "
        "`tests/cases/wire_rc_magic.csv`. Every figure is taken with `.meas`. The driver's other inputs sit at "
        "the side state of each output edge's trajectories. The bound is 5% or 2 ps, whichever is larger, on "
        "every sink's delay and slew.",
        "",
        "## Check",
        "",
        f"{len(chosen) - len(missed)} of {len(chosen)} published sink figures lie within the bound, and "
        f"{len(failures)} {'net' if len(failures) == 1 else 'nets'} could not be estimated. {_by_set(chosen, missed, held_out)}The arcs that the stage does not publish, whose current "
        "source is withheld or whose stage was left out after it missed this check, are measured as well "
        f"({len(held)} figures, {sum(1 for error in held if not error.within)} outside the bound) and are not "
        f"gated. The Thevenin and Ceff figures keep {sum(1 for error in thevenin if error.within)} of "
        f"{len(thevenin)} within the bound, reported and not gated. The worst figure of each driver arc and edge "
        "follows, with the Thevenin and Ceff worst on the same sinks and its share of the bound in brackets.",
        "",
        *_arc_rows(errors),
        "",
        *_left_out(errors),
        "Each net's worst share of the bound:",
        "",
        *_net_rows(units, errors, failures),
        "",
        *(class_section(rows) if rows else []),
        "## Cost",
        "",
        f"Our stages took {ours:.1f} CPU s over every net and both edges, and the ngspice sessions {spice:.1f} CPU s, "
        "each session with one load of the device models. Nets of like time scale share one deck and one "
        "transient. Our stages and the session of each deck ran side by side in the same worker.",
        "",
        *_time_rows(units, results),
        "",
    ]
    return "\n".join(lines)


def zero_section(results, found, outside, withheld, wall, cores):
    delay, slew = median(found["delay"]), median(found["slew"])
    cpu = sum(result["cpu_seconds"] for result in results)
    names = [_short(result["cell"]) for result in results]
    cells = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    return "\n".join([
        ZERO_HEADING, "",
        f"This section was generated by `{ZERO_COMMAND}` on {cores_text(cores)} in {wall:.0f} s ({cpu:.0f} CPU s). The "
        f"current source of every arc and edge of {cells} drives a lumped load at each input slew and load of the "
        "kit's own tables in our solver, and its delay and slew are compared with the kit's.",
        "",
        "| figure | points | median error | bound |", "|---|---|---|---|",
        f"| delay | {len(found['delay'])} | {delay * 100:.2f}% | {ZERO_MEDIAN:.0%} |",
        f"| slew | {len(found['slew'])} | {slew * 100:.2f}% | not gated |",
        "",
        f"{outside} points of the kit's tables lie outside the characterised slews or past the largest load of our "
        f"trajectories and are left out, and {withheld} points of arcs whose figures the stage does not publish "
        "(withheld current sources and arcs left out by the stage check) are not counted.",
        ""])


def with_section(text, new, heading=ZERO_HEADING):
    """The report with the section under heading replaced by new, up to the next section, so that the
    sections after it are kept, or with new added at its end."""
    return solver_check.with_section(text, new, heading)
