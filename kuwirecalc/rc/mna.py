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

import bisect
import math
from dataclasses import dataclass
from operator import mul
from typing import Callable, Optional

import numpy as np
from scipy.linalg.lapack import dgesv as gesv, dgetrf as getrf, dgetrs as getrs
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import splu

TOLERANCE = 1e-7        # local truncation error allowed per step, as a share of the swing
NONLINEAR_TOLERANCE = 1e-5  # the same with nonlinear elements, chosen from the bound (solver report)
FIRST_SHARE = 0.25      # first step after a breakpoint, as a share of the time scale that follows it
FIRST_STEP = 1e-9       # the same as a share of the span, where nothing gives a time scale
MAX_STEPS = 200000      # accepted steps in one run
MAX_REJECTIONS = 50     # rejected steps in a row
ROOT_ITERATIONS = 60    # Newton or bisection steps when a crossing is searched
ROOT_TOLERANCE = 1e-12  # of the step, where the crossing search stops
SPAN_ELMORES = 5.0      # window after the source's last corner, in the largest Elmore delay
NEWTON_ITERATIONS = 40  # Newton steps within one time step before the step is rejected
NEWTON_TOLERANCE = 1e-9 # largest Newton update at convergence, as a share of the swing
DENSE_NODES = 200       # networks up to this size keep a dense factorisation for Newton's iteration
SMALL_NODES = 4         # networks up to this size with nonlinear elements are stepped on lists
SWEEP_POINTS = 145      # voltages over the swing at which each node's least capacitance is sought


class SolverError(Exception):
    pass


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
    voltage_range, (low, high), is where the element's tables hold, and Newton's guesses stay in it.
    knots, where given, are the voltages at which the element's slope in v changes, and it is linear
    in v between them; None says that it may be curved anywhere."""
    node: int
    current: Optional[Callable] = None
    charge: Optional[Callable] = None
    corners: tuple = ()
    scale: Optional[float] = None
    voltage_range: tuple = ()
    knots: Optional[tuple] = None


# matrices

def matrices(network, dense=False):
    """Sparse G and C, or dense ones where asked, and the Norton conductance that carries the source
    into each node."""
    count = len(network.nodes)
    for node, value in network.source_resistors:
        if not value > 0:
            raise SolverError(f"{network.title}: a source resistance must be positive, not {value:g}")
    for a, b, value in list(network.resistors) + list(network.capacitors):
        if not value > 0:
            raise SolverError(f"{network.title}: an element between {network.nodes[a]} and "
                              f"{'ground' if b is None else network.nodes[b]} is {value:g}, not positive")

    def stamped(elements, inverse):
        if dense:
            # stamped in place, because building a sparse matrix costs more than a small network's run
            matrix = np.zeros((count, count))
            for a, b, value in elements:
                value = 1.0 / value if inverse else value
                matrix[a, a] += value
                if b is not None:
                    matrix[b, b] += value
                    matrix[a, b] -= value
                    matrix[b, a] -= value
            return matrix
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


def wave(source):
    """The source's value at a time, as source.value gives it, on lists, because np.interp's overhead
    is many times its arithmetic on a wave of a few points."""
    times, values = list(source.times), list(source.values)

    def value(time):
        at = bisect.bisect_right(times, time)
        if at == 0:
            return values[0]
        if at == len(times):
            return values[-1]
        t0, t1 = times[at - 1], times[at]
        return values[at - 1] + (values[at] - values[at - 1]) * (time - t0) / (t1 - t0)
    return value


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
        # A Newton step onto the bracket's end is kept, because at convergence the share is that end.
        following = np.where((newton >= low) & (newton <= high), newton, 0.5 * (low + high))
        moved = np.max(np.abs(following - share))
        share = following
        if moved < ROOT_TOLERANCE:
            return start + step * share
    raise SolverError(f"no crossing of {float(np.max(level)):.6g} V found in {ROOT_ITERATIONS} iterations")


# the nonlinear nodes

class NewtonError(SolverError):
    """Newton's iteration reached its count within one step, which the run treats as a rejected step."""


def _inverse(rows):
    """The inverse of a small matrix given as lists: one or two rows in closed form, more by numpy."""
    if len(rows) == 1:
        if rows[0][0] == 0.0:
            raise np.linalg.LinAlgError("singular")
        return [[1.0 / rows[0][0]]]
    if len(rows) == 2:
        (a, b), (c, d) = rows
        determinant = a * d - b * c
        if determinant == 0.0:
            raise np.linalg.LinAlgError("singular")
        return [[d / determinant, -b / determinant], [-c / determinant, a / determinant]]
    return np.linalg.inv(np.array(rows)).tolist()


