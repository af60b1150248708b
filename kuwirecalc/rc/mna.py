"""Transient solution of RC networks by modified nodal analysis with trapezoidal steps.

The step control follows SPICE: the local truncation error of each trapezoidal step is estimated
from the third divided difference of every node voltage, a step over its tolerance is rejected and
halved, and h grows by at most two. Where we depart from SPICE: h only ever doubles or halves, so the
factorisation of C/h + G/2 is reused across most steps, and each stretch between breakpoints starts
with one short backward Euler step, because a step source leaves the discharged network
inconsistent at time zero and trapezoidal steps would carry that as ringing. That first step is
checked against two half steps.

Nonlinear elements keep that economy. Newton's iteration runs on their k nodes alone, through a
k by k correction of the linear factorisation, and an iteration that reaches its count rejects the
step and cuts it by eight, as SPICE does.
"""

from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np
import scipy.linalg  # noqa: F401  loads scipy's own BLAS, so that the pin below reaches it too
from scipy.sparse import csc_matrix, diags
from scipy.sparse.linalg import splu
from threadpoolctl import threadpool_limits

TOLERANCE = 1e-7        # local truncation error allowed per step, as a share of the swing
NONLINEAR_TOLERANCE = 1e-7  # the same with nonlinear elements
FIRST_SHARE = 1e-3      # first step after a breakpoint, as a share of the time scale that follows it
FIRST_STEP = 1e-9       # the same as a share of the span, where nothing gives a time scale
MAX_STEPS = 200000      # accepted steps in one run
MAX_REJECTIONS = 50     # rejected steps in a row
ROOT_ITERATIONS = 60    # Newton or bisection steps when a crossing is searched
ROOT_TOLERANCE = 1e-12  # of the step, where the crossing search stops
SPAN_ELMORES = 5.0      # window after the source's last corner, in the largest Elmore delay
NEWTON_ITERATIONS = 40  # Newton steps within one time step before the step is an error
NEWTON_TOLERANCE = 1e-9 # largest Newton update at convergence, as a share of the swing
DENSE_NODES = 200       # networks up to this size keep a dense inverse for Newton's iteration
SWEEP_POINTS = 721      # voltages over the swing at which each node's least capacitance is sought


class SolverError(Exception):
    pass


def one_thread():
    """Pins every BLAS that this process has loaded to one thread. Our solves are small, and OpenBLAS
    spreading them over every core costs ten to a thousand times more CPU than it saves, most of all
    while other workers share the cores. The process pool gives the parallelism instead."""
    threadpool_limits(limits=1, user_api="blas")


@dataclass
class Transient:
    """Times at which each node first reaches each level, and the run's counts."""
    nodes: list
    levels: tuple
    crossings: np.ndarray
    steps: int
    rejections: int
    longest_rejection_run: int
    factorisations: int
    newton_iterations: int = 0


@dataclass
class Timing:
    """Delay from the source's delay threshold and slew between the lower and upper thresholds."""
    nodes: list
    delay: np.ndarray
    slew: np.ndarray
    transient: Transient


@dataclass(frozen=True)
class Nonlinear:
    """An element between one node and ground: a current into the node, current(t, v) giving amperes
    and their slope in v, and a stored charge, charge(v) giving coulombs and their slope, the
    capacitance. corners are times where the current bends steeply, which the solver steps onto,
    and scale is the time scale of the current after them, which bounds the first step there.
    voltage_range, (low, high), is where the element's tables hold, and Newton's guesses stay in it."""
    node: int
    current: Optional[Callable] = None
    charge: Optional[Callable] = None
    corners: tuple = ()
    scale: Optional[float] = None
    voltage_range: tuple = ()


# matrices

