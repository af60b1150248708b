"""Our solver, Elmore and D2M against ngspice on the fixed set of generated RC networks."""

import re
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ngspice import Session, fill, run_units
from ..tools import DECKS, cores_text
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
OWN_HEADINGS = ("## Errors against ngspice", "## Steps after a breakpoint", "## Run time")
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
    # A stiff pair: time constants of 1e-18 s and 1e-7 s side by side on one source. It runs under the
    # ramps alone, because under a step the 1 ohm branch is at the swing at ngspice's first time point,
    # so .meas finds no rising crossing there.
    ("stiff_2", "branches", 2, None, None, {"sections": ((1.0, 1e-18), (100e3, 1e-12)),
                                            "drives": ("ramp 20 ps", "ramp 200 ps")}),
]


class CheckError(Exception):
    pass


def drives(spec):
    """The drives that a fixed-set entry runs under: its own, where it names them, or all."""
    names = spec[5].get("drives", tuple(DRIVES))
    unknown = [name for name in names if name not in DRIVES]
    if unknown:
        raise CheckError(f"{spec[0]}: no drive {', '.join(unknown)}; drives are {', '.join(DRIVES)}")
    return {name: DRIVES[name] for name in names}


def network(spec, ramp):
    """The network of a fixed-set entry, driven from zero to the swing by a step or a ramp."""
    name, kind, nodes, section, source_resistance, extra = spec
    source = rctree.drive(SWING, ramp)
    if kind == "branches":
        return rctree.branches(name, extra["sections"], source)
    resistance, capacitance = section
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


