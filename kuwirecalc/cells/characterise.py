"""NLDM delay and slew tables and pin capacitance of a cell, from one ngspice session per unit."""

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from ..kit import corner as find_corner, full_name, kit as find_kit
from ..ngspice import SpiceError, fill, run_session, run_units
from ..tools import DECKS
from . import grids, kitlib, measure, netlists, output
from .logic import arcs as find_arcs

DECK = DECKS / "arc.sp"
SUPPLIES = {"VPWR", "VPB", "VGND", "VNB"}

# An output counts as settled within this share of the swing of its rail.
SETTLED = 0.005
# The hold after each edge doubles up to this many times before the point is an error.
RETRIES = 6
# largest step as a share of the output's transition: tables, tables whose output edges are kept for
# the current source, and playback
STEP_SHARE = 1 / 25
KEPT_STEP_SHARE = 1 / 50
PLAYBACK_STEP_SHARE = 1 / 100
# Cells whose current source misses at KEPT_STEP_SHARE keep their edges at this finer share.
# a221oi_2's C1->Y fall came out 5.05% early into 200 um of li1 at a 50th, against 4.67% at a hundredth.
FINER_KEPT = {"sky130_fd_sc_hd__a221oi_2": 1 / 100}
# s, the largest print step at the first load of each input slew
FIRST_CEILING = 5e-12
# s, hold at the first load of each input slew, and the least hold after that
FIRST_HOLD = 1e-9
LEAST_HOLD = 0.05e-9
# the hold's margin over the last settling, and its least length in the last slowest output slew
HOLD_MARGIN = 1.25
HOLD_TRANSITIONS = 4.0
# A unit of one arc and side state is split by input slew past this many model loads' worth of transients.
UNIT_LOADS = 20
# netlist kinds whose output edges and output runs are kept for the current-source driver
KEPT_KINDS = {"plain"}
# samples of a kept output edge: evenly spaced in time and over the input ramp, at each percent of
# the swing, and at times from the ramp's start that grow by a fixed ratio
UNIFORM_SAMPLES = 160
RAMP_SAMPLES = 40
PROGRESS_LEVELS = np.linspace(0.01, 0.99, 99)
FIRST_OFFSET, OFFSET_RATIO = 0.05e-12, 1.04
# An edge's kept window ends this share of the swing from its final rail.
KEPT_BAND = 0.001


class CharacteriseError(Exception):
    pass


@dataclass
class Unit:
    cell: str
    corner: str
    kind: str
    netlist: str
    folder: str
    models: str
    process: str
    vdd: float
    temp: float
    ports: list
    inputs: list
    outputs: list
    arcs: list
    thresholds: dict
    points: list
    drivers: str = ""
    pairs: list = None
    label: str = ""
    # steps this many times finer, for a reference run of the step rule
    refinement: float = 1.0

    def __post_init__(self):
        # every arc and side state of the cell unless the unit names some
        if self.pairs is None:
            self.pairs = [(arc_index, state_index) for arc_index, arc in enumerate(self.arcs)
                          for state_index in range(len(arc["states"]))]
        self.pairs = [tuple(pair) for pair in self.pairs]

    @property
    def name(self):
        return f"{self.cell}.{self.corner}.{self.kind}{self.label}"


def input_lines(inputs):
    """The level parameters and the PWL source of every input, each ramping up at t1 and down at t2."""
    levels, sources = [], []
    for pin in inputs:
        low, high = f"lo_{pin.lower()}", f"hi_{pin.lower()}"
        levels.append(f".param {low}=0 {high}=0")
        sources.append(f"v_{pin.lower()} {pin} 0 pwl(0 {{{low}}} {{t1}} {{{low}}} {{t1+full}} {{{high}}} "
                       f"{{t2}} {{{high}}} {{t2+full}} {{{low}}})")
    return levels, sources


def side_levels(inputs, arc, state, vdd, input_rising=True):
    """Parameter values that ramp the arc's pin and hold every other input at its side state. A
    falling input starts high, so that its first ramp is the fall."""
    levels = {}
    for pin in inputs:
        low, high = ((0.0, vdd) if input_rising else (vdd, 0.0)) if pin == arc["pin"] else (vdd * state[pin],) * 2
        levels[f"lo_{pin.lower()}"], levels[f"hi_{pin.lower()}"] = low, high
    return levels