def matrices(network):
    """Sparse G and C, and the Norton conductance that carries the source into each node."""
    count = len(network.nodes)
    for node, value in network.source_resistors:
        if not value > 0:
            raise SolverError(f"{network.title}: a source resistance must be positive, not {value:g}")
    for a, b, value in list(network.resistors) + list(network.capacitors):
        if not value > 0:
            raise SolverError(f"{network.title}: an element between {network.nodes[a]} and "
                              f"{'ground' if b is None else network.nodes[b]} is {value:g}, not positive")

    def stamped(elements, inverse):
        rows, columns, values = [], [], []
        for a, b, value in elements:
            value = 1.0 / value if inverse else value
            rows.append(a), columns.append(a), values.append(value)
            if b is not None:
                rows.extend((b, a, b)), columns.extend((b, b, a)), values.extend((value, -value, -value))
        return csc_matrix((values, (rows, columns)), shape=(count, count))

    norton = [(node, None, value) for node, value in network.source_resistors]
    conductance = stamped(list(network.resistors) + norton, True)
    capacitance = stamped(network.capacitors, False)
    feed = np.zeros(count)
    for node, value in network.source_resistors:
        feed[node] += 1.0 / value
    return conductance, capacitance, feed


def window(network, elmore):
    """A span that lets every node settle past the upper threshold: the source's last corner plus
    five of the largest Elmore delay."""
    corners = network.source.corners
    return (corners[-1] if corners else 0.0) + SPAN_ELMORES * float(np.max(elmore))


# crossings

def hermite_crossing(start, step, x0, x1, d0, d1, level):
    """Time at which the cubic through (x0, d0) and (x1, d1) over the step meets level.

    Each x0 must lie on the near side of level and each x1 on or past it; d0 None falls back to a
    straight line, for the step that leaves a discontinuity. The root is found by Newton steps kept
    inside the bracket, with bisection where a Newton step would leave it.
    """
    x0, x1 = np.asarray(x0, float), np.asarray(x1, float)
    if d0 is None:
        return start + step * (level - x0) / (x1 - x0)

    # the cubic in s over [0, 1], less the level
    d0, d1 = np.asarray(d0, float) * step, np.asarray(d1, float) * step
    cubic = 2 * x0 + d0 - 2 * x1 + d1
    square = -3 * x0 - 2 * d0 + 3 * x1 - d1
    offset = x0 - level
    sense = np.sign(x1 - x0)

    low, high = np.zeros_like(x0), np.ones_like(x0)
    share = (level - x0) / (x1 - x0)
    for _ in range(ROOT_ITERATIONS):
        value = ((cubic * share + square) * share + d0) * share + offset
        past = sense * value >= 0
        high, low = np.where(past, share, high), np.where(past, low, share)
        slope = (3 * cubic * share + 2 * square) * share + d0
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = share - value / slope
        following = np.where((newton > low) & (newton < high), newton, 0.5 * (low + high))
        moved = np.max(np.abs(following - share))
        share = following
        if moved < ROOT_TOLERANCE:
            return start + step * share
    raise SolverError(f"no crossing of {level:.6g} V found in {ROOT_ITERATIONS} iterations")


# the nonlinear nodes

class NewtonError(SolverError):
    """Newton's iteration reached its count within one step, which the run treats as a rejected step."""


class Correction:
    """The Woodbury correction of one factorisation of the linear network by the k nonlinear nodes.

    The linear matrix A is factored once, and the elements' slopes D enter as A + U D U^T, where U
    picks the nonlinear nodes. We keep A^-1 U and its k by k block S = U^T A^-1 U, so that a solve
    costs one back-substitution and a k by k system, in the form x = y - A^-1 U (I + D S)^-1 D U^T y
    with y = A^-1 r. That form inverts no element's slope, because a receiver's dQ/dv is zero over a
    flat bin.
    """

    def __init__(self, matrix, nodes, dense):
        self.identity = np.eye(len(nodes))
        if dense:
            inverse = np.linalg.inv(matrix.toarray())
            self.solve = inverse.dot
            self.spread = np.ascontiguousarray(inverse[:, nodes])
        else:
            factor = splu(matrix.tocsc())
            self.solve = factor.solve
            picked = np.zeros((matrix.shape[0], len(nodes)))
            picked[nodes, np.arange(len(nodes))] = 1.0
            self.spread = factor.solve(picked)
        self.coupling = np.ascontiguousarray(self.spread[nodes])

    def reduced(self, slope, residual):
        """(I + D S)^-1 D r for the slopes d and a residual r at the nonlinear nodes."""
        return np.linalg.solve(self.identity + slope[:, None] * self.coupling, slope * residual)


