import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kuwirecalc.rc import mna, moments, rctree

R, C = 1e3, 100e-15
TAU = R * C


def section(wave="dc 1.8"):
    return rctree.parse(f"* one section\nvin in 0 {wave}\nr1 in y {R}\nc1 y 0 {C}\n")


# hand checks

def test_one_section_step_by_hand():
    # 50% at RC ln 2, and 20% to 80% in RC ln 4
    timing = mna.timing(section(), 10 * TAU)
    assert timing.delay[0] == pytest.approx(TAU * math.log(2), rel=1e-4)
    assert timing.slew[0] == pytest.approx(TAU * math.log(4), rel=1e-4)


def _ramp_response(time, ramp):
    """A ramp of length ramp from 0 to 1 into one RC section."""
    if time <= ramp:
        return (time - TAU * (1 - math.exp(-time / TAU))) / ramp
    return 1 - TAU / ramp * (math.exp(ramp / TAU) - 1) * math.exp(-time / TAU)


def test_one_section_ramp_by_hand():
    ramp = 200e-12
    timing = mna.timing(section(f"pwl(0 0 {ramp} 1.8)"), 10 * TAU + ramp)
    at = [brentq(lambda time: _ramp_response(time, ramp) - share, 0, 20 * TAU, xtol=1e-22, rtol=1e-15)
          for share in (0.5, 0.2, 0.8)]
    assert timing.delay[0] == pytest.approx(at[0] - ramp / 2, rel=1e-4)
    assert timing.slew[0] == pytest.approx(at[2] - at[1], rel=1e-4)


def test_falling_source_mirrors_the_rising_one():
    rising = mna.timing(section("pwl(0 0 50p 1.8)"), 10 * TAU)
    falling = mna.timing(section("pwl(0 0 50p -1.8)"), 10 * TAU)
    assert falling.delay == pytest.approx(rising.delay, rel=1e-12)
    assert falling.slew == pytest.approx(rising.slew, rel=1e-12)


def test_a_node_without_capacitance_follows_its_neighbours():
    # y sits halfway along two equal resistors with no capacitor, so it is at the mean of in and z
    network = rctree.parse(f"* resistive node\nvin in 0 dc 1.8\nr1 in y {R / 2}\nr2 y z {R / 2}\nc1 z 0 {C}\n")
    timing = mna.timing(network, 10 * TAU)
    assert network.nodes == ["y", "z"]
    assert timing.delay[1] == pytest.approx(TAU * math.log(2), rel=1e-4)
    # y = (1.8 + z) / 2 reaches 0.9 at once, and 1.44 when z reaches 1.08
    # y's 20% crossing lies on the step at zero, which the solver's crossing search places within its floor
    assert timing.slew[0] == pytest.approx(TAU * math.log(1 / 0.4), rel=0, abs=0.2e-12)


# crossings

def test_hermite_crossing_is_exact_on_a_cubic():
    # x = t^3 over [0.5, 1.5]: the interpolant is the cubic itself
    x0, x1, d0, d1 = 0.125, 3.375, 0.75, 6.75
    for level, root in ((1.0, 1.0), (3.0, 3 ** (1 / 3)), (0.2, 0.2 ** (1 / 3)), (3.3, 3.3 ** (1 / 3))):
        found = mna.hermite_crossing(0.5, 1.0, np.array([x0]), np.array([x1]), np.array([d0]), np.array([d1]), level)
        assert found[0] == pytest.approx(root, rel=1e-12)


def test_hermite_crossing_of_a_falling_cubic_and_without_a_start_slope():
    # x = 8 - t^3 over [0.5, 1.5]
    found = mna.hermite_crossing(0.5, 1.0, np.array([8 - 0.125]), np.array([8 - 3.375]),
                                 np.array([-0.75]), np.array([-6.75]), 6.0)
    assert found[0] == pytest.approx(2 ** (1 / 3), rel=1e-12)
    assert mna.hermite_crossing(1.0, 2.0, np.array([0.0]), np.array([4.0]), None, np.array([1.0]), 1.0)[0] == 1.5


# limits

def _tree():
    return rctree.random_tree("t", 8, 8, 150.0, 0.2e-15, rctree.drive(1.8, 20e-12), 2000.0, 2e-15)