def deck_text(unit):
    levels, sources = input_lines(unit.inputs)
    loads = [f"c_{pin.lower()} {pin} 0 {{cload}}" for pin in unit.outputs]
    return fill(DECK.read_text(), {
        "CELL": unit.cell, "CORNER": unit.corner, "KIND": unit.kind, "MODELS": unit.models,
        "PROCESS": unit.process, "NETLIST": unit.netlist, "TEMP": unit.temp, "VDD": unit.vdd,
        "LEVELS": "\n".join(levels), "SOURCES": "\n".join(sources), "PINS": " ".join(unit.ports),
        "LOADS": "\n".join(loads),
    })


def settle_time(time_axis, voltage, start, stop, rail, vdd):
    """Time after start at which the waveform last lay outside the settled band of its rail."""
    keep = (time_axis >= start) & (time_axis <= stop)
    outside = np.flatnonzero(np.abs(voltage[keep] - rail) > SETTLED * vdd)
    return (time_axis[keep][outside[-1]] - start) if outside.size else 0.0


def measure_edge(axis, driven, output, vdd, marks, rising, input_rising, start):
    """Delay and table slew of the output edge that the input edge starting at start makes."""
    share = marks.input_rise if input_rising else marks.input_fall
    reference = measure.crossing(axis, driven, share * vdd, input_rising, start)
    if reference is None:
        raise CharacteriseError(f"input never crosses {share:.0%} on its {'rising' if input_rising else 'falling'} edge")
    delay_share = marks.output_rise if rising else marks.output_fall
    lower, upper = (marks.slew_lower_rise, marks.slew_upper_rise) if rising else (marks.slew_lower_fall, marks.slew_upper_fall)
    found = measure.edge(axis, output, vdd, rising, start, reference, (delay_share, lower, upper))
    if found is None:
        raise CharacteriseError(f"output never crosses a threshold on its {'rising' if rising else 'falling'} edge")
    return found[0], found[1] / marks.derate


def measure_transient(axis, driven, output, current, vdd, marks, first_rising, t1, t2, stop):
    """Both output edges and both input charges of a waveform whose input rises at t1 and falls at t2.

    Edges are keyed by the output's direction and hold (delay, table slew); charges are what the
    input source delivers on its rise and draws on its fall.
    """
    return {("rise" if first_rising else "fall"): measure_edge(axis, driven, output, vdd, marks, first_rising, True, t1),
            ("fall" if first_rising else "rise"): measure_edge(axis, driven, output, vdd, marks, not first_rising,
                                                                False, t2),
            "charge_rise": measure.charge(axis, current, t1, t2),
            "charge_fall": -measure.charge(axis, current, t2, stop)}


def print_step(transition, ceiling=None, share=PLAYBACK_STEP_SHARE):
    """Print step, which ngspice also takes as its largest internal step: a share of the output's
    transition time, and no less than 0.5 ps. Output crossings are interpolated between printed
    points, so the output's own time scale sets the error. The transition is the output slew of the
    next smaller load at the same input slew. At the first load only the input ramp is known, and
    the output may switch much faster than a slow input, so there the step is held to
    FIRST_CEILING as well.

    Characterisation takes STEP_SHARE, or KEPT_STEP_SHARE where it keeps the output edges for the
    current source, and playback the finer PLAYBACK_STEP_SHARE. STEP_SHARE was chosen by its error on
    the whole grid of every cell in both netlist kinds, which reports/characterisation.md gives."""
    step = max(transition * share, 0.5e-12)
    return step if ceiling is None else min(step, ceiling)


def transient(session, step, stop):
    """Runs one transient. ngspice stops with 'timestep too small' when a ramp corner lies within a
    rounding error of its step grid, which the previous transient of the session can set up. Such
    a transient is run once more with a step 2% shorter, which moves the grid off the corner."""
    try:
        session.tran(step, stop)
    except SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
        session.retried += 1
        session.tran(step * 0.98, stop)


