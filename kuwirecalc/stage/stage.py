"""The stage of one net: a driver arc, a wire on a named layer and the pins that it feeds.

Each sink's receiver charge depends on the slew at that sink, so the published pass is preceded by a
pass with Liberty pin capacitances, which gives the slews that the receivers are looked up at.
"""

import math
import re
import time as clock
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..cells import characterise, kitlib, measure, receiver as runs
from ..kit import full_name
from ..rc import mna, moments, rctree
from . import ceff, driver, receiver, wire
from .solver_check import mirrored

LEAD = 1e-12              # s, from the start of a run to the current source's first column
SPAN_ELMORES = 10.0       # Elmore delays of the loaded wire after the driver's last column, in the span
SPAN_DOUBLINGS = 3        # doublings of the span before a sink that never switches is an error
MOMENT_SOURCE = 1e-3      # ohm, the source resistance under which the wire's own moments are taken
SHORTEST_RAMP = 1e-16     # s, the Thevenin ramp of a step, because a source's times must rise
NEWTON_RETRY = 0.01       # share of the solver's tolerance in the one retry after Newton's iteration failed

# Arcs and output edges whose stage missed the stage check on CI's sample or on the held-out nets:
# the stage prints no published figure for them until they pass, and each stands on signoff/pending
# with its measured error. The check still measures them.
LEFT_OUT = {
    ("sky130_fd_sc_hd__nand3_1", "B->Y negative_unate", "fall"),
    ("sky130_fd_sc_hd__a221oi_2", "A2->Y negative_unate", "fall"),
    ("sky130_fd_sc_hd__mux2i_1", "A1->Y negative_unate", "fall"),
    ("sky130_fd_sc_hd__mux2i_1", "S->Y positive_unate", "fall"),
    ("sky130_fd_sc_hd__xor2_4", "A->X negative_unate", "fall"),
    ("sky130_fd_sc_hd__xor2_4", "B->X positive_unate", "fall"),
    ("sky130_fd_sc_hd__inv_1", "A->Y negative_unate", "rise"),
    ("sky130_fd_sc_hd__nand2_1", "B->Y negative_unate", "rise"),
}


class StageError(Exception):
    pass


# quantities with their units

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
# lengths are kept in um, as in LEF, and scaled so that a length in um reads back exactly
MICROMETRES = {"p": 1e-6, "n": 1e-3, "u": 1.0, "µ": 1.0, "m": 1e3, "": 1e6}
QUANTITY = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([a-zA-Zµ]*)\s*")
EXAMPLES = {"s": "50ps", "m": "500um", "F": "2fF"}


def quantity(text, unit, what, scales=PREFIXES):
    """A number with its unit (50ps, 500um, 2.5fF), in SI units. A bare number is an error, because
    nothing says which unit it was written in."""
    found = QUANTITY.fullmatch(str(text))
    if not found or not found[2].endswith(unit) or found[2][:-len(unit)] not in scales:
        raise StageError(f"{what} {text!r} is not a number with a unit of {unit}, such as {EXAMPLES[unit]}")
    value = float(found[1]) * scales[found[2][:-len(unit)]]
    if not math.isfinite(value):
        raise StageError(f"{what} {text!r} is not finite")
    return value


def length(text, what="length"):
    """A length in um."""
    return quantity(text, "m", what, MICROMETRES)


def picoseconds(value):
    return f"{value * 1e12:.2f}ps"


def femtofarads(value):
    return f"{value * 1e15:.3f}fF"


def micrometres(value):
    return f"{value:g}um"


# the net

@dataclass(frozen=True)
class Sink:
    """count pins of one cell at one end of the wire."""
    cell: str
    pin: str
    count: int
    end: str

    @property
    def label(self):
        return f"{self.cell.split('__')[-1]}:{self.pin}*{self.count}@{self.end}"


