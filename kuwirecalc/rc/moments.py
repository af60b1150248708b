"""Node and driving-point moments of RC networks, Elmore, D2M, the PERI slew and the pi model.

D2M: C. J. Alpert, A. Devgan and C. V. Kashyap, "RC delay metrics for performance optimization",
IEEE Transactions on Computer-Aided Design, 2001. S2M: K. Agarwal, D. Sylvester and D. Blaauw,
"A simple metric for slew rate of RC circuits based on two circuit moments", DAC 2003. PERI:
C. V. Kashyap, C. J. Alpert, F. Liu and A. Devgan, "PERI: a technique for extending delay and slew
metrics to ramp inputs", TAU 2002. Pi model: P. R. O'Brien and T. L. Savarino, "Modeling the
driving-point characteristic of resistive interconnect for accurate delay estimation", ICCAD 1989.

The papers write D2M and S2M for fixed thresholds. We take the delay and slew thresholds as
arguments and scale those two metrics by the single pole's figure at the thresholds, so that one RC
section gives its exact delay and slew under them. The Elmore delay is left as the first moment,
which is RC for one section and not its 50% delay of RC ln 2, and the Elmore slew is that moment
times the single pole's slew figure.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.sparse.linalg import splu

from .mna import matrices
from .rctree import NetworkError


class MomentError(Exception):
    pass


@dataclass(frozen=True)
class PiModel:
    """Near capacitance c1, resistance r and far capacitance c2. A network whose whole capacitance sits
    on the driver node is the lumped case, r = c2 = 0."""
    c1: float
    r: float
    c2: float

    @property
    def lumped(self):
        return self.r == 0.0


# tree moments by path tracing

def _tree(network, root):
    """Parents, resistances to the parent, and an order from the root outwards, for a tree network.

    root None roots the tree at the source node through the source resistors.
    """
    count = len(network.nodes)
    neighbours = [[] for _ in range(count)]
    for a, b, value in network.resistors:
        neighbours[a].append((b, value))
        neighbours[b].append((a, value))
    parent = np.full(count, -2)
    resistance = np.zeros(count)
    if root is None:
        starts = [(node, -1, value) for node, value in network.source_resistors]
    else:
        starts = [(root, -1, 0.0)]
    order, stack = [], starts
    while stack:
        node, up, value = stack.pop()
        if parent[node] != -2:
            raise MomentError(f"{network.title}: the resistors close a loop at {network.nodes[node]}")
        parent[node], resistance[node] = up, value
        order.append(node)
        stack.extend((other, node, ohms) for other, ohms in neighbours[node] if other != up)
    return parent, resistance, order


def _grounded(network):
    capacitance = np.zeros(len(network.nodes))
    for a, b, value in network.capacitors:
        if b is not None:
            raise MomentError(f"{network.title}: path tracing needs grounded capacitors")
        capacitance[a] += value
    return capacitance


def _trace(network, root, order_count, start):
    """Moments 0 to order_count by path tracing, with the root's moments 1 and up held at zero."""
    parent, resistance, order = _tree(network, root)
    capacitance = _grounded(network)
    moments = [np.array(start, float)]
    for _ in range(order_count):
        charge = capacitance * moments[-1]
        downstream = charge.copy()
        for node in reversed(order):
            if parent[node] >= 0:
                downstream[parent[node]] += downstream[node]
        moment = np.zeros(len(order))
        for node in order:
            above = moment[parent[node]] if parent[node] >= 0 else 0.0
            moment[node] = above - resistance[node] * downstream[node]
        moments.append(moment)
    return np.array(moments)


def tree_moments(network, order=2):
    """Transfer moments from the source to every node by path tracing: rows m0 to m_order."""
    return _trace(network, None, order, np.ones(len(network.nodes)))


# general networks by repeated solves

def solved_moments(network, order=2):
    """Transfer moments from the source to every node by solving G m_k = -C m_(k-1)."""
    conductance, capacitance, feed = matrices(network)
    factor = splu(conductance)
    moments = [factor.solve(feed)]
    for _ in range(order):
        moments.append(factor.solve(-(capacitance @ moments[-1])))
    return np.array(moments)


def node_moments(network, order=2):
    if network.is_tree():
        return tree_moments(network, order)
    return solved_moments(network, order)


# delay and slew metrics

def _checked(m1, m2):
    m1, m2 = np.asarray(m1, float), np.asarray(m2, float)
    if np.any(m1 > 0) or np.any(m2 < 0) or np.any(2 * m2 < m1 ** 2 * (1 - 1e-12)):
        raise MomentError("moments do not belong to an RC network: m1 must be negative, m2 positive and 2 m2 at least m1 squared")
    return m1, m2