def trajectory(axis, output, vdd, rising, start, stop, reference, ramp):
    """One output edge between start and stop, resampled, with time taken from reference.

    Samples lie evenly in time up to where the output is within KEPT_BAND of its final rail, evenly
    over the input ramp, at each crossing of PROGRESS_LEVELS of the swing, and at offsets from the
    ramp's start that grow geometrically, with the stop time last, so that a kept edge always ends
    where the transient showed it settled. The geometric offsets keep the first picoseconds of a
    slow edge, where the output's kick and the cell's first current lie, as finely as a fast one's.
    """
    keep = (axis >= start) & (axis <= stop)
    time, voltage = axis[keep], output[keep]
    final = vdd if rising else 0.0
    outside = np.flatnonzero(np.abs(voltage - final) > KEPT_BAND * vdd)
    end = time[min(outside[-1] + 1, time.size - 1)] if outside.size else time[0]
    count = math.ceil(math.log(max((stop - start) / FIRST_OFFSET, 1.0)) / math.log(OFFSET_RATIO))
    offsets = FIRST_OFFSET * OFFSET_RATIO ** np.arange(count)
    samples = [np.linspace(start, max(end, start + (stop - start) / UNIFORM_SAMPLES), UNIFORM_SAMPLES),
               np.linspace(start, min(start + ramp, stop), RAMP_SAMPLES), start + offsets[offsets < stop - start], [stop]]
    for share in PROGRESS_LEVELS:
        found = measure.crossing(time, voltage, share * vdd if rising else (1 - share) * vdd, rising, start)
        if found is not None:
            samples.append([found])
    times = np.unique(np.concatenate(samples))

    # The current source differentiates these samples, and a straight line between ngspice's points
    # has a slope that jumps at every point, so the edge is resampled on a cubic spline through them.
    distinct = np.concatenate(([True], np.diff(axis) > 0))
    return times - reference, CubicSpline(axis[distinct], output[distinct])(times)


def ramp_pwl(t1, full, vdd, input_rising):
    """The switching input's PWL vector, one ramp from t1, as `alter @source[pwl]` takes it."""
    start, end = (0.0, vdd) if input_rising else (vdd, 0.0)
    pairs = ((0.0, start), (t1, start), (t1 + full, end))
    return "[ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in pairs) + " ]"


def simulate_edge(session, unit, arc, loads, input_rising, full, hold, step):
    """One transient of one input edge from the DC operating point before it, with the hold after
    the edge doubled until the output settles at its final rail. Returns the waveforms and times."""
    vdd = unit.vdd
    t1 = 20 * step
    output_high = input_rising == (arc["sense"] == "positive_unate")
    for attempt in range(RETRIES + 1):
        stop = t1 + full + hold
        session.alter_devices({**loads, f"@v_{arc['pin'].lower()}[pwl]": ramp_pwl(t1, full, vdd, input_rising)})
        transient(session, step, stop)
        waves = {"time": session.vector("time"), "driven": session.vector(arc["pin"].lower()),
                 "output": session.vector(arc["output"].lower()),
                 "current": session.vector(f"v_{arc['pin'].lower()}#branch")}
        session.clear()
        if waves["time"][-1] < stop - step / 2:
            raise SpiceError(f"waveform ends at {waves['time'][-1]:.4g} s, before the stop time {stop:.4g} s")
        if abs(waves["output"][-1] - (vdd if output_high else 0.0)) <= SETTLED * vdd:
            return waves, t1, stop
        hold *= 2
    raise CharacteriseError(f"output {arc['output']} did not settle within a hold of {hold / 2:.3g} s")


