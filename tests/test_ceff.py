import dataclasses

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from conftest import CASES
from kuwirecalc.rc.moments import PiModel
from kuwirecalc.stage import ceff, driver, wire

CELL, ARC = "case_inv", "A->Y negative_unate"
NS, PF = 1e-9, 1e-12
PI = PiModel(c1=3e-15, r=2e3, c2=15e-15)


@pytest.fixture(scope="module")
def library():
    return driver.read(CASES / "driver_arc.lib")


def scripted(values):
    """An update that returns the given values in turn, whatever it is passed."""
    remaining = list(values)
    return lambda _: remaining.pop(0)


def growth(steps, last):
    """Values from 1 fF that grow by 2e-4 for steps iterations and then by last."""
    values, value = [], 1e-15
    for _ in range(steps):
        value *= 1 + 2e-4
        values.append(value)
    values.append(value * (1 + last))
    return values


# the loop

def test_a_loop_that_needs_30_iterations_converges():
    lines = []
    value, count = ceff.converge(scripted(growth(29, 0.5e-4)), 1e-15, "net_a", "the delay loop", lines.append)
    assert count == 30
    assert lines[-1] == "Convergence criteria met"
    assert lines[0] == "1: ceff=1.0002 fF, reldiff=0.0002"
    assert len(lines) == 31


def test_a_loop_that_needs_31_iterations_fails():
    with pytest.raises(ceff.CeffError, match="net_b: the slew loop did not converge within 30 iterations"):
        ceff.converge(scripted(growth(30, 0.5e-4)), 1e-15, "net_b", "the slew loop", lambda line: None)


@pytest.mark.parametrize("difference, count", [(1.0001e-4, 2), (0.9999e-4, 1)])
def test_a_difference_just_above_and_just_below_the_tolerance(difference, count):
    values = [1e-15 * (1 + difference), 1e-15 * (1 + difference)]
    assert ceff.converge(scripted(values), 1e-15, "net_c", "the delay loop", lambda line: None)[1] == count


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e-15, 0.0])
def test_a_value_that_is_not_a_finite_positive_capacitance_fails(bad):
    with pytest.raises(ceff.CeffError, match="net_d: the delay loop iteration 2 gave"):
        ceff.converge(scripted([2e-15, bad]), 1e-15, "net_d", "the delay loop", lambda line: None)


# the pi of a wire

def test_open_line_pi_by_hand():
    # 1000 um at 1 ohm/um and 0.1 fF/um: C1 = C/6, C2 = 5C/6, R = 12R/25
    found = ceff.wire_pi(wire.line("line", 1.0, 0.1e-15, 1000.0))
    assert found.c1 == pytest.approx(100e-15 / 6, rel=1e-3)
    assert found.c2 == pytest.approx(500e-15 / 6, rel=1e-3)
    assert found.r == pytest.approx(1000 * 12 / 25, rel=1e-3)


def test_line_sections():
    assert [wire.sections(length) for length in (0.5, 400.0, 401.0, 2000.0)] == [40, 40, 41, 200]


def test_zero_length_wire_is_a_lumped_load(library):
    found = ceff.wire_pi(wire.line("pins only", 1.0, 0.1e-15, 0.0, far=5e-15))
    assert found.lumped and found.c1 == pytest.approx(5e-15)
    lines = []
    result = ceff.loops(driver.lookup(library, CELL, ARC, "rise"), 0.05 * NS, found, "pins only", lines.append)
    assert (result.delay.iterations, result.slew.iterations) == (0, 0)
    assert result.delay.ceff == result.slew.ceff == pytest.approx(5e-15)
    assert lines == ["pins only: a lumped load of 5 fF, 0 iterations"]


@pytest.mark.parametrize("length, far, message", [(-1.0, 0.0, "not negative"), (10.0, -1e-15, "negative"),
                                                  (float("nan"), 0.0, "finite")])
def test_a_bad_wire_fails(length, far, message):
    with pytest.raises(wire.WireError, match=message):
        wire.line("bad", 1.0, 0.1e-15, length, far)


def test_an_empty_net_fails():
    with pytest.raises(ceff.CeffError, match="y1 0 F is not a positive capacitance"):
        ceff.wire_pi(wire.line("empty", 1.0, 0.1e-15, 0.0))


# the pi's response, against a second integration

