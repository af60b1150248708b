"""Our solver, Elmore and D2M against ngspice on the fixed set of generated RC networks."""

import re
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ngspice import Session, fill, run_units
from ..tools import DECKS
from . import mna, moments, rctree

DECK = DECKS / "rcnet.sp"
SWING = 1.8
MARKS = (0.5, 0.2, 0.8)                          # delay, slew lower and slew upper, as shares of the swing
DRIVES = {"step": 0.0, "ramp 20 ps": 20e-12, "ramp 200 ps": 200e-12}
STEPS_PER_SPAN = 2000                            # ngspice's largest step is the span over this
FIRST_SHARE = 1e-6                               # ngspice's print step, from which it takes its first step
BOUND_SHARE = 0.01                               # the solver's bound, as a share of ngspice's figure
BOUND_FLOOR = 0.2e-12                            # s, the bound where the share is smaller
METHODS = ("solver", "elmore", "d2m")
QUANTITIES = ("delay", "slew")
COMMAND = "make solver-report (kuwirecalc rc-check --report reports/solver.md)"
TIMED = "tree_2000"                              # the network whose run times are compared

# sections of the sky130 layers at their minimum width, from reports/layer_rc.md: ohms and farads
MET1_10UM = (8.93, 0.847e-15)
MET2_5UM = (4.46, 0.43e-15)
LI1_2UM = (150.6, 0.175e-15)
PIN = 2e-15                                      # a receiver pin at the far ends

# name, generator, nodes, section, source resistance, and the generator's own arguments
FIXED_SET = [
    ("ladder_2", "uniform", 2, MET1_10UM, 300.0, {}),
    ("ladder_3", "uniform", 3, LI1_2UM, 2000.0, {}),
    ("ladder_5", "uniform", 5, LI1_2UM, 8000.0, {}),
    ("ladder_10", "uniform", 10, MET1_10UM, 2000.0, {}),
    ("ladder_20", "uniform", 20, LI1_2UM, 300.0, {}),
    ("ladder_50", "uniform", 50, MET1_10UM, 8000.0, {}),
    ("ladder_100", "uniform", 100, LI1_2UM, 2000.0, {}),
    ("ladder_200", "uniform", 200, MET2_5UM, 300.0, {}),
    ("ladder_500", "uniform", 500, MET1_10UM, 2000.0, {}),
    ("ladder_1000", "uniform", 1000, LI1_2UM, 8000.0, {}),
    ("ladder_1500", "uniform", 1500, MET2_5UM, 2000.0, {}),
    ("ladder_2000", "uniform", 2000, MET1_10UM, 300.0, {}),
    ("taper_3_wider", "tapered", 3, LI1_2UM, 2000.0, {"taper": 4.0}),
    ("taper_10_narrower", "tapered", 10, MET1_10UM, 300.0, {"taper": 0.25}),
    ("taper_30_wider", "tapered", 30, LI1_2UM, 8000.0, {"taper": 3.0}),
    ("taper_100_narrower", "tapered", 100, MET2_5UM, 2000.0, {"taper": 0.5}),
    ("taper_300_wider", "tapered", 300, MET1_10UM, 300.0, {"taper": 8.0}),
    ("taper_1000_narrower", "tapered", 1000, LI1_2UM, 2000.0, {"taper": 0.3}),
    ("taper_2000_wider", "tapered", 2000, MET1_10UM, 8000.0, {"taper": 2.0}),
    ("taper_2000_narrower", "tapered", 2000, MET2_5UM, 2000.0, {"taper": 0.125}),
    ("tree_2", "tree", 2, LI1_2UM, 300.0, {"seed": 2}),
    ("tree_3", "tree", 3, MET1_10UM, 2000.0, {"seed": 3}),
    ("tree_4", "tree", 4, LI1_2UM, 8000.0, {"seed": 4}),
    ("tree_6", "tree", 6, MET2_5UM, 300.0, {"seed": 6}),
    ("tree_8", "tree", 8, LI1_2UM, 2000.0, {"seed": 8}),
    ("tree_12", "tree", 12, MET1_10UM, 8000.0, {"seed": 12}),
    ("tree_16", "tree", 16, LI1_2UM, 300.0, {"seed": 16}),
    ("tree_25", "tree", 25, MET2_5UM, 2000.0, {"seed": 25}),
    ("tree_40", "tree", 40, MET1_10UM, 300.0, {"seed": 40}),
    ("tree_60", "tree", 60, LI1_2UM, 8000.0, {"seed": 60}),
    ("tree_100", "tree", 100, MET1_10UM, 2000.0, {"seed": 100}),
    ("tree_150", "tree", 150, LI1_2UM, 300.0, {"seed": 150}),
    ("tree_250", "tree", 250, MET2_5UM, 8000.0, {"seed": 250}),
    ("tree_400", "tree", 400, MET1_10UM, 2000.0, {"seed": 400}),
    ("tree_600", "tree", 600, LI1_2UM, 2000.0, {"seed": 600}),
    ("tree_1000", "tree", 1000, MET1_10UM, 300.0, {"seed": 1000}),
    ("tree_1500", "tree", 1500, LI1_2UM, 8000.0, {"seed": 1500}),
    ("tree_2000", "tree", 2000, MET1_10UM, 2000.0, {"seed": 2000}),
    ("loops_30", "loops", 30, LI1_2UM, 2000.0, {"seed": 30, "loops": 4}),
    ("loops_300", "loops", 300, MET1_10UM, 300.0, {"seed": 301, "loops": 20}),
]