def simulate_point(session, unit, arc, state, slew, load, hold, step, keep=False):
    """Both edges at one slew and load, each in a transient of its own from the DC operating point
    before it. One transient with both edges would start its second edge from whatever the hold left
    on the cell's internal nodes, and a stack node of a221oi_2 still moved its rise slew by 5% after
    64 ns. The output's settling after each ramp is kept, for the hold of the next load.

    Only the load capacitors and the switching input's PWL are altered here, in place and with no
    reset, so the session must already hold the arc's side levels (run_pair sets them). With keep,
    the point also holds each output edge resampled, under "waveforms"."""
    marks = measure.Thresholds(**unit.thresholds)
    vdd = unit.vdd
    full = marks.ramp(slew, True)
    if abs(marks.ramp(slew, False) - full) > 1e-6 * full:
        raise CharacteriseError("rise and fall slew thresholds differ; the deck has one ramp for both")
    loads = {f"c_{pin.lower()}": f"{load:.9g}" for pin in unit.outputs}
    point, waveforms, settles = {}, {}, []
    for input_rising in (True, False):
        waves, t1, stop = simulate_edge(session, unit, arc, loads, input_rising, full, hold, step)
        rising = input_rising == (arc["sense"] == "positive_unate")
        edge = "rise" if rising else "fall"
        point[edge] = measure_edge(waves["time"], waves["driven"], waves["output"], vdd, marks, rising, input_rising, t1)
        charge = measure.charge(waves["time"], waves["current"], t1, stop)
        point["charge_rise" if input_rising else "charge_fall"] = charge if input_rising else -charge
        settles.append(settle_time(waves["time"], waves["output"], t1 + full, stop, vdd if rising else 0.0, vdd))
        if keep:
            # time from the input's delay threshold, as the driver model takes it
            share = marks.input_rise if input_rising else 1 - marks.input_fall
            waveforms[edge] = trajectory(waves["time"], waves["output"], vdd, rising, t1, stop, t1 + share * full, full)
    point["settle"] = max(settles)
    if keep:
        point["waveforms"] = waveforms
    return point


def first_hold(previous, load):
    """The hold after an edge, from the previous load at this slew: the settling that it showed
    after the input's ramp with a margin, and no less than HOLD_TRANSITIONS of its slower output
    slew, grown in proportion to the load. previous is (settle, load, slower output slew).

    On nand3_1 the settling after the ramp lay at 0 to 3.8 output slews, and it grows by more than
    the load between small loads, where the slope of settling against load is steeper than its
    ratio. A hold that proves short is doubled by simulate_point, which costs the whole transient
    again, so the guess errs long.
    """
    if previous is None:
        return FIRST_HOLD
    settle, last_load, transition = previous
    return max(LEAST_HOLD, max(load / last_load, 1.0) * max(HOLD_MARGIN * settle, HOLD_TRANSITIONS * transition))


def step_share(unit):
    """The unit's largest step as a share of the output slew. The current source differentiates the
    kept edges, which a 25th of the slew left too coarse for it (xor2_4's stage on n25 of the stage
    check came out 5 ps early), so a unit that keeps them takes a finer share."""
    if not unit.drivers:
        return STEP_SHARE / unit.refinement
    return FINER_KEPT.get(unit.cell, KEPT_STEP_SHARE) / unit.refinement