def integration(rd, pi, dt, span, times=None):
    """Node voltages by solve_ivp, sharing no code with the modal form."""
    def source(time):
        return min(max(time / dt, 0.0), 1.0) if dt > 0 else 1.0

    def slope(time, state):
        near, far = state
        return [((source(time) - near) / rd - (near - far) / pi.r) / pi.c1, (near - far) / (pi.r * pi.c2)]

    return solve_ivp(slope, (0.0, span), [0.0, 0.0], t_eval=times, rtol=1e-11, atol=1e-14, max_step=dt / 50,
                     method="Radau", dense_output=times is None)


def integrated(rd, pi, dt, times):
    return integration(rd, pi, dt, times[-1], times).y


@pytest.mark.parametrize("dt", [20e-12, 300e-12])
def test_pi_response_against_an_integration(dt):
    rd = 4e3
    times = np.array([5e-12, 20e-12, 90e-12, 200e-12, 400e-12, 800e-12])
    found = ceff.pi_response(rd, PI, dt)
    expected = integrated(rd, PI, dt, times)
    modal = np.array([found.voltages(time) for time in times]).T
    assert modal == pytest.approx(expected, abs=1e-7)


def fixed_point(rd, dt, pi, share):
    """The charge ratio at the match time, by the integration."""
    span = 40 * (rd + pi.r) * (pi.c1 + pi.c2) + dt
    solution = integration(rd, pi, dt, span).sol
    times = np.linspace(0, span, 40001)
    near = solution(times)[0]
    index = int(np.argmax(near >= share))

    # the crossing on the solver's own interpolant, not on straight lines between samples
    match = brentq(lambda time: solution(time)[0] - share, times[index - 1], times[index], xtol=1e-18, rtol=1e-14)
    return pi.c1 + pi.c2 * solution(match)[1] / share


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_both_loops_settle_on_the_fixed_point(library, edge):
    tables = driver.lookup(library, CELL, ARC, edge)
    lines = []
    found = ceff.loops(tables, 0.3 * NS, PI, "case net", lines.append)
    for loop, share in ((found.delay, tables.marks.delay), (found.slew, tables.marks.slew_end)):
        fitted = driver.thevenin(tables, 0.3 * NS, loop.ceff)
        assert loop.ceff == pytest.approx(fixed_point(fitted.rd, fitted.dt, PI, share), rel=2e-4, abs=0)
        assert 0 < loop.iterations <= ceff.MAX_ITERATIONS
    # the slew loop sees more of the far capacitance
    assert PI.c1 < found.delay.ceff < found.slew.ceff < PI.c1 + PI.c2
    assert lines.count("Convergence criteria met") == 2


def test_a_fall_is_the_rise_mirrored(library):
    rise = driver.lookup(library, CELL, ARC, "rise")
    fall = dataclasses.replace(rise, edge="fall", marks=driver.edge_marks(library.thresholds, "fall"))
    up = ceff.loops(rise, 0.3 * NS, PI, "rising", lambda line: None)
    down = ceff.loops(fall, 0.3 * NS, PI, "falling", lambda line: None)
    assert down.delay.ceff == pytest.approx(up.delay.ceff, rel=1e-12)
    assert down.slew.ceff == pytest.approx(up.slew.ceff, rel=1e-12)


def test_a_pi_with_almost_no_resistance_is_its_total(library):
    tables = driver.lookup(library, CELL, ARC, "fall")
    found = ceff.loops(tables, 0.3 * NS, PiModel(3e-15, 1e-3, 15e-15), "short", lambda line: None)
    assert found.delay.ceff == pytest.approx(18e-15, rel=1e-6)
    assert found.slew.ceff == pytest.approx(18e-15, rel=1e-6)


def test_a_driver_that_cannot_be_fitted_names_the_net():
    loads = (1e-15, 1e-14, 1e-13)
    tables = driver.EdgeTables(CELL, ARC, "rise", (1e-11, 1e-10), loads,
                               tuple(tuple(1e-11 + 4e3 * load for load in loads) for _ in range(2)),
                               tuple(tuple(1e-3 * load for load in loads) for _ in range(2)),
                               driver.Marks(0.5, 0.2, 0.8, 1.0))
    with pytest.raises(ceff.CeffError, match="net_e: case_inv arc A->Y negative_unate, rise edge"):
        ceff.loops(tables, 2e-11, PI, "net_e", lambda line: None)
