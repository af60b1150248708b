import math

import numpy as np
import pytest

from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.rc import mna
from kuwirecalc.cells import receiver as runs
from kuwirecalc.stage import driver, receiver, solver_check as check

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


# the tabulated source

def test_the_table_is_bilinear_off_its_grid_in_both_axes_and_in_its_last_intervals():
    # f(t, v) = 1 + 2 t + 3 v + 5 t v on unequal intervals: every corner of every cell differs
    times = np.array([0.0, 1.0, 2.5, 4.0]) * PS
    voltages = np.array([-0.2, 0.4, 0.9, 1.8])

    def direct(time, volts):
        share = time / PS
        return 1e-4 * (1 + 2 * share + 3 * volts + 5 * share * volts), 1e-4 * (3 + 5 * share)

    values = np.array([[direct(time, volts)[0] for volts in voltages] for time in times])
    found = driver.Table(times, voltages, values)
    for time, volts in ((0.4 * PS, 0.1), (1.7 * PS, 0.65), (3.9 * PS, 1.5), (3.2 * PS, 0.5), (0.2 * PS, 1.75)):
        assert found.at(time, volts) == pytest.approx(direct(time, volts), rel=1e-12)


def test_the_table_holds_its_edge_values_past_each_end_and_has_no_slope_past_its_voltages():
    times = np.array([0.0, 1.0, 2.5, 4.0]) * PS
    voltages = np.array([-0.2, 0.4, 0.9, 1.8])

    def direct(time, volts):
        share = time / PS
        return 1e-4 * (1 + 2 * share + 3 * volts + 5 * share * volts), 1e-4 * (3 + 5 * share)

    found = driver.Table(times, voltages, np.array([[direct(time, volts)[0] for volts in voltages] for time in times]))
    # past the voltage rows, below and above, at an inner time
    assert found.at(1.7 * PS, -0.5) == pytest.approx((direct(1.7 * PS, -0.2)[0], 0.0), rel=1e-12)
    assert found.at(1.7 * PS, 5.0) == pytest.approx((direct(1.7 * PS, 1.8)[0], 0.0), rel=1e-12)
    # past the time columns, before and after, at an inner voltage: the edge column and its slope
    assert found.at(-1.0 * PS, 0.65) == pytest.approx(direct(0.0, 0.65), rel=1e-12)
    assert found.at(6.0 * PS, 0.65) == pytest.approx(direct(4.0 * PS, 0.65), rel=1e-12)
    # past both, at each corner
    assert found.at(-1.0 * PS, -0.5) == pytest.approx((direct(0.0, -0.2)[0], 0.0), rel=1e-12)
    assert found.at(6.0 * PS, 5.0) == pytest.approx((direct(4.0 * PS, 1.8)[0], 0.0), rel=1e-12)
    # on the last voltage row the end segment's slope still stands
    assert found.at(1.7 * PS, 1.8) == pytest.approx(direct(1.7 * PS, 1.8), rel=1e-12)


def test_the_receivers_charge_in_the_model_deck_runs_half_a_volt_past_the_rails():
    vdd = 1.8
    distances = np.asarray(runs.bins(vdd))
    charges = tuple(tuple((2e-15 * distances + 0.3e-15 * distances ** 2).tolist()) for _ in range(3))
    edges = {(check.RECEIVER[1], edge): receiver.Edges(check.RECEIVER[0], check.RECEIVER[1], edge, vdd,
                                                        (10 * PS, 100 * PS, 1000 * PS), charges)
             for edge in driver.EDGES}
    tables = receiver.Tables(check.RECEIVER[0], "plain", "tt", vdd, 5e-15, {check.RECEIVER[1]: {}}, edges)
    text, capacitance = check._charge_pwl(tables, vdd)
    volts = [float(value) for value in text.split(", ")[0::2]]
    assert volts[0] == -0.5 and volts[-1] == pytest.approx(vdd + 0.5, abs=1e-12)
    # the charge up to the last bin at 1.775 V, over the 1.8 V swing
    assert capacitance == pytest.approx((2e-15 * 1.775 + 0.3e-15 * 1.775 ** 2) / vdd, rel=1e-9)


def _varying_source():
    # the ratio grows over time, at a different rate for each load, so the surface bends in both axes
    times = np.linspace(0.0, 400 * PS, 801)

    def trajectory(load, rate):
        tau = (load + 1 * FF) / 1e-4
        return driver.Trajectory(load, times, 1.8 * np.exp(-times / tau), 0.2 + rate * times / (400 * PS))

    tables = (driver.SlewTable(100 * PS, 0.0, tuple(trajectory(load, rate) for load, rate in
                                                    ((1 * FF, 0.3), (3 * FF, 0.6), (9 * FF, 0.9)))),)
    return driver.CurrentSource("cell", "A->Y negative_unate", "fall", 1.8, driver.edge_marks(MARKS, "fall"),
                                tables, np.array([-0.1, 1.9]), np.array([1 * FF, 1 * FF]), np.array([-0.1, 1.9]),
                                np.array([1e-5, -1.9e-4]))