def elmore(moments):
    return -np.asarray(moments[1], float)


def single_pole(share):
    """Time for a single pole of unit time constant to reach share of its swing."""
    if not 0 < share < 1:
        raise MomentError(f"threshold {share} is not a share between 0 and 1")
    return -math.log(1 - share)


def d2m(moments, share=0.5):
    """D2M delay, ln 2 m1^2 / sqrt(m2) at the 50% threshold."""
    m1, m2 = _checked(moments[1], moments[2])
    return single_pole(share) * m1 ** 2 / np.sqrt(m2)


def step_slew(moments, lower=0.2, upper=0.8):
    """S2M slew of a step: the single pole's slew with the impulse response's standard deviation
    sqrt(2 m2 - m1^2) as its time constant."""
    m1, m2 = _checked(moments[1], moments[2])
    return (single_pole(upper) - single_pole(lower)) * np.sqrt(np.maximum(2 * m2 - m1 ** 2, 0.0))


def elmore_slew(moments, lower=0.2, upper=0.8):
    """The single pole's slew with the Elmore delay as its time constant."""
    return (single_pole(upper) - single_pole(lower)) * elmore(moments)


def peri(step, input_slew):
    """A step slew combined with the input's slew over the same thresholds."""
    if input_slew < 0:
        raise MomentError(f"input slew {input_slew:g} s is negative")
    return np.sqrt(np.asarray(step, float) ** 2 + input_slew ** 2)


# driving point

def traced_admittance(network):
    """y1, y2 and y3 by path tracing from the driver node, on a tree."""
    moments = _trace(network, network.driver, 2, np.ones(len(network.nodes)))
    capacitance = _grounded(network)
    return tuple(float(capacitance @ moment) for moment in moments)


def solved_admittance(network):
    """y1, y2 and y3 with the driver node held at one volt and the rest solved.

    The driver's current ends in the grounded capacitors, so y_k is their charge in moment k - 1.
    """
    root = network.driver
    conductance, capacitance, _ = matrices(network)
    grounded = np.zeros(len(network.nodes))
    for a, b, value in network.capacitors:
        if b is None:
            grounded[a] += value
    rest = np.array([node for node in range(len(network.nodes)) if node != root], dtype=int)
    moment = np.zeros(len(network.nodes))
    moment[root] = 1.0
    if rest.size == 0:
        return float(grounded[root]), 0.0, 0.0
    factor = splu(conductance[rest][:, rest].tocsc())
    moment[rest] = factor.solve(-conductance[rest][:, [root]].toarray().ravel())
    moments = [moment]
    for _ in range(2):
        following = np.zeros(len(network.nodes))
        following[rest] = factor.solve(-(capacitance @ moments[-1])[rest])
        moments.append(following)
    return tuple(float(grounded @ moment) for moment in moments)


def admittance_moments(network):
    """y1, y2 and y3 of the admittance that the driver node sees, without the source resistance."""
    return traced_admittance(network) if network.is_tree() else solved_admittance(network)


def pi_model(y1, y2, y3):
    """O'Brien and Savarino: C2 = y2^2/y3, R = -y3^2/y2^3, C1 = y1 - C2."""
    if y1 <= 0:
        raise MomentError(f"y1 {y1:g} F is not a positive capacitance")
    if y2 == 0 and y3 == 0:
        return PiModel(y1, 0.0, 0.0)
    if not (y2 < 0 < y3):
        raise MomentError(f"y2 {y2:g} and y3 {y3:g} do not belong to an RC network (y2 < 0 < y3)")
    c2 = y2 ** 2 / y3
    return PiModel(y1 - c2, -y3 ** 2 / y2 ** 3, c2)


def network_pi(network):
    try:
        return pi_model(*admittance_moments(network))
    except NetworkError as error:
        raise MomentError(str(error)) from None


def estimates(network, node_moments, marks=(0.5, 0.2, 0.8)):
    """Elmore and D2M delay and slew at every node, each slew combined with the source's own as in PERI.

    marks are the delay, lower and upper thresholds as shares of the source's swing.
    """
    middle, lower, upper = marks
    source = network.source
    input_slew = abs(source.crossing(upper * source.final) - source.crossing(lower * source.final))
    return {
        "elmore": (elmore(node_moments), peri(elmore_slew(node_moments, lower, upper), input_slew)),
        "d2m": (d2m(node_moments, middle), peri(step_slew(node_moments, lower, upper), input_slew)),
    }
