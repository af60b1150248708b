import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kuwirecalc.rc import mna, moments, rctree
from kuwirecalc.stage import driver

R, C = 1e3, 100e-15
FF = 1e-15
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


# the integration rule

def _error_after_one_time_constant(step, euler):
    """One section charged by the step at zero, stepped at a fixed step to one time constant."""
    linear = mna.Linear(section())
    voltage = np.zeros(1)
    count = round(TAU / step)
    for index in range(count):
        voltage = linear.step(index * step, (index + 1) * step, voltage, euler)
    return abs(voltage[0] - 1.8 * (1 - math.exp(-1)))


def test_trapezoidal_steps_are_second_order():
    # halving the step quarters a second-order rule's error and halves a first-order rule's
    ratio = _error_after_one_time_constant(TAU / 8, False) / _error_after_one_time_constant(TAU / 16, False)
    assert 3.8 < ratio < 4.2


def test_backward_euler_steps_are_first_order():
    ratio = _error_after_one_time_constant(TAU / 8, True) / _error_after_one_time_constant(TAU / 16, True)
    assert 1.8 < ratio < 2.2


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
    found = mna.timing(bare, span, nonlinear=[resistor], tolerance=mna.TOLERANCE)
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
    # at the linear solver's tolerance, which this check was written for
    transient = mna.simulate(network, 20 * R * high, (0.3, 1.2), nonlinear=[element], tolerance=mna.TOLERANCE)
    by_hand = [R * low * math.log(supply / (supply - 0.3)),
               R * low * math.log(supply / (supply - knee)) + R * high * math.log((supply - knee) / (supply - 1.2))]
    assert transient.crossings[:, 0] == pytest.approx(by_hand, rel=2e-4)


def test_a_newton_loop_that_cannot_converge_at_any_step_fails_after_its_rejections_and_names_the_node():
    # a current that is not a number, as a garbled table gives, so no step is short enough
    network = section()
    garbled = mna.Nonlinear(0, current=lambda time, volts: (math.nan, 0.0))
    with pytest.raises(mna.SolverError, match=r"Newton's iteration at node y did not converge in 40 iterations at "
                                              r".* the last of 51 rejected steps in a row \(limit 50\)"):
        mna.simulate(network, 10 * TAU, (0.9,), nonlinear=[garbled])


def test_a_current_that_flips_without_a_slope_ends_at_the_step_count():
    # below 0.3 V the current charges the node and above it discharges it, so the node settles at the
    # flip, where Newton's iteration converges only on ever shorter steps
    network = section()
    flip = mna.Nonlinear(0, current=lambda time, volts: (-1e-2 if volts > 0.3 else 1e-2, 0.0))
    with pytest.raises(mna.SolverError, match="more than 2000 steps"):
        mna.simulate(network, 10 * TAU, (0.9,), nonlinear=[flip], max_steps=2000)


# the Woodbury path

class FullBalance(mna.Balance):
    """The same node balance refactored in full at every Newton iteration, the path that the
    correction replaces."""

    def _dense(self, matrix):
        return matrix.toarray() if hasattr(matrix, "toarray") else np.array(matrix)

    def rate(self, moment, present):
        present = np.asarray(present, float)
        current, _, _, charge_slope = map(np.array, self.evaluate(moment, present[self.nodes]))
        right = self.feed * self.source.value(moment) - self.conductance @ present
        right[self.nodes] += current
        matrix = self._dense(self.capacitance)
        matrix[self.nodes, self.nodes] += charge_slope - self.least
        return np.linalg.solve(matrix, right)

    def step(self, moment, later, present, euler, predicted=None):
        present = np.asarray(present, float)
        step, weight = later - moment, (1.0 if euler else 0.5)
        capacitance = self._dense(self.capacitance)
        capacitance[self.nodes, self.nodes] -= self.least
        conductance = self._dense(self.conductance)
        current, _, charge, _ = map(np.array, self.evaluate(moment, present[self.nodes]))
        constant = capacitance @ present / step
        constant[self.nodes] += charge / step
        if euler:
            constant += self.feed * self.source.value(later)
        else:
            constant += self.feed * (self.source.value(moment) + self.source.value(later)) / 2 \
                - conductance @ present / 2
            constant[self.nodes] += current / 2
        guess = present.copy()
        if predicted is not None:
            guess[self.nodes] = np.clip(predicted, self.low, self.high)
        for _ in range(mna.NEWTON_ITERATIONS):
            current, current_slope, charge, charge_slope = map(np.array, self.evaluate(later, guess[self.nodes]))
            residual = capacitance @ guess / step + weight * conductance @ guess - constant
            residual[self.nodes] += charge / step - weight * current
            matrix = capacitance / step + weight * conductance
            matrix[self.nodes, self.nodes] += charge_slope / step - weight * current_slope
            update = np.linalg.solve(matrix, -residual)
            guess = guess + update
            if np.max(np.abs(update[self.nodes])) <= mna.NEWTON_TOLERANCE * self.swing:
                return guess
        raise mna.NewtonError("the full refactorisation did not converge")


