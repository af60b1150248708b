"""OpenSTA's delay calculation of the stage check's nets on our Liberty and SPEF, beside our stage and
the stage check's ngspice references."""

import json
import os
import re
import resource
import statistics
import subprocess
import shutil
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..stage import driver, stage, stage_check
from ..stage.stage_check import Error
from ..tech import lef
from ..tools import TCL, cores_text
from . import spef

TEMPLATE = TCL / "sta_dcalc.tcl"
# prima gives dmp_ceff_elmore's figures on a library without CCS tables, which the report shows
CALCULATORS = ("dmp_ceff_elmore", "arnoldi", "dmp_ceff_two_pole", "prima")
CAPACITANCE_SHARE = 1e-3   # OpenSTA's wire capacitance against the tree's total
# OpenSTA keeps capacitance in single precision and gives the wire's as the total less the pins', which
# leaves about 1e-7 of the pins' capacitance on a net with no wire, so ten times that is rounding.
PIN_ROUNDING = 1e-6
ZERO_DELAY = 1e-15         # s, a wire delay at or under this is taken as none
POWER = {"VPWR", "VGND", "VPB", "VNB"}
WIRE = "stage"             # the net's name in the netlist and the SPEF
COMMAND = "make peers (kuwirecalc peers --report reports/stage.md)"
HEADING = "## OpenSTA as a peer"
EDGE_MARKS = {"^": "rise", "v": "fall"}


class PeerError(Exception):
    pass


# the netlist of one net

def _constant(level):
    return "1'b1" if level else "1'b0"


def side_state(net):
    """The driver's side levels, which must be the same for both output edges, because the netlist
    ties them."""
    rise, fall = net["states"]["rise"], net["states"]["fall"]
    if rise != fall:
        raise PeerError(f"{net['name']}: the driver's side levels differ between the edges ({rise} and {fall}), "
                        f"and one netlist ties one state")
    return rise


def receivers(net):
    """Each receiver instance: (instance, sink index, sink); copies of a sink are numbered from 1."""
    return [(f"r{index + 1}_{copy + 1}", index, sink) for index, sink in enumerate(net["sinks"])
            for copy in range(sink["count"])]


def _connections(cell, ports, found):
    signals = [port for port in ports if port not in POWER]
    missing = [port for port in signals if port not in found]
    if missing:
        raise PeerError(f"{cell}: no net for ports {missing}")
    return ", ".join(f".{port}({found[port]})" for port in signals)


def output_port(instance, pin):
    return f"{instance}_{pin.lower()}"


def verilog(net):
    """The stage as a module: the driver's switching pin on the input port, its side pins tied, and
    every receiver's output on an output port, which the run loads as the reference decks do."""
    outputs = [output_port(instance, pin) for instance, _, sink in receivers(net) for pin in sink["outputs"]]
    side = side_state(net)
    lines = [f"module {net['name']} (in, {', '.join(outputs)});", "  input in;",
             *[f"  output {port};" for port in outputs], f"  wire {WIRE};", ""]
    found = {net["pin"]: "in", net["output"]: WIRE, **{pin: _constant(level) for pin, level in side.items()}}
    lines.append(f"  {net['driver']} driver ({_connections(net['driver'], net['ports'], found)});")
    for instance, _, sink in receivers(net):
        found = {sink["pin"]: WIRE, **{pin: _constant(level) for pin, level in sink["state"].items()},
                 **{pin: output_port(instance, pin) for pin in sink["outputs"]}}
        lines.append(f"  {sink['cell']} {instance} ({_connections(sink['cell'], sink['ports'], found)});")
    return "\n".join(lines + ["endmodule", ""])


def pins(net, built):
    """The driver's output on node 0 and each receiver pin on its end of the wire."""
    found = [spef.Pin("driver", net["output"], net["driver"], "O", 0)]
    for instance, _, sink in receivers(net):
        found.append(spef.Pin(instance, sink["pin"], sink["cell"], "I", built.ends[sink["end"]]))
    return found