class Correction:
    """The Woodbury correction of one factorisation of the linear network by the k nonlinear nodes.

    The linear matrix A is factored once, and the elements' slopes D enter as A + U D U^T, where U
    picks the nonlinear nodes. We keep A^-1 U and its k by k block S = U^T A^-1 U, so that a solve
    costs one back-substitution and a k by k system, in the form x = y - A^-1 U (I + D S)^-1 D U^T y
    with y = A^-1 r. That form inverts no element's slope, because a receiver's dQ/dv is zero over a
    flat bin.
    """

    def __init__(self, matrix, carry, feed, nodes, dense, small=False):
        """A factored once, with the matrix that carries the present voltages into the right side. A
        small network keeps A^-1 times that matrix, and the rest, as lists."""
        self.nodes = nodes
        self.small = small
        if small:
            inverse = _inverse(matrix.tolist())
            carry, feed = carry.tolist(), feed.tolist()
            self.moved = [[sum(row[index] * carry[index][column] for index in range(len(row)))
                           for column in range(len(row))] for row in inverse]
            self.fed = [sum(value * other for value, other in zip(row, feed)) for row in inverse]
            self.rows = [[row[node] for node in nodes] for row in inverse]
            self.spread = np.array(self.rows)
        elif dense:
            # LAPACK's LU directly, because an inverse costs three times the factorisation and
            # scipy's wrappers cost more than the back-substitution at this size
            factor, pivots, info = getrf(matrix)
            if info != 0:
                raise np.linalg.LinAlgError("singular")
            self.carry, self.feed = carry, feed
            self.solve = lambda right: getrs(factor, pivots, right)[0]
            picked = np.zeros((matrix.shape[0], len(nodes)))
            picked[nodes, np.arange(len(nodes))] = 1.0
            self.spread = self.solve(picked)
        else:
            factor = splu(matrix.tocsc())
            self.carry, self.feed, self.solve = carry, feed, factor.solve
            picked = np.zeros((matrix.shape[0], len(nodes)))
            picked[nodes, np.arange(len(nodes))] = 1.0
            self.spread = factor.solve(picked)
        self.coupling_array = self.spread[nodes]
        self.coupling = self.coupling_array.tolist()

    def base(self, present, level, stored):
        """y = A^-1 (carry v + feed s + U stored), the solution with the elements' slopes left out."""
        if self.small:
            return [sum(map(mul, moved, present)) + fed * level + sum(map(mul, row, stored))
                    for moved, fed, row in zip(self.moved, self.fed, self.rows)]
        right = self.carry @ present + self.feed * level
        for index, node in enumerate(self.nodes):
            right[node] += stored[index]
        return self.solve(right)

    def corrected(self, base, extra):
        """y - A^-1 U e: the voltages from the base solution and the elements' part e beyond it."""
        if self.small:
            return [value - sum(map(mul, row, extra)) for value, row in zip(base, self.rows)]
        return base - self.spread @ np.array(extra)

    def newton(self, guess, start, excess, slope):
        """Newton's next guess at the nonlinear nodes, g - (I + S D)^-1 (g - start + S e), which is the
        identity's x = y - A^-1 U (I + D S)^-1 D U^T y seen at those nodes, with y = A^-1 r."""
        coupling = self.coupling
        if len(guess) == 1:
            residual = guess[0] - start[0] + coupling[0][0] * excess[0]
            return [guess[0] - residual / (1.0 + coupling[0][0] * slope[0])]
        if len(guess) == 2:
            (s00, s01), (s10, s11) = coupling
            (g0, g1), (e0, e1) = guess, excess
            r0, r1 = g0 - start[0] + (s00 * e0 + s01 * e1), g1 - start[1] + (s10 * e0 + s11 * e1)
            c0, c1 = self.reduced(slope, [r0, r1])
            return [g0 - r0 + (s00 * c0 + s01 * c1), g1 - r1 + (s10 * c0 + s11 * c1)]
        residual = [value - first + sum(map(mul, row, excess)) for value, first, row in zip(guess, start, coupling)]
        corrected = self.reduced(slope, residual)
        return [value - other + sum(map(mul, row, corrected)) for value, other, row in zip(guess, residual, coupling)]

    def reduced(self, slope, residual):
        """(I + D S)^-1 D r for the slopes d and a residual r at the nonlinear nodes, as lists. One and
        two nodes are solved in closed form, because numpy's overhead there is many times the arithmetic."""
        coupling = self.coupling
        count = len(slope)
        if count == 1:
            return [slope[0] * residual[0] / (1.0 + slope[0] * coupling[0][0])]
        if count == 2:
            (s00, s01), (s10, s11) = coupling
            d0, d1 = slope
            a, b, c, d = 1.0 + d0 * s00, d0 * s01, d1 * s10, 1.0 + d1 * s11
            r0, r1 = d0 * residual[0], d1 * residual[1]
            determinant = a * d - b * c
            if determinant == 0.0:
                raise np.linalg.LinAlgError("singular")
            return [(d * r0 - b * r1) / determinant, (a * r1 - c * r0) / determinant]
        slope = np.array(slope)
        matrix = slope[:, None] * self.coupling_array
        matrix.flat[::count + 1] += 1.0
        _, _, solution, info = gesv(matrix, slope * np.array(residual), overwrite_a=1, overwrite_b=1)
        if info != 0:
            raise np.linalg.LinAlgError("singular")
        return solution.tolist()