class Balance:
    """The node balance of a network with nonlinear elements, one step or one slope at a time.

    Each node's least capacitance over the swing stays in the linear matrix, so that a node whose
    elements are all nonlinear (the driver node of a zero-length net) leaves it regular, and only
    the rest of each element's charge enters the correction.
    """

    def __init__(self, network, nonlinear):
        self.title, self.names = network.title, list(network.nodes)
        self.source = network.source
        conductance, capacitance, self.feed = matrices(network)
        count = len(network.nodes)
        self.nodes = sorted({element.node for element in nonlinear})
        if any(not 0 <= node < count for node in self.nodes):
            raise SolverError(f"{network.title}: a nonlinear element sits outside the network's {count} nodes")
        place = {node: index for index, node in enumerate(self.nodes)}
        self.currents = [(place[element.node], element.current) for element in nonlinear if element.current]
        self.charges = [(place[element.node], element.charge) for element in nonlinear if element.charge]
        self.swing = abs(self.source.final)

        # least capacitance of each nonlinear node over the swing
        sweep = np.linspace(min(0.0, self.source.final), max(0.0, self.source.final), SWEEP_POINTS)
        total = np.zeros((len(self.nodes), sweep.size))
        for index, charge in self.charges:
            total[index] += [charge(float(voltage))[1] for voltage in sweep]
        self.least = np.maximum(total.min(axis=1), 0.0)
        self.conductance = conductance
        self.capacitance = capacitance + csc_matrix((self.least, (self.nodes, self.nodes)), shape=(count, count))

        # Newton's guesses stay within each node's tables
        self.low, self.high = np.full(len(self.nodes), -np.inf), np.full(len(self.nodes), np.inf)
        for element in nonlinear:
            if element.voltage_range:
                index = place[element.node]
                self.low[index] = max(self.low[index], min(element.voltage_range))
                self.high[index] = min(self.high[index], max(element.voltage_range))
        self.dense = count <= DENSE_NODES
        self.corrections = {}
        self.iterations = 0

    def evaluate(self, moment, voltages):
        """Current into each nonlinear node with its slope, and stored charge with its capacitance."""
        count = len(self.nodes)
        current, current_slope = [0.0] * count, [0.0] * count
        charge, charge_slope = [0.0] * count, [0.0] * count
        for index, function in self.currents:
            value, slope = function(moment, voltages[index])
            current[index] += value
            current_slope[index] += slope
        for index, function in self.charges:
            value, slope = function(voltages[index])
            charge[index] += value
            charge_slope[index] += slope
        return np.array(current), np.array(current_slope), np.array(charge), np.array(charge_slope)

    def correction(self, key, matrix, problem):
        if key not in self.corrections:
            try:
                self.corrections[key] = Correction(matrix(), self.nodes, self.dense)
            except (RuntimeError, np.linalg.LinAlgError):
                raise SolverError(f"{self.title}: {problem}") from None
        return self.corrections[key]

    def rate(self, moment, present):
        """dv/dt from the node balance, (C + dQ/dv) dv/dt = feed s(t) - G v + I(t, v). The trapezoidal
        recursion of the linear solver holds for voltages only where the capacitance is constant."""
        found = self.correction(("rate",), lambda: self.capacitance,
                                f"a node has no capacitance at {moment:.6g} s, so its slope is undefined")
        current, _, _, charge_slope = self.evaluate(moment, present[self.nodes])
        right = self.feed * self.source.value(moment) - self.conductance @ present
        right[self.nodes] += current
        base = found.solve(right)
        return base - found.spread @ found.reduced(charge_slope - self.least, base[self.nodes])

    def step(self, moment, later, present, euler):
        """The voltages at later, by Newton's iteration on the nonlinear nodes of the step's trapezoidal
        or backward Euler balance. The linear nodes follow from the nonlinear ones, so an iteration
        costs one k by k solve. Each guess is held within the elements' voltage ranges."""
        step = later - moment
        weight = 1.0 if euler else 0.5
        nodes, least = self.nodes, self.least
        found = self.correction(("step", euler, step),
                                lambda: self.capacitance / step + weight * self.conductance,
                                f"the matrix of a step of {step:.6g} s is singular, so a node has neither "
                                f"capacitance nor a path to the source")
        current, _, charge, _ = self.evaluate(moment, present[nodes])
        constant = self.capacitance @ present / step
        constant[nodes] += (charge - least * present[nodes]) / step
        if euler:
            constant += self.feed * self.source.value(later)
        else:
            constant += self.feed * (self.source.value(moment) + self.source.value(later)) / 2 \
                - self.conductance @ present / 2
            constant[nodes] += current / 2
        base = found.solve(constant)
        start = base[nodes]
        guess = present[nodes]
        for _ in range(NEWTON_ITERATIONS):
            current, current_slope, charge, charge_slope = self.evaluate(later, guess)
            excess = (charge - least * guess) / step - weight * current
            slope = (charge_slope - least) / step - weight * current_slope
            residual = guess - start + found.coupling @ excess
            update = found.coupling @ found.reduced(slope, residual) - residual
            following = np.minimum(np.maximum(guess + update, self.low), self.high)
            update = following - guess
            guess = following
            self.iterations += 1
            if float(np.max(np.abs(update))) <= NEWTON_TOLERANCE * self.swing:
                return base - found.spread @ (excess + slope * update)
        node = nodes[int(np.argmax(np.abs(update)))]
        raise NewtonError(f"Newton's iteration at node {self.names[node]} did not converge in "
                          f"{NEWTON_ITERATIONS} iterations at {later:.6g} s")