# running OpenSTA

def environment(net, files, calculator):
    sinks = [f"{instance}/{sink['pin']}" for instance, _, sink in receivers(net)]
    loads = [f"{output_port(instance, pin)} {sink['load'] * 1e15:.9g}" for instance, _, sink in receivers(net)
             for pin in sink["outputs"]]
    return {**os.environ, "LIBERTY": str(files["liberty"]), "VERILOG": str(files["verilog"]), "TOP": net["name"],
            "SPEF": str(files["spef"]), "CALCULATOR": calculator, "SLEW": f"{net['slew'] * 1e12:.9g}",
            "LOADS": " ".join(loads), "INPUT": net["pin"], "OUTPUT": net["output"], "SENSE": net["sense"],
            "SIDE": " ".join(sorted(side_state(net))), "SINKS": " ".join(sinks), "NET": WIRE,
            "DCALC": str(Path(files["folder"]) / f"dcalc_{calculator}.txt")}


def run_sta(net, files, calculator):
    """OpenSTA's printed lines for one calculator in a session of its own."""
    if shutil.which("sta") is None:
        raise PeerError("sta (OpenSTA) is not installed")
    folder = Path(files["folder"])
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(TEMPLATE)], cwd=folder,
                          env=environment(net, files, calculator), stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    (folder / f"sta_{calculator}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PeerError(f"{net['name']} {calculator}: sta exited with status {done.returncode}: "
                        f"{(done.stdout + done.stderr).strip().splitlines()[-1:] or 'no output'}")
    return (done.stdout + done.stderr).splitlines()


# reading OpenSTA's report

VALUE = r"(-?[0-9.]+(?:e[-+]?\d+)?)"
RANGE = re.compile(rf"{VALUE}:{VALUE}$")
EDGE_LINE = re.compile(rf"\s+([v^]) -> ([v^]) {VALUE}:{VALUE}( disabled)?$")
ARC_HEADING = re.compile(r"\S+ -> \S+ (combinational|wire)$")
DISABLED = re.compile(r"\s+Disabled by [a-z, ]+$")
SLEW_LINE = re.compile(rf"(\S+) \^ {VALUE}:{VALUE} v {VALUE}:{VALUE}$")
NET_LINES = [re.compile(pattern) for pattern in (
    r"Net \S+$", rf"\s*Total capacitance: .*$", r"\s*Number of (drivers|loads|pins): \d+$",
    r"(Driver|Load) pins$", r"\s*\S+ (input|output) \(\S+\)( .*)?$", r"$")]
WIRE_CAPACITANCE = re.compile(rf"\s*Wire capacitance: {VALUE}(?:-{VALUE})?$")
PIN_CAPACITANCE = re.compile(rf"\s*Pin capacitance: {VALUE}(?:-{VALUE})?$")


def _pair(low, high, where):
    low, high = float(low), float(high)
    if low != high:
        raise PeerError(f"{where}: the early and late figures {low} and {high} differ on one corner")
    return high


def parse(lines, where):
    """The edges, slews and wire capacitance of OpenSTA's framed report, in ps and fF. A warning or
    error, a line outside the frames, a line that is not understood and a missing frame each fail."""
    found = {"edges": {}, "slews": {}, "capacitance": None, "version": None}
    block = None
    for number, line in enumerate(lines, 1):
        here = f"{where}, line {number}"
        if re.match(r"\s*(Warning|Error)\b", line):
            raise PeerError(f"{here}: OpenSTA said {line.strip()!r}")
        words = line.split()
        if block is None:
            if words[:2] == ["peer", "version"] and len(words) == 3:
                found["version"] = words[2]
            elif words[:2] == ["peer", "begin"] and len(words) >= 3:
                block = (words[2], tuple(words[3:]), [])
            else:
                raise PeerError(f"{here}: a line outside OpenSTA's framed reports: {line!r}")
            continue
        if words == ["peer", "end"]:
            kind, names, body = block
            if kind == "edges":
                found["edges"][names] = _edges(body, here)
            elif kind == "slews":
                found["slews"][names[0]] = _slews(body, names[0], here)
            elif kind == "net":
                found["capacitance"], found["pins"] = _net(body, here)
            else:
                raise PeerError(f"{here}: an unknown report {kind}")
            block = None
            continue
        block[2].append(line)
    if block is not None:
        raise PeerError(f"{where}: the report {block[0]} never ends")
    if found["version"] is None or found["capacitance"] is None:
        raise PeerError(f"{where}: no version or no net report")
    return found