class Balance:
    """The node balance of a network with nonlinear elements, one step or one slope at a time.

    Each node's least capacitance over the swing stays in the linear matrix, so that a node whose
    elements are all nonlinear (the driver node of a zero-length net) leaves it regular, and only
    the rest of each element's charge enters the correction.
    """

    def __init__(self, network, nonlinear, built=None):
        """built, where given, is what matrices(network) returns."""
        self.title, self.names = network.title, list(network.nodes)
        self.source = network.source
        self.value = wave(network.source)
        conductance, capacitance, self.feed = built or matrices(network)
        count = len(network.nodes)
        self.nodes = sorted({element.node for element in nonlinear})
        if any(not 0 <= node < count for node in self.nodes):
            raise SolverError(f"{network.title}: a nonlinear element sits outside the network's {count} nodes")
        place = {node: index for index, node in enumerate(self.nodes)}
        self.currents = [(place[element.node], element.current) for element in nonlinear if element.current]
        self.charges = [(place[element.node], element.charge) for element in nonlinear if element.charge]
        self.swing = abs(self.source.final)

        # least capacitance of each nonlinear node over the swing, taken between every two knots of
        # its elements where they give them, and on an even sweep where they do not
        low, high = min(0.0, self.source.final), max(0.0, self.source.final)
        self.least = []
        for index in range(len(self.nodes)):
            elements = [element for element in nonlinear if element.charge and place[element.node] == index]
            if not elements:
                self.least.append(0.0)
                continue
            if all(element.knots is not None for element in elements):
                inner = sorted({low, high} | {knot for element in elements for knot in element.knots
                                              if low < knot < high})
                sweep = [(first + second) / 2 for first, second in zip(inner, inner[1:])]
            else:
                sweep = np.linspace(low, high, SWEEP_POINTS).tolist()
            total = [sum(element.charge(voltage)[1] for element in elements) for voltage in sweep]
            self.least.append(max(min(total), 0.0))

        # Small networks are kept dense, because a sparse product costs more than a dense one there,
        # and the smallest as lists, because numpy's overhead there is many times the arithmetic.
        self.dense = count <= DENSE_NODES
        self.small = count <= SMALL_NODES
        if self.dense:
            self.conductance, self.capacitance = (matrix.toarray() if hasattr(matrix, "toarray") else np.array(matrix)
                                                  for matrix in (conductance, capacitance))
            self.capacitance[self.nodes, self.nodes] += self.least
        else:
            self.conductance = conductance
            self.capacitance = capacitance + csc_matrix((self.least, (self.nodes, self.nodes)), shape=(count, count))

        # Newton's guesses stay within each node's tables
        self.low, self.high = [-math.inf] * len(self.nodes), [math.inf] * len(self.nodes)
        for element in nonlinear:
            if element.voltage_range:
                index = place[element.node]
                self.low[index] = max(self.low[index], min(element.voltage_range))
                self.high[index] = min(self.high[index], max(element.voltage_range))
        # Where every element of every nonlinear node is piecewise linear in v, a Newton update that
        # stays between the same knots and inside the tables is the exact solution.
        knots = [set() for _ in self.nodes]
        for element in nonlinear:
            if element.knots is None:
                knots = None
                break
            knots[place[element.node]].update(element.knots)
        self.knots = [sorted(found) for found in knots] if knots is not None else None
        self.corrections = {}
        self.ending = (None, None)
        self.iterations = 0

    def evaluate(self, moment, voltages):
        """Current into each nonlinear node with its slope, and stored charge with its capacitance, as lists."""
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
        return current, current_slope, charge, charge_slope

    def excess(self, moment, voltages, step, weight):
        """(Q(v) - least v) / step - weight I(t, v) at each nonlinear node, and its slope in v, as lists:
        what the elements add to the step's balance beyond the linear matrix. The currents and charges
        themselves, with their slopes, are kept in self.raw."""
        current, current_slope, charge, charge_slope = self.raw = self.evaluate(moment, voltages)
        values = [(stored - least * voltage) / step - weight * flowing
                  for stored, least, voltage, flowing in zip(charge, self.least, voltages, current)]
        slopes = [(capacitance - least) / step - weight * conductance
                  for capacitance, least, conductance in zip(charge_slope, self.least, current_slope)]
        return values, slopes

    def correction(self, key, matrices, problem):
        """The correction of one linear matrix, made once. matrices() gives it and the matrix that
        carries the present voltages, and problem() the message should it be singular."""
        found = self.corrections.get(key)
        if found is None:
            try:
                found = self.corrections[key] = Correction(*matrices(), self.feed, self.nodes, self.dense,
                                                           self.small and key[0] == "step")
            except (RuntimeError, np.linalg.LinAlgError):
                raise SolverError(f"{self.title}: {problem()}") from None
        return found

    def rate(self, moment, present):
        """dv/dt from the node balance, (C + dQ/dv) dv/dt = feed s(t) - G v + I(t, v). The trapezoidal
        recursion of the linear solver holds for voltages only where the capacitance is constant."""
        found = self.correction(("rate",), lambda: (self.capacitance, -self.conductance),
                                lambda: f"a node has no capacitance at {moment:.6g} s, so its slope is undefined")
        present = np.asarray(present, float)
        current, _, _, charge_slope = self.evaluate(moment, present[self.nodes].tolist())
        base = found.base(present, self.value(moment), current)
        slope = [value - least for value, least in zip(charge_slope, self.least)]
        try:
            return base - found.spread @ np.array(found.reduced(slope, base[self.nodes].tolist()))
        except np.linalg.LinAlgError:
            raise SolverError(f"{self.title}: the slope at {moment:.6g} s is undefined, because the correction "
                              f"is singular") from None

    def step(self, moment, later, present, euler, predicted=None):
        """The voltages at later, by Newton's iteration on the nonlinear nodes of the step's trapezoidal
        or backward Euler balance, from the predicted voltages of those nodes or else their present
        ones. The linear nodes follow from the nonlinear ones, so an iteration costs one k by k solve.
        Each guess is held within the elements' voltage ranges."""
        step = later - moment
        weight = 1.0 if euler else 0.5
        nodes, least, low, high, knots = self.nodes, self.least, self.low, self.high, self.knots
        count = len(nodes)
        found = self.corrections.get(("step", euler, step)) or self.correction(
            ("step", euler, step),
            lambda: (self.capacitance / step + weight * self.conductance,
                     self.capacitance / step - (1 - weight) * self.conductance),
            lambda: f"the matrix of a step of {step:.6g} s is singular, so a node has neither capacitance nor a "
                    f"path to the source")

        # the step's right side, with the elements' charge and, on a trapezoidal step, their current,
        # which the step that ended at present left behind
        guess = [present[node] for node in nodes] if self.small else present[nodes].tolist()
        kept, ending = self.ending
        current, _, charge, _ = ending if kept is present else self.evaluate(moment, guess)
        shares = 0.0 if euler else 0.5
        stored = [(charge[index] - least[index] * guess[index]) / step + shares * current[index]
                  for index in range(count)]
        level = self.value(later) if euler else (self.value(moment) + self.value(later)) / 2
        base = found.base(present, level, stored)
        start = [base[node] for node in nodes] if self.small else base[nodes].tolist()
        if predicted is not None:
            guess = [low[index] if value < low[index] else high[index] if value > high[index] else value
                     for index, value in enumerate(predicted)]

        # Newton's iteration on the nonlinear nodes
        tolerance = NEWTON_TOLERANCE * self.swing
        for _ in range(NEWTON_ITERATIONS):
            excess, slope = self.excess(later, guess, step, weight)
            try:
                proposed = found.newton(guess, start, excess, slope)
            except np.linalg.LinAlgError:
                raise NewtonError(f"Newton's iteration at {later:.6g} s met a singular correction") from None
            update = []
            exact = knots is not None
            for row in range(count):
                following = held = proposed[row]
                if held < low[row]:
                    held = low[row]
                elif held > high[row]:
                    held = high[row]
                if exact and (held != following or bisect.bisect_right(knots[row], held) !=
                              bisect.bisect_right(knots[row], guess[row])):
                    exact = False
                update.append(held - guess[row])
                guess[row] = held
            self.iterations += 1
            if exact or max(map(abs, update)) <= tolerance:
                result = found.corrected(base, [excess[index] + slope[index] * update[index]
                                                for index in range(count)])
                current, current_slope, charge, charge_slope = self.raw
                values = ([current[index] + current_slope[index] * update[index] for index in range(count)], None,
                          [charge[index] + charge_slope[index] * update[index] for index in range(count)], None)
                self.ending = (result, values)
                return result
        node = nodes[max(range(count), key=lambda index: abs(update[index]))]
        raise NewtonError(f"Newton's iteration at node {self.names[node]} did not converge in "
                          f"{NEWTON_ITERATIONS} iterations at {later:.6g} s")


