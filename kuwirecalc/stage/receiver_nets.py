"""The receiver check: nets where the receivers dominate, with real receiver cells against the receiver model."""

import json
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..cells import characterise, kitlib, measure, receiver as runs
from ..cells.logic import arcs as find_arcs
from ..kit import corner as find_corner, full_name
from ..ngspice import SpiceError, fill, run_session
from ..tech import wires
from ..tools import DECKS, cores_text
from . import receiver, wire
from .playback import BOUND_FLOOR, BOUND_SHARE, Bounded

DECK = DECKS / "receiver_net.sp"
NETS = Path("tests/cases/receiver_nets.toml")
WIRES = Path("tests/cases/wire_rc_magic.csv")
COMMAND = "make receivers (kuwirecalc receivers --report reports/receiver.md)"
SHORTEST_STEP = 1e-12                       # s, the finest print step, which ngspice takes as its largest step
STEP_SHARE = 0.01                           # print step over the wire's Elmore delay, where that is longer
SETTLED = 0.005                             # share of the swing within which a node counts as at its rail
RETRIES = 6                                 # doublings of the hold before a net is an error
FIRST_HOLD = 2e-9                           # s, before the wire's own settling
SETTLING = 8.0                              # Elmore delays of the wire in the first hold
GROUP = 12                                  # nets in one ngspice session, which loads the models once
COPIES = ("reference", "rise", "fall")
MODELS = ("liberty", "receiver")
QUANTITIES = ("delay", "slew")
SET_KEYS = {"drivers", "wires", "fanouts", "input_slews_ps", "receivers"}
NET_KEYS = {"driver", "layer", "length_um", "fanout", "receiver", "input_slew_ps"}


class NetError(Exception):
    pass


@dataclass(frozen=True)
class Net:
    driver: str
    driver_pin: str
    layer: str
    length: float
    fanout: int
    cell: str
    pin: str
    slew: float
    load_factor: float = 1.0
    case: str = ""

    @property
    def name(self):
        text = (f"{self.driver.split('__')[-1]}.{self.driver_pin} {self.layer} {self.length:g} um "
                f"{self.fanout}x {self.cell.split('__')[-1]}.{self.pin} {self.slew * 1e12:g} ps")
        return f"{text} ({self.case})" if self.case else text


# the nets file