def run_pair(session, unit, arc_index, state_index, waveforms):
    """Every point of the unit at one arc and side state. The side levels are parameters, so they
    take effect at the one reset here; between points only the load and the switching PWL change."""
    marks = measure.Thresholds(**unit.thresholds)
    arc = unit.arcs[arc_index]
    state = arc["states"][state_index]
    session.alter(side_levels(unit.inputs, arc, state, unit.vdd))
    results, previous, first = [], {}, None
    for slew, load in sorted(unit.points):
        last = previous.get(slew)
        hold = first_hold(last and (last[0], last[1], last[3]), load)
        grown = bool(last) and load >= last[1]
        # the output slew of a smaller load at this input slew; at the first load, the ramp or the
        # first load's output slew at a faster input, whichever is shorter
        transition = last[2] if grown else min(marks.ramp(slew, True), first or math.inf)
        where = (f"{unit.cell} arc {arc['pin']}->{arc['output']} ({arc['sense']}, side "
                 f"{state or 'none'}) at slew {slew:.4g} s, load {load:.4g} F")
        try:
            point = simulate_point(session, unit, arc, state, slew, load, hold,
                                   print_step(transition, None if grown else FIRST_CEILING / unit.refinement,
                                              step_share(unit)),
                                   keep=bool(unit.drivers))
        except (SpiceError, CharacteriseError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
        if unit.drivers:
            waveforms[(arc_index, state_index, slew, load)] = point.pop("waveforms")
        fastest = min(point["rise"][1], point["fall"][1]) * marks.derate
        slowest = max(point["rise"][1], point["fall"][1]) * marks.derate
        if not grown:
            first = fastest
        previous[slew] = (point["settle"], load, fastest, slowest)
        results.append({"arc": arc_index, "state": state_index, "slew": slew, "load": load, **point})
    return results


def waveform_key(arc_index, state_index, slew, load, edge):
    return f"{arc_index}/{state_index}/{slew:.9g}/{load:.9g}/{edge}"


def run(unit):
    """Work of one unit: its points at each of its arcs and side states, in one ngspice session.
    With drivers, the unit's kept output edges go to waveforms.npz in its folder."""
    unit = Unit(**unit)

    def work(session):
        results, waveforms = [], {}
        for arc_index, state_index in unit.pairs:
            results += run_pair(session, unit, arc_index, state_index, waveforms)
        if unit.drivers:
            arrays = {}
            for (arc_index, state_index, slew, load), edges in waveforms.items():
                for edge, (time, voltage) in edges.items():
                    key = waveform_key(arc_index, state_index, slew, load, edge)
                    arrays[f"{key}/time"], arrays[f"{key}/voltage"] = time, voltage
            np.savez(Path(unit.folder) / "waveforms.npz", **arrays)
        return results

    return run_session(unit.folder, unit.name, "arc.sp", deck_text(unit), work)


# the load trajectories of the driver model

def driver_states(unit, results):
    """Per arc and output edge, the side state whose delays summed over the grid are largest."""
    totals = {}
    for point in results:
        for edge in ("rise", "fall"):
            key = (point["arc"], edge, point["state"])
            totals[key] = totals.get(key, 0.0) + point[edge][0]
    chosen = {}
    for arc_index, arc in enumerate(unit.arcs):
        for edge in ("rise", "fall"):
            sums = [totals.get((arc_index, edge, state), -np.inf) for state in range(len(arc["states"]))]
            if not sums or not np.all(np.isfinite(sums)):
                raise CharacteriseError(f"{unit.cell} arc {arc['pin']}->{arc['output']} ({arc['sense']}): "
                                        f"a side state has no {edge} delays")
            chosen[(arc_index, edge)] = int(np.argmax(sums))
    return chosen


def write_trajectories(unit, results, waveforms):
    """The output edges of each arc's chosen side state at every grid point, with what the driver
    model needs to read them, into one npz file per unit."""
    chosen = driver_states(unit, results)
    slews = sorted({slew for slew, _ in unit.points})
    loads = sorted({load for _, load in unit.points})
    arrays, arcs = {}, []
    for arc_index, arc in enumerate(unit.arcs):
        states = {}
        for edge in ("rise", "fall"):
            state_index = chosen[(arc_index, edge)]
            states[edge] = arc["states"][state_index]
            for slew_index, slew in enumerate(slews):
                for load_index, load in enumerate(loads):
                    found = waveforms.get((arc_index, state_index, slew, load))
                    if found is None:
                        raise CharacteriseError(f"{unit.cell} arc {arc['pin']}->{arc['output']}: no waveform at slew "
                                                f"{slew:.4g} s, load {load:.4g} F")
                    time, voltage = found[edge]
                    arrays[f"{arc_index}/{edge}/{slew_index}/{load_index}/time"] = time
                    arrays[f"{arc_index}/{edge}/{slew_index}/{load_index}/voltage"] = voltage
        arcs.append({"pin": arc["pin"], "output": arc["output"], "sense": arc["sense"], "states": states})
    meta = {"cell": unit.cell, "corner": unit.corner, "kind": unit.kind, "vdd": unit.vdd, "netlist": unit.netlist,
            "slews": slews, "loads": loads, "thresholds": unit.thresholds, "arcs": arcs}
    path = Path(unit.drivers)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, meta=np.array(json.dumps(meta)), **arrays)