class CheckError(Exception):
    pass


def network(spec, ramp):
    """The network of a fixed-set entry, driven from zero to the swing by a step or a ramp."""
    name, kind, nodes, (resistance, capacitance), source_resistance, extra = spec
    source = rctree.drive(SWING, ramp)
    if kind == "uniform":
        return rctree.uniform_ladder(name, nodes, resistance, capacitance, source, source_resistance, PIN)
    if kind == "tapered":
        return rctree.tapered_ladder(name, nodes, resistance, capacitance, extra["taper"], source,
                                     source_resistance, PIN)
    if kind in ("tree", "loops"):
        tree = rctree.random_tree(name, nodes, extra["seed"], resistance, capacitance, source, source_resistance, PIN)
        return rctree.add_loops(tree, extra["loops"], extra["seed"], resistance) if kind == "loops" else tree
    raise CheckError(f"{name}: no generator {kind}")


def measures(network, span):
    """A .meas line for each node's delay and slew."""
    final = network.source.final
    start = network.source.crossing(MARKS[0] * final)
    middle, lower, upper = (share * final for share in MARKS)
    lines = []
    for node in network.nodes:
        lines.append(f".meas tran d_{node} trig at={start:.9g} targ v({node}) val={middle:.9g} rise=1")
        lines.append(f".meas tran s_{node} trig v({node}) val={lower:.9g} rise=1 targ v({node}) val={upper:.9g} rise=1")
    return lines


def deck(network, drive, span):
    return fill(DECK.read_text(), {
        "NETWORK": network.title,
        "DRIVE": drive,
        "ELEMENTS": "\n".join(rctree.elements(network)),
        "FIRST": f"{span * FIRST_SHARE:.6g}",
        "STEP": f"{span / STEPS_PER_SPAN:.6g}",
        "SPAN": f"{span:.9g}",
        "MEASURES": "\n".join(measures(network, span)),
    })