def test_step_limit_with_a_case_just_past_it():
    network = _tree()
    span = mna.window(network, moments.elmore(moments.node_moments(network)))
    steps = mna.timing(network, span).transient.steps
    assert mna.timing(network, span, max_steps=steps).transient.steps == steps
    with pytest.raises(mna.SolverError, match=f"more than {steps - 1} steps"):
        mna.timing(network, span, max_steps=steps - 1)


def test_rejection_limit_with_a_case_just_past_it():
    network = _tree()
    span = mna.window(network, moments.elmore(moments.node_moments(network)))
    run = mna.timing(network, span).transient.longest_rejection_run
    assert run >= 1
    assert mna.timing(network, span, max_rejections=run).transient.longest_rejection_run == run
    with pytest.raises(mna.SolverError, match=f"rejected steps in a row .* \\(limit {run - 1}\\)"):
        mna.timing(network, span, max_rejections=run - 1)


def test_limits_are_the_plan_figures():
    assert (mna.MAX_STEPS, mna.MAX_REJECTIONS) == (200000, 50)


def test_a_node_that_never_crosses_in_the_span_fails():
    with pytest.raises(mna.SolverError, match="node y never reaches 1.44 V"):
        mna.timing(section(), TAU)


def test_bad_runs_fail():
    network = section()
    with pytest.raises(mna.SolverError, match="span"):
        mna.timing(network, 0.0)
    with pytest.raises(mna.SolverError, match="ends at zero"):
        mna.timing(section("pwl(0 0 10p 1 20p 0)"), 10 * TAU)
    network.source_resistors = [(0, 0.0)]
    with pytest.raises(mna.SolverError, match="source resistance must be positive"):
        mna.matrices(network)


def test_reused_factorisations():
    network = rctree.uniform_ladder("l", 200, 10.0, 1e-15, rctree.drive(1.8, 0.0), 300.0, 2e-15)
    span = mna.window(network, moments.elmore(moments.node_moments(network)))
    run = mna.timing(network, span).transient
    assert run.factorisations < run.steps / 5


# nonlinear elements

def _ladder(ramp=200e-12):
    source = rctree.drive(1.8, ramp)
    return rctree.uniform_ladder("ladder", 3, R, C, source, R)


def test_a_newton_node_with_a_linear_current_matches_the_linear_solver():
    # the source resistance taken out of the network and given back as a current into the driver node
    linear = _ladder()
    bare = rctree.Network(linear.title, linear.nodes, linear.resistors, linear.capacitors, linear.source,
                          [(0, 1e30)])
    resistor = mna.Nonlinear(0, current=lambda time, volts: ((linear.source.value(time) - volts) / R, -1 / R),
                             corners=linear.source.corners)
    span = 20 * TAU
    expected = mna.timing(linear, span)
    found = mna.timing(bare, span, nonlinear=[resistor])
    assert found.transient.steps == expected.transient.steps
    assert found.delay == pytest.approx(expected.delay, rel=1e-9)
    assert found.slew == pytest.approx(expected.slew, rel=1e-9)


def test_a_capacitance_that_steps_in_v_against_a_hand_charge_balance():
    # a step through R into 100 fF below 0.6 V and 300 fF above: dt = R C(v) dv / (Vs - v)
    low, high, knee, supply = 100e-15, 300e-15, 0.6, 1.8

    def charge(volts):
        if volts <= knee:
            return low * volts, low
        return low * knee + high * (volts - knee), high

    network = rctree.parse(f"* step\nvin in 0 dc {supply}\nr1 in y {R}\nc1 y 0 1e-21\n")
    element = mna.Nonlinear(network.index("y"), charge=charge)
    transient = mna.simulate(network, 20 * R * high, (0.3, 1.2), nonlinear=[element])
    by_hand = [R * low * math.log(supply / (supply - 0.3)),
               R * low * math.log(supply / (supply - knee)) + R * high * math.log((supply - knee) / (supply - 1.2))]
    assert transient.crossings[:, 0] == pytest.approx(by_hand, rel=2e-4)


def test_a_newton_loop_that_cannot_converge_fails_and_names_the_node():
    # a current that flips at 0.3 V with no slope, so every update overshoots the flip
    network = section()
    flip = mna.Nonlinear(0, current=lambda time, volts: (-1e-2 if volts > 0.3 else 1e-2, 0.0))
    with pytest.raises(mna.SolverError, match=r"Newton's iteration at node y did not converge in 40 iterations at"):
        mna.simulate(network, 10 * TAU, (0.9,), nonlinear=[flip])