def sink(text):
    """cell:pin, cell:pin*count or cell:pin*count@end, where end is a branch (the trunk's end by default)."""
    found = re.fullmatch(r"([\w]+):(\w+)(?:\*(\d+))?(?:@(\w+))?", text.strip())
    if not found:
        raise StageError(f"fanout {text!r} is not cell:pin, cell:pin*count or cell:pin*count@branch")
    count = int(found[3] or 1)
    if count < 1:
        raise StageError(f"fanout {text!r} has no pins")
    return Sink(full_name(found[1]), found[2], count, found[4] or wire.TRUNK)


def branch(text):
    """name=length or name=length@place, the place being where it leaves the trunk (its end by default)."""
    found = re.fullmatch(r"(\w+)=([^@]+)(?:@(.+))?", text.strip())
    if not found:
        raise StageError(f"branch {text!r} is not name=length or name=length@place")
    place = length(found[3], f"branch {found[1]}'s place") if found[3] else None
    return found[1], length(found[2], f"branch {found[1]}'s length"), place


@dataclass(frozen=True)
class Net:
    name: str
    driver: str
    pin: str
    sense: str
    slew: float
    layer: str
    width: float
    topology: wire.Topology
    sinks: tuple

    @property
    def cells(self):
        return sorted({item.cell for item in self.sinks})


def net(name, driver_cell, pin, slew, layer, total, sinks, trunk=None, branches=(), sense="", width=None):
    """A net from the command line's or the nets file's words, each quantity with its unit."""
    total_um = length(total)
    if branches and trunk is None:
        raise StageError(f"{name}: a tree needs its trunk's length as well as its branches")
    if trunk is not None and not branches:
        raise StageError(f"{name}: a trunk is given without branches; a line needs its length alone")
    topology = (wire.tree(total_um, length(trunk, "trunk length"), [branch(text) for text in branches]) if branches
                else wire.straight(total_um))
    try:
        wire.check(topology)
    except wire.WireError as error:
        raise StageError(f"{name}: {error}") from None
    chosen = tuple(sink(text) for text in sinks)
    if not chosen:
        raise StageError(f"{name}: a stage needs at least one sink")
    for item in chosen:
        if item.end not in topology.ends:
            raise StageError(f"{name}: sink {item.label} sits on {item.end}, which is not an end of the wire "
                             f"({', '.join(topology.ends)})")
    return Net(name, full_name(driver_cell), pin, sense, quantity(slew, "s", "input slew"), layer,
               None if width is None else length(width, "width"), topology, chosen)


# what the stage reads

@dataclass
class Context:
    """The driver library with its current sources, the receivers and the Liberty pin capacitances."""
    library: driver.Library
    receivers: dict
    pins: dict


def pin_capacitances(library_path, cells):
    """rise_capacitance and fall_capacitance of every input pin of the cells, in farads."""
    library = kitlib.read(library_path, cells)
    unit = measure.thresholds(library, str(library_path)).capacitance_unit
    found = {}
    for cell in cells:
        for pin in kitlib.cell_group(library, cell).get_groups("pin"):
            values = [pin.get_attribute(name) for name in ("rise_capacitance", "fall_capacitance")]
            if all(value is not None for value in values):
                found[(cell, kitlib.text_of(pin.args[0]))] = {"rise": float(values[0]) * unit,
                                                              "fall": float(values[1]) * unit}
    return found


def context(library_path, drivers, build, corner_name, driver_cells, sink_cells):
    library = driver.read(library_path, sorted(set(driver_cells)), drivers)
    receivers = {cell: receiver.read(runs.table_path(build, "plain", corner_name, cell)) for cell in sorted(set(sink_cells))}
    return Context(library, receivers, pin_capacitances(library_path, sorted(set(sink_cells))))


def missing_tables(build, corner_name, driver_cells, sink_cells):
    """The driver cells without trajectories and output runs under build, and the sink cells without
    receiver tables, which must be characterised before a stage can use them."""
    folder = Path(build) / "drivers" / "plain" / corner_name
    drivers = [cell for cell in sorted(set(driver_cells))
               if not ((folder / f"{cell}.npz").is_file() and (folder / f"{cell}.output.json").is_file())]
    sinks = [cell for cell in sorted(set(sink_cells)) if not runs.table_path(build, "plain", corner_name, cell).is_file()]
    return drivers, sinks