def _receiver_charge(flat=(0.6, 0.9), low=2 * FF, high=3 * FF):
    """A receiver's charge with a flat bin between flat[0] and flat[1]."""
    def charge(volts):
        if volts <= flat[0]:
            return low * volts, low
        if volts <= flat[1]:
            return low * flat[0], 0.0
        return low * flat[0] + high * (volts - flat[1]), high
    return charge


def _driver(conductance=2e-4, supply=1.8, own=(1 * FF, 0.5 * FF), start=0.0, corners=(), scale=None):
    """A current g (supply - v) that starts at start, and an own capacitance that grows with v."""
    def current(time, volts):
        if time < start:
            return 0.0, 0.0
        return conductance * (supply - volts), -conductance

    def charge(volts):
        return own[0] * volts + own[1] * volts * volts / 2, own[0] + own[1] * volts

    return mna.Nonlinear(0, current=current, charge=charge, corners=corners, scale=scale)


def _with_receivers(network, nodes):
    return [_driver(conductance=2e-3)] + [mna.Nonlinear(node, charge=_receiver_charge()) for node in nodes]


def test_the_woodbury_path_against_the_full_refactorisation_on_a_200_node_tree(monkeypatch):
    network = rctree.random_tree("tree", 200, 8, 100.0, 1 * FF, rctree.drive(1.8, 0.0), 1e30, 1 * FF)
    sinks = [99, 150, 199]
    elements = _with_receivers(network, sinks)
    span = 5e-9
    levels = (0.9, 0.36, 1.44)

    # one step and one slope from a state part way up
    balance, full = mna.Balance(network, elements), FullBalance(network, elements)
    state = np.linspace(0.2, 1.1, 200)
    for euler in (True, False):
        assert balance.step(1e-11, 1.5e-11, state, euler) == pytest.approx(full.step(1e-11, 1.5e-11, state, euler),
                                                                            rel=1e-11, abs=1e-12)
    assert balance.rate(1e-11, state) == pytest.approx(full.rate(1e-11, state), rel=1e-9, abs=1e-3)

    # whole runs, step for step
    woodbury = mna.simulate(network, span, levels, nonlinear=elements)
    monkeypatch.setattr(mna, "Balance", FullBalance)
    refactored = mna.simulate(network, span, levels, nonlinear=elements)
    assert woodbury.steps == refactored.steps
    assert woodbury.crossings == pytest.approx(refactored.crossings, rel=1e-9)
    # the correction refactors only per step size, and Newton's iterations stay far above that
    assert woodbury.factorisations < woodbury.newton_iterations / 10


def test_a_zero_length_net_whose_only_node_is_nonlinear_against_a_hand_charge_balance():
    # g (V - v) into C0 + C1 v: t(v) = (-C1 v + (C0 + C1 V) ln(V / (V - v))) / g
    conductance, supply, own = 2e-4, 1.8, (1 * FF, 0.5 * FF)
    network = rctree.Network("zero length", ["near"], [], [], rctree.drive(supply, 0.0), [])
    levels = (0.36, 0.9, 1.44)
    found = mna.simulate(network, 1e-9, levels, nonlinear=[_driver(conductance, supply, own)])
    by_hand = [(-own[1] * level + (own[0] + own[1] * supply) * math.log(supply / (supply - level))) / conductance
               for level in levels]
    assert found.crossings[:, 0] == pytest.approx(by_hand, rel=1e-3)


