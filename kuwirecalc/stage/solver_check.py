"""Our solver against ngspice on the current-source playback loads, with receivers at the far end of
the resistive ones: the same table, charges and wire on both sides."""

import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import measure
from ..ngspice import Session, fill, one_thread, run_units
from ..rc import mna, rctree
from ..rc.rcnet import BOUND_FLOOR, BOUND_SHARE
from ..tools import DECKS, cores_text
from . import current_playback, driver, receiver

DECK = DECKS / "solver_nonlinear.sp"
RECEIVER = ("sky130_fd_sc_hd__nand3_1", "A")    # the receiver cell and pin at the far end of each pi
FANOUT = 4
STEPS_PER_SPAN = 4000                           # ngspice's largest step is the span over this
FIRST_SHARE = 1e-6                              # ngspice's print step, from which it takes its first step
LEAD = 1e-12                                    # s, from the start of the run to the table's zero columns
SETTLING = 1.5                                  # the playback's first hold, as a multiple, in the span
TIGHTER = 100                                   # the tighter run's tolerance is the solver's over this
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
    knots = None if element.knots is None else tuple(sorted(vdd - knot for knot in element.knots))
    return mna.Nonlinear(element.node, current, charge, element.corners, element.scale, turned, knots)


def ours(source, slew, point, receivers, span, threshold, found, tolerance=None):
    """Near and far (delay, slew) of one point by our solver, with the source's table found, at the
    solver's own truncation tolerance unless another is given."""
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
    found = mna.simulate(network, span, (marks.delay * vdd, marks.lower * vdd, marks.upper * vdd), nonlinear=elements,
                         tolerance=tolerance)
    at_middle, at_lower, at_upper = found.crossings
    return {node: (float(at_middle[index] - threshold), float(abs(at_upper[index] - at_lower[index])))
            for index, node in enumerate(nodes)}, found.steps