def arcs(library, item):
    """The driver's arcs from the net's pin, narrowed to its sense when one is named."""
    found = [name for name in library.arc_names(item.driver) if name.split("->")[0] == item.pin
             and (not item.sense or name.endswith(" " + item.sense))]
    if not found:
        raise StageError(f"{item.name}: {item.driver} has no arc from pin {item.pin}"
                         f"{' of sense ' + item.sense if item.sense else ''}; its arcs are "
                         f"{', '.join(library.arc_names(item.driver)) or 'none'}")
    return found


# the pieces of one edge

def loaded(network, pins, source=None, source_resistors=None):
    """The network with each pin's capacitance added at its node."""
    capacitors = list(network.capacitors) + [(node, None, value) for node, value in pins if value > 0]
    return replace(network, capacitors=capacitors, source=source or network.source,
                   source_resistors=network.source_resistors if source_resistors is None else source_resistors)


def wire_delays(network, nodes, marks):
    """Elmore and D2M delays from the driver node to each node, with the pins on the wire."""
    if len(network.nodes) == 1:
        return [0.0] * len(nodes), [0.0] * len(nodes)
    found = moments.node_moments(replace(network, source_resistors=[(0, MOMENT_SOURCE)]), 2)
    # the source resistance is taken out of the first moment, and is far below rounding in the second
    elmore = np.maximum(moments.elmore(found) - MOMENT_SOURCE * network.total_capacitance(), 0.0)
    d2m = moments.d2m(np.array([found[0], -elmore, found[2]]), marks.delay)
    return [float(elmore[node]) for node in nodes], [float(d2m[node]) for node in nodes]


def crossings(found, nodes, threshold, derate):
    at_middle, at_lower, at_upper = found.crossings
    return [(float(at_middle[node] - threshold), float(abs(at_upper[node] - at_lower[node])) / derate) for node in nodes]


def solve(network, span, levels, elements, title):
    """Our solver, with the span doubled while a sink never switches within it."""
    tolerance = mna.TOLERANCE
    for attempt in range(SPAN_DOUBLINGS + 1):
        try:
            return mna.simulate(network, span, levels, tolerance=tolerance, nonlinear=elements)
        except mna.SolverError as error:
            text = str(error)
            # Newton's iteration can cycle on a long step onto a bend of the source's table, and a
            # tighter tolerance keeps the steps short there; this is tried once
            if "Newton" in text and tolerance == mna.TOLERANCE:
                tolerance *= NEWTON_RETRY
                continue
            if "never reaches" not in text or attempt == SPAN_DOUBLINGS:
                raise StageError(f"{title}: {error}") from None
            span *= 2


def thevenin_figures(fitted, network, nodes, marks, title):
    """Delay and slew at each node under one Thevenin driver: its ramp behind rd into the whole tree."""
    ramp = max(fitted.dt, SHORTEST_RAMP)
    threshold = LEAD + max(0.0, -fitted.t0)
    start = threshold + fitted.t0
    source = rctree.Source("vin", "in", (0.0, start, start + ramp), (0.0, 0.0, 1.0), 0)
    driven = replace(network, source=source, source_resistors=[(0, fitted.rd)])
    span = start + ramp + SPAN_ELMORES * fitted.rd * network.total_capacitance() + \
        SPAN_ELMORES * float(np.max(wire_delays(network, range(len(network.nodes)), marks)[0]))
    found = solve(driven, span, (marks.delay, marks.lower, marks.upper), (), title)
    return crossings(found, nodes, threshold, marks.derate)


@dataclass(frozen=True)
class SinkFigures:
    sink: str
    node: str
    delay: object          # published, None where the arc's figures are not published
    slew: object
    thevenin_delay: float
    thevenin_slew: float
    elmore: float
    d2m: float
    receiver_slew: object


@dataclass(frozen=True)
class EdgeResult:
    net: str
    cell: str
    arc: str
    edge: str
    status: str            # published, withheld or left out
    loops: ceff.Ceff
    sinks: tuple
    seconds: float

    @property
    def published(self):
        return self.status == "published"


