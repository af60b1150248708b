"""OpenSTA on the timed-path design: its arrivals on our SDF against our own sums, and its own
calculators on our SPEF beside them."""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from ..stage import driver, paths, stage
from ..tools import TCL
from . import sdf, spef

TEMPLATE = TCL / "sta_paths.tcl"
SDF_CALCULATOR = "dmp_ceff_elmore"      # set in the SDF session too, although every timed arc is annotated
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")
STAGE_ROUNDING = 0.01e-12               # s, OpenSTA's arrival against our sum, for each stage up to the pin
POWER = {"VPWR", "VGND", "VPB", "VNB"}


class PeerError(Exception):
    pass


# the SDF and the SPEF

def sdf_entries(units, timings):
    """One IOPATH for each stage's arc and one INTERCONNECT for each pin on its net, each with the
    figures of the output edge that a computed timing gave it; an edge that no computed timing reached
    is left empty."""
    iopaths, interconnects = {}, {}
    for unit, found in zip(units, timings):
        for timing in found:
            for number, (planned, figures) in enumerate(zip(unit["stages"], timing.stages), 1):
                key = (planned["instance"], planned["cell"], planned["pin"], planned["output"])
                iopaths.setdefault(key, {})[figures.edge] = figures.pin[0]
                source = f"{planned['instance']}/{planned['output']}"
                for instance, index, sink in paths.stage_sinks(unit, number):
                    delay = figures.sinks[index][0] - figures.pin[0]
                    interconnects.setdefault((source, f"{instance}/{sink['pin']}"), {})[figures.edge] = delay
    return ([sdf.Iopath(*key, values.get("rise"), values.get("fall")) for key, values in iopaths.items()],
            [sdf.Interconnect(*key, values.get("rise"), values.get("fall")) for key, values in interconnects.items()])


def spef_nets(units, tech):
    """Each stage's net as our stage builds it from the LEF, with the driver and every receiver pin."""
    nets = []
    for unit in units:
        for number, (part, planned) in enumerate(zip(unit["path"].stages, unit["stages"]), 1):
            built = stage.build_wire(part.item, tech)
            pins = [spef.Pin(planned["instance"], planned["output"], planned["cell"], "O", 0)]
            for instance, index, sink in paths.stage_sinks(unit, number):
                pins.append(spef.Pin(instance, sink["pin"], sink["cell"], "I", built.ends[part.item.sinks[index].end]))
            nets.append((part.net, built.network, pins))
    return nets


def on_path_pins(unit):
    """The on-path sink pin of every stage, the path end's last."""
    return [f"{instance}/{sink['pin']}" for number in range(1, len(unit["stages"]) + 1)
            for instance, index, sink in paths.stage_sinks(unit, number) if index == 0]


# running OpenSTA

def environment(units, files, calculator, sdf_path="", spef_path=""):
    stages = []
    for unit in units:
        for planned in unit["stages"]:
            stages += [planned["instance"], planned["pin"], planned["output"], planned["arc"].split()[-1],
                       ",".join(sorted(planned["state"]))]
    return {**os.environ, "LIBERTY": str(files["liberty"]), "VERILOG": str(files["verilog"]), "TOP": paths.DESIGN,
            "CALCULATOR": calculator, "SDF": str(sdf_path), "SPEF": str(spef_path),
            "SLEWS": " ".join(f"{unit['path'].input_port} {unit['slew'] * 1e12:.9g}" for unit in units),
            "STAGES": " ".join(word or "{}" for word in stages),
            "PINS": " ".join(pin for unit in units for pin in on_path_pins(unit))}


def run_sta(folder, name, environment_values):
    """OpenSTA's printed lines in a session of its own, kept in the folder's log."""
    if shutil.which("sta") is None:
        raise PeerError("sta (OpenSTA) is not installed")
    folder = Path(folder)
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(TEMPLATE)], cwd=folder,
                          env=environment_values, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / f"sta_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PeerError(f"{name}: sta exited with status {done.returncode}: "
                        f"{(done.stdout + done.stderr).strip().splitlines()[-1:] or 'no output'}")
    return (done.stdout + done.stderr).splitlines()