@dataclass
class Cell:
    name: str
    area: float
    ports: list
    inputs: list
    outputs: list
    functions: dict
    pg_pins: list
    kit_slews: list
    kit_loads: list


def lef_area(lef, cell):
    """Area of a macro from its SIZE in the kit's cell LEF."""
    text = kitlib._text(str(lef))
    found = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.M | re.S)
    if not found:
        raise CharacteriseError(f"{lef}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.M)
    if not size:
        raise CharacteriseError(f"{lef}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def cell_facts(kit, cell, corner_name):
    """Pins, logic, area and the kit's own index values of a cell; no timing figure is taken."""
    name = full_name(cell)
    library = kitlib.read(kit.liberty(corner_name), [name])
    group = kitlib.cell_group(library, name)
    ports = netlists.ports(netlists.subcircuit(name, kit.spice))
    inputs, outputs, functions = [], [], {}
    slews = loads = None
    for pin in group.get_groups("pin"):
        pin_name = kitlib.text_of(pin.args[0])
        direction = kitlib.text_of(pin.get_attribute("direction", ""))
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
            functions[pin_name] = kitlib.text_of(pin.get_attribute("function"))
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise"):
                    if slews is None:
                        slews = [float(value) for value in table.get_array("index_1").ravel()]
                        loads = [float(value) for value in table.get_array("index_2").ravel()]
        else:
            raise CharacteriseError(f"{name}: pin {pin_name} has direction {direction or 'none'}")
    if slews is None:
        raise CharacteriseError(f"{name}: the kit's Liberty has no cell_rise table to take the index from")
    pg_pins = [(kitlib.text_of(pg.args[0]), kitlib.text_of(pg.get_attribute("pg_type"))) for pg in group.get_groups("pg_pin")]
    missing = set(ports) - set(inputs) - set(outputs) - SUPPLIES
    if missing:
        raise CharacteriseError(f"{name}: netlist ports {sorted(missing)} are neither Liberty pins nor supplies")
    return Cell(name, lef_area(kit.lef, name), ports, inputs, outputs, functions, pg_pins, slews, loads)


def unit_for(kit, cell, corner_name, kind, folder, points, netlist_folder, thresholds, drivers="", written=None):
    """A picklable work unit of every arc and side state of a cell; points are (slew, load) pairs in
    seconds and farads. With drivers, the unit keeps its output edges for that trajectory file.
    written is the netlist and ports that netlists.write gave, when the cell's netlist is written already."""
    corner = find_corner(corner_name)
    netlist, ports = written or netlists.write(cell.name, kit, kind, netlist_folder, Path(folder) / "netlist")
    found = find_arcs(cell.inputs, cell.functions)
    return asdict(Unit(
        cell=cell.name, corner=corner_name, kind=kind, netlist=str(netlist), folder=str(folder),
        models=str(kit.models), process=corner.process, vdd=corner.vdd, temp=corner.temp,
        ports=ports, inputs=cell.inputs, outputs=cell.outputs,
        arcs=[asdict(arc) for arc in found], thresholds=asdict(thresholds), points=points, drivers=str(drivers)))


def slew_groups(cell, kind, slews, loads):
    """The input slews of one arc and side state, in one group unless its transients are estimated
    to cost more than UNIT_LOADS model loads. Groups take every n-th slew, so that slow and fast
    slews share each group."""
    cost = grids.COSTS.get(kind, {}).get(cell)
    if cost is None:
        return [list(slews)]
    # two transients a point
    count = max(1, min(len(slews), math.ceil(2 * len(slews) * len(loads) * cost / UNIT_LOADS)))
    return [list(slews[number::count]) for number in range(count)]


def split(whole, slews, loads):
    """Units of one arc and side state each, and of a group of input slews where slew_groups splits."""
    groups = slew_groups(whole["cell"], whole["kind"], slews, loads)
    units = []
    for arc_index, arc in enumerate(whole["arcs"]):
        for state_index in range(len(arc["states"])):
            for group_index, group in enumerate(groups):
                label = f".{arc['pin']}-{arc['output']}.{arc['sense']}.{state_index}"
                if len(groups) > 1:
                    label += f".{group_index}"
                units.append({**whole, "folder": str(Path(whole["folder"]) / label[1:]), "label": label,
                              "pairs": [(arc_index, state_index)],
                              "points": [(slew, load) for slew in group for load in loads]})
    return units


def assemble(whole, results):
    """The points of a cell's units as one list, with the unit that claimed each. A point that two
    units claim is an error, because the tables would then rest on whichever came last."""
    claimed, points = {}, []
    for result in results:
        for point in result["points"]:
            key = (point["arc"], point["state"], point["slew"], point["load"])
            if key in claimed:
                arc = whole["arcs"][point["arc"]]
                raise CharacteriseError(
                    f"{whole['cell']}: units {claimed[key]} and {result['unit']} both claim arc {arc['pin']}->"
                    f"{arc['output']} ({arc['sense']}) in side state {arc['states'][point['state']] or 'none'} "
                    f"at slew {point['slew']:.4g} s, load {point['load']:.4g} F")
            claimed[key] = result["unit"]
            points.append(point)
    return points


def kept_waveforms(whole, points, results, folders):
    """The kept output edges of each arc's chosen side states, read from the units' folders."""
    chosen = driver_states(Unit(**whole), points)
    wanted = set((arc_index, state) for (arc_index, _), state in chosen.items())
    waveforms = {}
    for result, folder in zip(results, folders):
        path = Path(folder) / "waveforms.npz"
        try:
            with np.load(path) as found:
                for point in result["points"]:
                    if (point["arc"], point["state"]) not in wanted:
                        continue
                    edges = {}
                    for edge in ("rise", "fall"):
                        key = waveform_key(point["arc"], point["state"], point["slew"], point["load"], edge)
                        edges[edge] = (found[f"{key}/time"], found[f"{key}/voltage"])
                    waveforms[(point["arc"], point["state"], point["slew"], point["load"])] = edges
        except (OSError, KeyError, ValueError) as error:
            raise CharacteriseError(f"{result['unit']}: no kept edges in {path}: {error}") from None
    return waveforms


def slowest(values_by_state):
    """Entry-by-entry maximum over side states: an arc without `when` must cover its slowest state."""
    stacked = np.array(values_by_state, dtype=float)
    if stacked.ndim < 1 or stacked.shape[0] == 0:
        raise CharacteriseError("no side state to choose from")
    if not np.all(np.isfinite(stacked)):
        raise CharacteriseError("a side state has a missing figure")
    return stacked.max(axis=0)


TABLES = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1), "cell_fall": ("fall", 0), "fall_transition": ("fall", 1)}


