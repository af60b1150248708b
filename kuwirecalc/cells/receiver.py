"""The charge that each input pin draws against its own voltage, from one ngspice session per cell."""

import json
import math
import resource
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..kit import corner as find_corner
from ..ngspice import SpiceError, fill, run_session, run_units
from ..tools import DECKS
from . import measure, netlists
from .characterise import SETTLED, RETRIES, ramp_pwl, settle_time, side_levels, transient
from .logic import arcs as find_arcs

DECK = DECKS / "receiver.sp"
BIN = 0.025                 # V, the step of the charge table
LOAD = 5e-15                # F, on every output of a receiver, here and in every reference deck
SHUNT = 1e-15               # F, between the series resistance and the pin
FAST_RAMP = 2e-12           # s, the source's edge behind the series resistance
PIN_TIME_CONSTANTS = 8      # RC time constants of the edge in the first hold of a table's edge
FIRST_HOLD = 2e-9           # s, added to them for the cell's outputs in the first side state's edge
HOLD_MARGIN = 1.25          # the side states' hold over the settling of the edge before
STEP_SHARE = 1 / 50         # print step over the edge's 20% to 80% time
SHORTEST_STEP, LONGEST_STEP = 0.1e-12, 20e-12
SIDE_RESISTANCE = 1.0       # ohm, behind a side pin, which holds it at its level
EDGES_PER_PIN = 8           # series resistances, so edges, per pin
FIRST_SHARE = 0.7           # the first edge's target slew over the grid's first slew
LAST_STRETCH = 2.4          # the last edge's target slew over the grid's last slew
# The table must reach twice the last grid slew, because a sink behind a long wire is slower than any driver input.
REACH = 2.0
SIZING_RESISTANCE = 100.0   # ohm, the run that sizes the pin's capacitance before the resistances are chosen
SIZING_GUESS = 5e-15        # F, the pin's capacitance that the sizing run assumes
LN4 = math.log(4.0)
EDGES = ("rise", "fall")


class ReceiverError(Exception):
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
    first_slew: float
    last_slew: float

    @property
    def name(self):
        return f"{self.cell}.{self.corner}.{self.kind}.receivers"


# the deck

def input_lines(inputs):
    """Per input: levels, its series resistance, its source, the shunt and the sensing source in front
    of the pin. The source ramps up at t1 and down at t2 until simulate alters it to one edge."""
    levels, sources = [], []
    for pin in inputs:
        name = pin.lower()
        levels.append(f".param lo_{name}=0 hi_{name}=0 r_{name}={SIDE_RESISTANCE:g}")
        sources += [f"v_{name} s_{name} 0 pwl(0 {{lo_{name}}} {{t1}} {{lo_{name}}} {{t1+ramp}} {{hi_{name}}} "
                    f"{{t2}} {{hi_{name}}} {{t2+ramp}} {{lo_{name}}})",
                    f"r_{name} s_{name} d_{name} {{r_{name}}}",
                    f"cs_{name} d_{name} 0 {{cshunt}}",
                    f"vs_{name} d_{name} {pin} 0"]
    return levels, sources


def deck_text(unit):
    levels, sources = input_lines(unit.inputs)
    loads = [f"c_{pin.lower()} {pin} 0 {{cout}}" for pin in unit.outputs]
    return fill(DECK.read_text(), {
        "CELL": unit.cell, "CORNER": unit.corner, "KIND": unit.kind, "MODELS": unit.models,
        "PROCESS": unit.process, "NETLIST": unit.netlist, "TEMP": unit.temp, "VDD": unit.vdd,
        "LEVELS": "\n".join(levels), "SOURCES": "\n".join(sources), "PINS": " ".join(unit.ports),
        "LOADS": "\n".join(loads),
    })


# measurement of one waveform

def bins(vdd):
    """Distances from the starting rail at which the charge is tabulated, every bin short of the far rail."""
    return [index * BIN for index in range(math.ceil(vdd / BIN - 1e-9))]


