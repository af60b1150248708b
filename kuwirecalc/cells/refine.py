"""Grid refinement of a cell, run once during development; its result is committed in grids.py."""

import fcntl
import os
import re
from pathlib import Path

from ..kit import kit as find_kit
from ..ngspice import run_units
from . import grids, measure
from .characterise import TABLES, cell_facts, run, slowest, unit_for
from .table import lookup

# Refinement aims at half the specification's bound of 5% or 2 ps, because sign-off's own
# simulation differs a little from ours and the midpoint is not the only point it may pick.
BOUND_PERCENT, BOUND_SECONDS, MARGIN = 5.0, 2e-12, 0.5
ROUNDS = 6
# the load, as a multiple of the last, at which the last interval's extension is checked and added
STRETCH = 2.0


def misses(value, reference, margin=MARGIN):
    return abs(value - reference) > margin * max(BOUND_PERCENT / 100 * abs(reference), BOUND_SECONDS)


def midpoint(index, interval):
    """Middle of an interval of an index, to four significant digits."""
    return float(f"{(index[interval] + index[interval + 1]) / 2:.4g}")


def midpoints(slews, loads):
    """Centres of the grid cells and midpoints of their edges, tagged with the intervals they test.

    A midpoint is rounded as a split would round it, so that a probe that becomes a grid point
    is not simulated again.
    """
    middle_slews = [midpoint(slews, i) for i in range(len(slews) - 1)]
    middle_loads = [midpoint(loads, j) for j in range(len(loads) - 1)]
    found = [(middle, load, i, None) for i, middle in enumerate(middle_slews) for load in loads]
    found += [(slew, middle, None, j) for j, middle in enumerate(middle_loads) for slew in slews]
    found += [(slew, load, i, j) for i, slew in enumerate(middle_slews) for j, load in enumerate(middle_loads)]
    return found


def worst_tables(result, unit, points):
    """Slowest-state figure of each table at each simulated point."""
    index = {(p["arc"], p["state"], p["slew"], p["load"]): p for p in result["points"]}
    found = {}
    for arc_index, arc in enumerate(unit["arcs"]):
        for table, (edge, which) in TABLES.items():
            for slew, load in points:
                found[(arc_index, table, slew, load)] = float(slowest(
                    [index[(arc_index, state, slew, load)][edge][which] for state in range(len(arc["states"]))]))
    return found


def check(found, arcs, slews, loads, probes):
    """Intervals to split and the worst miss, from interpolation at each probe.

    A miss at an edge midpoint splits that edge's interval. A miss at a cell centre splits both
    of its intervals, unless an edge miss already splits one of them.
    """
    split_slews, split_loads, centres, worst = set(), set(), set(), (0.0, None)
    for arc_index, arc in enumerate(arcs):
        for table in TABLES:
            values = [[found[(arc_index, table, s, l)] for l in loads] for s in slews]
            for slew, load, i, j in probes:
                simulated = found[(arc_index, table, slew, load)]
                estimate = lookup(slews, loads, values, slew, load)
                error = abs(estimate - simulated) / max(BOUND_PERCENT / 100 * abs(simulated), BOUND_SECONDS)
                if error > worst[0]:
                    worst = (error, f"{arc['pin']}->{arc['output']} {table} at {slew:.4g} s, {load:.4g} F")
                if not misses(estimate, simulated):
                    continue
                if i is not None and j is not None:
                    centres.add((i, j))
                elif i is not None:
                    split_slews.add(i)
                else:
                    split_loads.add(j)
    for i, j in centres:
        if i not in split_slews and j not in split_loads:
            split_slews.add(i)
            split_loads.add(j)
    return split_slews, split_loads, worst




def simulate(kit, facts, corner_name, thresholds, points, found, folder, netlists, cores):
    """Slowest-state tables at the points that found lacks, in one session per group of input slews."""
    fresh = sorted({(s, l) for s, l in points if (0, "cell_rise", s, l) not in found})
    fresh_slews = sorted({s for s, _ in fresh})
    if not fresh_slews:
        return None
    sessions = min(cores or len(os.sched_getaffinity(0)), len(fresh_slews))
    units = []
    for number in range(sessions):
        chosen = set(fresh_slews[number::sessions])
        units.append(unit_for(kit, facts, corner_name, "plain", Path(folder) / str(number),
                              [point for point in fresh if point[0] in chosen],
                              netlists, thresholds))
    results, _ = run_units(run, units, cores)
    for unit, result in zip(units, results):
        found.update(worst_tables(result, unit, unit["points"]))
    return units[0]["arcs"]