def test_a_receiver_with_a_flat_bin_against_a_hand_charge_balance_and_the_full_refactorisation(monkeypatch):
    # a step through R into 0.5 fF and the receiver: dt = R (c + dQ/dv) dv / (Vs - v), with dQ/dv zero
    # from 0.6 V to 0.9 V
    supply, linear, low, high = 1.8, 0.5 * FF, 2 * FF, 3 * FF
    network = rctree.parse(f"* flat bin\nvin in 0 dc {supply}\nr1 in y {R}\nc1 y 0 {linear}\n")
    element = mna.Nonlinear(0, charge=_receiver_charge((0.6, 0.9), low, high))
    levels = (0.3, 0.75, 1.2)
    found = mna.simulate(network, 20 * R * (linear + high), levels, nonlinear=[element])
    at_knee = R * (linear + low) * math.log(supply / (supply - 0.6))
    by_hand = [R * (linear + low) * math.log(supply / (supply - 0.3)),
               at_knee + R * linear * math.log((supply - 0.6) / (supply - 0.75)),
               at_knee + R * linear * math.log((supply - 0.6) / (supply - 0.9))
               + R * (linear + high) * math.log((supply - 0.9) / (supply - 1.2))]
    assert found.crossings[:, 0] == pytest.approx(by_hand, rel=1e-3)
    monkeypatch.setattr(mna, "Balance", FullBalance)
    assert mna.simulate(network, 20 * R * (linear + high), levels, nonlinear=[element]).crossings == \
        pytest.approx(found.crossings, rel=1e-9)


def test_a_node_with_only_a_flat_receiver_and_no_other_capacitance_fails():
    network = rctree.Network("bare", ["y"], [], [], rctree.drive(1.8, 0.0), [(0, R)])
    element = mna.Nonlinear(0, charge=_receiver_charge((0.0, 0.9)))
    with pytest.raises(mna.SolverError, match="a node has no capacitance"):
        mna.simulate(network, 1e-9, (0.9,), nonlinear=[element])


def test_a_tree_without_nonlinear_nodes_takes_the_linear_path():
    network = _tree()
    span = mna.window(network, moments.elmore(moments.node_moments(network)))
    alone, empty = mna.simulate(network, span, (0.9,)), mna.simulate(network, span, (0.9,), nonlinear=[])
    assert empty.newton_iterations == 0
    assert (empty.steps, empty.factorisations) == (alone.steps, alone.factorisations)
    assert np.array_equal(empty.crossings, alone.crossings)


# steps at the source's turn-on

ON = 300e-12


def _turn_on(corners, scale=None, conductance=1e-3):
    """A current that starts at ON into 1 fF, tabulated as the driver's table is, held past its rows."""
    times = np.array([-1.0, ON - 0.02e-12, ON, ON + 1e-12, ON + 2e-12, 1.0])
    voltages = np.concatenate(([-10.0], np.arange(-0.5, 2.3001, 0.1), [11.8]))
    drive = np.clip(conductance * (1.8 - voltages), -2e-3, 2e-3)
    ramp = np.clip((times - ON) / 1e-12, 0.0, 1.0)
    found = driver.Table(times, voltages, ramp[:, None] * drive[None, :])
    return mna.Nonlinear(0, current=found.at, charge=lambda volts: (1 * FF * volts, 1 * FF), corners=corners,
                         scale=scale, voltage_range=(voltages[0], voltages[-1]))


def _bare():
    return rctree.Network("turn-on", ["near"], [], [], rctree.drive(1.8, 0.0), [])


def test_a_long_step_onto_the_turn_on_is_cut_and_converges():
    # without a corner at the turn-on the steps double while the current is zero, and the first
    # step that reaches the turn-on is far too long
    levels = (0.9, 0.36, 1.44)
    landed = mna.simulate(_bare(), 2e-9, levels, nonlinear=[_turn_on(())])
    fitting = mna.simulate(_bare(), 2e-9, levels, nonlinear=[_turn_on((ON,), 1e-12)])
    assert landed.rejections > 0
    assert landed.crossings == pytest.approx(fitting.crossings, rel=1e-4)


def test_a_first_step_too_long_for_what_follows_is_checked_and_cut():
    # a time scale a thousand times too long makes the first step after the turn-on 1 ps, longer
    # than the current's own rise
    levels = (0.9, 0.36, 1.44)
    long_first = mna.simulate(_bare(), 2e-9, levels, nonlinear=[_turn_on((ON,), 1e-9)])
    fitting = mna.simulate(_bare(), 2e-9, levels, nonlinear=[_turn_on((ON,), 1e-12)])
    assert long_first.rejections > fitting.rejections
    assert long_first.crossings == pytest.approx(fitting.crossings, rel=1e-4)