def test_the_tabulated_source_against_the_surface_off_its_grid():
    source = _varying_source()
    found = driver.table(source, 100 * PS)
    inner = found.times[1 + driver.ZERO_COLUMNS:-1]
    largest = float(np.max(np.abs(found.values)))
    # between kept columns and between rows, and in the last interval of each, as the solver reads it
    checks = [((inner[3] + inner[4]) / 2, 0.7 + driver.VOLTAGE_STEP / 3), ((inner[-2] + inner[-1]) / 2, 1.2),
              ((inner[10] + inner[11]) / 2, driver.voltage_rows(1.8)[-2] - driver.VOLTAGE_STEP / 2)]
    for time, volts in checks:
        surface = driver.current_surface(source, 100 * PS, [time], [volts])[0, 0]
        assert found.at(time, volts)[0] == pytest.approx(surface, rel=0, abs=2 * driver.TABLE_TOLERANCE * largest)


def test_the_source_element_carries_its_table_s_range_knots_and_time_scale():
    source = _falling_source()
    found = driver.table(source, 100 * PS)
    element = driver.element(source, 100 * PS, 0, 5 * PS, found)
    first = 1 + driver.ZERO_COLUMNS
    assert element.corners == (5 * PS + found.times[first],)
    assert element.scale == pytest.approx(found.times[first + 1] - found.times[first])
    assert element.voltage_range == (found.voltages[0], found.voltages[-1])
    assert set(found.voltages[1:-1]) <= set(element.knots)
    turned = check.mirrored(element, 1.8)
    assert turned.voltage_range == pytest.approx((1.8 - found.voltages[-1], 1.8 - found.voltages[0]))
    assert turned.knots == tuple(sorted(1.8 - knot for knot in element.knots))


# the report

def test_a_section_is_replaced_in_place_keeping_the_sections_after_it_or_added_at_the_end():
    text = "# Report\n\nintro\n\n## Nonlinear nodes\n\nold table\n\n## Speed\n\nold speed\n"
    replaced = check.with_section(text, "## Nonlinear nodes\n\nnew table\n")
    assert replaced == "# Report\n\nintro\n\n## Nonlinear nodes\n\nnew table\n\n## Speed\n\nold speed\n"
    last = check.with_section(replaced, "## Speed\n\nnew speed\n", check.SPEED_HEADING)
    assert last.endswith("## Speed\n\nnew speed\n") and "new table" in last and "old speed" not in last
    assert check.with_section("# Report\n", "## Speed\n\nfirst\n", check.SPEED_HEADING) == \
        "# Report\n\n## Speed\n\nfirst\n"


def _entry(ours, tighter, ngspice):
    return {"arc": "A->Y negative_unate", "edge": "rise", "label": "lumped", "slew": 100 * PS, "load": 2 * FF,
            "kind": "lumped", "ours": {"near": ours}, "tighter": {"near": tighter}, "ngspice": {"near": ngspice},
            "seconds": {"solver": 0.01, "ngspice": 0.03}, "steps": {"solver": 100, "ngspice": 4000}}


def test_the_gap_to_the_tighter_run_and_to_ngspice_are_taken_apart():
    # ours 100.3 ps against a tighter 100.0 ps and ngspice's 99.6 ps: 0.3 of a 1 ps bound and 0.7 of 0.996 ps
    results = [{"cell": "sky130_fd_sc_hd__nand3_1",
                "points": [_entry((100.3 * PS, 50 * PS), (100.0 * PS, 50 * PS), (99.6 * PS, 50 * PS))]}]
    assert check.worst(check.compare(results, "tighter")).share() == pytest.approx(0.3)
    assert check.worst(check.compare(results)).share() == pytest.approx(0.7 / 0.996)
    text = check.section(results, check.compare(results), 10.0, 3)
    assert "0.300 of the bound" in text and "0.703 of the bound" in text


def test_the_stage_net_is_the_wire_s_sections_with_their_capacitance_split_between_their_ends():
    unit = {"sections": [(10.0, 2 * FF)] * 100, "vdd": 1.8}
    network = check._stage_network(unit)
    assert len(network.nodes) == 101 and len(network.resistors) == 100
    assert network.total_capacitance() == pytest.approx(200 * FF)
    assert network.capacitors[0][2] == pytest.approx(1 * FF) and network.capacitors[50][2] == pytest.approx(2 * FF)


# one BLAS thread

def _threads(unit):
    import threadpoolctl
    return [found["num_threads"] for found in threadpoolctl.threadpool_info() if found["user_api"] == "blas"]


def test_the_pool_s_workers_and_the_command_solve_on_one_blas_thread():
    import threadpoolctl

    from kuwirecalc.ngspice import one_thread, run_units

    results, _ = run_units(_threads, [0, 1], 2)
    assert all(found and set(found) == {1} for found in results)
    with threadpoolctl.threadpool_limits(limits=2, user_api="blas"):
        one_thread()
        assert set(_threads(None)) == {1}