def status(cell, arc, edge):
    if (cell, arc, edge) in driver.WITHHELD:
        return "withheld"
    if (cell, arc, edge) in LEFT_OUT:
        return "left out"
    return "published"


def current_figures(item, built, source, context, edge, nodes, span_wire, watched=()):
    """The published pass: the current source on the whole tree, with Liberty pin capacitances and
    then with each sink's receiver charge at the slew of the first pass. The figures of the watched
    nodes follow the sinks' in the second pass's list."""
    vdd = source.vdd
    marks = source.marks
    found = driver.table(source, item.slew)
    threshold = LEAD - found.times[1]
    # the span ends past the table's last real column; its far column lies a second away
    span = threshold + found.times[-2] + SPAN_ELMORES * span_wire
    levels = (marks.delay * vdd, marks.lower * vdd, marks.upper * vdd)
    network = replace(built.network, source=rctree.drive(vdd, 0.0), source_resistors=[])

    def elements(extra):
        chosen = [driver.element(source, item.slew, 0, threshold, found)] + extra
        return [mirrored(element, vdd) for element in chosen] if edge == "fall" else chosen

    title = f"{item.name} {source.name}"
    pins = [(node, context.pins[(entry.cell, entry.pin)][edge] * entry.count)
            for entry, node in zip(item.sinks, nodes)]
    first = crossings(solve(loaded(network, pins), span, levels, elements([]), title + ", Liberty pins"), nodes,
                      threshold, marks.derate)
    charges = []
    for entry, node, (_, slew) in zip(item.sinks, nodes, first):
        try:
            charges.append(receiver.element(context.receivers[entry.cell], entry.pin, edge, slew, node, entry.count))
        except receiver.ReceiverError as error:
            raise StageError(f"{item.name}: sink {entry.label}: {error}") from None
    second = crossings(solve(network, span, levels, elements(charges), title + ", receivers"),
                       list(nodes) + list(watched), threshold, marks.derate)
    return second, [slew for _, slew in first]


def edge_result(item, built, context, cell, arc, edge, out=print, force=False):
    """Both loops, the published figures and the figures beside them for one arc and output edge.
    force solves the current source of a withheld or left-out arc too, for the stage check."""
    started = clock.process_time()
    state = status(cell, arc, edge)
    tables = driver.lookup(context.library, cell, arc, edge)
    marks = tables.marks
    nodes = [built.ends[entry.end] for entry in item.sinks]
    for entry in item.sinks:
        if (entry.cell, entry.pin) not in context.pins:
            raise StageError(f"{item.name}: {entry.cell} has no input pin {entry.pin} with a Liberty capacitance")
    pins = [(node, context.pins[(entry.cell, entry.pin)][edge] * entry.count) for entry, node in zip(item.sinks, nodes)]
    network = loaded(built.network, pins)
    title = f"{item.name} {cell.split('__')[-1]} {arc} {edge}"

    # the two effective capacitances and the Thevenin figures
    try:
        found_loops = ceff.loops(tables, item.slew, ceff.wire_pi(network), title, out)
        at_delay = thevenin_figures(found_loops.delay.driver, network, nodes, marks, title)
        at_slew = thevenin_figures(found_loops.slew.driver, network, nodes, marks, title)
    except (ceff.CeffError, driver.DriverError, mna.SolverError) as error:
        raise StageError(f"{title}: {error}") from None
    elmore, d2m = wire_delays(network, nodes, marks)

    # the published figures
    published, looked_up = [(None, None)] * len(nodes), [None] * len(nodes)
    if state == "published" or force:
        try:
            source = driver.lookup(context.library, cell, arc, edge, model="current", withheld=True)
            span_wire = max(wire_delays(network, range(len(network.nodes)), marks)[0])
            published, looked_up = current_figures(item, built, source, context, edge, nodes, span_wire)
        except (driver.DriverError, mna.SolverError) as error:
            raise StageError(f"{title}: {error}") from None

    sinks = tuple(SinkFigures(entry.label, built.network.nodes[node], figures[0], figures[1], delay_figures[0],
                              slew_figures[1], elmore[index], d2m[index], looked_up[index])
                  for index, (entry, node, figures, delay_figures, slew_figures)
                  in enumerate(zip(item.sinks, nodes, published, at_delay, at_slew)))
    return EdgeResult(item.name, cell, arc, edge, state, found_loops, sinks, clock.process_time() - started)


