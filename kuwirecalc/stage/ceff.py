"""Effective capacitance of a pi load under the Thevenin driver, for delay and for slew.

J. Qian, S. Pullela and L. Pillage, "Modeling the effective capacitance for the RC interconnect of
CMOS gates", IEEE Transactions on Computer-Aided Design, 1994. Ceff is the charge that the pi has
taken at a match time over the driving-point voltage then. Where we depart from the paper: the
driver at each iteration is solved from the arc's tables at the last Ceff (driver.py), and the loop
runs twice, matched at the delay threshold for delay and at the end of the slew window for slew,
because by the end of the slew window more of the capacitance behind the wire resistance has charged.
Both match points are shares of the swing from the starting rail, so a falling edge is the rising
one mirrored.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ..rc import moments
from . import driver

TOLERANCE = 1e-4          # relative difference between successive values, where a loop stops
MAX_ITERATIONS = 30       # iterations that a loop may take
ROOT_TOLERANCE = 1e-15    # s, where the match-time search stops
BRACKET_DOUBLINGS = 200   # doublings of the search window before a crossing is out of reach
SERIES_BELOW = 1e-6       # |lambda t| under which a mode's ramp term is taken from its series


class CeffError(Exception):
    pass


def wire_pi(network):
    """The pi model of a network from its driving-point moments (O'Brien and Savarino)."""
    try:
        return moments.network_pi(network)
    except moments.MomentError as error:
        raise CeffError(f"{network.title}: {error}") from None


# the pi driven by a ramp behind rd

@dataclass(frozen=True)
class PiResponse:
    """Node voltages of a pi load behind rd under a unit ramp of length dt, from the ramp's start.

    Each node is a sum of modes w_i y_i(t), where y_i is the response of dy/dt = lambda_i y + u(t)
    to the ramp u and lambda_i are the state matrix's eigenvalues.
    """
    rates: np.ndarray
    weights: np.ndarray       # rows: near node, far node; columns: modes
    dt: float

    def _modes(self, time):
        rates, dt = self.rates, self.dt
        x = rates * time
        if time <= 0:
            return np.zeros_like(rates)
        if dt == 0:
            return np.expm1(x) / rates
        if time <= dt:
            # (expm1(x)/x - 1) t / (lambda dt), with its series where x is tiny
            small = np.abs(x) < SERIES_BELOW
            safe = np.where(small, 1.0, x)
            excess = np.where(small, x / 2 + x ** 2 / 6, np.expm1(safe) / safe - 1)
            return excess * time / (rates * dt)
        return -1 / rates + np.exp(rates * (time - dt)) * np.expm1(rates * dt) / (rates ** 2 * dt)

    def voltages(self, time):
        return self.weights @ self._modes(time)

    def near(self, time):
        return float(self.voltages(time)[0])

    def far(self, time):
        return float(self.voltages(time)[-1])


def pi_response(rd, pi, dt):
    """The response of a pi (c1, r, c2) behind rd to a unit ramp of length dt."""
    if not (rd > 0 and pi.c1 > 0 and pi.r > 0 and pi.c2 > 0 and dt >= 0):
        raise CeffError(f"rd {rd:g} ohm, c1 {pi.c1:g} F, r {pi.r:g} ohm, c2 {pi.c2:g} F and dt {dt:g} s "
                        f"are not a driven pi; each element must be positive and dt not negative")
    state = np.array([[-(1 / rd + 1 / pi.r) / pi.c1, 1 / (pi.r * pi.c1)],
                      [1 / (pi.r * pi.c2), -1 / (pi.r * pi.c2)]])
    feed = np.array([1 / (rd * pi.c1), 0.0])
    rates, vectors = np.linalg.eig(state)
    rates, vectors = rates.real, vectors.real
    weights = vectors * np.linalg.solve(vectors, feed)
    return PiResponse(rates, weights, dt)


def crossing_time(voltage, share, start):
    """First time at which a rising voltage(t) reaches share, searched from a window of start."""
    high = start
    for _ in range(BRACKET_DOUBLINGS):
        if voltage(high) >= share:
            break
        high *= 2
    else:
        raise CeffError(f"the driving point never reaches {share:.0%} of the swing")
    return brentq(lambda time: voltage(time) - share, 0.0, high, xtol=ROOT_TOLERANCE, rtol=1e-14)


def charge_ratio(rd, dt, pi, share):
    """The pi's charge over its driving-point voltage when that voltage reaches share of the swing."""
    found = pi_response(rd, pi, dt)
    slowest = float(np.max(-1 / found.rates))
    match = crossing_time(found.near, share, dt + slowest)
    return pi.c1 + pi.c2 * found.far(match) / share


# the loops

def converge(update, start, net, what, out=print, tolerance=TOLERANCE, limit=MAX_ITERATIONS):
    """Fixed-point iteration of a capacitance from start; returns the value and its iteration count."""
    value = start
    for count in range(1, limit + 1):
        following = update(value)
        if not (isinstance(following, float) and math.isfinite(following) and following > 0):
            raise CeffError(f"{net}: {what} iteration {count} gave {following!r}, not a finite positive capacitance")
        difference = abs(following - value) / value
        out(f"{count}: ceff={following * 1e15:.6g} fF, reldiff={difference:.4g}")
        value = following
        if difference < tolerance:
            out("Convergence criteria met")
            return value, count
    raise CeffError(f"{net}: {what} did not converge within {limit} iterations "
                    f"(last ceff {value * 1e15:.6g} fF, reldiff {difference:.4g})")


@dataclass(frozen=True)
class Loop:
    ceff: float
    iterations: int
    driver: driver.Thevenin


@dataclass(frozen=True)
class Ceff:
    """Both loops of one arc, edge and input slew on one load."""
    pi: moments.PiModel
    delay: Loop
    slew: Loop


def loops(tables, slew, pi, net, out=print):
    """The delay and slew loops of an arc's edge at an input slew on a pi load."""
    total = pi.c1 + pi.c2
    if not (math.isfinite(total) and total > 0):
        raise CeffError(f"{net}: the load of {total!r} F is not a finite positive capacitance")
    def fit(ceff):
        try:
            return driver.thevenin(tables, slew, ceff)
        except driver.DriverError as error:
            raise CeffError(f"{net}: {error}") from None

    if pi.lumped:
        out(f"{net}: a lumped load of {total * 1e15:.6g} fF, 0 iterations")
        lumped = Loop(total, 0, fit(total))
        return Ceff(pi, lumped, lumped)

    def update(share):
        def step(ceff):
            fitted = fit(ceff)
            return float(charge_ratio(fitted.rd, fitted.dt, pi, share))
        return step

    found = {}
    marks = tables.marks
    for what, share in (("delay", marks.delay), ("slew", marks.slew_end)):
        out(f"{net}: ceff for {what}, matched at {share:.0%} of the swing")
        ceff, count = converge(update(share), total, net, f"the {what} loop", out)
        found[what] = Loop(ceff, count, fit(ceff))
    return Ceff(pi, found["delay"], found["slew"])
