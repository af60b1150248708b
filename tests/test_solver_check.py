import math

import numpy as np
import pytest

from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.rc import mna
from kuwirecalc.stage import driver, solver_check as check

PS, FF = 1e-12, 1e-15
MARKS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, 1e-9, 1e-12)


def test_a_mirrored_element_turns_its_current_and_charge_over():
    element = mna.Nonlinear(2, current=lambda time, volts: (1e-4 - 2e-5 * volts, -2e-5),
                            charge=lambda volts: (3 * FF * volts, 3 * FF), corners=(5 * PS,))
    turned = check.mirrored(element, 1.8)
    # at v' = 0.5 the element sees 1.3 V
    assert turned.current(0.0, 0.5) == pytest.approx((-(1e-4 - 2e-5 * 1.3), -2e-5))
    assert turned.charge(0.5) == pytest.approx((-3 * FF * 1.3, 3 * FF))
    assert (turned.node, turned.corners) == (2, (5 * PS,))


def _falling_source(conductance=1e-4):
    # I_dc(v) = -g v and a ratio of 1, so a load C with C(v) = 1 fF falls with tau = (C + 1 fF) / g
    times = np.linspace(0.0, 400 * PS, 801)

    def trajectory(load):
        tau = (load + 1 * FF) / conductance
        return driver.Trajectory(load, times, 1.8 * np.exp(-times / tau), np.ones(times.size))

    tables = (driver.SlewTable(100 * PS, 0.0, tuple(trajectory(load) for load in (1 * FF, 3 * FF, 9 * FF))),)
    return driver.CurrentSource("cell", "A->Y negative_unate", "fall", 1.8, driver.edge_marks(MARKS, "fall"),
                                tables, np.array([-0.1, 1.9]), np.array([1 * FF, 1 * FF]), np.array([-0.1, 1.9]),
                                np.array([conductance * 0.1, -conductance * 1.9]))


def test_a_falling_edge_by_our_solver_against_a_hand_exponential():
    source = _falling_source()
    found = driver.table(source, 100 * PS)
    threshold = check.LEAD - found.times[1]
    point = {"kind": "lumped", "label": "lumped", "slew": 100 * PS, "c1": 2 * FF, "r": 1.0, "c2": 0.0}
    figures, steps = check.ours(source, 100 * PS, point, None, threshold + 400 * PS, threshold, found)
    tau = 3 * FF / 1e-4
    assert figures["near"] == pytest.approx((tau * math.log(2), tau * math.log(4)), rel=1e-3)
    assert steps > 0


def test_ngspice_figures_of_a_fall_are_taken_downwards():
    source = _falling_source()
    axis = np.linspace(0, 100 * PS, 1001)
    wave = 1.8 * (1 - np.clip((axis - 20 * PS) / (50 * PS), 0, 1))
    found = check.theirs(axis, {"near": wave}, source, 10 * PS)
    # 50% at 45 ps, 80% to 20% between 30 and 60 ps
    assert found["near"] == pytest.approx((35 * PS, 30 * PS))
    with pytest.raises(check.CheckError, match="never crosses"):
        check.theirs(axis, {"near": np.full(axis.size, 1.8)}, source, 10 * PS)


def _error(value, reference=100 * PS):
    return check.Error("cell", "A->Y negative_unate", "rise", "lumped", 100 * PS, 2 * FF, "near", "delay",
                       reference, value)


def test_a_figure_just_past_the_bound_misses_and_the_worst_is_taken_in_both_orders():
    # 1% of 100 ps is 1 ps: 101.01 ps misses and 100.99 ps does not
    assert check.misses([_error(101.01 * PS), _error(100.99 * PS)]) == [_error(101.01 * PS)]
    # under 20 ps the floor of 0.2 ps holds
    assert not check.misses([_error(10.19 * PS, 10 * PS)]) and check.misses([_error(10.21 * PS, 10 * PS)])
    small, large = _error(100.5 * PS), _error(99.2 * PS)
    assert check.worst([small, large]) == large and check.worst([large, small]) == large


def test_no_point_to_compare_fails():
    with pytest.raises(check.CheckError, match="no point was compared"):
        check.compare([{"cell": "cell", "points": []}])