def _edges(body, where):
    """The enabled edges of the arcs between two pins; two enabled arcs of one edge are an error."""
    lines = [line for line in body if line.strip()]
    if not lines:
        raise PeerError(f"{where}: no timing arc between the pins")
    if not ARC_HEADING.match(lines[0]):
        raise PeerError(f"{where}: not an arc heading: {lines[0]!r}")
    edges = {}
    for line in lines[1:]:
        if ARC_HEADING.match(line) or DISABLED.match(line):
            continue
        match = EDGE_LINE.match(line)
        if not match:
            raise PeerError(f"{where}: not an arc's edge: {line!r}")
        if match[5]:
            continue
        key = (EDGE_MARKS[match[1]], EDGE_MARKS[match[2]])
        if key in edges:
            raise PeerError(f"{where}: two enabled arcs give the {key[0]} to {key[1]} edge")
        edges[key] = _pair(match[3], match[4], where) * 1e-12
    return edges


def _slews(body, pin, where):
    lines = [line for line in body if line.strip()]
    if len(lines) != 1:
        raise PeerError(f"{where}: the slews of {pin} take {len(lines)} lines, not one")
    match = SLEW_LINE.match(lines[0])
    if not match or match[1] != pin:
        raise PeerError(f"{where}: not the slews of {pin}: {lines[0]!r}")
    return {"rise": _pair(match[2], match[3], where) * 1e-12, "fall": _pair(match[4], match[5], where) * 1e-12}


def _net(body, where):
    """The wire capacitance, as its least and greatest over the edges, and the greatest pin capacitance."""
    capacitance = pins = None
    for line in body:
        wire_match, pin_match = WIRE_CAPACITANCE.match(line), PIN_CAPACITANCE.match(line)
        if wire_match:
            capacitance = (float(wire_match[1]) * 1e-15, float(wire_match[2] or wire_match[1]) * 1e-15)
        elif pin_match:
            pins = float(pin_match[2] or pin_match[1]) * 1e-15
        elif not any(pattern.match(line) for pattern in NET_LINES):
            raise PeerError(f"{where}: a line of report_net not understood: {line!r}")
    if capacitance is None or pins is None:
        raise PeerError(f"{where}: report_net gives no wire or no pin capacitance")
    return capacitance, pins


def sink_figures(net, report, where):
    """Each sink's delay from the driver's input and its slew, for each output edge, in seconds."""
    input_rises = {"rise": net["sense"] == "positive_unate", "fall": net["sense"] != "positive_unate"}
    driver_arc = report["edges"].get((f"driver/{net['pin']}", f"driver/{net['output']}"))
    if driver_arc is None:
        raise PeerError(f"{where}: no report of the driver arc")
    first = {index: instance for instance, index, _ in reversed(receivers(net))}
    figures, wires = {}, []
    for edge in driver.EDGES:
        into = "rise" if input_rises[edge] else "fall"
        if (into, edge) not in driver_arc:
            raise PeerError(f"{where}: the driver arc has no {into} to {edge} edge")
        found = []
        for index, sink in enumerate(net["sinks"]):
            pin = f"{first[index]}/{sink['pin']}"
            arc = report["edges"].get((f"driver/{net['output']}", pin), {})
            if (edge, edge) not in arc or pin not in report["slews"]:
                raise PeerError(f"{where}: no {edge} wire arc or slew at {pin}")
            wires.append(arc[(edge, edge)])
            found.append((driver_arc[(into, edge)] + arc[(edge, edge)], report["slews"][pin][edge]))
        figures[edge] = found
    return figures, max(wires)