def charge_table(axis, voltage, current, start, rising, vdd):
    """The charge drawn since start, at each bin of the pin's own voltage on its first pass through it.

    The charge is positive in the direction of the edge: into the pin on a rise, out of it on a fall.
    The table stops short of the far rail, which the pin only nears. There a cell whose output
    switches after its input has nearly arrived moves charge back through the input-to-output
    coupling, xor2_4's B pin in its positive sense, so the charge is not a function of the voltage.
    """
    axis, voltage, current = (np.asarray(values, dtype=float) for values in (axis, voltage, current))
    if axis.size < 2 or not axis[0] <= start < axis[-1]:
        raise ReceiverError("the waveform does not cover the start of the edge")

    # the samples after start, behind the waveform's values at start itself
    keep = axis > start
    time = np.concatenate(([start], axis[keep]))
    wave = np.concatenate(([np.interp(start, axis, voltage)], voltage[keep]))
    flow = np.concatenate(([np.interp(start, axis, current)], current[keep]))
    sign = 1.0 if rising else -1.0
    delivered = sign * np.concatenate(([0.0], np.cumsum(np.diff(time) * (flow[1:] + flow[:-1]) / 2)))

    # the first pass through each bin
    rail = 0.0 if rising else vdd
    charges = [0.0]
    for distance in bins(vdd)[1:]:
        level = rail + sign * distance
        at = measure.crossing(time, wave, level, rising, start)
        if at is None:
            raise ReceiverError(f"the pin never reaches {level:.3f} V on its {'rising' if rising else 'falling'} edge")
        charges.append(float(np.interp(at, time, delivered)))
    return charges


def edge_slew(axis, voltage, start, rising, vdd, marks):
    """Table slew of the pin's own edge, as Liberty's input_net_transition takes it."""
    lower, upper = (marks.slew_lower_rise, marks.slew_upper_rise) if rising else (marks.slew_lower_fall, marks.slew_upper_fall)
    times = [measure.crossing(axis, voltage, share * vdd, rising, start) for share in (lower, upper)]
    if any(time is None for time in times):
        raise ReceiverError(f"the pin's {'rising' if rising else 'falling'} edge does not cross its slew thresholds")
    return abs(times[1] - times[0]) / marks.derate