# the linear network

class Linear:
    """Steps of a network without nonlinear elements, trapezoidal or backward Euler, with the
    factorisation of each step size made once."""

    def __init__(self, network, built=None):
        """built, where given, is what matrices(network) returns."""
        self.conductance, self.capacitance, self.feed = built or matrices(network)
        self.value = wave(network.source)
        self.factors = {}

    def factor(self, euler, step):
        key = (euler, step)
        if key not in self.factors:
            self.factors[key] = splu((self.capacitance / step
                                      + (self.conductance if euler else self.conductance / 2)).tocsc())
        return self.factors[key]

    def step(self, moment, later, present, euler):
        """The voltages at later from those at moment."""
        step = later - moment
        if euler:
            return self.factor(True, step).solve(self.capacitance @ present / step + self.feed * self.value(later))
        right = self.capacitance @ present / step - self.conductance @ present / 2
        return self.factor(False, step).solve(right + self.feed * (self.value(moment) + self.value(later)) / 2)


# the run's vector operations, on arrays and, for the smallest networks, on lists

def _third(points, weights):
    """The largest |sum of weight times voltage| over the nodes: a divided difference's size."""
    (x0, x1, x2, x3), (w0, w1, w2, w3) = points, weights
    return float(np.abs(w0 * x0 + w1 * x1 + w2 * x2 + w3 * x3).max())