def test_a_span_a_thousand_times_the_edge_gives_the_same_crossings():
    levels = (0.9, 0.36, 1.44)
    fitting = mna.simulate(_bare(), 2e-9, levels, nonlinear=[_turn_on((ON,), 1e-12)])
    long_span = mna.simulate(_bare(), 2e-6, levels, nonlinear=[_turn_on((ON,), 1e-12)])
    assert long_span.crossings == pytest.approx(fitting.crossings, rel=1e-6)


def test_newton_guesses_stay_within_the_tables():
    element = _turn_on((ON,), 1e-12)
    balance = mna.Balance(_bare(), [element])
    # a 250 ps step onto the full current would throw the first update far past the rail
    following = balance.step(ON, ON + 250e-12, np.zeros(1), True)
    assert -10.0 <= following[0] <= 11.8


# the smallest networks and piecewise linear elements

def _pi_with_receiver(knots):
    network = rctree.Network("pi", ["near", "far"], [(0, 1, 2 * R)], [(0, None, 2 * FF), (1, None, 5 * FF)],
                             rctree.drive(1.8, 0.0), [])
    source = _turn_on((ON,), 1e-12)
    # the table is linear in v between its rows
    source = dataclasses.replace(source, knots=tuple(np.arange(-0.5, 2.3001, 0.1)) if knots else None)
    receiver = mna.Nonlinear(1, charge=_receiver_charge(), knots=(0.6, 0.9) if knots else None)
    return network, [source, receiver]


def test_the_smallest_networks_on_lists_against_arrays(monkeypatch):
    network, elements = _pi_with_receiver(knots=True)
    levels = (0.9, 0.36, 1.44)
    on_lists = mna.simulate(network, 2e-9, levels, nonlinear=elements)
    monkeypatch.setattr(mna, "SMALL_NODES", 0)
    on_arrays = mna.simulate(network, 2e-9, levels, nonlinear=elements)
    assert (on_lists.steps, on_lists.rejections) == (on_arrays.steps, on_arrays.rejections)
    assert on_lists.crossings == pytest.approx(on_arrays.crossings, rel=1e-12)


def test_an_update_between_the_same_knots_is_taken_as_exact():
    levels = (0.9, 0.36, 1.44)
    network, elements = _pi_with_receiver(knots=True)
    with_knots = mna.simulate(network, 2e-9, levels, nonlinear=elements)
    network, elements = _pi_with_receiver(knots=False)
    without = mna.simulate(network, 2e-9, levels, nonlinear=elements)
    assert with_knots.newton_iterations < without.newton_iterations
    assert with_knots.crossings == pytest.approx(without.crossings, rel=1e-7)


def test_the_least_capacitance_is_the_smallest_slope_over_the_swing_in_both_orders():
    network = rctree.Network("one", ["y"], [], [(0, None, 1 * FF)], rctree.drive(1.8, 0.0), [(0, R)])
    flat_first = mna.Nonlinear(0, charge=_receiver_charge((0.6, 0.9), 2 * FF, 3 * FF), knots=(0.6, 0.9))
    steep = mna.Nonlinear(0, charge=lambda volts: (4 * FF * volts, 4 * FF), knots=())
    for elements in ([flat_first, steep], [steep, flat_first]):
        # the flat bin leaves 4 fF, below the 6 fF under 0.6 V and the 7 fF above 0.9 V
        assert mna.Balance(network, elements).least == pytest.approx([4 * FF])
    # a curved charge is swept: 1 fF + 0.5 fF v is least at 0 V
    assert mna.Balance(network, [_driver()]).least == pytest.approx([1 * FF])


def _cube_root(time, volts):
    """A current that pulls the node to 0.9 V as the cube root of the distance, from ON: Newton's
    iteration on it doubles its distance from the root at every update once the step is long."""
    if time < ON:
        return 0.0, 0.0
    distance = max(abs(volts - 0.9), 1e-12)
    return -2e-3 * math.copysign(distance ** (1 / 3), volts - 0.9), -2e-3 / 3 * distance ** (-2 / 3)