def check_table(charges, vdd, where):
    """A table must hold one finite charge per bin from the starting rail, never falling as the edge goes on."""
    expected = len(bins(vdd))
    if len(charges) != expected:
        raise ReceiverError(f"{where}: {len(charges)} charges, not one for each of the {expected} bins of {BIN * 1e3:g} mV")
    values = np.asarray(charges, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ReceiverError(f"{where}: a bin has no finite charge")
    if values[0] != 0.0:
        raise ReceiverError(f"{where}: the charge at the starting rail is {values[0]:g} C, not 0")
    falling = np.flatnonzero(np.diff(values) < 0)
    if falling.size:
        at = (falling[0] + 1) * BIN
        raise ReceiverError(f"{where}: the charge falls at {at * 1e3:.0f} mV from the starting rail, so it is not "
                            f"monotonic in the pin's voltage")
    return values


def charge_at(charges, distance, vdd):
    """The charge at a distance from the starting rail, linear between bins."""
    return float(np.interp(distance, bins(vdd), charges))


def capacitances(charges, vdd, marks, edge):
    """Liberty's receiver_capacitance1 and 2 of one edge: the charge to the delay threshold over its
    voltage, and the charge from there to the far slew threshold over that voltage."""
    if edge == "rise":
        middle, far = marks.input_rise, marks.slew_upper_rise
    else:
        middle, far = 1.0 - marks.input_fall, 1.0 - marks.slew_lower_fall
    if not 0 < middle < far:
        raise ReceiverError(f"the {edge} delay threshold does not lie before its far slew threshold")
    first, second = charge_at(charges, middle * vdd, vdd), charge_at(charges, far * vdd, vdd)
    return first / (middle * vdd), (second - first) / ((far - middle) * vdd)


# choices made before the runs

def targets(first_slew, last_slew, count=EDGES_PER_PIN):
    """Table slews of the pin's edges, spaced evenly in their logarithm."""
    low, high = FIRST_SHARE * first_slew, LAST_STRETCH * last_slew
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def resistances(first_slew, last_slew, capacitance, derate, count=EDGES_PER_PIN):
    """Series resistances whose RC edges have the target slews. A real pin is not linear, so the
    slews are measured and the span is checked afterwards."""
    if not capacitance > 0:
        raise ReceiverError(f"the pin's capacitance {capacitance:g} F is not positive")
    return [slew * derate / (LN4 * (capacitance + SHUNT)) for slew in targets(first_slew, last_slew, count)]


def slowest_state(delays):
    """Index of the slowest (arc, side state): the one whose slower edge has the largest delay."""
    if not delays:
        raise ReceiverError("the pin has no arc to take a side state from")
    if not all(len(pair) and all(math.isfinite(value) for value in pair) for pair in delays):
        raise ReceiverError("a side state has no delay")
    return int(np.argmax([max(pair) for pair in delays]))


def check_span(slews, first_slew, last_slew, where):
    """The edges must span the grid's first slew and twice its last one."""
    if min(slews) > first_slew or max(slews) < REACH * last_slew:
        raise ReceiverError(f"{where}: the edges span {min(slews) * 1e12:.4g} to {max(slews) * 1e12:.4g} ps, which does "
                            f"not reach from {first_slew * 1e12:.4g} ps to {REACH * last_slew * 1e12:.4g} ps")
    if any(later <= earlier for earlier, later in zip(slews, slews[1:])):
        raise ReceiverError(f"{where}: the edges' slews do not grow with the series resistance")


# the work unit

def _cpu():
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime


def edge_step(resistance, capacitance):
    """Print step of an edge through resistance, a share of its 20% to 80% time within the step's limits."""
    return min(max(STEP_SHARE * LN4 * resistance * (capacitance + SHUNT), SHORTEST_STEP), LONGEST_STEP)


def hold_state(session, unit, pin, state):
    """Holds every other input at its side state behind its small resistance, at a reset of the deck."""
    levels = side_levels(unit.inputs, {"pin": pin}, state, unit.vdd)
    resistances = {f"r_{other.lower()}": SIDE_RESISTANCE for other in unit.inputs if other != pin}
    session.alter({**levels, **resistances, "ramp": FAST_RAMP, "cshunt": SHUNT, "cout": LOAD})


def simulate(session, unit, pin, resistance, capacitance, edge, hold, outputs=False):
    """One edge of the pin through resistance, from the DC operating point before it, with the hold
    doubled until the pin has settled at its far rail and, with outputs, every output at a rail.

    Each edge starts from its own operating point, as characterisation's edges do, so that no edge
    depends on how far a hold let a floating stack node settle. Only the pin's resistance and source
    are altered here, in place and with no reset, because a reset of xor2_4 costs about as much as
    its transient. The session must already hold the pin's side state (hold_state sets it).

    Returns the edge's slew and charge table, its waveforms and the settling that the run showed."""
    marks = measure.Thresholds(**unit.thresholds)
    vdd = unit.vdd
    name = pin.lower()
    rising = edge == "rise"
    step = edge_step(resistance, capacitance)
    t1 = 20 * step

    for attempt in range(RETRIES + 1):
        stop = t1 + FAST_RAMP + hold
        session.alter_devices({f"r_{name}": f"{resistance:.9g}",
                               f"@v_{name}[pwl]": ramp_pwl(t1, FAST_RAMP, vdd, rising)})
        transient(session, step, stop)
        axis = session.vector("time")
        voltage = session.vector(name)
        current = session.vector(f"vs_{name}#branch")
        waves = {output: session.vector(output.lower()) for output in unit.outputs} if outputs else {}
        session.clear()
        if axis[-1] < stop - step / 2:
            raise SpiceError(f"waveform ends at {axis[-1]:.4g} s, before the stop time {stop:.4g} s")

        # the pin at its far rail, and each output at the rail nearest it, at the stop
        nodes = [(voltage, vdd if rising else 0.0)] + [(wave, vdd if wave[-1] > vdd / 2 else 0.0)
                                                       for wave in waves.values()]
        if all(abs(wave[-1] - rail) <= SETTLED * vdd for wave, rail in nodes):
            break
        hold *= 2
    else:
        raise ReceiverError(f"the nodes did not settle within a hold of {hold / 2:.3g} s after the pin's {edge}")

    settle = max(settle_time(axis, wave, t1, stop, rail, vdd) for wave, rail in nodes)
    found = {"resistance": resistance, "slew": edge_slew(axis, voltage, t1, rising, vdd, marks),
             "charge": charge_table(axis, voltage, current, t1, rising, vdd)}
    return found, (axis, voltage, waves, t1), settle


def table_hold(resistance, capacitance):
    """The first hold of an edge that waits for the pin alone: an RC edge is within 0.03% of its rail by then."""
    return PIN_TIME_CONSTANTS * resistance * (capacitance + SHUNT)


def output_delays(unit, arc, waves):
    """Delay of the arc's output behind each edge of the pin, from threshold to threshold."""
    marks = measure.Thresholds(**unit.thresholds)
    vdd = unit.vdd
    delays = []
    for edge in EDGES:
        axis, voltage, outputs, start = waves[edge]
        rising = edge == "rise"
        share = marks.input_rise if rising else marks.input_fall
        reference = measure.crossing(axis, voltage, share * vdd, rising, start)
        output_rising = rising == (arc["sense"] == "positive_unate")
        level = (marks.output_rise if output_rising else marks.output_fall) * vdd
        at = measure.crossing(axis, outputs[arc["output"]], level, output_rising, start)
        if reference is None or at is None:
            raise ReceiverError(f"arc {arc['pin']}->{arc['output']} does not switch on the pin's {edge} edge")
        delays.append(at - reference)
    return delays


def run(unit):
    """Every input pin of one cell: its slowest side state, then its edges through each resistance."""
    unit = Unit(**unit)
    marks = measure.Thresholds(**unit.thresholds)

    def work(session):
        pins = {}
        for pin in unit.inputs:
            where = f"{unit.cell} pin {pin}"
            started, transients = _cpu(), session.transients
            choices = [(arc, state) for arc in unit.arcs if arc["pin"] == pin for state in arc["states"]]
            if not choices:
                raise ReceiverError(f"{where}: no arc starts at the pin")
            try:
                # pin capacitance from a fast edge, to size the resistances
                hold_state(session, unit, pin, choices[0][1])
                hold = table_hold(SIZING_RESISTANCE, SIZING_GUESS)
                charges = [simulate(session, unit, pin, SIZING_RESISTANCE, SIZING_GUESS, edge, hold)[0]["charge"][-1]
                           for edge in EDGES]
                capacitance = max(charges) / bins(unit.vdd)[-1]
                chosen = resistances(unit.first_slew, unit.last_slew, capacitance, marks.derate)

                # the slowest side state at the middle resistance
                # Each side state's edge waits for the outputs too, from a hold that the edge before it showed.
                middle = chosen[len(chosen) // 2]
                hold = FIRST_HOLD + table_hold(middle, capacitance)
                delays = []
                for arc, state in choices:
                    hold_state(session, unit, pin, state)
                    waves = {}
                    for edge in EDGES:
                        _, waves[edge], settle = simulate(session, unit, pin, middle, capacitance, edge, hold,
                                                          outputs=True)
                        hold = max(HOLD_MARGIN * settle, table_hold(middle, capacitance))
                    delays.append(output_delays(unit, arc, waves))
                arc, state = choices[slowest_state(delays)]

                hold_state(session, unit, pin, state)
                edges = {edge: [] for edge in EDGES}
                for resistance in chosen:
                    for edge in EDGES:
                        found, _, _ = simulate(session, unit, pin, resistance, capacitance, edge,
                                               table_hold(resistance, capacitance))
                        check_table(found["charge"], unit.vdd, f"{where} {edge} through {resistance:.4g} ohm")
                        edges[edge].append(found)
                for edge in EDGES:
                    check_span([entry["slew"] for entry in edges[edge]], unit.first_slew, unit.last_slew,
                               f"{where} {edge}")
            except (SpiceError, ReceiverError) as error:
                raise ReceiverError(f"{where}: {error}") from None
            pins[pin] = {"arc": f"{arc['pin']}->{arc['output']} {arc['sense']}", "state": state,
                         "delays": delays, "capacitance": capacitance, "edges": edges,
                         "transients": session.transients - transients, "cpu_seconds": _cpu() - started}
        return pins

    return run_session(unit.folder, unit.name, "receiver.sp", deck_text(unit), work)


# every cell of a run

def unit_for(kit, cell, corner_name, kind, folder, netlist_folder, thresholds, slews):
    """A picklable work unit for one cell's input pins; slews is the cell's characterisation grid."""
    corner = find_corner(corner_name)
    netlist, ports = netlists.write(cell.name, kit, kind, netlist_folder, Path(folder) / "netlist")
    return asdict(Unit(
        cell=cell.name, corner=corner_name, kind=kind, netlist=str(netlist), folder=str(folder),
        models=str(kit.models), process=corner.process, vdd=corner.vdd, temp=corner.temp, ports=ports,
        inputs=cell.inputs, outputs=cell.outputs, arcs=[asdict(arc) for arc in find_arcs(cell.inputs, cell.functions)],
        thresholds=asdict(thresholds), first_slew=min(slews), last_slew=max(slews)))


def table_path(build, kind, corner_name, cell):
    return Path(build) / "receivers" / kind / corner_name / f"{cell}.json"


def liberty_tables(pins, slews, vdd, marks):
    """receiver_capacitance1 and 2 of each pin and edge at the given slews, linear in slew between edges."""
    tables = {}
    for pin, found in pins.items():
        tables[pin] = {}
        for edge in EDGES:
            entries = found["edges"][edge]
            measured = [entry["slew"] for entry in entries]
            check_span(measured, min(slews), max(slews), f"pin {pin} {edge}")
            pairs = np.array([capacitances(entry["charge"], vdd, marks, edge) for entry in entries])
            for which in (0, 1):
                tables[pin][f"receiver_capacitance{which + 1}_{edge}"] = \
                    np.interp(slews, measured, pairs[:, which]).tolist()
    return tables


def measure_cells(cells, corner_name, kind, build, kit, thresholds, grids, cores=None, out=None):
    """Runs every cell's receiver unit and writes its tables under build/receivers/; returns per cell its pins and stats."""
    build = Path(build)
    units = [unit_for(kit, cell, corner_name, kind, build / "runs" / f"{cell.name}.{corner_name}.{kind}.receivers",
                      build / "netlists" / kind, thresholds, grids[cell.name])
             for cell in cells]
    results, wall = run_units(run, units, cores, out)
    found = {}
    for cell, unit, result in zip(cells, units, results):
        path = table_path(build, kind, corner_name, cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({
            "cell": cell.name, "corner": corner_name, "kind": kind, "vdd": unit["vdd"], "bin": BIN,
            "load": LOAD, "thresholds": unit["thresholds"], "pins": result["points"]}, indent=1))
        found[cell.name] = {"pins": result["points"], "path": str(path),
                            "stats": {key: result[key] for key in ("transients", "loads", "cpu_seconds", "wall_seconds")}}
    return found, wall