def _third_list(points, weights):
    (w0, w1, w2, w3) = weights
    return max(abs(w0 * a + w1 * b + w2 * c + w3 * d) for a, b, c, d in zip(*points))


def _gap(first, second):
    return float(np.abs(first - second).max())


def _gap_list(first, second):
    return max(abs(a - b) for a, b in zip(first, second))


def _reached(voltages, nearest, sense):
    """True where some node has reached its nearest level not yet crossed."""
    return bool((sense * voltages >= nearest).any())


def _reached_list(voltages, nearest, sense):
    return any(sense * value >= level for value, level in zip(voltages, nearest))


ARRAY = (np.zeros, _third, _gap, _reached)
LIST = (lambda count: [0.0] * count, _third_list, _gap_list, _reached_list)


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
    count = len(network.nodes)
    conductance, capacitance, feed = matrices(network, bool(nonlinear) and count <= DENSE_NODES)
    limit = tolerance * abs(source.final)
    # Python floats throughout, because numpy's scalars cost many times their arithmetic
    span = float(span)
    element_corners = sorted({float(corner) for element in nonlinear for corner in element.corners})
    corners = set(map(float, source.corners)) | set(element_corners)
    breaks = sorted({corner for corner in corners if 0 < corner < span} | {span})
    balance = Balance(network, nonlinear, (conductance, capacitance, feed)) if nonlinear else None
    linear = None if balance else Linear(network, (conductance, capacitance, feed))

    def first_step(moment):
        """The first step after a breakpoint, a share of the time scale of what follows it: the scale
        of each element that turns on there, the source's next segment and the time to the next
        element corner. With none of those the time scale is the network's own, which we do not
        know, so the step is a share of the span, as after a source's step at time zero."""
        scales = [element.scale for element in nonlinear
                  if element.scale and (moment in element.corners or (moment == 0 and not element.corners))]
        for (t0, v0), (t1, v1) in zip(zip(source.times, source.values), zip(source.times[1:], source.values[1:])):
            if t0 <= moment < t1 and v0 != v1:
                scales.append(t1 - t0)
        scales += [corner - moment for corner in element_corners if moment < corner < span][:1]
        if moment == 0 and source.values[0] != 0 and feed.any() or not scales:
            return FIRST_STEP * span
        # a power of two, so that every stretch between breakpoints steps on the same sizes and
        # reuses their factorisations
        return 2.0 ** math.floor(math.log2(FIRST_SHARE * min(scales)))

    def advance(moment, later, present, euler, predicted=None):
        """One step from moment to later."""
        if balance:
            return balance.step(moment, later, present, euler, predicted)
        return linear.step(moment, later, present, euler)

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

    zeros, third_of, gap_of, reached = LIST if balance and balance.small else ARRAY
    time, voltage, slope = 0.0, zeros(count), None
    history = [(time, voltage)]
    crossings = np.full((len(levels), count), np.nan)
    # each node's nearest level not yet crossed, in the sense of the swing
    nearest = np.full(count, float((sense * targets).min()))
    step_size, euler = first_step(0.0), True
    steps = rejections = run = longest = upcoming = 0
    while True:
        while breaks[upcoming] <= time:
            upcoming += 1
        target = breaks[upcoming]
        step = min(step_size, target - time)
        # land on a breakpoint instead of leaving a sliver before it
        if target - (time + step) < 1e-3 * step:
            step = target - time
        later = time + step
        if not later > time:
            raise SolverError(f"{network.title}: the step at {time:.6g} s is below the time's resolution")

        # Newton's iteration starts from the line through the last two points
        predicted = None
        if balance and len(history) >= 2:
            (t0, x0), (t1, x1) = history[-2:]
            share = step / (t1 - t0)
            predicted = [x1[node] + share * (x1[node] - x0[node]) for node in balance.nodes]

        # a Newton count-out is a rejected step, cut by eight
        try:
            following = advance(time, later, voltage, euler, predicted)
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
            error = 2 * gap_of(following, halves)
        elif len(history) >= 3:
            # the divided difference as a weighted sum of the four points
            (t0, x0), (t1, x1), (t2, x2) = history[-3:]
            t3 = later
            weights = (1 / ((t0 - t1) * (t0 - t2) * (t0 - t3)), 1 / ((t1 - t0) * (t1 - t2) * (t1 - t3)),
                       1 / ((t2 - t0) * (t2 - t1) * (t2 - t3)), 1 / ((t3 - t0) * (t3 - t1) * (t3 - t2)))
            error = step ** 3 * third_of((x0, x1, x2, following), weights) / 2
        if error is not None:
            if error > limit:
                rejected(time)
                step_size = step / 2
                continue
            # no growth on the step after a rejection, which would mostly be rejected again
            grow = error <= limit / 8 and not run
        steps += 1
        run = 0
        if steps > max_steps:
            raise SolverError(f"{network.title}: more than {max_steps} steps before {span:.6g} s")
        # With nonlinear elements the slopes at the step's ends are solved only where a level is crossed.
        derivative = None
        if not balance:
            derivative = (following - voltage) / step if euler else 2 * (following - voltage) / step - slope

        # first crossing of each level
        rows = ()
        if reached(following, nearest, sense):
            ending = np.asarray(following, float)
            rows, columns = np.nonzero(np.isnan(crossings) & (sense * (ending - targets) >= 0))
            nearest = np.where(np.isnan(crossings) & (sense * (ending - targets) < 0), sense * targets,
                               np.inf).min(axis=0)
        if len(rows):
            if balance:
                derivative = balance.rate(later, following)
                if slope is None and time > 0:
                    slope = balance.rate(time, voltage)
            crossings[rows, columns] = hermite_crossing(
                time, step, np.asarray(voltage, float)[columns], ending[columns],
                None if slope is None else slope[columns], derivative[columns], targets[rows, 0])

        time, voltage, slope = later, following, derivative
        history = (history + [(time, voltage)])[-3:]
        if time >= span or (len(rows) and np.isinf(nearest).all()):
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
                     len(balance.corrections) if balance else len(linear.factors),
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