# one net

def write_files(net, built, folder, liberty):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = {"folder": str(folder), "liberty": str(Path(liberty).resolve()), "verilog": str(folder / "net.v"),
             "spef": str(folder / "net.spef")}
    Path(files["verilog"]).write_text(verilog(net))
    Path(files["spef"]).write_text(spef.text(net["name"], WIRE, built.network, pins(net, built)))
    return files


def check_capacitance(report, total, where):
    """OpenSTA's wire capacitance against the tree's total, both its least and its greatest."""
    for value in report["capacitance"]:
        if abs(value - total) > max(CAPACITANCE_SHARE * total, PIN_ROUNDING * report["pins"]):
            raise PeerError(f"{where}: OpenSTA's wire capacitance {value * 1e15:.6g} fF is not the tree's "
                            f"{total * 1e15:.6g} fF within {CAPACITANCE_SHARE:.1%}")


def measure(net, files, calculator, total):
    """One calculator's sink figures in a session of its own, with the net's capacitance checked."""
    where = f"{net['name']} {calculator}"
    report = parse(run_sta(net, files, calculator), where)
    check_capacitance(report, total, where)
    figures, longest = sink_figures(net, report, where)
    return {"sinks": figures, "zero_wire": longest <= ZERO_DELAY, "wire": longest, "capacitance": report["capacitance"], "version": report["version"],
            "driver": report["edges"][(f"driver/{net['pin']}", f"driver/{net['output']}")]}


def peer_net(net, built, folder, liberty, calculators=CALCULATORS):
    """Every calculator's sink figures of one net."""
    files = write_files(net, built, folder, liberty)
    return {calculator: measure(net, files, calculator, built.capacitance()) for calculator in calculators}


# the stage check's references

def references(units, build):
    """The stage check's ngspice figures of each net, read from its run folders. A unit whose deck is
    not the deck that the present plan writes is an error, because its figures belong to other nets."""
    found = {}
    for unit in units:
        folder = Path(unit["folder"])
        deck, result = folder / "stage_ref.sp", folder / "result.json"
        if not (deck.is_file() and result.is_file()):
            raise PeerError(f"{folder}: no stage check reference; run {stage_check.CHECK_COMMAND} first")
        if deck.read_text() != stage_check.deck_text(unit):
            raise PeerError(f"{deck} is not the deck that the present nets, library and build plan; run "
                            f"{stage_check.CHECK_COMMAND} again first")
        points = json.loads(result.read_text())["points"]
        if len(points) != len(unit["nets"]):
            raise PeerError(f"{result}: {len(points)} nets, not the deck's {len(unit['nets'])}")
        for net, figures in zip(unit["nets"], points):
            found[net["name"]] = figures
    return found


# the work unit: our stages and OpenSTA on the chosen nets of one stage check deck