VALUE = r"(-?[0-9.]+(?:e[-+]?\d+)?)"
ARRIVAL = re.compile(rf"path arrival (\S+) {VALUE} {VALUE}$")
VERSION = re.compile(r"path version (\S+)$")


def parse(lines, pins, where):
    """The arrivals of both edges at every pin, in seconds. A line that is neither an arrival nor the
    version, a warning above all, is an error, and so is a pin with no arrival."""
    found, version = {}, None
    for line in lines:
        arrival, named = ARRIVAL.match(line.strip()), VERSION.match(line.strip())
        if arrival:
            found[arrival[1]] = {"rise": float(arrival[2]) * 1e-12, "fall": float(arrival[3]) * 1e-12}
        elif named:
            version = named[1]
        elif line.strip():
            raise PeerError(f"{where}: OpenSTA printed a line that is not an arrival: {line.strip()!r}")
    missing = [pin for pin in pins if pin not in found]
    if version is None or missing:
        raise PeerError(f"{where}: OpenSTA gave no version or no arrival at {', '.join(missing) or 'any pin'}")
    return found, version


def sums_against(units, timings, arrivals):
    """OpenSTA's arrival at each computed stage's on-path sink against our sum up to it, and the
    pins whose difference is more than STAGE_ROUNDING for each stage up to them."""
    rows, off = [], []
    for unit, found in zip(units, timings):
        pins = on_path_pins(unit)
        for timing in found:
            total = 0.0
            for number, (pin, figures) in enumerate(zip(pins, timing.stages), 1):
                total += figures.sinks[0][0]
                theirs = arrivals[pin][figures.edge]
                rows.append((unit["name"], timing.edge, pin, figures.edge, total, theirs))
                if abs(theirs - total) > STAGE_ROUNDING * number:
                    off.append(rows[-1])
    return rows, off


def children_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(units, timings, folder, liberty, verilog, tech, calculators=CALCULATORS):
    """OpenSTA on our SDF, checked against our sums, and each calculator on our SPEF, each session with
    its CPU time."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = {"liberty": Path(liberty).resolve(), "verilog": Path(verilog).resolve()}
    iopaths, interconnects = sdf_entries(units, timings)
    sdf_path, spef_path = folder / f"{paths.DESIGN}.sdf", folder / f"{paths.DESIGN}.spef"
    sdf_path.write_text(sdf.text(paths.DESIGN, iopaths, interconnects))
    spef_path.write_text(spef.design_text(paths.DESIGN, spef_nets(units, tech)))
    pins = [pin for unit in units for pin in on_path_pins(unit)]

    # our SDF
    started = children_seconds()
    found, version = parse(run_sta(folder, "sdf", environment(units, files, SDF_CALCULATOR, sdf_path=sdf_path)),
                           pins, "OpenSTA on our SDF")
    seconds = {"sdf": children_seconds() - started}
    rows, off = sums_against(units, timings, found)

    # our SPEF with OpenSTA's calculators
    peers = {}
    for calculator in calculators:
        started = children_seconds()
        peers[calculator], _ = parse(run_sta(folder, calculator, environment(units, files, calculator,
                                                                             spef_path=spef_path)),
                                     pins, f"OpenSTA's {calculator} on our SPEF")
        seconds[calculator] = children_seconds() - started
    return {"sdf": found, "rows": rows, "off": off, "peers": peers, "version": version,
            "sdf_path": str(sdf_path), "spef_path": str(spef_path), "seconds": seconds,
            "allowance": STAGE_ROUNDING}


def end_arrivals(units, arrivals):
    """Each path end's arrival for each edge at the primary input, as OpenSTA gave it."""
    found = {}
    for unit in units:
        arcs = [planned["arc"] for planned in unit["stages"]]
        end = on_path_pins(unit)[-1]
        for edge in driver.EDGES:
            found[(unit["name"], edge)] = arrivals[end][paths.output_edges(arcs, edge)[-1]]
    return found