def test_a_newton_count_out_on_a_long_step_is_cut_by_eight_and_converges(monkeypatch):
    counted = []
    step = mna.Balance.step

    def counting(self, *arguments):
        try:
            return step(self, *arguments)
        except mna.NewtonError:
            counted.append(arguments[1] - arguments[0])
            raise

    monkeypatch.setattr(mna.Balance, "step", counting)
    network = rctree.Network("cube root", ["near"], [], [(0, None, 1 * FF)], rctree.drive(1.8, 0.0), [])
    # a first step of a quarter of 1 ns after the turn-on
    element = mna.Nonlinear(0, current=_cube_root, corners=(ON,), scale=1e-9, voltage_range=(-10.0, 11.8))
    found = mna.simulate(network, 2e-9, (0.3, 0.6), nonlinear=[element])
    assert counted and found.rejections >= len(counted)
    # C dv/dt = 2 mA (0.9 - v)^(1/3): t(v) = 1.5 C / 2 mA ((0.9)^(2/3) - (0.9 - v)^(2/3))
    by_hand = [ON + 1.5 * FF / 2e-3 * (0.9 ** (2 / 3) - (0.9 - level) ** (2 / 3)) for level in (0.3, 0.6)]
    assert found.crossings[:, 0] == pytest.approx(by_hand, rel=1e-6)


def test_a_zero_length_net_against_the_full_refactorisation(monkeypatch):
    network = rctree.Network("zero length", ["near"], [], [], rctree.drive(1.8, 0.0), [])
    elements = [_driver(), mna.Nonlinear(0, charge=_receiver_charge())]
    woodbury = mna.simulate(network, 1e-9, (0.36, 0.9, 1.44), nonlinear=elements)
    monkeypatch.setattr(mna, "Balance", FullBalance)
    refactored = mna.simulate(network, 1e-9, (0.36, 0.9, 1.44), nonlinear=elements)
    assert woodbury.crossings == pytest.approx(refactored.crossings, rel=1e-9)


# the small solves

def _correction(count, dense=True):
    """A correction on an unequal matrix of count nodes, every node nonlinear."""
    matrix = np.diag(np.arange(2.0, 2.0 + count)) + 0.3 * np.eye(count, k=1) + 0.2 * np.eye(count, k=-1)
    return matrix, mna.Correction(matrix, np.eye(count), np.ones(count), list(range(count)), dense)


def test_the_dense_factorisation_against_numpy_on_unequal_values():
    matrix, correction = _correction(5)
    assert correction.spread == pytest.approx(np.linalg.inv(matrix), rel=1e-13, abs=1e-15)
    present, stored = np.array([0.1, 0.5, 0.2, 0.9, 0.4]), [1.0, -2.0, 0.5, 0.0, 3.0]
    assert correction.base(present, 0.7, stored) == pytest.approx(
        np.linalg.solve(matrix, present + 0.7 + np.array(stored)), rel=1e-13)


def test_a_singular_dense_matrix_fails():
    with pytest.raises(np.linalg.LinAlgError):
        mna.Correction(np.zeros((5, 5)), np.eye(5), np.ones(5), [0, 2], True)


@pytest.mark.parametrize("slope", [[0.5, 2.0, 0.0, 3.0, 1.5], [1.5, 3.0, 0.0, 2.0, 0.5]])
def test_the_reduced_solve_of_five_nodes_against_numpy_in_both_orders(slope):
    _, correction = _correction(5)
    residual = [0.3, -0.1, 0.7, 0.2, -0.4]
    matrix = np.eye(5) + np.array(slope)[:, None] * correction.coupling_array
    expected = np.linalg.solve(matrix, np.array(slope) * np.array(residual))
    assert correction.reduced(slope, residual) == pytest.approx(expected, rel=1e-13, abs=1e-16)


def test_a_singular_reduced_solve_fails():
    _, correction = _correction(3)
    # the first node uncoupled, and a slope of -1 / S[0][0] there, leave I + D S a zero first row
    correction.coupling_array[0, 1:] = 0.0
    slope = [-1.0 / correction.coupling[0][0], 2.0, 0.5]
    with pytest.raises(np.linalg.LinAlgError):
        correction.reduced(slope, [1.0, 1.0, 1.0])


def test_dense_stamping_against_the_sparse_matrices():
    network = rctree.Network("coupled", ["a", "b", "c"], [(0, 1, 100.0), (1, 2, 250.0)],
                             [(0, None, 1 * FF), (1, 2, 0.4 * FF), (2, None, 3 * FF)], rctree.drive(1.8, 50.0),
                             [(0, 50.0)])
    sparse, dense = mna.matrices(network), mna.matrices(network, dense=True)
    for first, second in zip(sparse[:2], dense[:2]):
        assert first.toarray() == pytest.approx(second, rel=1e-15)
    assert sparse[2] == pytest.approx(dense[2])