def tables(result, unit, slews, loads):
    """Per arc: the four tables on the grid, each the slowest side state's, in seconds."""
    index = {(point["arc"], point["state"], point["slew"], point["load"]): point for point in result["points"]}
    built = []
    for arc_index, arc in enumerate(unit["arcs"]):
        arc_tables = {}
        for table, (edge, which) in TABLES.items():
            per_state = []
            for state_index, state in enumerate(arc["states"]):
                grid = []
                for slew in slews:
                    row = []
                    for load in loads:
                        point = index.get((arc_index, state_index, slew, load))
                        if point is None:
                            raise CharacteriseError(f"{unit.get('cell', 'cell')} arc {arc['pin']}->{arc['output']} "
                                                    f"({arc['sense']}, side {state}): no result at slew {slew:.4g} s, "
                                                    f"load {load:.4g} F")
                        row.append(point[edge][which])
                    grid.append(row)
                per_state.append(grid)
            arc_tables[table] = slowest(per_state).tolist()
        built.append({**arc, "tables": arc_tables})
    return built


def pin_capacitance(result, unit, slew, load):
    """Rise and fall capacitance of each input, the charge over the swing divided by VDD, largest over arcs and states."""
    found = {}
    for point in result["points"]:
        if point["slew"] != slew or point["load"] != load:
            continue
        pin = unit["arcs"][point["arc"]]["pin"]
        rise, fall = point["charge_rise"] / unit["vdd"], point["charge_fall"] / unit["vdd"]
        old = found.get(pin, (-np.inf, -np.inf))
        found[pin] = (max(old[0], rise), max(old[1], fall))
    missing = set(unit["inputs"]) - set(found)
    if missing:
        raise CharacteriseError(f"{unit['cell']}: no transient switched input {sorted(missing)}")
    return found


