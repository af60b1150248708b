"""The RC tree of a wire: a line or a trunk with named branches, cut into pi sections."""

import math
from dataclasses import dataclass

from ..rc import rctree
from ..tech import lef

SECTIONS = 40             # least number of sections of a line
LONGEST_SECTION = 10.0    # um
TRUNK = "trunk"           # the end of the trunk, where a line's pins sit
ADDS_UP = 1e-9            # share of the length by which the pieces may differ from it, for rounding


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


# trees of named branches

@dataclass(frozen=True)
class Branch:
    """A branch of length um that leaves the trunk at um from the driver."""
    name: str
    length: float
    at: float


@dataclass(frozen=True)
class Topology:
    """A trunk from the driver and the branches that leave it. A line is a trunk alone."""
    length: float
    trunk: float
    branches: tuple = ()

    @property
    def ends(self):
        return (TRUNK,) + tuple(branch.name for branch in self.branches)


def straight(length):
    return Topology(length, length, ())


def tree(length, trunk, branches):
    """A topology from its whole length, its trunk and (name, length, at) of each branch; at None
    puts the branch at the trunk's end."""
    return Topology(length, trunk, tuple(Branch(name, branch_length, trunk if at is None else at)
                                         for name, branch_length, at in branches))


def check(topology):
    """Every length finite and not negative, every branch on the trunk and named once, and the
    trunk and branches adding up to the whole length."""
    def finite(value, what):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise WireError(f"{what} of {value} um must be a finite length, not negative")

    finite(topology.length, "a wire length")
    finite(topology.trunk, "a trunk length")
    names = set()
    for branch in topology.branches:
        if not branch.name or branch.name == TRUNK or branch.name in names:
            raise WireError(f"branch name {branch.name!r} must be given once and must not be {TRUNK!r}")
        names.add(branch.name)
        finite(branch.length, f"branch {branch.name}'s length")
        finite(branch.at, f"branch {branch.name}'s place on the trunk")
        if branch.at > topology.trunk:
            raise WireError(f"branch {branch.name} leaves the trunk at {branch.at:g} um, past its end at "
                            f"{topology.trunk:g} um")
    pieces = topology.trunk + sum(branch.length for branch in topology.branches)
    if abs(pieces - topology.length) > ADDS_UP * max(1.0, topology.length):
        raise WireError(f"the trunk of {topology.trunk:g} um and branches of "
                        f"{' + '.join(f'{branch.length:g}' for branch in topology.branches) or 'nothing'} um add up "
                        f"to {pieces:g} um, not the wire's {topology.length:g} um")


@dataclass(frozen=True)
class Wire:
    """The RC tree of a net from the driver node n0, and the node at each end that pins sit on."""
    layer: str
    width: float
    r_per_um: float
    c_per_um: float
    topology: Topology
    network: rctree.Network
    ends: dict

    def resistance(self):
        return sum(value for _, _, value in self.network.resistors)

    def capacitance(self):
        return self.network.total_capacitance()


def longest_section(topology):
    """One fortieth of the whole wire, and never more than LONGEST_SECTION."""
    return min(LONGEST_SECTION, topology.length / SECTIONS)


def build(title, r_per_um, c_per_um, topology, layer="", width=0.0):
    """The segmented tree. A zero-length piece is no section: a zero-length wire is the driver node
    alone, and a zero-length branch ends on the node where it leaves the trunk."""
    check(topology)
    if not (r_per_um > 0 and c_per_um > 0 and math.isfinite(r_per_um) and math.isfinite(c_per_um)):
        raise WireError(f"{title}: {r_per_um:g} ohm/um and {c_per_um:g} F/um must be finite and positive")
    nodes, resistors, shares = ["n0"], [], [0.0]
    limit = longest_section(topology) if topology.length > 0 else LONGEST_SECTION

    def piece(start, length, name):
        """Sections from node start over length; returns the far node."""
        if length == 0:
            return start
        # rounding must not add a section to a piece that divides exactly
        count = max(1, math.ceil(length / limit * (1 - 1e-12)))
        resistance, capacitance = r_per_um * length / count, c_per_um * length / count
        near = start
        for number in range(count):
            nodes.append(f"{name}_{number + 1}")
            shares.append(0.0)
            far = len(nodes) - 1
            resistors.append((near, far, resistance))
            shares[near] += capacitance / 2
            shares[far] += capacitance / 2
            near = far
        return near

    # the trunk, cut where branches leave it
    places = sorted({branch.at for branch in topology.branches if 0 < branch.at < topology.trunk})
    at_node, node, done = {0.0: 0}, 0, 0.0
    for place in places + [topology.trunk]:
        node = piece(node, place - done, f"t{len(at_node)}")
        at_node[place] = node
        done = place
    ends = {TRUNK: at_node[topology.trunk]}

    for branch in topology.branches:
        ends[branch.name] = piece(at_node[branch.at], branch.length, f"b_{branch.name}")

    capacitors = [(number, None, value) for number, value in enumerate(shares) if value > 0]
    network = rctree.Network(title, nodes, resistors, capacitors, rctree.drive(1.0, 0.0), [(0, 1.0)])
    return Wire(layer, width, r_per_um, c_per_um, topology, network, ends)


def from_lef(tech, layer, topology, width=None, title=None):
    """The wire of a layer of the technology LEF, at its minimum width unless width is given."""
    try:
        rc = lef.wire_rc(tech, layer, width)
    except lef.LefError as error:
        raise WireError(str(error)) from None
    return build(title or f"{topology.length:g} um of {layer}", rc.r_per_um, rc.c_per_um, topology, layer, rc.width)