def run(unit):
    started = resource.getrusage(resource.RUSAGE_SELF)
    estimates = stage_check.ours(unit)
    tech = lef.read(unit["techlef"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = clock.time()
    peers = []
    for net in unit["nets"]:
        built = stage.build_wire(net["item"], tech)
        peers.append(peer_net(net, built, Path(unit["peers"]) / net["name"], unit["library"]))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = resource.getrusage(resource.RUSAGE_SELF)
    return {"unit": unit["name"], "ours": estimates, "peers": peers,
            "ours_seconds": sum(entry["seconds"] for entry in estimates),
            "python_seconds": used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime,
            "sta_seconds": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
            "sta_wall": clock.time() - wall}


def plan(nets, names, corner_name, library, build, kit):
    """The stage check's units of the whole nets file, narrowed to the chosen nets, with their references."""
    units = stage_check.plan(nets, corner_name, library, build, kit)
    found = references(units, build)
    chosen = set(names) if names else {item.name for item in nets}
    narrowed = []
    for unit in units:
        members = [net for net in unit["nets"] if net["name"] in chosen]
        for net in members:
            for sink, entry in zip(net["sinks"], net["item"].sinks):
                sink["end"] = entry.end
        if members:
            narrowed.append({**unit, "nets": members, "peers": str(Path(build) / "peers"),
                             "references": {net["name"]: found[net["name"]] for net in members}})
    return narrowed


# the comparison

def arc_class(library, cell, sense):
    """Non-unate where a pin of the cell has arcs of both senses, else inverting or buffering."""
    names = library.arc_names(cell)
    pins = {}
    for name in names:
        pins.setdefault(name.split("->")[0], set()).add(name.split()[-1])
    if any(len(senses) > 1 for senses in pins.values()):
        return "non-unate"
    return "buffering" if sense == "positive_unate" else "inverting"


def compare(units, results):
    """Every sink's figures of our stage and of each calculator against the reference, with the
    nets where each calculator gave no wire delay at all, counted over the nets with a wire."""
    errors, zero, wired = [], {calculator: [] for calculator in CALCULATORS}, []
    for unit, result in zip(units, results):
        for net, estimate, peer in zip(unit["nets"], result["ours"], result["peers"]):
            reference = unit["references"][net["name"]]
            if net["item"].topology.length > 0:
                wired.append(net["name"])
                for calculator in CALCULATORS:
                    if peer[calculator]["zero_wire"]:
                        zero[calculator].append(net["name"])
            labels = [entry.label for entry in net["item"].sinks]
            if "error" in estimate:
                raise PeerError(f"{net['name']}: our stage failed: {estimate['error']}")
            for found in [result for result in estimate["results"] if result.arc == net["arc"]]:
                status = found.status
                for index, sink in enumerate(found.sinks):
                    measured = reference[found.edge][index]
                    models = [("ours", (sink.delay, sink.slew))]
                    models += [(calculator, peer[calculator]["sinks"][found.edge][index]) for calculator in CALCULATORS]
                    for model, values in models:
                        for quantity, value, reference_value in zip(stage_check.QUANTITIES, values, measured):
                            errors.append(Error(net["name"], found.cell, found.arc, found.edge, labels[index], model,
                                                status, quantity, float(reference_value), float(value)))
    return errors, zero, wired


def kept_out(zero, wired):
    """The calculators that gave no wire delay on every net with a wire."""
    return [calculator for calculator in CALCULATORS if wired and len(zero[calculator]) == len(wired)]


def _statistics(chosen):
    shares = [error.share() for error in chosen]
    relative = [abs(error.relative) for error in chosen]
    bad = stage_check.worst(chosen)
    return bad, statistics.median(relative), sum(1 for share in shares if share <= 1.0)


def class_rows(errors, classes, name, out):
    """One arc class's table: for ours and each calculator, the worst and median delay and slew errors."""
    chosen = [error for error in errors if classes[(error.cell, error.arc)] == name]
    lines = ["| model | figures | delay worst | delay median | delay within | slew worst | slew median | slew within |",
             "|---|---|---|---|---|---|---|---|"]
    for model in ("ours",) + CALCULATORS:
        if model in out:
            continue
        cells = []
        for quantity in stage_check.QUANTITIES:
            picked = [error for error in chosen if error.model == model and error.quantity == quantity]
            bad, median, within = _statistics(picked)
            cells += [f"{bad.relative * 100:+.2f}% ({bad.share():.2f}, {bad.net} {bad.edge})", f"{median * 100:.2f}%",
                      f"{within} of {len(picked)}"]
        label = "ours (published)" if model == "ours" else model
        count = sum(1 for error in chosen if error.model == model and error.quantity == "delay")
        lines.append(f"| {label} | {count} | " + " | ".join(cells) + " |")
    return lines


def prima_apart(errors):
    """The largest relative difference between prima's figures and dmp_ceff_elmore's."""
    elmore = [error for error in errors if error.model == "dmp_ceff_elmore"]
    prima = [error for error in errors if error.model == "prima"]
    key = lambda error: (error.net, error.edge, error.sink, error.quantity)
    if not prima or [key(error) for error in prima] != [key(error) for error in elmore]:
        raise PeerError("prima and dmp_ceff_elmore were not run on the same sinks")
    return max(abs(one.value - other.value) / abs(other.value) for one, other in zip(prima, elmore))


def section(units, results, errors, zero, wired, classes, wall, cores):
    out = kept_out(zero, wired)
    wire_delays = {net["name"]: peer["dmp_ceff_elmore"]["wire"] for unit, result in zip(units, results)
                   for net, peer in zip(unit["nets"], result["peers"])}
    nets = sum(len(unit["nets"]) for unit in units)
    versions = sorted({peer[calculator]["version"] for result in results for peer in result["peers"]
                       for calculator in CALCULATORS})
    sta_seconds = sum(result["sta_seconds"] for result in results)
    python_seconds = sum(result["python_seconds"] for result in results)
    apart = prima_apart(errors)
    lines = [
        HEADING, "",
        f"This section was generated by `{COMMAND}` at {units[0]['corner']} on {cores_text(cores)} in {wall:.0f} s, on "
        f"{nets} nets of `{stage_check.NETS}`, with OpenSTA {', '.join(versions)}. OpenSTA took {sta_seconds:.1f} CPU s "
        f"and our stages and the rest of the run {python_seconds:.1f} CPU s. The ngspice references are the stage "
        "check's, read from its run folders, whose decks must be the ones that the present nets plan.",
        "",
        "Each net is written as a SPEF from the RC tree that our stage solves, with the receiver pins hanging from "
        f"their ends by {spef.HANGER * 1e3:g} mohm, and as a Verilog netlist whose driver takes the input slew on its "
        "switching pin and has its side pins tied to the stage's side state. `tcl/sta_dcalc.tcl` reads our plain "
        "Liberty, the netlist and the SPEF into OpenSTA, one session for each delay calculator, and takes the "
        "driver arc's delay, each wire arc's delay and each sink's slew from the timing graph. A sink's delay is "
        "the driver arc's delay plus its wire arc's. Every file was read with no warning, and OpenSTA's wire "
        f"capacitance matched each tree's total within {CAPACITANCE_SHARE:.1%}.",
        "",
        "Each table holds one arc class and gives, for our published stage and for each calculator, the worst "
        "delay and slew error at the sinks with its share of the bound and its net, the median of the absolute "
        "errors and the count within 5% or 2 ps. Every arc is counted, including those whose stage figures are "
        "withheld or left out.",
        "",
    ]
    for name in ("inverting", "buffering", "non-unate"):
        if not any(value == name for value in classes.values() if value):
            continue
        lines += [f"### {name.capitalize()} arcs", "", *class_rows(errors, classes, name, out), ""]
    for calculator in CALCULATORS:
        if calculator in out:
            lines.append(f"{calculator} gave no wire delay on any of the {len(wired)} nets with a wire, so it is kept "
                         "out of the tables.")
        elif zero[calculator]:
            lines.append(f"{calculator} gave no wire delay on {len(zero[calculator])} of the {len(wired)} nets with "
                         f"a wire ({', '.join(zero[calculator])}), where dmp_ceff_elmore's longest wire delay is "
                         f"{max(wire_delays[name] for name in zero[calculator]) * 1e12:.3f} ps.")
    lines += ["", f"prima gave dmp_ceff_elmore's figures within {apart:.1e} at every sink, which is OpenSTA's "
              "single-precision rounding, because our Liberty has no CCS tables.", ""]
    return "\n".join(lines)