def read_meta(path):
    """What a trajectory file says of itself: cell, grid, thresholds and each arc's side states."""
    try:
        with np.load(path) as found:
            return json.loads(str(found["meta"]))
    except (OSError, KeyError, ValueError) as error:
        raise CharacteriseError(f"{path}: no readable trajectory file: {error}") from None


def trajectories_path(build, kind, corner_name, cell):
    return Path(build) / "drivers" / kind / corner_name / f"{cell}.npz"


def characterise(cells, corner_name="tt_025C_1v80", kind="plain", build="build", kit=None, cores=None, out=print,
                 refinement=1.0):
    """Characterises cells on their committed grids; returns per cell its facts, tables and capacitances.

    Every cell's units go to one pool, and each cell's tables, slowest states and trajectories are
    assembled from its units' results."""
    kit = kit or find_kit()
    build = Path(build)
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    prepared, units, owners = [], [], []
    for cell in cells:
        facts = cell_facts(kit, cell, corner_name)
        slews, loads = grids.grid(facts.name, thresholds)
        points = [(slew, load) for slew in slews for load in loads]
        folder = build / "runs" / f"{facts.name}.{corner_name}.{kind}"
        written = netlists.write(facts.name, kit, kind, build / "netlists" / kind, folder / "netlist")
        whole = unit_for(kit, facts, corner_name, kind, folder, points, build / "netlists" / kind, thresholds,
                         trajectories_path(build, kind, corner_name, facts.name) if kind in KEPT_KINDS else "",
                         written)
        parts = split({**whole, "refinement": refinement}, slews, loads)
        prepared.append((facts, whole, slews, loads))
        units += parts
        owners += [len(prepared) - 1] * len(parts)
    unit_results, wall = run_units(run, units, cores, out)

    # each cell's points, and the trajectories of its chosen side states
    results = []
    for number, (facts, whole, _, _) in enumerate(prepared):
        mine = [(unit, result) for unit, result, owner in zip(units, unit_results, owners) if owner == number]
        points = assemble(whole, [result for _, result in mine])
        if whole["drivers"]:
            waveforms = kept_waveforms(whole, points, [result for _, result in mine],
                                       [unit["folder"] for unit, _ in mine])
            write_trajectories(Unit(**whole), points, waveforms)
        results.append({"points": points, "units": [result for _, result in mine]})

    # the output's C(V) and I_dc(V) in each arc's chosen side states
    outputs = []
    for facts, unit, _, _ in prepared:
        if not unit["drivers"]:
            continue
        meta = read_meta(unit["drivers"])
        outputs.append((facts, output.units_for(kit, facts, corner_name, kind, build, unit["netlist"], unit["ports"],
                                                meta["arcs"]),
                        output.output_path(build, kind, corner_name, facts.name)))
    output_stats, output_wall = output.measure_cells(outputs, cores, out)

    characterised = []
    for (facts, unit, slews, loads), result in zip(prepared, results):
        characterised.append({
            "cell": facts, "unit": unit, "slews": slews, "loads": loads,
            "arcs": tables(result, unit, slews, loads),
            "capacitance": pin_capacitance(result, unit, slews[1], loads[0]),
            "stats": {"units": len(result["units"]),
                      "unit_loads": [part["loads"] for part in result["units"]],
                      **{key: sum(part[key] for part in result["units"])
                         for key in ("transients", "retried", "cpu_seconds")},
                      "wall_seconds": max(part["wall_seconds"] for part in result["units"])},
            "output_stats": output_stats.get(facts.name, {"loads": [], "cpu_seconds": 0.0}),
        })
    return characterised, thresholds, wall + output_wall