def deck(network, drive, span, steps=STEPS_PER_SPAN):
    """The ngspice deck of a network, whose largest step is the span over steps."""
    return fill(DECK.read_text(), {
        "NETWORK": network.title,
        "DRIVE": drive,
        "ELEMENTS": "\n".join(rctree.elements(network)),
        "FIRST": f"{span * FIRST_SHARE:.6g}",
        "STEP": f"{span / steps:.6g}",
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


def run_deck(session, path, nodes, where):
    """ngspice's delay and slew at each node of one deck, its transient analysis time and its time points."""
    session.source(path)
    lines = session.command("run")
    reference = parse_measures(lines, nodes, where)
    usage = session.command("rusage trantime tranpoints")
    seconds = _rusage(usage, "Transient analysis time", where)
    points = _rusage(usage, "Transient timepoints", where)
    session.command("destroy all")
    session.command("remcirc")
    return reference, seconds, points


def windowed(spec):
    """Each drive of a network with the network that it drives and the window of its transient."""
    for drive, ramp in drives(spec).items():
        generated = network(spec, ramp)
        yield drive, generated, mna.window(generated, moments.elmore(moments.node_moments(generated, 1)))


def run_network(arguments):
    """One network under every drive, in one ngspice session, beside our solver and the moments."""
    spec, folder = arguments
    folder = Path(folder) / spec[0]
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(folder / "ngspice.log")
    results = []
    try:
        for drive, generated, span in windowed(spec):
            path = folder / f"{drive.replace(' ', '_')}.sp"
            path.write_text(deck(generated, drive, span))

            # both sides read the one deck
            read = rctree.read(path)
            reference, spice_seconds, spice_points = run_deck(session, path, read.nodes, f"{spec[0]}, {drive}")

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


def _stiff_figures(found, name="stiff_2"):
    """A sentence with the stiff pair's delay at its fast node under each drive, ours beside ngspice's."""
    chosen = [error for error in found if error.network == name and error.quantity == "delay" and error.node == "n0"]
    if not chosen:
        raise CheckError(f"the run holds no {name} network")
    figures = " and ".join(f"{error.value * 1e12:.3g} ps against ngspice's {error.reference * 1e12:.3g} ps "
                           f"under the {error.drive.replace('ramp ', 'ramp of ')}" for error in chosen)
    share = max(abs(error.value - error.reference) / error.allowed for error in found if error.network == name)
    return (f"Its delay at the fast node n0 is {figures}. Its worst figure uses {share:.4f} of the bound.")


def report(results, wall, cores):
    solver_errors = errors(results, "solver")
    within = sum(error.within for error in solver_errors)
    nearest = max(solver_errors, key=lambda error: abs(error.value - error.reference) / error.allowed)
    tight = settled(results, nearest)
    networks = sorted({result["network"] for result in results}, key=[spec[0] for spec in FIXED_SET].index)
    stiff = _stiff_figures(solver_errors)
    sizes = [len(result["nodes"]) for result in results]
    lines = [
        "# Transient solver against ngspice",
        "",
        f"This report was generated by `{COMMAND}` on {cores_text(cores)} in {wall:.0f} s. It compares the delay "
        f"and slew at every node of the fixed set of {len(networks)} generated RC networks "
        f"({min(sizes)} to {max(sizes)} nodes: uniform and tapered ladders, trees with unequal branches, "
        "trees closed into loops, and a stiff pair of branches) under a step and ramps of 20 ps and 200 ps "
        "through a source resistance. The stiff pair is 1 ohm into 1 aF beside 100 kohm into 1 pF on one source, "
        "under the ramps alone. "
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
        "## Steps after a breakpoint",
        "",
        "The solver steps onto each corner of the source, and each stretch between corners starts with one "
        "backward Euler step, which is checked against two half steps. The trapezoidal step after it has only "
        "two time points behind it, too few for the third divided difference, so it is taken without a truncation "
        "check, and it may be twice as long as the first step. Every later step is checked. The stiff pair guards "
        "that step, because its 1 ohm branch settles in attoseconds and a trapezoidal step of picoseconds there "
        f"carries any error left at the corner as ringing. {stiff}",
        "",
        "## Run time",
        "",
        f"The times below were measured in the same run on the {TIMED} network, in one process. ngspice's time "
        "is its transient analysis time as `rusage trantime` prints it, and ours is the CPU time of the solve. "
        "Note that ngspice runs here at the check's largest step, which is finer than our accuracy needs, and "
        "the next section compares the two at equal accuracy.",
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


# speed at equal accuracy

SPEED_HEADING = "## Speed at equal accuracy"
SPEED_COMMAND = "make solver-equal-accuracy (python -m kuwirecalc.rc.rcnet --report reports/solver.md)"
SPEED_SET = [
    next(spec for spec in FIXED_SET if spec[0] == TIMED),
    ("tree_20000", "tree", 20000, MET1_10UM, 2000.0, {"seed": 20000}),
]
SPEED_STEPS = (250, 500, 1000, 2000)            # ngspice's largest steps, as the span over these
SETTLED_SHARE = 1e-3                            # the reference run's tolerance, as a share of ours


def gap(network_name, drive, nodes, reference, figures):
    """The worst gap of a run's delay and slew to the reference's, as a share of the bound there."""
    found = [Error(network_name, drive, node, quantity, float(settled), float(value))
             for quantity in QUANTITIES
             for node, settled, value in zip(nodes, reference[quantity], figures[quantity])]
    if not all(np.isfinite(error.value) for error in found):
        raise CheckError(f"{network_name}, {drive}: a figure is not finite")
    return max(abs(error.value - error.reference) / error.allowed for error in found)


def run_speed(arguments):
    """One network under every drive in one process: our solver timed, ngspice timed at each largest step,
    and each run's gap to our solver with a tolerance a thousand times tighter."""
    spec, folder = arguments
    folder = Path(folder) / spec[0]
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(folder / "ngspice.log")
    results = []
    try:
        for drive, generated, span in windowed(spec):
            where = f"{spec[0]}, {drive}"
            started = time.process_time()
            ours = mna.timing(generated, span, MARKS)
            seconds = time.process_time() - started
            settled = mna.timing(generated, span, MARKS, tolerance=mna.TOLERANCE * SETTLED_SHARE)
            reference = {"delay": settled.delay, "slew": settled.slew}
            runs = [{"run": "our solver", "seconds": seconds, "points": ours.transient.steps,
                     "gap": gap(spec[0], drive, generated.nodes, reference, {"delay": ours.delay, "slew": ours.slew})}]
            for steps in SPEED_STEPS:
                path = folder / f"{drive.replace(' ', '_')}_{steps}.sp"
                path.write_text(deck(generated, drive, span, steps))
                (delay, slew), spice_seconds, points = run_deck(session, path, generated.nodes, where)
                runs.append({"run": f"ngspice, span/{steps}", "steps": steps, "seconds": spice_seconds,
                             "points": points,
                             "gap": gap(spec[0], drive, generated.nodes, reference, {"delay": delay, "slew": slew})})
            results.append({"network": spec[0], "nodes": len(generated.nodes), "drive": drive, "runs": runs})
    finally:
        session.close()
    return results


def matched(result):
    """The ngspice run with the coarsest largest step whose gap is no larger than our solver's, or None."""
    ours = result["runs"][0]
    reached = [run for run in result["runs"][1:] if run["gap"] <= ours["gap"]]
    return min(reached, key=lambda run: run["steps"]) if reached else None


def speed_section(results, wall, cores):
    lines = [SPEED_HEADING, "",
             f"This section was generated by `{SPEED_COMMAND}` on {cores_text(cores)} in {wall:.0f} s. Each network is "
             "solved in one process under each drive, by our solver and by ngspice with its largest step at "
             f"{', '.join(f'1/{steps}' for steps in SPEED_STEPS)} of the span. Every run is compared with our solver "
             f"at a tolerance {1 / SETTLED_SHARE:.0f} times tighter, and its gap is the worst over the nodes' delay "
             "and slew, as a share of the bound. ngspice's time is its transient analysis time, and ours is the CPU "
             "time of the solve.", "",
             "| network | drive | run | time (s) | time points | gap (share of the bound) |",
             "|---|---|---|---|---|---|"]
    for result in results:
        for run in result["runs"]:
            lines.append(f"| {result['network']} ({result['nodes']} nodes) | {result['drive']} | {run['run']} | "
                         f"{run['seconds']:.3f} | {run['points']:.0f} | {run['gap']:.4f} |")
    lines += ["", "At equal accuracy, ngspice is taken at the coarsest of those steps whose gap is no larger than "
              "our solver's:", "",
              "| network | drive | ngspice's step | ngspice (s) | our solver (s) | ngspice over ours |",
              "|---|---|---|---|---|---|"]
    for result in results:
        ours, found = result["runs"][0], matched(result)
        if found is None:
            lines.append(f"| {result['network']} | {result['drive']} | none reaches our gap | | "
                         f"{ours['seconds']:.3f} | |")
            continue
        lines.append(f"| {result['network']} | {result['drive']} | 1/{found['steps']} of the span | "
                     f"{found['seconds']:.3f} | {ours['seconds']:.3f} | {found['seconds'] / ours['seconds']:.1f} |")
    lines += ["", " ".join([*coarser(results), _finest(results)])]
    return "\n".join(lines) + "\n"


def coarser(results):
    """A sentence on the step just coarser than each matched one: how far its gap is past ours, at what time."""
    found = []
    for result in results:
        chosen = matched(result)
        runs = result["runs"][1:]
        if chosen is None or runs.index(chosen) == 0:
            continue
        before = runs[runs.index(chosen) - 1]
        ours = result["runs"][0]
        found.append((before["gap"] / ours["gap"], before["seconds"] / ours["seconds"]))
    if not found:
        return []
    return [f"The next coarser step leaves a gap of up to {max(gap for gap, _ in found):.1f} times ours, and there "
            f"ngspice takes {min(time for _, time in found):.1f} to {max(time for _, time in found):.1f} times our "
            "time."]


def _finest(results):
    """A sentence on how close ngspice at its finest step comes to the reference."""
    finest = max(run["gap"] for result in results for run in result["runs"][1:]
                 if run["steps"] == max(SPEED_STEPS))
    return (f"ngspice at 1/{max(SPEED_STEPS)} of the span lies within {finest:.4f} of the bound of the reference "
            "everywhere, so the reference is not our solver's figure alone.")


def with_section(text, new, heading):
    """The report with the section under heading replaced by new, up to the next section. A section
    not yet in it goes in after rc-check's own sections."""
    at = text.find("\n" + heading + "\n")
    if at >= 0:
        following = text.find("\n## ", at + len(heading) + 2)
        rest = "" if following < 0 else "\n" + text[following + 1:]
        return text[:at + 1].rstrip() + "\n\n" + new.rstrip() + "\n" + rest
    head, rest = split_report(text)
    return head.rstrip() + "\n\n" + new.rstrip() + "\n" + ("\n" + rest if rest else "")


def split_report(text):
    """rc-check's part of the report, the title and its own sections, and the rest, which other commands write."""
    for match in re.finditer(r"^## .*$", text, re.M):
        if match[0] not in OWN_HEADINGS:
            return text[:match.start()], text[match.start():]
    return text, ""


def with_report(text, new):
    """The report with rc-check's part replaced by new, and every other command's section kept."""
    _, rest = split_report(text)
    return new.rstrip() + "\n" + ("\n" + rest if rest else "")


def bench(argv=None):
    import argparse
    import os

    from ..ngspice import one_thread

    one_thread()
    parser = argparse.ArgumentParser(prog="python -m kuwirecalc.rc.rcnet",
                                     description="our solver's speed beside ngspice's at equal accuracy")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cores", type=int)
    parser.add_argument("--report", help="write the equal-accuracy section of this solver report")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.build) / "runs" / "rcnet_speed"
    found, wall = run_units(run_speed, [(spec, str(folder)) for spec in SPEED_SET], arguments.cores)
    results = [entry for result in found for entry in result]
    cores = arguments.cores or len(os.sched_getaffinity(0))
    section = speed_section(results, wall, cores)
    print(section)
    if arguments.report:
        path = Path(arguments.report)
        path.write_text(with_section(path.read_text(), section, SPEED_HEADING))
        print(f"wrote the equal-accuracy section of {arguments.report}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(bench())