# the run

def simulate(network, span, levels, tolerance=None, max_steps=MAX_STEPS, max_rejections=MAX_REJECTIONS,
             nonlinear=()):
    """Runs from the discharged network until every node has reached every level, or to span. With
    nonlinear elements each step is solved by Newton's iteration on their nodes, from the step's
    starting voltages. tolerance defaults to TOLERANCE, or to NONLINEAR_TOLERANCE with nonlinear elements."""
    source = network.source
    if span <= 0:
        raise SolverError(f"{network.title}: span {span:g} s is not positive")
    if source.final == 0:
        raise SolverError(f"{network.title}: source {source.name} ends at zero, so no level can be crossed")
    if tolerance is None:
        tolerance = NONLINEAR_TOLERANCE if nonlinear else TOLERANCE
    sense = 1.0 if source.final > 0 else -1.0
    levels = tuple(float(level) for level in levels)
    targets = np.array(levels)[:, None]
    conductance, capacitance, feed = matrices(network)
    count = len(network.nodes)
    limit = tolerance * abs(source.final)
    corners = set(source.corners) | {corner for element in nonlinear for corner in element.corners}
    breaks = sorted({corner for corner in corners if 0 < corner < span} | {span})
    balance = Balance(network, nonlinear) if nonlinear else None

    def first_step(moment):
        """The first step after a breakpoint, a share of the time scale of what follows it: the
        source's next segment and the scale of each element that turns on there. With none of
        those, a share of the span."""
        scales = [element.scale for element in nonlinear
                  if element.scale and (moment in element.corners or (moment == 0 and not element.corners))]
        for (t0, v0), (t1, v1) in zip(zip(source.times, source.values), zip(source.times[1:], source.values[1:])):
            if t0 <= moment < t1 and v0 != v1:
                scales.append(t1 - t0)
        return FIRST_SHARE * min(scales) if scales else FIRST_STEP * span

    factors = {}

    def factor(euler, step):
        key = (euler, step)
        if key not in factors:
            factors[key] = splu((capacitance / step + (conductance if euler else conductance / 2)).tocsc())
        return factors[key]

    def advance(moment, later, present, euler):
        """One step from moment to later."""
        if balance:
            return balance.step(moment, later, present, euler)
        step = later - moment
        if euler:
            return factor(True, step).solve(capacitance @ present / step + feed * source.value(later))
        right = capacitance @ present / step - conductance @ present / 2
        return factor(False, step).solve(right + feed * (source.value(moment) + source.value(later)) / 2)

    def rejected(moment, cause=None):
        nonlocal rejections, run, longest
        rejections += 1
        run += 1
        longest = max(longest, run)
        if run > max_rejections and cause:
            raise SolverError(f"{network.title}: {cause}, the last of {run} rejected steps in a row "
                              f"(limit {max_rejections})")
        if run > max_rejections:
            raise SolverError(f"{network.title}: {run} rejected steps in a row at {moment:.6g} s "
                              f"(limit {max_rejections})")

    time, voltage, slope = 0.0, np.zeros(count), None
    history = [(time, voltage)]
    crossings = np.full((len(levels), count), np.nan)
    step_size, euler = first_step(0.0), True
    steps = rejections = run = longest = 0
    while True:
        target = next(corner for corner in breaks if corner > time)
        step = min(step_size, target - time)
        # land on a breakpoint instead of leaving a sliver before it
        if target - (time + step) < 1e-3 * step:
            step = target - time
        later = time + step
        if not later > time:
            raise SolverError(f"{network.title}: the step at {time:.6g} s is below the time's resolution")

        # a Newton count-out is a rejected step, cut by eight
        try:
            following = advance(time, later, voltage, euler)
            if euler:
                middle = advance(time, time + step / 2, voltage, True)
                halves = advance(time + step / 2, later, middle, True)
        except NewtonError as error:
            rejected(time, str(error))
            step_size = step / 8
            continue

        # local truncation error, by step doubling on a backward Euler step and from the third
        # divided difference on a trapezoidal one
        grow = False
        error = None
        if euler:
            error = 2 * float(np.max(np.abs(following - halves)))
        elif len(history) >= 3:
            (t0, x0), (t1, x1), (t2, x2) = history[-3:]
            first_01, first_12, first_23 = (x1 - x0) / (t1 - t0), (x2 - x1) / (t2 - t1), (following - x2) / (later - t2)
            second_012, second_123 = (first_12 - first_01) / (t2 - t0), (first_23 - first_12) / (later - t1)
            third = (second_123 - second_012) / (later - t0)
            error = step ** 3 * float(np.max(np.abs(third))) / 2
        if error is not None:
            if error > limit:
                rejected(time)
                step_size = step / 2
                continue
            grow = error <= limit / 8
        steps += 1
        run = 0
        if steps > max_steps:
            raise SolverError(f"{network.title}: more than {max_steps} steps before {span:.6g} s")
        if balance:
            derivative = balance.rate(later, following)
        else:
            derivative = (following - voltage) / step if euler else 2 * (following - voltage) / step - slope

        # first crossing of each level
        rows, columns = np.nonzero(np.isnan(crossings) & (sense * (following - targets) >= 0))
        if rows.size:
            crossings[rows, columns] = hermite_crossing(
                time, step, voltage[columns], following[columns], None if slope is None else slope[columns],
                derivative[columns], targets[rows, 0])

        time, voltage, slope = later, following, derivative
        history = (history + [(time, voltage)])[-3:]
        if not np.isnan(crossings).any() or time >= span:
            break
        if time == target:
            history, step_size, euler = [(time, voltage)], first_step(time), True
        else:
            step_size, euler = (2 * step if grow else step), False

    missing = np.isnan(crossings)
    if missing.any():
        row, node = np.argwhere(missing)[0]
        raise SolverError(f"{network.title}: node {network.nodes[node]} never reaches {levels[row]:.6g} V "
                          f"within {span:.6g} s")
    return Transient(list(network.nodes), levels, crossings, steps, rejections, longest,
                     len(factors) + (len(balance.corrections) if balance else 0),
                     balance.iterations if balance else 0)


def timing(network, span, marks=(0.5, 0.2, 0.8), nonlinear=(), **limits):
    """Delay and slew at every node for thresholds given as shares of the source's swing."""
    middle, lower, upper = marks
    final = network.source.final
    transient = simulate(network, span, (middle * final, lower * final, upper * final), nonlinear=nonlinear,
                         **limits)
    at_middle, at_lower, at_upper = transient.crossings
    delay = at_middle - network.source.crossing(middle * final)
    return Timing(list(network.nodes), delay, np.abs(at_upper - at_lower), transient)