def receiver_slew(receivers, edge):
    """The receiver's middle characterised edge, which both sides take."""
    slews = receivers.edges[(RECEIVER[1], edge)].slews
    return slews[len(slews) // 2]


def deck_text(source, slew, point, receivers, span, threshold, table_file, name, found):
    vdd = source.vdd
    Path(table_file).write_text(current_playback.table_text(source, slew, found))
    wire = []
    if point["kind"] == "pi":
        volts, stored = receiver.stored_charge(*receiver.lookup(receivers, RECEIVER[1], source.edge,
                                                                receiver_slew(receivers, source.edge)), vdd, source.edge)
        wire = [f"r1 near far {point['r']:.9g}", f"c2 far 0 {point['c2']:.9g}",
                f"c_receivers far 0 q='{FANOUT}*pwl(v(far), {receiver.charge_pwl(volts, stored, vdd)})'",
                "rhold_far far rail 1e12"]
    step = span / STEPS_PER_SPAN
    return fill(DECK.read_text(), {
        "POINT": name, "START": 0.0 if source.edge == "rise" else vdd,
        "CLOCK_START": f"{-threshold:.12g}", "CLOCK_END": f"{1 - threshold:.12g}", "TABLE": table_file,
        "CHARGE": receiver.pwl(driver.charge_points(vdd), driver.charges(source, vdd)), "LOAD": f"{point['c1']:.9g}",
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
                    span = threshold + SETTLING * driver.first_hold({edge: source}, point, 0.0)
                    try:
                        started = clock.process_time()
                        solved, steps = ours(source, slew, point, receivers, span, threshold, found)
                        solver_seconds = clock.process_time() - started
                        tighter, _ = ours(source, slew, point, receivers, span, threshold, found,
                                          mna.NONLINEAR_TOLERANCE / TIGHTER)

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
                                    "ours": solved, "tighter": tighter, "ngspice": reference,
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


def compare(results, reference="ngspice"):
    """Our figures against ngspice's, or against our own run a hundred times tighter ("tighter")."""
    errors = []
    for result in results:
        for entry in result["points"]:
            for node, figures in entry[reference].items():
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
             f"This section was generated by `{COMMAND}` on {cores_text(cores)} in {wall:.0f} s. Each point of the "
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
    gaps = compare(results, "tighter")
    closest = worst(gaps)
    lines += ["", f"Our solver's local truncation tolerance is {mna.NONLINEAR_TOLERANCE:g} of the swing per step. "
              f"Every point was also solved with a tolerance {TIGHTER} times tighter, and the largest gap between "
              f"the two runs is {closest.share():.3f} of the bound ({closest.where}: "
              f"{(closest.value - closest.reference) * 1e12:+.3f} ps). The largest gap to ngspice is "
              f"{worst(errors).share():.3f} of the bound."]
    return "\n".join(lines) + "\n"


def with_section(text, new, heading=HEADING):
    """The report with the section under heading replaced by new, up to the next section, or with new
    added at its end."""
    at = text.find("\n" + heading + "\n")
    if at < 0:
        return text.rstrip() + "\n\n" + new
    following = text.find("\n## ", at + len(heading) + 2)
    rest = "" if following < 0 else "\n" + text[following + 1:]
    return text[:at + 1].rstrip() + "\n\n" + new.rstrip() + "\n" + rest


# the speed benchmark

STAGE_LAYER = "met1"
STAGE_LENGTH = 1000.0                           # um, in sections of at most 10 um
STAGE_TAPS = (25, 50, 75, 100)                  # sections from the driver to each receiver
STAGE_REPEATS = 5                               # our solves of the stage net, whose median is taken
STAGE_STEP = 1e-12                              # s, the transistor-level run's print and largest step

# The transistor-level stage: the driver cell, the segmented wire and real receiver cells, each
# receiver's output carrying the load that its charge tables were measured with.
STAGE_DECK = """* kuwirecalc solver speed deck: {NAME}
.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{SPICE}"
.temp {TEMP}

vpwr VPWR 0 {VDD}
vpb VPB 0 {VDD}
vgnd VGND 0 0
vnb VNB 0 0
{INPUTS}
xdrv {DRIVER}
{WIRE}
{RECEIVERS}

.tran {STEP} {STOP}
.end
"""


def stage_sections(corner_name):
    """The stage net's wire: Magic's figures of the layer at its least width, in equal sections."""
    from ..kit import corner as find_corner
    from ..tech import wires
    from . import wire

    rows = wires.read(Path("tests/cases/wire_rc_magic.csv"))
    width = min(row["width_um"] for row in rows if row["layer"] == STAGE_LAYER)
    r_per_um, c_af_per_um = wires.wire(rows, STAGE_LAYER, width, find_corner(corner_name).rc)
    count = wire.sections(STAGE_LENGTH)
    return [(r_per_um * STAGE_LENGTH / count, c_af_per_um * 1e-18 * STAGE_LENGTH / count)] * count


def stage_plan(library, cell, corner_name, build, kit, receivers):
    """The stage net's unit: the first arc of cell driving the wire into the receivers at the taps,
    at the arc's middle characterised input slew, on its rising output."""
    from ..cells import characterise
    from ..kit import corner as find_corner

    corner = find_corner(corner_name)
    meta = characterise.read_meta(Path(library.drivers) / f"{cell}.npz")
    arc = meta["arcs"][0]
    facts = characterise.cell_facts(kit, cell, corner_name)
    tables = receiver.read(receivers)
    receiving = characterise.cell_facts(kit, RECEIVER[0], corner_name)
    slews = driver.lookup(library, cell, driver.arc_name(arc["pin"], arc["output"], arc["sense"]), "rise").slews
    sections = stage_sections(corner_name)
    if max(STAGE_TAPS) > len(sections):
        raise CheckError(f"the stage net has {len(sections)} sections, fewer than its last tap {max(STAGE_TAPS)}")
    return {"cell": cell, "arc": driver.arc_name(arc["pin"], arc["output"], arc["sense"]), "pin": arc["pin"],
            "sense": arc["sense"], "state": arc["states"]["rise"],
            "ports": facts.ports, "inputs": facts.inputs, "output": facts.outputs[0], "slew": slews[len(slews) // 2],
            "sections": sections, "receiver_ports": receiving.ports, "receiver_outputs": receiving.outputs,
            "receiver_state": tables.states[RECEIVER[1]], "receiver_load": tables.load,
            "folder": str(Path(build) / "solver_speed"), "library": library.path, "drivers": library.drivers,
            "receivers": str(receivers), "models": str(kit.models), "spice": str(kit.spice),
            "process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "corner": corner_name}


def _stage_network(unit):
    """The stage net in our solver: the driver node n0 and the sections' far ends, each section's
    capacitance split between its ends."""
    sections = unit["sections"]
    nodes = [f"n{index}" for index in range(len(sections) + 1)]
    resistors = [(index, index + 1, resistance) for index, (resistance, _) in enumerate(sections)]
    capacitance = np.zeros(len(nodes))
    for index, (_, value) in enumerate(sections):
        capacitance[index] += value / 2
        capacitance[index + 1] += value / 2
    return rctree.Network("stage net", nodes, resistors, [(index, None, value) for index, value in
                                                          enumerate(capacitance)], rctree.drive(unit["vdd"], 0.0), [])


def _charge_pwl(receivers, vdd):
    """The receiver's stored charge as pwl pairs, and its mean capacitance over the swing."""
    volts, stored = receiver.stored_charge(*receiver.lookup(receivers, RECEIVER[1], "rise",
                                                            receiver_slew(receivers, "rise")), vdd, "rise")
    return receiver.charge_pwl(volts, stored, vdd), float(stored[-1] - stored[0]) / vdd


def _model_deck(unit, network, source, threshold, span, table_file, found, receivers):
    """The stage net with the same table and charges in ngspice, on the nonlinear check's deck."""
    vdd = unit["vdd"]
    Path(table_file).write_text(current_playback.table_text(source, unit["slew"], found))
    charge, _ = _charge_pwl(receivers, vdd)
    name = {0: "near"}
    lines = []
    for a, b, value in network.resistors:
        lines.append(f"rw{a} {name.get(a, network.nodes[a])} {name.get(b, network.nodes[b])} {value:.9g}")
    for a, _, value in network.capacitors[1:]:
        lines.append(f"cw{a} {network.nodes[a]} 0 {value:.9g}")
    for tap in STAGE_TAPS:
        lines += [f"c_receiver{tap} n{tap} 0 q='pwl(v(n{tap}), {charge})'", f"rhold{tap} n{tap} rail 1e12"]
    return fill(DECK.read_text(), {
        "POINT": "stage net", "START": 0.0, "CLOCK_START": f"{-threshold:.12g}", "CLOCK_END": f"{1 - threshold:.12g}",
        "TABLE": table_file, "CHARGE": receiver.pwl(driver.charge_points(vdd), driver.charges(source, vdd)),
        "LOAD": f"{network.capacitors[0][2]:.9g}", "WIRE": "\n".join(lines), "FIRST": f"{span * FIRST_SHARE:.6g}",
        "SPAN": f"{span:.9g}", "STEP": f"{span / STEPS_PER_SPAN:.6g}"})


def _stage_deck(unit, marks, start, stop):
    """The transistor-level stage: the arc's pin ramps so that the output rises, the other pins
    sit at the arc's side state."""
    from ..cells import measure as cells_measure

    vdd = unit["vdd"]
    rising = unit["sense"] == "positive_unate"
    full = cells_measure.Thresholds(**marks).ramp(unit["slew"], rising)
    inputs = []
    for pin in unit["inputs"]:
        if pin == unit["pin"]:
            low, high = (0.0, vdd) if rising else (vdd, 0.0)
            inputs.append(f"v_{pin.lower()} {pin} 0 pwl(0 {low} {start:.9g} {low} {start + full:.9g} {high})")
        else:
            inputs.append(f"v_{pin.lower()} {pin} 0 {vdd * unit['state'][pin]:.6g}")
    connections = {port: port for port in ("VPWR", "VPB", "VGND", "VNB")}
    connections.update({pin: pin for pin in unit["inputs"]})
    connections[unit["output"]] = "n0"
    wire = []
    for index, (resistance, capacitance) in enumerate(unit["sections"]):
        wire += [f"r{index} n{index} n{index + 1} {resistance:.9g}", f"c{index}a n{index} 0 {capacitance / 2:.9g}",
                 f"c{index}b n{index + 1} 0 {capacitance / 2:.9g}"]
    receivers = []
    for tap in STAGE_TAPS:
        pins = {port: port for port in ("VPWR", "VPB", "VGND", "VNB")}
        for pin, level in unit["receiver_state"].items():
            pins[pin] = f"side{tap}_{pin.lower()}"
            receivers.append(f"v_side{tap}_{pin.lower()} side{tap}_{pin.lower()} 0 {vdd * level:.6g}")
        pins[RECEIVER[1]] = f"n{tap}"
        for output in unit["receiver_outputs"]:
            pins[output] = f"out{tap}"
        receivers += [f"xrx{tap} {' '.join(pins[port] for port in unit['receiver_ports'])} {RECEIVER[0]}",
                      f"c_out{tap} out{tap} 0 {unit['receiver_load']:.9g}"]
    return fill(STAGE_DECK, {
        "NAME": f"{unit['cell']} {unit['arc']} rise into {STAGE_LAYER} {STAGE_LENGTH:g} um", "MODELS": unit["models"],
        "PROCESS": unit["process"], "SPICE": unit["spice"], "TEMP": unit["temp"], "VDD": vdd,
        "INPUTS": "\n".join(inputs), "DRIVER": " ".join(connections[port] for port in unit["ports"]) + f" {unit['cell']}",
        "WIRE": "\n".join(wire), "RECEIVERS": "\n".join(receivers), "STEP": f"{STAGE_STEP:.6g}",
        "STOP": f"{stop:.9g}"}), start + (cells_measure.Thresholds(**marks).input_rise if rising else
                                         1 - cells_measure.Thresholds(**marks).input_fall) * full


def stage_run(unit):
    """The stage net by our solver, by ngspice on the same circuit and by ngspice at transistor level,
    with each one's CPU time and far-end figures."""
    import resource

    library = driver.read(unit["library"], [unit["cell"]], unit["drivers"])
    receivers = receiver.read(unit["receivers"])
    source = driver.lookup(library, unit["cell"], unit["arc"], "rise", model="current", withheld=True)
    vdd, slew = unit["vdd"], unit["slew"]
    started = clock.process_time()
    found = driver.table(source, slew)
    table_seconds = clock.process_time() - started
    threshold = LEAD - found.times[1]
    network = _stage_network(unit)
    _, pin_capacitance = _charge_pwl(receivers, vdd)
    wire_resistance = sum(resistance for resistance, _ in unit["sections"])
    load = {"slew": slew, "c1": 0.0, "r": wire_resistance,
            "c2": network.total_capacitance() + len(STAGE_TAPS) * pin_capacitance}
    span = threshold + SETTLING * driver.first_hold({"rise": source}, load, 0.0)
    marks = source.marks
    levels = (marks.delay * vdd, marks.lower * vdd, marks.upper * vdd)

    # ours
    elements = [driver.element(source, slew, 0, threshold, found)]
    elements += [receiver.element(receivers, RECEIVER[1], "rise", receiver_slew(receivers, "rise"), tap)
                 for tap in STAGE_TAPS]
    spent = []
    for _ in range(STAGE_REPEATS):
        started = clock.process_time()
        solved = mna.simulate(network, span, levels, nonlinear=elements)
        spent.append(clock.process_time() - started)
    at_middle, at_lower, at_upper = solved.crossings
    ours_figures = {tap: (float(at_middle[tap] - threshold), float(at_upper[tap] - at_lower[tap])) for tap in STAGE_TAPS}

    # ngspice on the same circuit, then at transistor level, in one session
    folder = Path(unit["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(folder / "ngspice.log")
    try:
        deck = folder / "model.sp"
        deck.write_text(_model_deck(unit, network, source, threshold, span, str((folder / "driver.table").resolve()),
                                    found, receivers))
        session.source(deck)
        session.command("run")
        model_seconds = _rusage(session.command("rusage trantime"), "Transient analysis time", "stage net")
        session.command("destroy all")
        session.command("remcirc")

        start = 50e-12
        text, reference = _stage_deck(unit, library.thresholds.__dict__, start, 0.0)
        stop = reference + span - threshold
        text, reference = _stage_deck(unit, library.thresholds.__dict__, start, stop)
        deck = folder / "stage.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_SELF)
        session.source(deck)
        session.command("run")
        after = resource.getrusage(resource.RUSAGE_SELF)
        stage_seconds = _rusage(session.command("rusage trantime"), "Transient analysis time", "stage net")
        axis = session.vector("time")
        waves = {tap: session.vector(f"n{tap}") for tap in STAGE_TAPS}
    finally:
        session.close()
    transistor_figures = {}
    for tap, wave in waves.items():
        at = [measure.crossing(axis, wave, level, True, start) for level in levels]
        if any(value is None for value in at):
            raise CheckError(f"the transistor-level stage's node n{tap} never crosses its thresholds")
        transistor_figures[tap] = (at[0] - reference, at[2] - at[1])
    return {"name": f"{unit['cell'].split('__')[-1]} {unit['arc']} rise, {STAGE_LAYER} {STAGE_LENGTH:g} um in "
                    f"{len(unit['sections'])} sections, {len(STAGE_TAPS)} {RECEIVER[0].split('__')[-1]} "
                    f"{RECEIVER[1]} pins, input slew {slew * 1e12:.4g} ps",
            "seconds": {"solver": float(np.median(spent)), "table": table_seconds, "ngspice": model_seconds,
                        "transistor": stage_seconds,
                        "transistor_process": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime},
            "steps": solved.steps, "ours": ours_figures, "transistor": transistor_figures}


def bench_unit(unit):
    return stage_run(unit) if unit.get("stage") else run(unit)


def profile(library, cell, receivers_path, kit, corner_name, build, count):
    """Our solver's time on the first point of cell's first arc, by function, the heaviest first:
    the point's name, its CPU seconds unprofiled, and rows of (function, calls, own s, with callees s)."""
    import cProfile
    import pstats

    unit = plan(library, [cell], corner_name, build, kit, receivers_path)[0]
    arc, point = unit["arcs"][0]["name"], unit["arcs"][0]["points"][0]
    receivers = receiver.read(receivers_path)
    source = driver.lookup(library, cell, arc, "rise", model="current", withheld=True)
    found = driver.table(source, point["slew"])
    threshold = LEAD - found.times[1]
    span = threshold + SETTLING * driver.first_hold({"rise": source}, point, 0.0)
    started = clock.process_time()
    ours(source, point["slew"], point, receivers, span, threshold, found)
    seconds_alone = clock.process_time() - started
    # CPU time, because other work on the machine would otherwise land on whichever call it interrupts
    profiler = cProfile.Profile(clock.process_time)
    profiler.enable()
    ours(source, point["slew"], point, receivers, span, threshold, found)
    profiler.disable()
    rows = []
    for (path, _, function), (_, calls, own, total, _) in pstats.Stats(profiler).stats.items():
        name = function if path == "~" else f"{Path(path).stem}.{function}"
        rows.append((name, calls, own, total))
    rows.sort(key=lambda row: -row[2])
    name = (f"{cell.split('__')[-1]} {arc} rise, {point['label']} load {point['c1'] * 1e15:.4g} fF, input slew "
            f"{point['slew'] * 1e12:.4g} ps")
    return name, seconds_alone, rows[:count]


SPEED_HEADING = "## Speed"
SPEED_COMMAND = "make solver-speed (python -m kuwirecalc.stage.solver_check --report reports/solver.md)"
PROFILE_ROWS = 8


def speed_table(results, stage_result):
    """Rows of the benchmark: each cell's check points, all of them, and the stage net twice."""
    lines = ["| circuit | points | our solver (CPU s) | ngspice transient (s) | ngspice over ours |",
             "|---|---|---|---|---|"]
    for result in results:
        spent = seconds([result])
        lines.append(f"| {result['cell'].split('__')[-1]} check points | {len(result['points'])} | "
                     f"{spent['solver']:.2f} | {spent['ngspice']:.2f} | {spent['ngspice'] / spent['solver']:.1f} |")
    spent = seconds(results)
    lines.append(f"| all check points | {sum(len(result['points']) for result in results)} | {spent['solver']:.2f} | "
                 f"{spent['ngspice']:.2f} | {spent['ngspice'] / spent['solver']:.1f} |")
    figures = stage_result["seconds"]
    lines.append(f"| stage net, same circuit | 1 | {figures['solver']:.4f} | {figures['ngspice']:.3f} | "
                 f"{figures['ngspice'] / figures['solver']:.1f} |")
    lines.append(f"| stage net, transistor level | 1 | {figures['solver']:.4f} | {figures['transistor']:.3f} | "
                 f"{figures['transistor'] / figures['solver']:.1f} |")
    return lines


def speed_section(results, stage_result, wall, cores, profiled):
    """The speed section of reports/solver.md."""
    figures = stage_result["seconds"]
    name, alone, rows = profiled
    lines = [SPEED_HEADING, "",
             f"This section was generated by `{SPEED_COMMAND}` on {cores_text(cores)} in {wall:.0f} s. Every point of the "
             "nonlinear check above and one stage net are solved by our solver and by ngspice in one run, with "
             "numpy's BLAS on one thread in every worker. Our time is the CPU time of the solve, the elements' set-up "
             "included and the source's table excluded, and ngspice's is its transient analysis time. The stage "
             f"net is {stage_result['name']}. It is solved {STAGE_REPEATS} times, and the median is taken.", ""]
    lines += speed_table(results, stage_result)
    lines += ["", f"The transistor-level stage is the kit's netlists of the driver and the four receivers, whose "
              f"outputs carry the receiver tables' load, on the same wire. Its whole ngspice session, the model "
              f"load included, took {figures['transistor_process']:.2f} CPU s, "
              f"{figures['transistor_process'] / figures['solver']:.0f} times our solve. Building the source's table "
              f"for this query, which a stage pays once for each driver and input slew and which our times above "
              f"leave out, took {figures['table']:.3f} CPU s, so with it the whole run costs "
              f"{figures['transistor_process'] / (figures['solver'] + figures['table']):.0f} times our stage. The "
              f"transistor-level far-end figures beside ours, which are no gate here:", "",
              "| section | our delay (ps) | transistor-level delay (ps) | our slew (ps) | transistor-level slew (ps) |",
              "|---|---|---|---|---|"]
    for tap in STAGE_TAPS:
        ours_delay, ours_slew = stage_result["ours"][tap]
        their_delay, their_slew = stage_result["transistor"][tap]
        lines.append(f"| {tap} | {ours_delay * 1e12:.2f} | {their_delay * 1e12:.2f} | {ours_slew * 1e12:.2f} | "
                     f"{their_slew * 1e12:.2f} |")
    lines += ["", f"Where our solver spends one point ({name}, {alone * 1e3:.1f} ms unprofiled), from Python's "
              "profiler on CPU time, by the function's own time:", "",
              "| function | calls | own (ms) | with callees (ms) |", "|---|---|---|---|"]
    lines += [f"| `{function}` | {calls} | {own * 1e3:.2f} | {total * 1e3:.2f} |" for function, calls, own, total in rows]
    return "\n".join(lines) + "\n"


def bench(argv=None):
    """Our solver beside ngspice on the nonlinear check's points and on a stage net of 100 sections,
    all in one run, with each ratio."""
    import argparse
    import os

    from ..kit import full_name, kit as find_kit

    one_thread()
    parser = argparse.ArgumentParser(prog="python -m kuwirecalc.stage.solver_check",
                                     description="our solver's speed beside ngspice's on the same circuits")
    parser.add_argument("cells", nargs="*", help="driver cells (default: nand3_1 and xor2_4)")
    parser.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cores", type=int)
    parser.add_argument("--sample", action="store_true", help="only the first arc of each cell")
    parser.add_argument("--report", help="write the speed section of this solver report")
    arguments = parser.parse_args(argv)
    cells = [full_name(cell) for cell in (arguments.cells or ("nand3_1", "xor2_4"))]
    folder = Path(arguments.build) / "drivers" / "plain" / arguments.corner
    library = driver.read(arguments.library, cells, folder)
    receivers = Path(arguments.build) / "receivers" / "plain" / arguments.corner / f"{RECEIVER[0]}.json"
    kit = find_kit()
    units = plan(library, cells, arguments.corner, arguments.build, kit, receivers)
    if arguments.sample:
        units = [{**unit, "arcs": unit["arcs"][:1]} for unit in units]
    stage = {**stage_plan(library, cells[0], arguments.corner, arguments.build, kit, receivers), "stage": True}
    results, wall = run_units(bench_unit, [stage] + units, arguments.cores)
    stage_result, results = results[0], results[1:]
    cores = arguments.cores or len(os.sched_getaffinity(0))
    print(f"solver speed, {cores_text(cores)}, {wall:.0f} s")
    print("\n".join(speed_table(results, stage_result)))
    figures = stage_result["seconds"]
    print(f"stage net: {stage_result['name']}; our solver took {stage_result['steps']} steps, the source's table "
          f"{figures['table']:.3f} CPU s to build, and the transistor-level session {figures['transistor_process']:.2f} "
          f"CPU s with its models")
    for tap in STAGE_TAPS:
        ours_delay, ours_slew = stage_result["ours"][tap]
        their_delay, their_slew = stage_result["transistor"][tap]
        print(f"  section {tap}: delay {ours_delay * 1e12:.2f} ps (transistor level {their_delay * 1e12:.2f} ps), "
              f"slew {ours_slew * 1e12:.2f} ps ({their_slew * 1e12:.2f} ps)")
    errors = compare(results)
    missed = misses(errors)
    print(f"check points: {len(missed)} of {len(errors)} figures outside {BOUND_SHARE:.0%} or "
          f"{BOUND_FLOOR * 1e12:g} ps, worst {worst(errors).share():.2f} of the bound, and "
          f"{worst(compare(results, 'tighter')).share():.3f} of it from our run {TIGHTER} times tighter")
    if arguments.report:
        profiled = profile(library, cells[0], receivers, kit, arguments.corner, arguments.build, PROFILE_ROWS)
        path = Path(arguments.report)
        path.write_text(with_section(path.read_text(), speed_section(results, stage_result, wall, cores, profiled),
                                     SPEED_HEADING))
        print(f"wrote the speed section of {arguments.report}")
    return 1 if missed else 0


if __name__ == "__main__":
    import sys

    sys.exit(bench())
