"""Receivers of a stage: each input pin's charge against its own voltage, looked up by the slew of its edge."""

import bisect
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import receiver as runs
from ..rc import mna

EDGES = runs.EDGES
EXTENSION = 0.5     # V, how far past either rail a deck's stored charge runs on along its end segments


class ReceiverError(Exception):
    pass


@dataclass(frozen=True)
class Edges:
    """One pin and edge: the characterised edges' slews, ascending, and their charge tables."""
    cell: str
    pin: str
    edge: str
    vdd: float
    slews: tuple
    charges: tuple


@dataclass(frozen=True)
class Tables:
    cell: str
    kind: str
    corner: str
    vdd: float
    load: float
    states: dict
    edges: dict


def read(path):
    """A cell's receiver tables from build/receivers/, each table checked as characterisation checks it."""
    path = Path(path)
    if not path.is_file():
        raise ReceiverError(f"{path}: no receiver tables; `kuwirecalc receiver-tables` writes them")
    try:
        data = json.loads(path.read_text())
        cell, vdd, pins = data["cell"], float(data["vdd"]), data["pins"]
        if float(data["bin"]) != runs.BIN:
            raise ReceiverError(f"{path}: bins of {data['bin']} V, not {runs.BIN} V")
        states, edges = {}, {}
        for pin, found in pins.items():
            states[pin] = {name: int(level) for name, level in found["state"].items()}
            for edge in EDGES:
                entries = found["edges"][edge]
                slews = [float(entry["slew"]) for entry in entries]
                where = f"{cell} pin {pin} {edge}"
                if len(slews) < 2 or any(later <= earlier for earlier, later in zip(slews, slews[1:])):
                    raise ReceiverError(f"{where}: the edges' slews do not grow")
                charges = tuple(tuple(runs.check_table(entry["charge"], vdd, where).tolist()) for entry in entries)
                edges[(pin, edge)] = Edges(cell, pin, edge, vdd, tuple(slews), charges)
        return Tables(cell, data["kind"], data["corner"], vdd, float(data["load"]), states, edges)
    except (KeyError, TypeError, ValueError, runs.ReceiverError) as error:
        raise ReceiverError(f"{path}: {error}") from None


def weights(slews, slew, where):
    """Weights of the characterised edges that give the table at slew: linear between the two nearest."""
    if not slews[0] <= slew <= slews[-1]:
        raise ReceiverError(f"{where}: slew {slew * 1e12:.4g} ps lies outside its characterised edges, "
                            f"{slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps")
    upper = min(int(np.searchsorted(slews, slew, side="right")), len(slews) - 1)
    share = (slew - slews[upper - 1]) / (slews[upper] - slews[upper - 1])
    found = [0.0] * len(slews)
    found[upper - 1], found[upper] = 1 - share, share
    return found


def lookup(tables, pin, edge, slew):
    """The charge table of a pin's edge at a slew, linear in slew between the two nearest characterised edges."""
    found = tables.edges.get((pin, edge))
    if found is None:
        raise ReceiverError(f"{tables.cell} has no receiver table for pin {pin} {edge}")
    share = weights(found.slews, slew, f"{tables.cell} pin {pin} {edge}")
    return np.asarray(runs.bins(found.vdd)), np.asarray(share) @ np.asarray(found.charges)


def stored_charge(distances, charges, vdd, edge):
    """The pin's charge as a function of its absolute voltage, rising with it on either edge.

    A rise draws its charge from 0 V upwards; a fall gives its charge back from VDD downwards, so
    its stored charge at v is the total less what it has given back by then."""
    distances, charges = np.asarray(distances, dtype=float), np.asarray(charges, dtype=float)
    if edge == "rise":
        return distances, charges
    if edge == "fall":
        return (vdd - distances)[::-1], (charges[-1] - charges)[::-1]
    raise ReceiverError(f"unknown edge {edge!r}")


def pwl(points, values):
    """The pairs of an ngspice pwl function, each point with its value or the name of a parameter."""
    return ", ".join(f"{point:.9g}, {value if isinstance(value, str) else format(value, '.9g')}"
                     for point, value in zip(points, values))


def charge_pwl(volts, stored, vdd):
    """A pin's stored charge as pwl pairs against its own voltage, run on along its end segments to
    EXTENSION past either rail, as its element in our solver runs on."""
    volts, stored = list(map(float, volts)), list(map(float, stored))
    low_slope = (stored[1] - stored[0]) / (volts[1] - volts[0])
    high_slope = (stored[-1] - stored[-2]) / (volts[-1] - volts[-2])
    low, high = -EXTENSION, vdd + EXTENSION
    return pwl([low] + volts + [high], [stored[0] - (volts[0] - low) * low_slope] + stored +
               [stored[-1] + (high - volts[-1]) * high_slope])


def element(tables, pin, edge, slew, node, fanout=1):
    """fanout pins of one receiver at a slew as a nonlinear element of our solver at node: their
    stored charge against the node's voltage, and its slope, extended past the table's ends along
    its end segments as the receiver decks extend it."""
    volts, stored = stored_charge(*lookup(tables, pin, edge, slew), tables.vdd, edge)
    volts, stored = volts.tolist(), stored.tolist()
    slopes = [(stored[index + 1] - stored[index]) / (volts[index + 1] - volts[index]) for index in range(len(volts) - 1)]

    inner = volts[1:-1]

    # the segment from the inner points alone, the end segments reaching past the table
    def charge(voltage):
        segment = bisect.bisect_right(inner, voltage)
        return fanout * (stored[segment] + slopes[segment] * (voltage - volts[segment])), fanout * slopes[segment]

    return mna.Nonlinear(node, charge=charge, knots=tuple(volts[1:-1]))
