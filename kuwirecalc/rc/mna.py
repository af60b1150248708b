"""Transient solution of RC networks by modified nodal analysis with trapezoidal steps.

The step control follows SPICE: the local truncation error of each trapezoidal step is estimated
from the third divided difference of every node voltage, a step over its tolerance is rejected and
halved, and h grows by at most two. Where we depart from SPICE: h only ever doubles or halves, so the
factorisation of C/h + G/2 is reused across most steps, and each stretch between breakpoints starts
with one short backward Euler step, because a step source leaves the discharged network
inconsistent at time zero and trapezoidal steps would carry that as ringing.
"""

from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np
import scipy.linalg  # noqa: F401  loads scipy's own BLAS, so that the pin below reaches it too
from scipy.sparse import csc_matrix, diags
from scipy.sparse.linalg import splu
from threadpoolctl import threadpool_limits

TOLERANCE = 1e-7        # local truncation error allowed per step, as a share of the swing
FIRST_STEP = 1e-9       # first step after time zero and after each breakpoint, as a share of the span
MAX_STEPS = 200000      # accepted steps in one run
MAX_REJECTIONS = 50     # rejected steps in a row
ROOT_ITERATIONS = 60    # Newton or bisection steps when a crossing is searched
ROOT_TOLERANCE = 1e-12  # of the step, where the crossing search stops
SPAN_ELMORES = 5.0      # window after the source's last corner, in the largest Elmore delay
NEWTON_ITERATIONS = 40  # Newton steps within one time step before the step is an error
NEWTON_TOLERANCE = 1e-9 # largest Newton update at convergence, as a share of the swing
DENSE_NODES = 200       # networks up to this size are solved densely in Newton's iteration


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
    capacitance. corners are times where the current bends steeply, which the solver steps onto."""
    node: int
    current: Optional[Callable] = None
    charge: Optional[Callable] = None
    corners: tuple = ()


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


# the run

def simulate(network, span, levels, tolerance=TOLERANCE, max_steps=MAX_STEPS, max_rejections=MAX_REJECTIONS,
             nonlinear=()):
    """Runs from the discharged network until every node has reached every level, or to span. With
    nonlinear elements each step is solved by Newton's iteration, from the step's starting voltages."""
    source = network.source
    if span <= 0:
        raise SolverError(f"{network.title}: span {span:g} s is not positive")
    if source.final == 0:
        raise SolverError(f"{network.title}: source {source.name} ends at zero, so no level can be crossed")
    sense = 1.0 if source.final > 0 else -1.0
    levels = tuple(float(level) for level in levels)
    targets = np.array(levels)[:, None]
    conductance, capacitance, feed = matrices(network)
    count = len(network.nodes)
    limit = tolerance * abs(source.final)
    corners = set(source.corners) | {corner for element in nonlinear for corner in element.corners}
    breaks = sorted({corner for corner in corners if 0 < corner < span} | {span})
    first = FIRST_STEP * span
    swing = abs(source.final)

    def evaluate(moment, present):
        """Current into each node with its slope, and stored charge with its capacitance, of the elements."""
        current, current_slope = np.zeros(count), np.zeros(count)
        charge, charge_slope = np.zeros(count), np.zeros(count)
        for element in nonlinear:
            if element.current is not None:
                value, slope = element.current(moment, present[element.node])
                current[element.node] += value
                current_slope[element.node] += slope
            if element.charge is not None:
                value, slope = element.charge(present[element.node])
                charge[element.node] += value
                charge_slope[element.node] += slope
        return current, current_slope, charge, charge_slope

    # Small networks are solved densely, because assembling a sparse matrix costs more than the solve.
    dense = bool(nonlinear) and count <= DENSE_NODES
    capacitance_dense = capacitance.toarray() if dense else None
    conductance_dense = conductance.toarray() if dense else None

    def solve(base_capacitance, base_conductance, diagonal, right):
        """(C' + G' + diag) x = right, densely for a small network."""
        if dense:
            matrix = base_capacitance + base_conductance
            matrix[np.diag_indices(count)] += diagonal
            return np.linalg.solve(matrix, right)
        return splu((base_capacitance + base_conductance + diags(diagonal)).tocsc()).solve(right)

    stored_capacitance = capacitance_dense if dense else capacitance
    stored_conductance = conductance_dense if dense else conductance

    def rate(moment, present):
        """dv/dt from the node balance, (C + dQ/dv) dv/dt = feed s(t) - G v + I(t, v). The trapezoidal
        recursion of the linear solver holds for voltages only where the capacitance is constant."""
        current, _, _, charge_slope = evaluate(moment, present)
        zero = np.zeros((count, count)) if dense else capacitance * 0
        try:
            return solve(capacitance_dense if dense else capacitance, zero, charge_slope,
                         feed * source.value(moment) - stored_conductance @ present + current)
        except (RuntimeError, np.linalg.LinAlgError):
            raise SolverError(f"{network.title}: a node has no capacitance at {moment:.6g} s, so its slope is "
                              f"undefined") from None

    def newton(moment, later, present, step, euler):
        """The voltages at later, by Newton's iteration on the step's trapezoidal or backward Euler balance."""
        weight = 1.0 if euler else 0.5
        current, _, charge, _ = evaluate(moment, present)
        constant = stored_capacitance @ present / step + charge / step
        if euler:
            constant = constant + feed * source.value(later)
        else:
            constant = constant - stored_conductance @ present / 2
            constant = constant + feed * (source.value(moment) + source.value(later)) / 2
            constant = constant + current / 2
        guess = present.copy()
        for _ in range(NEWTON_ITERATIONS):
            current, current_slope, charge, charge_slope = evaluate(later, guess)
            residual = stored_capacitance @ guess / step + charge / step + weight * (stored_conductance @ guess) \
                - weight * current - constant
            if dense:
                update = solve(capacitance_dense / step, weight * conductance_dense,
                               charge_slope / step - weight * current_slope, -residual)
            else:
                update = solve(capacitance / step, weight * conductance, charge_slope / step - weight * current_slope,
                               -residual)
            newton_factorisations[0] += 1
            guess = guess + update
            if float(np.max(np.abs(update))) <= NEWTON_TOLERANCE * swing:
                return guess
        node = int(np.argmax(np.abs(update)))
        raise SolverError(f"{network.title}: Newton's iteration at node {network.nodes[node]} did not converge in "
                          f"{NEWTON_ITERATIONS} iterations at {later:.6g} s")

    factors = {}
    newton_factorisations = [0]

    def factor(euler, step):
        key = (euler, step)
        if key not in factors:
            factors[key] = splu((capacitance / step + (conductance if euler else conductance / 2)).tocsc())
        return factors[key]

    time, voltage, slope = 0.0, np.zeros(count), None
    history = [(time, voltage)]
    crossings = np.full((len(levels), count), np.nan)
    step_size, euler = first, True
    steps = rejections = run = longest = 0
    while True:
        target = next(corner for corner in breaks if corner > time)
        step = min(step_size, target - time)
        # land on a breakpoint instead of leaving a sliver before it
        if target - (time + step) < 1e-3 * step:
            step = target - time
        later = time + step
        if nonlinear:
            following = newton(time, later, voltage, step, euler)
        elif euler:
            following = factor(True, step).solve(capacitance @ voltage / step + feed * source.value(later))
        else:
            right = capacitance @ voltage / step - conductance @ voltage / 2
            following = factor(False, step).solve(right + feed * (source.value(time) + source.value(later)) / 2)

        # local truncation error from the third divided difference
        grow = False
        if not euler and len(history) >= 3:
            (t0, x0), (t1, x1), (t2, x2) = history[-3:]
            first_01, first_12, first_23 = (x1 - x0) / (t1 - t0), (x2 - x1) / (t2 - t1), (following - x2) / (later - t2)
            second_012, second_123 = (first_12 - first_01) / (t2 - t0), (first_23 - first_12) / (later - t1)
            third = (second_123 - second_012) / (later - t0)
            error = step ** 3 * float(np.max(np.abs(third))) / 2
            if error > limit:
                rejections += 1
                run += 1
                longest = max(longest, run)
                if run > max_rejections:
                    raise SolverError(f"{network.title}: {run} rejected steps in a row at {time:.6g} s "
                                      f"(limit {max_rejections})")
                step_size = step / 2
                continue
            grow = error <= limit / 8
        steps += 1
        run = 0
        if steps > max_steps:
            raise SolverError(f"{network.title}: more than {max_steps} steps before {span:.6g} s")
        if nonlinear:
            derivative = rate(later, following)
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
            history, step_size, euler = [(time, voltage)], first, True
        else:
            step_size, euler = (2 * step if grow else step), False

    missing = np.isnan(crossings)
    if missing.any():
        row, node = np.argwhere(missing)[0]
        raise SolverError(f"{network.title}: node {network.nodes[node]} never reaches {levels[row]:.6g} V "
                          f"within {span:.6g} s")
    return Transient(list(network.nodes), levels, crossings, steps, rejections, longest,
                     len(factors) + newton_factorisations[0])


def timing(network, span, marks=(0.5, 0.2, 0.8), nonlinear=(), **limits):
    """Delay and slew at every node for thresholds given as shares of the source's swing."""
    middle, lower, upper = marks
    final = network.source.final
    transient = simulate(network, span, (middle * final, lower * final, upper * final), nonlinear=nonlinear,
                         **limits)
    at_middle, at_lower, at_upper = transient.crossings
    delay = at_middle - network.source.crossing(middle * final)
    return Timing(list(network.nodes), delay, np.abs(at_upper - at_lower), transient)
