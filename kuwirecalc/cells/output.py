"""The output node's capacitance C(V) and static current I_dc(V) of each arc and edge, with the
inputs at their final levels, for the current-source driver."""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..kit import corner as find_corner
from ..ngspice import SpiceError, fill, run_session, run_units
from ..tools import DECKS

DECKS_BY_RUN = {"capacitance": DECKS / "output_cap.sp", "current": DECKS / "output_dc.sp"}
MARGIN = 0.1                # V, how far the levels reach past each rail
CAPACITANCE_STEP = 0.05     # V, between the levels of the AC runs
CURRENT_STEP = 0.005        # V, of the DC sweep
FREQUENCY = 1e6             # Hz, low enough that every internal node follows the output's source
EDGES = ("rise", "fall")


class OutputError(Exception):
    pass


@dataclass
class Unit:
    run: str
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
    output: str
    arcs: list

    @property
    def name(self):
        return f"{self.cell}.{self.corner}.{self.kind}.output_{self.run}"


def levels(vdd, step):
    """Output levels from MARGIN below the low rail to MARGIN above the high one."""
    count = round((vdd + 2 * MARGIN) / step)
    return [round(-MARGIN + index * step, 9) for index in range(count + 1)]


def final_levels(inputs, arc, edge, vdd):
    """Every input's level once an output edge of the arc is over: the arc's pin at the end of the
    input edge that makes it, and the side pins at the arc's side state for that edge."""
    if arc["sense"] not in ("positive_unate", "negative_unate"):
        raise OutputError(f"arc {arc['pin']}->{arc['output']} has sense {arc['sense']}, which has no one final level")
    if edge not in EDGES:
        raise OutputError(f"unknown edge {edge!r}")
    pin_high = (edge == "rise") == (arc["sense"] == "positive_unate")
    state = arc["states"][edge]
    found = {}
    for pin in inputs:
        if pin == arc["pin"]:
            found[pin] = vdd if pin_high else 0.0
        elif pin in state:
            found[pin] = vdd * state[pin]
        else:
            raise OutputError(f"arc {arc['pin']}->{arc['output']}: the side state {state} has no level for {pin}")
    return found


def deck_text(unit):
    template = DECKS_BY_RUN[unit.run]
    fields = {
        "CELL": unit.cell, "CORNER": unit.corner, "KIND": unit.kind, "MODELS": unit.models,
        "PROCESS": unit.process, "NETLIST": unit.netlist, "TEMP": unit.temp, "VDD": unit.vdd,
        "LEVELS": "\n".join(f".param level_{pin.lower()}=0" for pin in unit.inputs),
        "SOURCES": "\n".join(f"v_{pin.lower()} {pin} 0 {{level_{pin.lower()}}}" for pin in unit.inputs),
        "PINS": " ".join(unit.ports), "OUTPUT": unit.output,
    }
    if unit.run == "capacitance":
        fields["FREQUENCY"] = f"{FREQUENCY:g}"
    else:
        fields.update({"LOW": -MARGIN, "HIGH": round(unit.vdd + MARGIN, 9), "STEP": CURRENT_STEP})
    return fill(template.read_text(), fields)


def capacitance(session, vdd):
    """C(V) at each level of the output, from one AC run per level."""
    found = []
    for level in levels(vdd, CAPACITANCE_STEP):
        session.command(f"alter vforce dc = {level:.9g}")
        session.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        current = session.complex_vector("vforce#branch")
        session.clear()
        if current.size != 1 or not np.isfinite(current[0]):
            raise OutputError(f"the AC run at {level:g} V gave {current.size} values")
        # the source drives the capacitance from its positive node, which ngspice counts as negative
        found.append(-current[0].imag / (2 * math.pi * FREQUENCY))
    return found


def static_current(session, vdd):
    """I_dc(V) into the output from one DC sweep, positive where the cell charges the node."""
    session.command(f"dc vforce {-MARGIN:.9g} {vdd + MARGIN:.9g} {CURRENT_STEP:g}")
    sweep = session.vector("v-sweep")
    current = session.vector("vforce#branch")
    session.clear()
    expected = levels(vdd, CURRENT_STEP)
    if sweep.size != len(expected) or current.size != sweep.size or np.max(np.abs(sweep - expected)) > 1e-6:
        raise OutputError(f"the DC sweep gave {sweep.size} levels, not {len(expected)}")
    # the cell's current flows into the source's positive node, which ngspice counts as positive
    return current.tolist()


def run(unit):
    """Every arc and edge of one cell, in one ngspice session of one deck."""
    unit = Unit(**unit)

    def work(session):
        results = []
        for arc in unit.arcs:
            for edge in EDGES:
                values = final_levels(unit.inputs, arc, edge, unit.vdd)
                session.alter({f"level_{pin.lower()}": level for pin, level in values.items()})
                where = f"{unit.cell} arc {arc['pin']}->{arc['output']} ({arc['sense']}) {edge}"
                try:
                    figures = (capacitance(session, unit.vdd) if unit.run == "capacitance"
                               else static_current(session, unit.vdd))
                except (SpiceError, OutputError) as error:
                    raise OutputError(f"{where}: {error}") from None
                results.append({"arc": f"{arc['pin']}->{arc['output']} {arc['sense']}", "edge": edge,
                                "values": figures})
        return results

    return run_session(unit.folder, unit.name, DECKS_BY_RUN[unit.run].name, deck_text(unit), work)


def output_path(build, kind, corner_name, cell):
    return Path(build) / "drivers" / kind / corner_name / f"{cell}.output.json"


def units_for(kit, cell, corner_name, kind, build, netlist, ports, arcs):
    """The capacitance and current units of one cell; arcs carry the side state of each edge."""
    corner = find_corner(corner_name)
    if len(cell.outputs) != 1:
        raise OutputError(f"{cell.name}: the output runs take cells of one output, not {cell.outputs}")
    return [asdict(Unit(run=name, cell=cell.name, corner=corner_name, kind=kind, netlist=str(netlist),
                        folder=str(Path(build) / "runs" / f"{cell.name}.{corner_name}.{kind}.output_{name}"),
                        models=str(kit.models), process=corner.process, vdd=corner.vdd, temp=corner.temp,
                        ports=ports, inputs=cell.inputs, output=cell.outputs[0], arcs=arcs))
            for name in DECKS_BY_RUN]


def measure_cells(prepared, cores=None, out=None):
    """Runs the output units of every cell and writes each cell's C(V) and I_dc(V) beside its
    trajectories; prepared holds (cell, units, path) per cell. Returns per cell its stats."""
    units = [unit for _, cell_units, _ in prepared for unit in cell_units]
    results, wall = run_units(run, units, cores, out)
    by_unit = {result["unit"]: result for result in results}
    stats = {}
    for cell, cell_units, path in prepared:
        found = {Unit(**unit).run: by_unit[Unit(**unit).name] for unit in cell_units}
        vdd = cell_units[0]["vdd"]
        arcs = {}
        for run_name, result in found.items():
            for entry in result["points"]:
                arcs.setdefault(entry["arc"], {}).setdefault(entry["edge"], {})[run_name] = entry["values"]
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({
            "cell": cell.name, "vdd": vdd, "capacitance_levels": levels(vdd, CAPACITANCE_STEP),
            "current_levels": levels(vdd, CURRENT_STEP), "frequency": FREQUENCY, "arcs": arcs}, indent=1))
        stats[cell.name] = {key: sum(result[key] for result in found.values())
                            for key in ("transients", "loads", "cpu_seconds", "wall_seconds")}
        stats[cell.name]["loads"] = sorted({result["loads"] for result in found.values()})
    return stats, wall