def refine(cell, corner_name="tt_025C_1v80", build="build", cores=None, out=print):
    """Grows the kit's index of a cell until interpolation holds at every midpoint, extends its loads
    until the last interval extends to twice the last load, and commits the grid.

    Grids are kept in the Liberty units of the kit (ns, pF); the kit's own index values stay exact.
    """
    kit = find_kit()
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    facts = cell_facts(kit, cell, corner_name)
    slews, loads = list(facts.kit_slews), list(facts.kit_loads)
    time_unit, capacitance_unit = thresholds.time_unit, thresholds.capacitance_unit
    found = {}
    for round_number in range(1, ROUNDS + 1):
        probes = [(s * time_unit, l * capacitance_unit, i, j) for s, l, i, j in midpoints(slews, loads)]
        grid_seconds = [s * time_unit for s in slews]
        grid_farads = [l * capacitance_unit for l in loads]
        points = [(s, l) for s in grid_seconds for l in grid_farads] + [(s, l) for s, l, _, _ in probes]
        arcs = simulate(kit, facts, corner_name, thresholds, points, found,
                        Path(build) / "refine" / f"{facts.name}.{round_number}", Path(build) / "netlists" / "plain",
                        cores)
        if arcs is None:
            raise grids.GridError(f"{facts.name}: round {round_number} has no new point to simulate")
        split_slews, split_loads, worst = check(found, arcs, grid_seconds, grid_farads, probes)
        out(f"round {round_number}: {len(slews)} slews by {len(loads)} loads, "
            f"worst midpoint at {worst[0]:.2f} of the bound ({worst[1]}), "
            f"splitting {len(split_slews)} slew and {len(split_loads)} load intervals")
        if not split_slews and not split_loads:
            break
        slews = sorted(slews + [midpoint(slews, i) for i in split_slews])
        loads = sorted(loads + [midpoint(loads, j) for j in split_loads])
    else:
        raise grids.GridError(f"{facts.name}: midpoints still miss after {ROUNDS} rounds of refinement")
    entry = {"slews": slews, "loads": extend(facts, slews, loads, corner_name, build, cores, out, kit)}
    write_grid(facts.name, entry)
    return entry


def stretched(index):
    """The load that the extension of the last interval is checked at, rounded as the grid keeps it."""
    return float(f"{STRETCH * index[-1]:.6g}")


def extension_misses(found, arcs, slews, first, last, probe):
    """The worst straight extension of the load interval from first to last out to probe, and whether
    any table misses there."""
    worst, missed = (0.0, None), False
    for arc_index, arc in enumerate(arcs):
        for table in TABLES:
            for slew in slews:
                low, high = found[(arc_index, table, slew, first)], found[(arc_index, table, slew, last)]
                simulated = found[(arc_index, table, slew, probe)]
                estimate = high + (probe - last) * (high - low) / (last - first)
                error = abs(estimate - simulated) / max(BOUND_PERCENT / 100 * abs(simulated), BOUND_SECONDS)
                if error > worst[0]:
                    worst = (error, f"{arc['pin']}->{arc['output']} {table} at {slew:.4g} s")
                missed |= misses(estimate, simulated)
    return worst, missed


def extend(facts, slews, loads, corner_name="tt_025C_1v80", build="build", cores=None, out=print, kit=None):
    """Loads doubled past the last until the straight extension of the last interval holds at twice
    the last load, in the kit's units.

    Liberty and the driver model extend a table past its last load along the last interval, and
    playback holds the driver at twice the last load, so that extension must hold where a slow input
    still shapes the output. Each round simulates the loads from the one before the original last
    up to the probe afresh, in that order, because characterisation takes a point's print step and
    first hold from the next smaller load of its session, and a lone large load would be run at the
    first load's 0.5 ps step through tens of nanoseconds of settling.
    """
    kit = kit or find_kit()
    thresholds = measure.read_thresholds(kit.liberty(corner_name))
    time_unit, capacitance_unit = thresholds.time_unit, thresholds.capacitance_unit
    loads = list(loads)
    start = len(loads) - 2
    grid_seconds = [s * time_unit for s in slews]
    for round_number in range(1, ROUNDS + 1):
        chain = [value * capacitance_unit for value in loads[start:] + [stretched(loads)]]
        found = {}
        arcs = simulate(kit, facts, corner_name, thresholds, [(s, l) for s in grid_seconds for l in chain], found,
                        Path(build) / "refine" / f"{facts.name}.extend.{round_number}",
                        Path(build) / "netlists" / "plain", cores)
        worst, missed = extension_misses(found, arcs, grid_seconds, *chain[-3:])
        out(f"extension {round_number}: last load {loads[-1]:g} pF, its interval extended to "
            f"{stretched(loads):g} pF at worst {worst[0]:.2f} of the bound ({worst[1]})")
        if not missed:
            return loads
        loads.append(stretched(loads))
    raise grids.GridError(f"{facts.name}: the last load interval still misses at twice its load after "
                          f"{ROUNDS} extensions")


def extend_committed(cell, corner_name="tt_025C_1v80", build="build", cores=None, out=print):
    """The committed grid of a cell with its loads extended, written back to grids.py."""
    kit = find_kit()
    facts = cell_facts(kit, cell, corner_name)
    if facts.name not in grids.GRIDS:
        raise grids.GridError(f"no committed grid for {facts.name}; run `kuwirecalc refine {cell}` first")
    entry = dict(grids.GRIDS[facts.name])
    entry["loads"] = extend(facts, entry["slews"], entry["loads"], corner_name, build, cores, out, kit)
    write_grid(facts.name, entry)
    return entry


def write_grid(cell, entry, path=Path(grids.__file__)):
    """Rewrites the GRIDS literal of grids.py with this cell's entry, keeping the others as the file has them.

    Refinements of several cells run side by side, so the file is locked while it is read and written.
    """
    with open(path, "r+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        text = handle.read()
        namespace = {}
        exec(compile(re.search(r"GRIDS = \{.*?\n\}\n", text, re.S).group(0), str(path), "exec"), namespace)
        current = namespace["GRIDS"]
        current[cell] = {"slews": entry["slews"], "loads": entry["loads"]}
        body = "".join(
            f"    {name!r}: {{\n        'slews': {values['slews']!r},\n        'loads': {values['loads']!r},\n    }},\n"
            for name, values in sorted(current.items()))
        text = re.sub(r"GRIDS = \{.*?\n\}\n", "GRIDS = {\n" + body + "}\n", text, flags=re.S)
        handle.seek(0)
        handle.write(text)
        handle.truncate()
    grids.GRIDS.clear()
    grids.GRIDS.update(current)