def parse_measures(lines, nodes, where):
    """Delay and slew per node from ngspice's .meas lines; a node without both is an error."""
    found = {}
    for line in lines:
        match = re.match(r"stdout\s+([ds])_(\S+)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            found[(match[1], match[2])] = float(match[3])
        except ValueError:
            raise CheckError(f"{where}: ngspice measured {match[1]}_{match[2]} as '{match[3]}'") from None
    missing = [f"{kind}_{node}" for node in nodes for kind in "ds" if (kind, node) not in found]
    if missing:
        raise CheckError(f"{where}: ngspice gave no {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return (np.array([found[("d", node)] for node in nodes]), np.array([found[("s", node)] for node in nodes]))


def _rusage(lines, key, where):
    for line in lines:
        match = re.match(r"stdout\s+" + re.escape(key) + r"\s*=\s*(\S+)", line)
        if match:
            return float(match[1])
    raise CheckError(f"{where}: ngspice printed no '{key}'")


def run_network(arguments):
    """One network under every drive, in one ngspice session, beside our solver and the moments."""
    spec, folder = arguments
    folder = Path(folder) / spec[0]
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(folder / "ngspice.log")
    results = []
    try:
        for drive, ramp in DRIVES.items():
            generated = network(spec, ramp)
            span = mna.window(generated, moments.elmore(moments.node_moments(generated, 1)))
            path = folder / f"{drive.replace(' ', '_')}.sp"
            path.write_text(deck(generated, drive, span))

            # both sides read the one deck
            read = rctree.read(path)
            where = f"{spec[0]}, {drive}"
            session.source(path)
            lines = session.command("run")
            reference = parse_measures(lines, read.nodes, where)
            usage = session.command("rusage trantime tranpoints")
            spice_seconds = _rusage(usage, "Transient analysis time", where)
            spice_points = _rusage(usage, "Transient timepoints", where)
            session.command("destroy all")
            session.command("remcirc")

            started = time.process_time()
            ours = mna.timing(read, span, MARKS)
            solver_seconds = time.process_time() - started

            estimated = moments.estimates(read, moments.node_moments(read, 2), MARKS)
            results.append({
                "network": spec[0], "drive": drive, "nodes": read.nodes,
                "ngspice": {"delay": reference[0], "slew": reference[1]},
                "solver": {"delay": ours.delay, "slew": ours.slew},
                **{method: dict(zip(QUANTITIES, figures)) for method, figures in estimated.items()},
                "seconds": {"ngspice": spice_seconds, "solver": solver_seconds},
                "steps": {"ngspice": spice_points, "solver": ours.transient.steps},
            })
    finally:
        session.close()
    return results


# comparison

@dataclass(frozen=True)
class Error:
    network: str
    drive: str
    node: str
    quantity: str
    reference: float
    value: float

    @property
    def relative(self):
        return (self.value - self.reference) / self.reference

    @property
    def allowed(self):
        return max(BOUND_SHARE * abs(self.reference), BOUND_FLOOR)

    @property
    def within(self):
        return abs(self.value - self.reference) <= self.allowed


def errors(results, method):
    found = []
    for result in results:
        for quantity in QUANTITIES:
            reference, values = result["ngspice"][quantity], result[method][quantity]
            for node, spice, value in zip(result["nodes"], reference, values):
                if not (np.isfinite(spice) and np.isfinite(value)) or spice <= 0:
                    raise CheckError(f"{result['network']}, {result['drive']}, {node}: {quantity} of "
                                     f"{method} {value:g} s against ngspice {spice:g} s cannot be compared")
                found.append(Error(result["network"], result["drive"], node, quantity, float(spice), float(value)))
    return found


def worst(found):
    """The error furthest from zero, as a share of ngspice's figure."""
    if not found:
        raise CheckError("no errors to pick the worst from")
    return max(found, key=lambda error: abs(error.relative))


def median(found):
    if not found:
        raise CheckError("no errors to take the median of")
    return statistics.median(abs(error.relative) for error in found)


def run(build="build", cores=None, networks=None):
    specs = [spec for spec in FIXED_SET if networks is None or spec[0] in networks]
    if not specs:
        raise CheckError(f"no network of the fixed set is named {', '.join(networks)}")
    folder = Path(build) / "runs" / "rcnet"
    results, wall = run_units(run_network, [(spec, str(folder)) for spec in specs], cores)
    return [entry for result in results for entry in result], wall


def misses(results):
    return [error for error in errors(results, "solver") if not error.within]


# the report

def _percent(value):
    return f"{value * 100:+.3f}%"


def settled(results, error, tolerance_share=1e-3):
    """The worst solver figure again with a tolerance tolerance_share as large, to show whose error the gap is."""
    spec = next(spec for spec in FIXED_SET if spec[0] == error.network)
    generated = network(spec, DRIVES[error.drive])
    span = mna.window(generated, moments.elmore(moments.node_moments(generated, 1)))
    tight = mna.timing(generated, span, MARKS, tolerance=mna.TOLERANCE * tolerance_share)
    figures = tight.delay if error.quantity == "delay" else tight.slew
    return float(figures[generated.index(error.node)])


def _whose(error, tight):
    """Whose error a gap is, from how far a tighter run of ours moves."""
    gap = abs(error.value - error.reference)
    if gap == 0 or abs(tight - error.value) < 0.1 * gap:
        return "so that gap is ngspice's integration and .meas interpolation, not ours."
    return "so part of that gap is our solver's own integration error."


def report(results, wall, cores):
    solver_errors = errors(results, "solver")
    within = sum(error.within for error in solver_errors)
    nearest = max(solver_errors, key=lambda error: abs(error.value - error.reference) / error.allowed)
    tight = settled(results, nearest)
    networks = sorted({result["network"] for result in results}, key=[spec[0] for spec in FIXED_SET].index)
    sizes = [len(result["nodes"]) for result in results]
    lines = [
        "# Transient solver against ngspice",
        "",
        f"This report was generated by `{COMMAND}` on {cores} cores in {wall:.0f} s. It compares the delay "
        f"and slew at every node of the fixed set of {len(networks)} generated RC networks "
        f"({min(sizes)} to {max(sizes)} nodes: uniform and tapered ladders, trees with unequal branches, and "
        "trees closed into loops) under a step and ramps of 20 ps and 200 ps through a source resistance. "
        "Delay runs from the source's 50% time to the node's 50% crossing, and slew from 20% to 80% of the swing. "
        "ngspice runs each deck with reltol=1e-6, trtol=1 and a largest step of 1/2000 of the span, and measures "
        "with .meas. Our solver and the moments read the same deck.",
        "",
        "## Errors against ngspice",
        "",
        "| method | quantity | worst | where | median size |",
        "|---|---|---|---|---|",
    ]
    for method in METHODS:
        found = errors(results, method)
        for quantity in QUANTITIES:
            chosen = [error for error in found if error.quantity == quantity]
            bad = worst(chosen)
            lines.append(f"| {method} | {quantity} | {_percent(bad.relative)} | {bad.network}, {bad.drive}, "
                         f"{bad.node} ({bad.reference * 1e12:.4g} ps) | {median(chosen) * 100:.4f}% |")
    lines += [
        "",
        f"The solver's bound is {BOUND_SHARE:.0%} or {BOUND_FLOOR * 1e12:g} ps, whichever is larger. "
        f"{within} of {len(solver_errors)} figures are within it, and the closest to it uses "
        f"{abs(nearest.value - nearest.reference) / nearest.allowed:.2f} of the bound ({nearest.network}, "
        f"{nearest.drive}, {nearest.quantity} at {nearest.node}: {nearest.value * 1e12:.5g} ps against "
        f"ngspice's {nearest.reference * 1e12:.5g} ps). Our solver run again on that network with a tolerance "
        f"a thousand times tighter gives {tight * 1e12:.5g} ps, {_whose(nearest, tight)}",
        "",
        "Elmore and D2M are reported and not held to a bound. Elmore is the first moment, and its slew is "
        "ln 4 times it, combined with the input slew as in PERI. D2M is ln 2 m1^2 / sqrt(m2), and its slew is "
        "the two-moment S2M figure combined in the same way.",
        "",
        "## Run time",
        "",
        f"The times below were measured in the same run on the {TIMED} network, in one process. ngspice's time "
        "is its transient analysis time as `rusage trantime` prints it, and ours is the CPU time of the solve.",
        "",
        "| drive | ngspice (s) | ngspice time points | solver (s) | solver steps | ngspice over solver |",
        "|---|---|---|---|---|---|",
    ]
    timed = [result for result in results if result["network"] == TIMED]
    if not timed:
        raise CheckError(f"the run holds no {TIMED} network to time")
    for result in timed:
        seconds, steps = result["seconds"], result["steps"]
        lines.append(f"| {result['drive']} | {seconds['ngspice']:.3f} | {steps['ngspice']:.0f} | "
                     f"{seconds['solver']:.3f} | {steps['solver']} | {seconds['ngspice'] / seconds['solver']:.1f} |")
    return "\n".join(lines) + "\n"