def _net(entry, where, inputs):
    """One net from a table of the nets file; its receiver must be a pin that the cell has."""
    unknown = set(entry) - NET_KEYS - {"name", "output_load_factor"}
    missing = NET_KEYS - set(entry)
    if unknown or missing:
        raise NetError(f"{where}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    try:
        driver, driver_pin = entry["driver"].split()
        cell, pin = entry["receiver"].split()
        length, fanout, slew = float(entry["length_um"]), int(entry["fanout"]), float(entry["input_slew_ps"]) * 1e-12
        factor = float(entry.get("output_load_factor", 1.0))
    except (AttributeError, TypeError, ValueError) as error:
        raise NetError(f"{where}: {error}") from None
    cell = full_name(cell)
    if pin not in inputs.get(cell, ()):
        raise NetError(f"{where}: {cell} has no input pin {pin}")
    if not (length >= 0 and fanout >= 1 and slew > 0 and factor > 0):
        raise NetError(f"{where}: length, fanout, input slew and load factor must be positive")
    return Net(full_name(driver), driver_pin, entry["layer"], length, fanout, cell, pin, slew, factor,
               entry.get("name", ""))


def read_nets(path, inputs):
    """Every net of the set, the sample that CI runs, and the cases that stand apart from the set.

    inputs maps each cell to its input pins, which the set's receivers expand to."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetError(f"{path}: {error}") from None
    unknown = set(data) - {"set", "sample", "case"}
    if unknown or "set" not in data:
        raise NetError(f"{path}: needs a [set] and takes only [[sample]] and [[case]] besides, not {sorted(unknown)}")
    table = data["set"]
    if set(table) != SET_KEYS:
        raise NetError(f"{path}: [set] must hold {sorted(SET_KEYS)}, not {sorted(table)}")

    # the whole set
    nets = []
    for driver in table["drivers"]:
        for layer, length in table["wires"]:
            for fanout in table["fanouts"]:
                for cell in table["receivers"]:
                    for pin in inputs.get(full_name(cell), ()):
                        for slew in table["input_slews_ps"]:
                            nets.append(_net({"driver": driver, "layer": layer, "length_um": length,
                                              "fanout": fanout, "receiver": f"{cell} {pin}", "input_slew_ps": slew},
                                             f"{path} [set]", inputs))
    missing = [cell for cell in table["receivers"] if not inputs.get(full_name(cell))]
    if missing:
        raise NetError(f"{path}: receivers {missing} have no input pins")

    # CI's sample must come from the set; a case stands on its own
    sample = [_net(entry, f"{path} [[sample]] {index + 1}", inputs) for index, entry in enumerate(data.get("sample", []))]
    outside = [net.name for net in sample if net not in nets]
    if outside:
        raise NetError(f"{path}: sample nets {outside} are not in the set")
    cases = []
    for index, entry in enumerate(data.get("case", [])):
        if not entry.get("name"):
            raise NetError(f"{path} [[case]] {index + 1}: a case needs a name")
        cases.append(_net(entry, f"{path} [[case]] {index + 1}", inputs))
    return nets, sample, cases


# the work unit: a few nets of one driver, input slew and wire, in one session

@dataclass
class Unit:
    name: str
    corner: str
    folder: str
    models: str
    spice: str
    process: str
    vdd: float
    temp: float
    thresholds: dict
    driver: str
    driver_pin: str
    driver_ports: list
    driver_levels: dict
    first_edge: str
    slew: float
    nets: list


def _instance(name, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise NetError(f"{name}: no net for ports {missing}")
    return " ".join(connections[port] for port in ports)


def _wire_lines(tag, sections):
    """The segmented wire of one copy, from drv_TAG to far_TAG."""
    lines = []
    count = len(sections)
    for index, (resistance, capacitance) in enumerate(sections):
        near = f"drv_{tag}" if index == 0 else f"w_{tag}_{index}"
        far = f"far_{tag}" if index == count - 1 else f"w_{tag}_{index + 1}"
        lines += [f"r_{tag}_{index} {near} {far} {resistance:.9g}", f"c_{tag}_{index}a {near} 0 {capacitance / 2:.9g}",
                  f"c_{tag}_{index}b {far} 0 {capacitance / 2:.9g}"]
    if not sections:
        lines.append(f"r_{tag}_0 drv_{tag} far_{tag} 1e-3")
    return lines


def _driver_line(unit, tag, copy):
    source = "in_reference" if copy == "reference" else "in"
    connections = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB", unit.driver_pin: source}
    for pin, level in unit.driver_levels.items():
        connections[pin] = "high" if level else "low"
    output = [port for port in unit.driver_ports if port not in connections]
    if len(output) != 1:
        raise NetError(f"{unit.driver}: ports {output} are left for the output, not one")
    connections[output[0]] = f"drv_{tag}"
    return f"xdrv_{tag} {_instance(unit.driver, unit.driver_ports, connections)} {unit.driver}"


def _reference_lines(unit, index, net):
    tag = f"{index}_reference"
    lines = [_driver_line(unit, tag, "reference"), *_wire_lines(tag, net["sections"])]
    for receiver_index in range(net["net"]["fanout"]):
        name = f"{index}_{receiver_index}"
        connections = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB", net["net"]["pin"]: f"far_{tag}"}
        for pin, level in net["receiver_levels"].items():
            connections[pin] = "high" if level else "low"
        for output in net["receiver_outputs"]:
            connections[output] = f"out_{name}_{output.lower()}"
        lines.append(f"xrx_{name} {_instance(net['net']['cell'], net['receiver_ports'], connections)} {net['net']['cell']}")
        lines += [f"c_out_{name}_{output.lower()} out_{name}_{output.lower()} 0 {net['output_load']:.9g}"
                  for output in net["receiver_outputs"]]
    return lines


def _model_lines(unit, index, net, edge):
    """The copy whose far end carries the model of its edge: every characterised table, each with its weight."""
    tag = f"{index}_{edge}"
    node = f"far_{tag}"
    vdd = unit.vdd
    terms = [f"wliberty*{net['liberty'][edge]:.9g}*v({node})"]
    for table_index, charges in enumerate(net["tables"][edge]):
        volts, stored = receiver.stored_charge(runs.bins(vdd), charges, vdd, edge)
        terms.append(f"w_{tag}_{table_index}*pwl(v({node}), {receiver.charge_pwl(volts, stored, vdd)})")
    body = "\n+ + ".join(terms)
    return [_driver_line(unit, tag, edge), *_wire_lines(tag, net["sections"]),
            f"c_model_{tag} {node} 0 q='{net['net']['fanout']}*({body})'"]


def deck_text(unit):
    reference, rise, fall, weights_lines = [], [], [], []
    for index, net in enumerate(unit.nets):
        reference += [f"* {net['name']}", *_reference_lines(unit, index, net)]
        rise += [f"* {net['name']}", *_model_lines(unit, index, net, "rise")]
        fall += [f"* {net['name']}", *_model_lines(unit, index, net, "fall")]
        for edge in runs.EDGES:
            weights_lines.append(".param " + " ".join(f"w_{index}_{edge}_{table}=0"
                                                      for table in range(len(net["tables"][edge]))))
    return fill(DECK.read_text(), {
        "NET": unit.name, "CORNER": unit.corner, "MODELS": unit.models, "PROCESS": unit.process,
        "SPICE": unit.spice, "TEMP": unit.temp, "VDD": unit.vdd, "WEIGHTS": "\n".join(weights_lines),
        "REFERENCE": "\n".join(reference), "RISE": "\n".join(rise), "FALL": "\n".join(fall),
    })


def _edges(axis, voltage, vdd, marks, starts, references):
    """Far-end delay from the driver input's threshold and table slew, per edge."""
    found = {}
    for edge, start in starts.items():
        rising = edge == "rise"
        shares = ((marks.input_rise, marks.slew_lower_rise, marks.slew_upper_rise) if rising
                  else (marks.input_fall, marks.slew_lower_fall, marks.slew_upper_fall))
        figures = measure.edge(axis, voltage, vdd, rising, start, references[edge], shares)
        if figures is None:
            raise NetError(f"the far end has no {edge} edge")
        found[edge] = (figures[0], figures[1] / marks.derate)
    return found


def simulate(session, unit, values, copies=COPIES):
    """One transient with the hold doubled until every far end has settled; far-end figures per net, copy and edge.

    The real receivers' copies switch only when they are among copies."""
    marks = measure.Thresholds(**unit.thresholds)
    vdd = unit.vdd
    full = marks.ramp(unit.slew, True)
    step = max(SHORTEST_STEP, STEP_SHARE * min(net["elmore"] for net in unit.nets))
    t1 = 100 * SHORTEST_STEP
    hold = full + FIRST_HOLD + SETTLING * max(net["elmore"] for net in unit.nets)
    first = unit.first_edge
    second = "fall" if first == "rise" else "rise"
    rail = {"rise": vdd, "fall": 0.0}
    nodes = [(index, copy) for index in range(len(unit.nets)) for copy in copies]
    for attempt in range(RETRIES + 1):
        t2 = t1 + full + hold
        stop = t2 + full + hold
        idle = 2 * stop
        reference = (t1, t2) if "reference" in copies else (idle, idle)
        session.alter({**values, "full": full, "t1": t1, "t2": t2, "t1_reference": reference[0],
                       "t2_reference": reference[1]})
        characterise.transient(session, step, stop)
        axis = session.vector("time")
        waves = {node: session.vector(f"far_{node[0]}_{node[1]}") for node in nodes}
        session.clear()
        if axis[-1] < stop - step / 2:
            raise SpiceError(f"waveform ends at {axis[-1]:.4g} s, before the stop time {stop:.4g} s")
        settled = all(abs(float(np.interp(at, axis, wave)) - rail[edge]) <= SETTLED * vdd
                      for wave in waves.values() for at, edge in ((t2, first), (stop, second)))
        if settled:
            break
        hold *= 2
    else:
        raise NetError(f"the far ends did not settle within a hold of {hold / 2:.3g} s")

    # the far end's first edge follows the input's rise, its second the input's fall
    starts = {first: t1, second: t2}
    references = {first: t1 + marks.input_rise * full, second: t2 + (1 - marks.input_fall) * full}
    found = [{} for _ in unit.nets]
    for index, copy in nodes:
        try:
            found[index][copy] = _edges(axis, waves[(index, copy)], vdd, marks,
                                        starts if copy == "reference" else {copy: starts[copy]}, references)
        except NetError as error:
            raise NetError(f"{unit.nets[index]['name']}, {copy} copy: {error}") from None
    return found


def run(unit):
    """Both runs of a unit's nets: the model at Liberty pin capacitance, then at each receiver's charge
    looked up at the slew that the first run gave."""
    unit = Unit(**unit)

    def work(session):
        zero = {f"w_{index}_{edge}_{table}": 0.0 for index, net in enumerate(unit.nets) for edge in runs.EDGES
                for table in range(len(net["tables"][edge]))}
        try:
            first = simulate(session, unit, {**zero, "wliberty": 1.0})
            chosen, looked_up = dict(zero), [{} for _ in unit.nets]
            for index, net in enumerate(unit.nets):
                for edge in runs.EDGES:
                    looked_up[index][edge] = first[index][edge][edge][1]
                    where = f"{net['name']}: {net['net']['cell']} pin {net['net']['pin']} {edge}"
                    for table, weight in enumerate(receiver.weights(net["slews"][edge], looked_up[index][edge], where)):
                        chosen[f"w_{index}_{edge}_{table}"] = weight
            second = simulate(session, unit, {**chosen, "wliberty": 0.0}, runs.EDGES)
        except (SpiceError, NetError, receiver.ReceiverError) as error:
            raise NetError(f"{unit.name}: {error}") from None
        return [{"name": net["name"], "reference": first[index]["reference"],
                 "liberty": {edge: first[index][edge][edge] for edge in runs.EDGES},
                 "receiver": {edge: second[index][edge][edge] for edge in runs.EDGES}, "looked_up": looked_up[index]}
                for index, net in enumerate(unit.nets)]

    return run_session(unit.folder, unit.name, "receiver_net.sp", deck_text(unit), work)


# planning

def liberty_capacitance(library_path, cell, pin):
    """rise_capacitance and fall_capacitance of a pin in the library that we wrote, in farads."""
    library = kitlib.read(library_path, [cell])
    marks = measure.thresholds(library, str(library_path))
    group = kitlib.cell_group(library, cell)
    for found in group.get_groups("pin"):
        if kitlib.text_of(found.args[0]) == pin:
            values = [found.get_attribute(name) for name in ("rise_capacitance", "fall_capacitance")]
            if any(value is None for value in values):
                raise NetError(f"{library_path}: {cell} pin {pin} has no rise_capacitance or fall_capacitance")
            return {"rise": float(values[0]) * marks.capacitance_unit, "fall": float(values[1]) * marks.capacitance_unit}
    raise NetError(f"{library_path}: {cell} has no pin {pin}")


def plan(nets, corner_name, library_path, build, kit, group=GROUP):
    """Work units of at most group nets that share a driver, input slew and wire, with each net's wire
    from Magic's reference figures and its receiver tables."""
    corner = find_corner(corner_name)
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    rows = wires.read(WIRES)
    facts, tables, capacitance, grouped = {}, {}, {}, {}
    for net in nets:
        for cell in (net.driver, net.cell):
            if cell not in facts:
                facts[cell] = characterise.cell_facts(kit, cell, corner_name)
        if net.cell not in tables:
            tables[net.cell] = receiver.read(runs.table_path(build, "plain", corner_name, net.cell))
        key = (net.cell, net.pin)
        if key not in capacitance:
            capacitance[key] = liberty_capacitance(library_path, net.cell, net.pin)
        found = tables[net.cell]

        # the wire: Magic's figures at the corner's rc, at the layer's least drawn width
        width = min(row["width_um"] for row in rows if row["layer"] == net.layer)
        r_per_um, c_af_per_um = wires.wire(rows, net.layer, width, corner.rc)
        count = wire.sections(net.length) if net.length > 0 else 0
        sections = [(r_per_um * net.length / count, c_af_per_um * 1e-18 * net.length / count)] * count
        grouped.setdefault((net.driver, net.driver_pin, net.slew, net.layer, net.length), []).append({
            "name": net.name, "net": asdict(net), "receiver_ports": facts[net.cell].ports,
            "receiver_levels": found.states[net.pin], "receiver_outputs": facts[net.cell].outputs,
            "output_load": found.load * net.load_factor, "sections": sections,
            "elmore": elmore(sections, net.fanout * max(capacitance[key].values())), "liberty": capacitance[key],
            "slews": {edge: list(found.edges[(net.pin, edge)].slews) for edge in runs.EDGES},
            "tables": {edge: [list(charges) for charges in found.edges[(net.pin, edge)].charges] for edge in runs.EDGES}})

    units = []
    for (driver, driver_pin, slew, layer, length), members in grouped.items():
        # the driver's arc from its pin, at its first side state
        arcs = [arc for arc in find_arcs(facts[driver].inputs, facts[driver].functions) if arc.pin == driver_pin]
        if not arcs:
            raise NetError(f"{driver} has no arc from pin {driver_pin}")
        for start in range(0, len(members), group):
            name = f"{driver.split('__')[-1]}.{driver_pin} {layer} {length:g} um {slew * 1e12:g} ps, part {start // group + 1}"
            units.append(asdict(Unit(
                name=name, corner=corner_name,
                folder=str(Path(build) / "receiver_nets" / name.replace(" ", "_").replace(",", "")),
                models=str(kit.models), spice=str(kit.spice), process=corner.process, vdd=corner.vdd,
                temp=corner.temp, thresholds=asdict(thresholds), driver=driver, driver_pin=driver_pin,
                driver_ports=facts[driver].ports, driver_levels=arcs[0].states[0],
                first_edge="rise" if arcs[0].sense == "positive_unate" else "fall", slew=slew,
                nets=members[start:start + group])))
    return units


def elmore(sections, far):
    """Elmore delay from the driver node to the far end of a line of pi sections carrying far."""
    total, downstream = 0.0, far
    for resistance, capacitance in reversed(sections):
        downstream += capacitance / 2
        total += resistance * downstream
        downstream += capacitance / 2
    return total


# comparison

@dataclass(frozen=True)
class Error(Bounded):
    net: str
    cell: str
    pin: str
    case: str
    model: str
    edge: str
    quantity: str
    reference: float
    value: float


def compare(units, results):
    errors = []
    for unit, result in zip(units, results):
        for net, found in zip(unit["nets"], result["points"]):
            facts = net["net"]
            for model in MODELS:
                for edge in runs.EDGES:
                    for index, quantity in enumerate(QUANTITIES):
                        errors.append(Error(net["name"], facts["cell"], facts["pin"], facts["case"], model, edge,
                                            quantity, found["reference"][edge][index], found[model][edge][index]))
    return errors


def worst(errors):
    if not errors:
        raise NetError("no figure to choose the worst of")
    return max(errors, key=lambda error: (error.share(), error.net, error.edge, error.quantity))


# what the command prints

def summary(errors, results, wall):
    lines = []
    for net in sorted({error.net for error in errors}):
        chosen = [error for error in errors if error.net == net]
        parts = []
        for model in MODELS:
            bad = worst([error for error in chosen if error.model == model])
            parts.append(f"{model} worst {bad.share():.2f} of the bound ({bad.edge} {bad.quantity} {bad.relative * 100:+.2f}%)")
        lines.append(f"{net}: " + "; ".join(parts))
    transients = sum(result["transients"] for result in results)
    cpu = sum(result["cpu_seconds"] for result in results)
    nets = sum(len(result["points"]) for result in results)
    lines.append(f"{nets} nets in {len(results)} sessions: {transients} transients in {cpu:.0f} CPU s, {wall:.0f} s wall")
    return lines


# the report

def _short(cell):
    return cell.split("__")[-1]


def _signed(error):
    return f"{error.relative * 100:+.2f}% ({(error.value - error.reference) * 1e12:+.2f} ps)"


def _capacitance_rows(cells, build, corner_name, library_path, slews, marks):
    """Per pin and edge: receiver_capacitance1 and 2 at the cell's middle grid slew beside the Liberty figure."""
    lines = ["| cell | pin | edge | slew (ps) | capacitance1 (fF) | capacitance2 (fF) | Liberty (fF) | side state |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        tables = receiver.read(runs.table_path(build, "plain", corner_name, cell))
        middle = slews[cell][len(slews[cell]) // 2]
        for pin in tables.states:
            liberty = liberty_capacitance(library_path, cell, pin)
            state = " ".join(f"{name}={level}" for name, level in tables.states[pin].items()) or "none"
            for edge in runs.EDGES:
                distances, charges = receiver.lookup(tables, pin, edge, middle)
                first, second = runs.capacitances(charges, tables.vdd, marks, edge)
                lines.append(f"| {_short(cell)} | {pin} | {edge} | {middle * 1e12:.4g} | {first * 1e15:.3f} | "
                             f"{second * 1e15:.3f} | {liberty[edge] * 1e15:.3f} | {state} |")
    return lines


def _check_rows(errors):
    """Per receiver pin: nets, the receiver model's worst point and the Liberty capacitance's worst, for comparison."""
    lines = ["| cell | pin | nets | receiver model worst | share of bound | where | Liberty capacitance worst |",
             "|---|---|---|---|---|---|---|"]
    for cell, pin in sorted({(error.cell, error.pin) for error in errors if not error.case}):
        chosen = [error for error in errors if (error.cell, error.pin) == (cell, pin) and not error.case]
        model = worst([error for error in chosen if error.model == "receiver"])
        liberty = worst([error for error in chosen if error.model == "liberty"])
        lines.append(f"| {_short(cell)} | {pin} | {len({error.net for error in chosen})} | {_signed(model)} | "
                     f"{model.share():.2f} | {model.net}, far {model.edge} {model.quantity} | "
                     f"{_signed(liberty)} ({liberty.share():.2f}) |")
    return lines


def _step_and_hold():
    """The paragraph on the receiver runs' print step and hold, from the constants that set them."""
    return [
        f"Each edge runs in a transient of its own from the DC operating point before it, as characterisation's "
        f"edges do, so that no table depends on how far a hold let a floating stack node settle. The print step, "
        f"which ngspice also takes as its largest step, is 1/{round(1 / runs.STEP_SHARE)} of the edge's 20% to 80% "
        f"time, held between {runs.SHORTEST_STEP * 1e12:g} ps and {runs.LONGEST_STEP * 1e12:g} ps. The hold after "
        f"the source's ramp is {runs.PIN_TIME_CONSTANTS} RC time constants of the edge, and it is doubled, up to "
        f"{runs.RETRIES} times, until the pin lies within {runs.SETTLED:.1%} of the swing of its far rail. The edges "
        f"that choose the side state wait for every output to reach a rail as well. The first of them holds "
        f"{runs.FIRST_HOLD * 1e9:g} ns beyond the time constants, and each later one {runs.HOLD_MARGIN:g} times the "
        f"settling that the edge before it showed. The side pins are set once per side state, and between edges "
        f"only the measured pin's resistance and source are altered, with no reset of the deck."]


def _cost_rows(cells, build, corner_name):
    lines = ["| cell | pin | transients | CPU s |", "|---|---|---|---|"]
    for cell in cells:
        pins = json.loads(runs.table_path(build, "plain", corner_name, cell).read_text())["pins"]
        for pin, found in pins.items():
            lines.append(f"| {_short(cell)} | {pin} | {found['transients']} | {found['cpu_seconds']:.1f} |")
    return lines


def report(units, results, errors, library_path, build, corner_name, slews, wall, cores):
    """reports/receiver.md from one run of the whole set."""
    import os

    cores = cores or len(os.sched_getaffinity(0))
    cells = sorted({net["net"]["cell"] for unit in units for net in unit["nets"]}, key=lambda cell: list(slews).index(cell))
    transients = sum(result["transients"] for result in results)
    cpu = sum(result["cpu_seconds"] for result in results)
    gated = [error for error in errors if error.model == "receiver" and not error.case]
    missed = [error for error in gated if not error.within]
    cases = sorted({error.net for error in errors if error.case})
    nets = len({error.net for error in gated})
    lines = [
        "# Receiver model",
        "",
        f"This report was generated by `{COMMAND}` at {corner_name} on {cores_text(cores)} in {wall:.0f} s "
        f"({nets} nets and {len(cases)} case, {transients} transients, {cpu:.0f} CPU s), with the receiver tables "
        f"that `kuwirecalc receiver-tables` wrote under `{build}/receivers/` and the pin capacitances of "
        f"`{library_path}`.",
        "",
        "## Design",
        "",
        "Each input pin is driven by a 2 ps ramp through a series resistance into a 1 fF shunt, so that its edges "
        "have the rounded shape of a wire's far end (`decks/receiver.sp`). Eight resistances per pin give edges "
        "from below the first slew of the cell's grid to past twice its last. The other inputs sit at the side "
        f"state of the pin's slowest arc, and every output carries {runs.LOAD * 1e15:g} fF. The charge that the "
        f"pin draws is tabulated against its own voltage in {runs.BIN * 1e3:g} mV bins, per edge and resistance "
        "(`cells/receiver.py`).",
        "",
        *_step_and_hold(),
        "",
        "In the check, a receiver is a capacitor whose charge is an expression of its voltage, the pin's table "
        "interpolated linearly in slew between the two nearest characterised edges. Each net is solved twice: "
        "first with capacitors of the Liberty pin capacitance, which gives each far end's slew, and then with the "
        "receiver model looked up at that slew. The reference has the real receiver cells, each output carrying "
        "the same load as in the receiver runs. The bound on the far-end delay and slew is 5% or 2 ps.",
        "",
        "## Receiver capacitance",
        "",
        "receiver_capacitance1 is the charge from the start of the edge to the delay threshold over that voltage, "
        "and receiver_capacitance2 the charge from there to the far slew threshold (80% on a rise, 20% on a fall) "
        "over that voltage. Both are given at the middle slew of each cell's grid, beside the full-swing "
        "rise_capacitance or fall_capacitance of our library.",
        "",
        *_capacitance_rows(cells, build, corner_name, library_path, slews, measure.Thresholds(**units[0]["thresholds"])),
        "",
        "## Check",
        "",
        f"{len(gated) - len(missed)} of {len(gated)} far-end figures of the receiver model lie within the bound. "
        "The worst point of each receiver pin is given with the worst of the Liberty pin capacitance on the same "
        "nets, as a share of the bound in brackets.",
        "",
        *_check_rows(errors),
        "",
    ]
    for case in cases:
        chosen = [error for error in errors if error.net == case]
        model = worst([error for error in chosen if error.model == "receiver"])
        liberty = worst([error for error in chosen if error.model == "liberty"])
        lines += [f"The case `{case}` is not gated. Its receiver model's worst figure is the far {model.edge} "
                  f"{model.quantity} at {_signed(model)}, {model.share():.2f} of the bound, and the Liberty pin "
                  f"capacitance's is {_signed(liberty)}.", ""]
    lines += ["## Characterisation cost", "",
              "Each pin's receiver runs, with the runs that choose its side state, in one ngspice session per cell.",
              "", *_cost_rows(cells, build, corner_name), ""]
    return "\n".join(lines)
