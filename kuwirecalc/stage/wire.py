"""The RC tree of a wire: a line of pi sections from per-micrometre figures."""

import math

from ..rc import rctree

SECTIONS = 40             # least number of sections of a line
LONGEST_SECTION = 10.0    # um


class WireError(Exception):
    pass


def sections(length):
    """At least SECTIONS sections and none longer than LONGEST_SECTION, which puts the segmented line
    within 0.1% of the distributed one."""
    return max(SECTIONS, math.ceil(length / LONGEST_SECTION))


def line(title, r_per_um, c_per_um, length, far=0.0):
    """A line from the driver node n0 to its far end, with far (F) lumped at the far end.

    Each section is a pi of half its capacitance at either end. A line of zero length is the driver
    node alone, carrying far.
    """
    if not (math.isfinite(length) and length >= 0):
        raise WireError(f"{title}: length {length} um must be a finite number, not negative")
    if not (r_per_um > 0 and c_per_um > 0):
        raise WireError(f"{title}: {r_per_um:g} ohm/um and {c_per_um:g} F/um must be positive")
    if far < 0:
        raise WireError(f"{title}: far-end capacitance {far:g} F is negative")
    source = rctree.drive(1.0, 0.0)
    if length == 0:
        capacitors = [(0, None, far)] if far > 0 else []
        return rctree.Network(title, ["n0"], [], capacitors, source, [(0, 1.0)])
    count = sections(length)
    resistance, capacitance = r_per_um * length / count, c_per_um * length / count
    nodes = [f"n{number}" for number in range(count + 1)]
    resistors = [(number, number + 1, resistance) for number in range(count)]
    shares = [capacitance / 2] + [capacitance] * (count - 1) + [capacitance / 2 + far]
    capacitors = [(number, None, value) for number, value in enumerate(shares)]
    return rctree.Network(title, nodes, resistors, capacitors, source, [(0, 1.0)])
