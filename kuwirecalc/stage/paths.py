"""Timed paths: chains of stages from a primary input's ramp to a path end, timed stage by stage with
the published current-source stage and checked against the whole path at transistor level."""

import re
import time as clock
import tomllib
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from ..cells import characterise, measure, receiver as runs
from ..kit import corner as find_corner, full_name
from ..ngspice import SpiceError, fill, run_session
from ..tech import lef, wires
from ..tools import DECKS, cores_text
from . import driver, receiver, stage, stage_check, wire

DECK = DECKS / "path_ref.sp"
PATHS = Path("tests/cases/paths.toml")
VERILOG = Path("tests/cases/paths.v")
DESIGN = "paths"
BOUND = 0.10                # share of the transistor-level arrival at each path end
FEWEST_STAGES = 4
MOST_STAGES = 8
PATH_KEYS = {"name", "input_slew", "end", "stage"}
PATH_OPTIONAL = {"sample"}
STAGE_KEYS = {"driver", "pin", "layer", "length"}
STAGE_OPTIONAL = {"sense", "trunk", "branches", "width", "next", "fanout"}
REPORT_COMMAND = "make paths-report (kuwirecalc paths --report reports/paths.md)"


class PathError(Exception):
    pass


# the paths file

@dataclass(frozen=True)
class PathStage:
    """One driver arc of a path and the net that it drives. The net's first sink is the next stage's
    input pin or the path's end; the others are side receivers."""
    instance: str
    net: str
    item: stage.Net


@dataclass(frozen=True)
class TimedPath:
    name: str
    sample: bool
    slew: float
    end: stage.Sink
    stages: tuple

    @property
    def input_port(self):
        return f"{self.name}_in"


def _pin_text(text, where):
    found = re.fullmatch(r"(\w+):(\w+)", str(text).strip())
    if not found:
        raise PathError(f"{where}: end {text!r} is not cell:pin")
    return full_name(found[1]), found[2]