def build_wire(item, tech):
    return wire.from_lef(tech, item.layer, item.topology, item.width,
                         f"{item.name}: {micrometres(item.topology.length)} of {item.layer}")


def estimate(item, tech, context, out=print, force=False):
    """Every arc from the net's pin and both output edges."""
    built = build_wire(item, tech)
    return [edge_result(item, built, context, item.driver, arc, edge, out, force)
            for arc in arcs(context.library, item) for edge in driver.EDGES]


# what the command prints

def describe(item, built):
    topology = item.topology
    if topology.branches:
        shape = (f"a trunk of {micrometres(topology.trunk)} and branches "
                 + ", ".join(f"{entry.name} of {micrometres(entry.length)} at {micrometres(entry.at)}"
                             for entry in topology.branches))
    else:
        shape = "a line"
    return (f"{item.name}: {item.driver.split('__')[-1]} pin {item.pin} at input slew {picoseconds(item.slew)}, "
            f"{micrometres(topology.length)} of {item.layer} at {micrometres(built.width)} as {shape} "
            f"({built.resistance():.4g} ohm, {femtofarads(built.capacitance())}), fanout "
            + ", ".join(entry.label for entry in item.sinks))


def table(results):
    """The sink table: published figures, Thevenin and Ceff figures, and the wire's Elmore and D2M delays."""
    header = ["arc", "edge", "sink", "delay", "slew", "thevenin delay", "thevenin slew", "elmore", "d2m",
              "ceff delay (iterations)", "ceff slew (iterations)"]
    rows = []
    for result in results:
        for figures in result.sinks:
            if result.published:
                delay, slew = picoseconds(figures.delay), picoseconds(figures.slew)
            else:
                delay = slew = result.status
            rows.append([result.arc, result.edge, figures.sink, delay, slew, picoseconds(figures.thevenin_delay),
                         picoseconds(figures.thevenin_slew), picoseconds(figures.elmore), picoseconds(figures.d2m),
                         f"{femtofarads(result.loops.delay.ceff)} ({result.loops.delay.iterations})",
                         f"{femtofarads(result.loops.slew.ceff)} ({result.loops.slew.iterations})"])
    sizes = [max(len(text) for text in column) for column in zip(header, *rows)]
    return ["  ".join(text.ljust(size) for text, size in zip(row, sizes)).rstrip() for row in [header] + rows]


def notes(results):
    lines = []
    for result in results:
        if result.status == "withheld":
            lines.append(f"{result.arc} {result.edge}: the current source is withheld, because it missed playback "
                         f"(signoff/pending), so no figure is published")
        elif result.status == "left out":
            lines.append(f"{result.arc} {result.edge}: left out, because its stage missed the stage check "
                         f"(signoff/pending), so no figure is published")
    return lines


# a zero-length net on a lumped load, as the kit's tables are measured

def lumped_figures(source, slew, load):
    """Delay and slew of the current source into one capacitor at the driver node."""
    vdd, marks = source.vdd, source.marks
    found = driver.table(source, slew)
    threshold = LEAD - found.times[1]
    network = rctree.Network(f"{source.name} into {femtofarads(load)}", ["n0"], [], [(0, None, load)],
                             rctree.drive(vdd, 0.0), [])
    element = driver.element(source, slew, 0, threshold, found)
    elements = [mirrored(element, vdd)] if source.edge == "fall" else [element]
    solved = solve(network, threshold + found.times[-2], (marks.delay * vdd, marks.lower * vdd, marks.upper * vdd),
                   elements, network.title)
    return crossings(solved, [0], threshold, marks.derate)[0]