def read_paths(path=PATHS):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    if set(data) != {"path"}:
        raise PathError(f"{path}: holds [[path]] tables only, not {sorted(set(data) - {'path'})}")
    found, names = [], set()
    for number, entry in enumerate(data["path"], 1):
        where = f"{path} [[path]] {number}"
        unknown, missing = set(entry) - PATH_KEYS - PATH_OPTIONAL, PATH_KEYS - set(entry)
        if unknown or missing:
            raise PathError(f"{where}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        name = entry["name"]
        if name in names or not re.fullmatch(r"[a-z]\w*", str(name)):
            raise PathError(f"{where}: the name {name!r} is used twice or is not a lower-case word")
        names.add(name)
        stages = entry["stage"]
        if not FEWEST_STAGES <= len(stages) <= MOST_STAGES:
            raise PathError(f"{where}: {len(stages)} stages, not {FEWEST_STAGES} to {MOST_STAGES}")
        try:
            slew = stage.quantity(entry["input_slew"], "s", f"{name}: input slew")
        except stage.StageError as error:
            raise PathError(f"{where}: {error}") from None
        end_cell, end_pin = _pin_text(entry["end"], where)

        # each stage's net, its first sink being the next stage's pin or the end
        built = []
        for index, part in enumerate(stages, 1):
            place = f"{where} stage {index}"
            unknown, missing = set(part) - STAGE_KEYS - STAGE_OPTIONAL, STAGE_KEYS - set(part)
            if unknown or missing:
                raise PathError(f"{place}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
            if index < len(stages):
                following = stages[index]
                next_cell, next_pin = full_name(following["driver"]), following["pin"]
            else:
                next_cell, next_pin = end_cell, end_pin
            first = f"{next_cell}:{next_pin}*1@{part.get('next', wire.TRUNK)}"
            try:
                item = stage.net(f"{name}_n{index}", part["driver"], part["pin"], entry["input_slew"], part["layer"],
                                 part["length"], [first] + list(part.get("fanout", [])), part.get("trunk"),
                                 part.get("branches", ()), part.get("sense", ""), part.get("width"))
            except (stage.StageError, wire.WireError, TypeError, AttributeError) as error:
                raise PathError(f"{place}: {error}") from None
            pins = sum(sink.count for sink in item.sinks)
            if pins > 4:
                raise PathError(f"{place}: a fanout of {pins} pins, more than 4")
            built.append(PathStage(f"{name}_s{index}", item.name, item))
        found.append(TimedPath(name, bool(entry.get("sample", False)), slew, stage.Sink(end_cell, end_pin, 1, wire.TRUNK),
                               tuple(built)))
    if not found:
        raise PathError(f"{path}: no path")
    return found


def chosen_paths(paths, names=(), sample=False):
    unknown = sorted(set(names) - {path.name for path in paths})
    if unknown:
        raise PathError(f"no path {', '.join(unknown)} in the paths file")
    chosen = [path for path in paths if (not names or path.name in names) and (path.sample or not sample)]
    if not chosen:
        raise PathError("no path chosen")
    return chosen


def driver_cells(paths):
    return sorted({part.item.driver for path in paths for part in path.stages})


def sink_cells(paths):
    return sorted({sink.cell for path in paths for part in path.stages for sink in part.item.sinks})


# the arcs and side states of the design

def flipped(edge):
    return "fall" if edge == "rise" else "rise"


def path_arcs(library, path):
    """Each stage's one driver arc."""
    found = []
    for part in path.stages:
        chosen = stage.arcs(library, part.item)
        if len(chosen) != 1:
            raise PathError(f"{path.name} {part.instance}: pin {part.item.pin} of {part.item.driver} has the arcs "
                            f"{', '.join(chosen)}; the stage must name its sense")
        found.append(chosen[0])
    return found


def output_edges(arcs, edge):
    """Each stage's output edge for an edge at the primary input."""
    found = []
    for arc in arcs:
        edge = edge if arc.endswith("positive_unate") else flipped(edge)
        found.append(edge)
    return found


def side_states(metas, cell, arc):
    """The arc's side levels, which must be the same for both output edges, because one netlist ties them."""
    states = {f"{entry['pin']}->{entry['output']} {entry['sense']}": entry["states"] for entry in metas[cell]["arcs"]}
    if arc not in states:
        raise PathError(f"the trajectory file of {cell} has no arc {arc}")
    if states[arc]["rise"] != states[arc]["fall"]:
        raise PathError(f"{cell} {arc}: its side levels differ between the edges ({states[arc]['rise']} and "
                        f"{states[arc]['fall']}), and one netlist ties one state")
    return states[arc]["rise"]


def read_metas(drivers, cells):
    return {cell: characterise.read_meta(Path(drivers) / f"{cell}.npz") for cell in cells}


# the path's timing

@dataclass(frozen=True)
class StageTiming:
    instance: str
    cell: str
    arc: str
    input_edge: str
    edge: str
    input_slew: float
    pin: tuple             # (delay, slew) at the driver's output pin, from the input threshold
    sinks: tuple           # (delay, slew) at each sink, from the input threshold, the next stage's first
    seconds: float


@dataclass(frozen=True)
class PathTiming:
    path: str
    edge: str              # at the primary input
    stages: tuple          # StageTiming, empty when not computed
    missing: tuple         # (cell, arc, output edge, status) of each stage that the stage does not publish

    @property
    def computed(self):
        return not self.missing

    @property
    def arrival(self):
        return sum(part.sinks[0][0] for part in self.stages)

    def missing_text(self):
        return ", ".join(f"{cell.split('__')[-1]} {arc} {edge} ({state})" for cell, arc, edge, state in self.missing)


def stage_timing(part, built, context, arc, edge, slew):
    """The published current-source stage of one arc and output edge at one input slew, with the
    driver's output pin watched beside the sinks."""
    started = clock.process_time()
    item = replace(part.item, slew=slew)
    source = driver.lookup(context.library, item.driver, arc, edge, model="current")
    nodes = [built.ends[sink.end] for sink in item.sinks]
    pins = [(node, context.pins[(sink.cell, sink.pin)][edge] * sink.count) for sink, node in zip(item.sinks, nodes)]
    network = stage.loaded(built.network, pins)
    span_wire = max(stage.wire_delays(network, range(len(network.nodes)), source.marks)[0])
    figures, _ = stage.current_figures(item, built, source, context, edge, nodes, span_wire, watched=[0])
    return StageTiming(part.instance, item.driver, arc, "", edge, slew, tuple(figures[-1]),
                       tuple(tuple(entry) for entry in figures[:-1]), clock.process_time() - started)


def time_path(path, edge, tech, context):
    """Stage by stage from the primary input's ramp, each stage's input slew being the previous stage's
    slew at its on-path sink. An edge whose chain meets an arc that the stage does not publish is not
    computed, and every such arc is named."""
    arcs = path_arcs(context.library, path)
    edges = output_edges(arcs, edge)
    missing = tuple((part.item.driver, arc, out, stage.status(part.item.driver, arc, out))
                    for part, arc, out in zip(path.stages, arcs, edges)
                    if stage.status(part.item.driver, arc, out) != "published")
    if missing:
        return PathTiming(path.name, edge, (), missing)
    slew, into, found = path.slew, edge, []
    for part, arc, out in zip(path.stages, arcs, edges):
        built = stage.build_wire(part.item, tech)
        try:
            timing = stage_timing(part, built, context, arc, out, slew)
        except (driver.DriverError, stage.StageError, receiver.ReceiverError) as error:
            raise PathError(f"{path.name} {part.instance} {edge}: {error}") from None
        found.append(replace(timing, input_edge=into))
        slew, into = timing.sinks[0][1], out
    return PathTiming(path.name, edge, tuple(found), ())



# the transistor-level reference

INPUT_START = stage_check.INPUT_START
HOLD = stage_check.HOLD
RETRIES = stage_check.RETRIES


def plan(paths, corner_name, library_path, build, kit):
    """One unit for each path: its stages with their arcs, side levels, Magic's wires and receivers."""
    corner = find_corner(corner_name)
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    rows = wires.read(stage_check.WIRES)
    drivers = Path(build) / "drivers" / "plain" / corner_name
    cells = driver_cells(paths)
    library = driver.read(library_path, cells, drivers)
    metas = read_metas(drivers, cells)
    everything = sorted(set(cells) | set(sink_cells(paths)))
    facts = {cell: characterise.cell_facts(kit, cell, corner_name) for cell in everything}
    tables = {cell: receiver.read(runs.table_path(build, "plain", corner_name, cell)) for cell in sink_cells(paths)}
    pins = stage.pin_capacitances(library_path, sink_cells(paths))
    units = []
    for path in paths:
        arcs = path_arcs(library, path)
        stages, fastest, settling = [], [], {edge: 0.0 for edge in driver.EDGES}
        slews = {edge: path.slew for edge in driver.EDGES}
        for part, arc in zip(path.stages, arcs):
            item = part.item
            built = stage_check.magic_wire(item, rows, corner.rc)
            sinks = []
            for index, entry in enumerate(item.sinks):
                if entry.pin not in tables[entry.cell].states or (entry.cell, entry.pin) not in pins:
                    raise PathError(f"{path.name} {part.instance}: {entry.cell} has no input pin {entry.pin}")
                sinks.append({"cell": entry.cell, "pin": entry.pin, "count": entry.count, "node": built.ends[entry.end],
                              "state": tables[entry.cell].states[entry.pin], "ports": facts[entry.cell].ports,
                              "outputs": facts[entry.cell].outputs, "load": tables[entry.cell].load})
            loads = [(built.ends[entry.end], max(pins[(entry.cell, entry.pin)].values()) * entry.count)
                     for entry in item.sinks]
            network = stage.loaded(built.network, loads)
            elmore, _ = stage.wire_delays(network, [sink["node"] for sink in sinks],
                                          driver.edge_marks(thresholds, "rise"))

            # the time scale that the tables expect of the chain
            for edge in driver.EDGES:
                tables_edge = driver.lookup(library, item.driver, arc, edge)
                output, settles = stage_check.expected(tables_edge, slews[edge], network.total_capacitance(),
                                                       max(elmore))
                fastest.append(output)
                settling[edge] += settles
                slews[edge] = output
            stages.append({"instance": part.instance, "cell": item.driver, "pin": item.pin, "arc": arc,
                           "output": arc.split("->")[1].split()[0], "ports": facts[item.driver].ports,
                           "state": side_states(metas, item.driver, arc), "nodes": list(built.network.nodes),
                           "resistors": [list(entry) for entry in built.network.resistors],
                           "capacitors": [(node, value) for node, _, value in built.network.capacitors],
                           "sinks": sinks})
        end = path.end
        full = thresholds.ramp(path.slew, True)
        units.append({
            "name": path.name, "path": path, "folder": str(Path(build) / "paths" / path.name), "corner": corner_name,
            "models": str(kit.models), "spice": str(kit.spice), "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "library": str(library_path), "drivers": str(drivers), "build": str(build),
            "techlef": str(kit.techlef(corner.rc)), "thresholds": asdict(thresholds), "slew": path.slew,
            "stages": stages, "end": {"cell": end.cell, "pin": end.pin},
            "step": stage_check.planned_step(min(fastest)),
            "stop": INPUT_START + full + HOLD * max(settling.values())})
    return units


def _levels(state):
    return {pin: "high" if level else "low" for pin, level in state.items()}


def copy_lines(unit, edge):
    """One copy of the path for one edge at the primary input: its input, every stage's driver, wire and
    side receivers, the end, and the arrival and slew at each stage's on-path sink."""
    tag = edge[0]
    marks = measure.Thresholds(**unit["thresholds"])
    vdd = unit["vdd"]
    rises = edge == "rise"
    full = marks.ramp(unit["slew"], rises)
    start, end = (0.0, vdd) if rises else (vdd, 0.0)
    lines = [f"* {unit['name']}, input {edge}",
             f"v_in{tag} in{tag} 0 pwl(0 {start} {INPUT_START:.6g} {start} {INPUT_START + full:.9g} {end})"]
    measures = []
    input_level = (marks.input_rise if rises else marks.input_fall) * vdd
    supplies = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB"}
    into, out_edge = f"in{tag}", edge
    for number, part in enumerate(unit["stages"], 1):
        node = lambda index, number=number: f"w{tag}{number}_{part['nodes'][index]}"
        out_edge = out_edge if part["arc"].endswith("positive_unate") else flipped(out_edge)

        # driver and wire
        connections = {**supplies, part["pin"]: into, **_levels(part["state"]), part["output"]: node(0)}
        lines.append(f"xd{tag}{number} {stage_check._instance(part['cell'], part['ports'], connections)}")
        for index, (a, b, value) in enumerate(part["resistors"]):
            lines.append(f"r{tag}{number}_{index} {node(a)} {node(b)} {value:.9g}")
        for index, (a, value) in enumerate(part["capacitors"]):
            lines.append(f"c{tag}{number}_{index} {node(a)} 0 {value:.9g}")

        # receivers; the first is the next stage, which the next turn places, unless this is the last
        last = number == len(unit["stages"])
        for index, sink in enumerate(part["sinks"]):
            if index == 0 and not last:
                continue
            at = node(sink["node"])
            for copy in range(sink["count"]):
                name = f"{tag}{number}_{index}_{copy}"
                connections = {**supplies, sink["pin"]: at, **_levels(sink["state"])}
                for output in sink["outputs"]:
                    connections[output] = f"o{name}_{output.lower()}"
                    lines.append(f"c_o{name}_{output.lower()} o{name}_{output.lower()} 0 {sink['load']:.9g}")
                lines.append(f"xr{name} {stage_check._instance(sink['cell'], sink['ports'], connections)}")

        # arrival and slew at the on-path sink
        at = node(part["sinks"][0]["node"])
        rising = out_edge == "rise"
        level = (marks.output_rise if rising else marks.output_fall) * vdd
        lower, upper = ((marks.slew_lower_rise, marks.slew_upper_rise) if rising
                        else (marks.slew_upper_fall, marks.slew_lower_fall))
        direction = "RISE" if rising else "FALL"
        measures.append(f".meas tran d_{tag}_{number} TRIG v(in{tag}) VAL={input_level:.6g} "
                        f"{'RISE' if rises else 'FALL'}=1 TARG v({at}) VAL={level:.6g} {direction}=1")
        measures.append(f".meas tran s_{tag}_{number} TRIG v({at}) VAL={lower * vdd:.6g} {direction}=1 "
                        f"TARG v({at}) VAL={upper * vdd:.6g} {direction}=1")
        into = at
    return lines, measures


def deck_text(unit):
    copies, measures = [], []
    for edge in driver.EDGES:
        lines, found = copy_lines(unit, edge)
        copies += lines + [""]
        measures += found
    return fill(DECK.read_text(), {
        "PATH": unit["name"], "CORNER": unit["corner"], "MODELS": unit["models"], "PROCESS": unit["process"],
        "SPICE": unit["spice"], "TEMP": unit["temp"], "VDD": unit["vdd"], "COPIES": "\n".join(copies).rstrip(),
        "MEASURES": "\n".join(measures), "STEP": f"{unit['step']:.6g}", "STOP": f"{unit['stop']:.9g}"})


def reference(session, unit):
    """The arrival and slew at each stage's on-path sink for both input edges, from one transient. The
    hold is doubled while a measurement fails, and the step is refined while it is coarser than the
    fastest measured slew allows; a path end that never crosses after the last retry is an error."""
    count = len(unit["stages"])
    names = [f"{kind}_{edge[0]}_{number}" for edge in driver.EDGES for number in range(1, count + 1) for kind in "ds"]
    marks = measure.Thresholds(**unit["thresholds"])
    step, stop = unit["step"], unit["stop"]
    for attempt in range(RETRIES + 1):
        characterise.transient(session, step, stop)
        found = stage_check.measured(session.lines, names)
        session.clear()
        failed = sorted(name for name, value in found.items() if value is None)
        slews = [abs(value) / marks.derate for name, value in found.items() if name[0] == "s" and value is not None]
        coarse = bool(slews) and not stage_check.fine_enough(step, slews)
        if not failed and not coarse:
            break
        tried = (step, stop)
        if failed:
            stop = INPUT_START + 2 * (stop - INPUT_START)
        if coarse:
            step = stage_check.planned_step(min(slews))
    else:
        if failed:
            raise PathError(f"{unit['name']}: measurements {', '.join(failed)} never crossed their thresholds "
                            f"within {tried[1]:.4g} s")
        raise PathError(f"{unit['name']}: the print step {tried[0]:.4g} s stayed coarser than "
                        f"{stage_check.SLEW_SHARE:.3g} of the fastest slew, {min(slews):.4g} s")
    return {edge: [(found[f"d_{edge[0]}_{number}"], abs(found[f"s_{edge[0]}_{number}"]) / marks.derate)
                   for number in range(1, count + 1)] for edge in driver.EDGES}


# the work unit: our path timing, then ngspice on the same path

def context_of(unit):
    path = unit["path"]
    return stage.context(unit["library"], unit["drivers"], unit["build"], unit["corner"], driver_cells([path]),
                         sink_cells([path]))


def ours(unit):
    started = clock.process_time()
    context = context_of(unit)
    tech = lef.read(unit["techlef"])
    timings = [time_path(unit["path"], edge, tech, context) for edge in driver.EDGES]
    return {"timings": timings, "seconds": clock.process_time() - started}


def run(unit):
    estimate = ours(unit)

    def work(session):
        try:
            return reference(session, unit)
        except SpiceError as error:
            raise PathError(f"{unit['name']}: {error}") from None

    summary = run_session(unit["folder"], unit["name"], "path_ref.sp", deck_text(unit), work)
    return {**summary, "ours": estimate}


# the gate

@dataclass(frozen=True)
class EndError:
    path: str
    edge: str               # at the primary input
    stages: int
    reference: float        # s, ngspice's arrival at the path end
    value: object           # s, our arrival, None where not computed
    missing: str = ""

    @property
    def computed(self):
        return self.value is not None

    @property
    def relative(self):
        return (self.value - self.reference) / self.reference

    def share(self):
        return abs(self.relative) / BOUND

    @property
    def within(self):
        return self.share() <= 1.0


def compare(units, results):
    """Each path end's arrival against ngspice's, both edges."""
    found = []
    for unit, result in zip(units, results):
        for timing in result["ours"]["timings"]:
            reference_value = result["points"][timing.edge][-1][0]
            if reference_value is None or reference_value <= 0:
                raise PathError(f"{unit['name']} {timing.edge}: ngspice gives no arrival at the path end")
            found.append(EndError(unit["name"], timing.edge, len(unit["stages"]), float(reference_value),
                                  timing.arrival if timing.computed else None, timing.missing_text()))
    return found


def ranked(errors):
    """The computed path ends, worst first; ties go by path and edge, so that the order is fixed."""
    chosen = [error for error in errors if error.computed]
    return sorted(chosen, key=lambda error: (-error.share(), error.path, error.edge))


def worst(errors):
    chosen = ranked(errors)
    if not chosen:
        raise PathError("no computed path end to choose the worst of")
    return chosen[0]


def misses(errors):
    return [error for error in ranked(errors) if not error.within]


def summary(errors):
    lines = []
    for error in errors:
        if error.computed:
            lines.append(f"{error.path} {error.edge}: {error.value * 1e12:.2f} ps against ngspice's "
                         f"{error.reference * 1e12:.2f} ps, {error.relative * 100:+.2f}% "
                         f"({error.share():.2f} of the bound)")
        else:
            lines.append(f"{error.path} {error.edge}: not computed, because it uses {error.missing}; ngspice "
                         f"gives {error.reference * 1e12:.2f} ps")
    return lines


# the netlist

def _constant(level):
    return "1'b1" if level else "1'b0"


def receiver_instances(stage_unit, last, end_instance, next_instance):
    """(instance, sink index, sink) of every pin on a stage's net: the on-path sink first, then each copy
    of each side receiver, numbered from 1."""
    found = [(end_instance if last else next_instance, 0, stage_unit["sinks"][0])]
    for index, sink in enumerate(stage_unit["sinks"][1:], 1):
        found += [(f"{stage_unit['instance']}_r{index}_{copy + 1}", index, sink) for copy in range(sink["count"])]
    return found


def stage_sinks(unit, number):
    """The receiver instances of the number'th stage (from 1) of a planned path."""
    stages = unit["stages"]
    last = number == len(stages)
    following = None if last else stages[number]["instance"]
    return receiver_instances(stages[number - 1], last, f"{unit['name']}_end", following)


def _connections(cell, ports, found):
    signals = [port for port in ports if port not in {"VPWR", "VGND", "VPB", "VNB"}]
    missing = [port for port in signals if port not in found]
    if missing:
        raise PathError(f"{cell}: no net for ports {missing}")
    return ", ".join(f".{port}({found[port]})" for port in signals)


def verilog(units):
    """The design of every planned path: one input port per path, each stage's driver with its side pins
    tied, and every receiver's outputs left open, since no arc past a path end is timed."""
    ports = [unit["path"].input_port for unit in units]
    lines = [f"// The timed paths of {PATHS}, written from it by kuwirecalc paths --write-verilog.",
             f"module {DESIGN} ({', '.join(ports)});", *[f"  input {port};" for port in ports]]
    for unit in units:
        lines += [f"  wire {part.net};" for part in unit["path"].stages]
    for unit in units:
        lines.append("")
        into = unit["path"].input_port
        for number, (part, planned) in enumerate(zip(unit["path"].stages, unit["stages"]), 1):
            found = {planned["pin"]: into, planned["output"]: part.net,
                     **{pin: _constant(level) for pin, level in planned["state"].items()}}
            lines.append(f"  {planned['cell']} {planned['instance']} "
                         f"({_connections(planned['cell'], planned['ports'], found)});")
            for instance, index, sink in stage_sinks(unit, number):
                if index == 0 and number < len(unit["stages"]):
                    continue
                found = {sink["pin"]: part.net, **{pin: _constant(level) for pin, level in sink["state"].items()},
                         **{pin: "" for pin in sink["outputs"]}}
                lines.append(f"  {sink['cell']} {instance} ({_connections(sink['cell'], sink['ports'], found)});")
            into = part.net
    return "\n".join(lines + ["endmodule", ""])


def check_verilog(units, path, whole):
    """The committed netlist against the one that the plan writes: equal on the whole set, and holding
    every line of the chosen paths otherwise."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no such file; kuwirecalc paths --write-verilog writes it")
    committed = path.read_text()
    written = verilog(units)
    if whole and committed != written:
        raise PathError(f"{path} is not the netlist that {PATHS} gives; write it again with kuwirecalc paths "
                        "--write-verilog")
    lines = set(committed.splitlines())
    missing = [line for line in written.splitlines()[1:] if line.startswith("  ") and line not in lines]
    if missing:
        raise PathError(f"{path} lacks {len(missing)} lines of the chosen paths, the first {missing[0].strip()!r}")


# the report

def _ps(value):
    return "" if value is None else f"{value * 1e12:.2f}"


def _against(value, reference):
    return f"{_ps(value)} ({(value - reference) / reference * 100:+.2f}%)"


def end_rows(errors, sdf_ends, peer_ends, calculators):
    """One row for each path end and edge, worst first, then the ends not computed."""
    header = ("| path | input edge | stages | ngspice (ps) | ours (ps) | error | share of bound | OpenSTA on our SDF (ps) | "
              + " | ".join(f"OpenSTA {name} on our SPEF (ps)" for name in calculators) + " |")
    lines = [header, "|" + "---|" * (8 + len(calculators))]
    for error in ranked(errors) + [error for error in errors if not error.computed]:
        key = (error.path, error.edge)
        peers = " | ".join(_against(peer_ends[name][key], error.reference) for name in calculators)
        if error.computed:
            lines.append(f"| {error.path} | {error.edge} | {error.stages} | {_ps(error.reference)} | {_ps(error.value)} | "
                         f"{error.relative * 100:+.2f}% | {error.share():.2f} | {_ps(sdf_ends[key])} | {peers} |")
        else:
            lines.append(f"| {error.path} | {error.edge} | {error.stages} | {_ps(error.reference)} | not computed | | | "
                         f"{_ps(sdf_ends[key])} (Liberty, no wire) | {peers} |")
    return lines


def stage_delays(units, results):
    """Each computed stage's delay, ours and ngspice's, the latter being the difference of its arrivals at
    consecutive on-path sinks, which holds because the input and output thresholds are both at the middle."""
    found = []
    for unit, result in zip(units, results):
        marks = measure.Thresholds(**unit["thresholds"])
        if len({marks.input_rise, marks.input_fall, marks.output_rise, marks.output_fall}) != 1:
            raise PathError(f"{unit['name']}: the input and output delay thresholds differ, so a stage's delay "
                            "is not the difference of the arrivals")
        for timing in result["ours"]["timings"]:
            before = 0.0
            for number, (figures, measured) in enumerate(zip(timing.stages, result["points"][timing.edge]), 1):
                found.append((unit["name"], timing.edge, number, figures, figures.sinks[0][0], measured[0] - before,
                              measured))
                before = measured[0]
    return found


def stage_rows(units, results):
    """Each computed path's stages: the stage delay and the arrival and slew at its on-path sink, ours
    against ngspice's."""
    lines = ["| path | input edge | stage | driver arc | output edge | input slew (ps) | stage delay, ours (ps) | "
             "stage delay, ngspice (ps) | stage error | arrival, ngspice (ps) | slew, ours (ps) | slew, ngspice (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, edge, number, figures, ours, theirs, measured in stage_delays(units, results):
        lines.append(f"| {name} | {edge} | {number} | {figures.cell.split('__')[-1]} {figures.arc} | {figures.edge} | "
                     f"{_ps(figures.input_slew)} | {_ps(ours)} | {_ps(theirs)} | {(ours - theirs) / theirs * 100:+.2f}% | "
                     f"{_ps(measured[0])} | {_ps(figures.sinks[0][1])} | {_ps(measured[1])} |")
    return lines


def path_rows(units):
    lines = ["| path | CI sample | input slew (ps) | end | stages |", "|---|---|---|---|---|"]
    for unit in units:
        path = unit["path"]
        stages = ", ".join(f"{part.item.driver.split('__')[-1]} {part.item.pin} into "
                           f"{part.item.topology.length:g} um of {part.item.layer}" for part in path.stages)
        lines.append(f"| {path.name} | {'yes' if path.sample else 'no'} | {_ps(path.slew)} | "
                     f"{path.end.cell.split('__')[-1]}:{path.end.pin} | {stages} |")
    return lines


def report(units, results, errors, peer, sdf_ends, peer_ends, wall, cores, calculators):
    """reports/paths.md from one run of the whole set."""
    computed = ranked(errors)
    missed = misses(errors)
    missing = [error for error in errors if not error.computed]
    ours_seconds = sum(result["ours"]["seconds"] for result in results)
    spice_seconds = sum(result["cpu_seconds"] for result in results)
    largest = max(abs(row[5] - row[4]) for row in peer["rows"])
    bad = worst(errors)
    delays = stage_delays(units, results)
    share = lambda entry: abs(entry[4] - entry[5]) / max(stage_check.BOUND_SHARE * entry[5], stage_check.BOUND_FLOOR)
    outside = [entry for entry in delays if share(entry) > 1.0]
    bad_stage = max(delays, key=share)
    lines = [
        "# Timed paths",
        "",
        f"This report was generated by `{REPORT_COMMAND}` at {units[0]['corner']} on {cores_text(cores)} in {wall:.0f} s, "
        f"on the {len(units)} paths of `{PATHS}` with OpenSTA {peer['version']}.",
        "",
        "## Design",
        "",
        f"Each path of `{PATHS}` starts at its own primary input of the design `{VERILOG}` and chains "
        f"{FEWEST_STAGES} to {MOST_STAGES} driver cells through wires to a receiver pin at its end. Every net names "
        "its layer, length and topology, and its side receivers hang on it as real cell pins. Every side input of a "
        "cell on a path is tied to the levels of its arc's slowest side state, in which the current source was "
        "sampled, and every other input of a receiver is tied to the state of its receiver tables. The netlist is "
        f"written from the paths file, and a run fails unless the committed netlist is the one that it writes.",
        "",
        "Our path timing runs stage by stage from the primary input's ramp, each stage being the published "
        "current-source stage of its driver arc into its net, and each stage's input slew being the slew that "
        "the previous stage gave at its on-path sink. The arrival at the path end is the sum of the stage delays, "
        "each from the stage's input threshold to its on-path sink. An edge whose chain uses an arc that the "
        "stage does not publish, because its current source is withheld or its stage was left out, is not "
        "computed and names the arc.",
        "",
        f"The reference of each path is the whole path at transistor level in ngspice (`{DECK.relative_to(DECK.parents[1])}`), "
        "one copy for each edge at the primary input, with the kit's cells, wires from Magic's reference figures "
        f"in `{stage_check.WIRES}` and the receivers' outputs at the receiver runs' load. The gate is {BOUND:.0%} of "
        "ngspice's arrival at every path end on both edges.",
        "",
        "`peers/sdf.py` writes the design's SDF from the same solves, one IOPATH for each stage's arc from the input "
        "threshold to the driver's output pin and one INTERCONNECT from the output pin to each sink, at a time scale "
        "of 1 ps. `tcl/sta_paths.tcl` reads our plain Liberty, the netlist and the SDF into OpenSTA and prints the "
        "arrival of both edges at every stage's on-path sink. The same script reads our SPEF of every net in place of "
        f"the SDF, once for each of OpenSTA's calculators {' and '.join(calculators)}, each in a session of its own. "
        "A session whose log holds any line other than its figures, a warning above all, fails the run.",
        "",
        "## Paths",
        "",
        *path_rows(units),
        "",
        "## Path ends",
        "",
        f"{len(computed) - len(missed)} of the {len(computed)} computed path ends lie within {BOUND:.0%} of ngspice, "
        f"and the worst is {bad.path} on a {bad.edge} input at {bad.relative * 100:+.2f}%, {bad.share():.2f} of the "
        f"bound. {len(missing)} path ends are not computed. OpenSTA's arrival on our SDF equals our sum at every "
        f"on-path sink of the computed ends within {largest * 1e12:.4f} ps, against an allowance of "
        f"{peer['allowance'] * 1e12:g} ps for each stage up to the pin. Where an end is not computed, the SDF leaves "
        "the edges of its chain empty, so that OpenSTA's figure there comes from our Liberty at the pins' capacitance "
        "with no wire. The figures from OpenSTA on our SPEF give each error "
        "against ngspice in brackets, reported and not gated.",
        "",
        *end_rows(errors, sdf_ends, peer_ends, calculators),
        "",
    ]
    for error in missing:
        lines.append(f"{error.path} on a {error.edge} input is not computed, because it uses {error.missing}.")
    lines += [
        "",
        "## Stages",
        "",
        "Each computed stage's delay follows, ours against ngspice's, with ngspice's arrival and both slews at the "
        "stage's on-path sink. A stage's delay inside a path is not gated, because its input is the previous "
        f"stage's waveform and not a ramp. {len(outside)} of the {len(delays)} stage delays lie outside the stage's "
        f"bound of {stage_check.BOUND_SHARE:.0%} or {stage_check.BOUND_FLOOR * 1e12:g} ps, and the worst is stage {bad_stage[2]} of {bad_stage[0]} on a {bad_stage[1]} input, "
        f"{bad_stage[3].cell.split('__')[-1]} {bad_stage[3].arc} {bad_stage[3].edge}, at "
        f"{(bad_stage[4] - bad_stage[5]) / bad_stage[5] * 100:+.2f}%.",
        "",
        *stage_rows(units, results),
        "",
        "## Cost",
        "",
        f"Our path timing took {ours_seconds:.1f} CPU s over every path and edge, the ngspice sessions "
        f"{spice_seconds:.1f} CPU s, OpenSTA on our SDF {peer['seconds']['sdf']:.1f} CPU s and on our SPEF "
        + " and ".join(f"{peer['seconds'][name]:.1f} CPU s with {name}" for name in calculators) + ".",
        "",
        "| path | our timing (CPU s) | ngspice session (CPU s) |", "|---|---|---|",
        *[f"| {unit['name']} | {result['ours']['seconds']:.1f} | {result['cpu_seconds']:.1f} |"
          for unit, result in zip(units, results)],
        "",
    ]
    return "\n".join(lines)
