import math

import numpy as np
import pytest

from kuwirecalc.cells import characterise as ch
from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.ngspice import SpiceError, run_units
from conftest import CASES
import spice_work

MARKS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, 1e-9, 1e-12)


def test_slowest_state_in_both_orders():
    fast, slow = [[1.0, 5.0], [2.0, 1.0]], [[3.0, 4.0], [2.5, 0.5]]
    expected = [[3.0, 5.0], [2.5, 1.0]]
    assert ch.slowest([fast, slow]).tolist() == expected
    assert ch.slowest([slow, fast]).tolist() == expected


def _result(figures):
    """Points of one slew and two loads; figures[(arc, state)] gives the rise delay at each load,
    and every other figure of a point is that delay plus a fixed offset."""
    points = []
    for (arc, state), delays in figures.items():
        for load, delay in zip((1.0, 2.0), delays):
            points.append({"arc": arc, "state": state, "slew": 5.0, "load": load,
                           "rise": (delay, delay + 1), "fall": (delay + 2, delay + 3)})
    return {"points": points}


def test_each_sense_of_a_non_unate_arc_keeps_its_own_slowest_state_in_both_orders():
    arcs = [{"pin": "A", "output": "X", "sense": "positive_unate", "states": [{"B": 0, "C": 0}, {"B": 0, "C": 1}]},
            {"pin": "A", "output": "X", "sense": "negative_unate", "states": [{"B": 1, "C": 0}, {"B": 1, "C": 1}]}]
    for order in ((0, 1), (1, 0)):
        figures = {(0, order[0]): (10.0, 40.0), (0, order[1]): (30.0, 20.0),
                   (1, order[0]): (50.0, 5.0), (1, order[1]): (6.0, 70.0)}
        built = ch.tables(_result(figures), {"arcs": arcs}, [5.0], [1.0, 2.0])
        assert [arc["sense"] for arc in built] == ["positive_unate", "negative_unate"]
        assert built[0]["tables"]["cell_rise"] == [[30.0, 40.0]]
        assert built[0]["tables"]["fall_transition"] == [[33.0, 43.0]]
        assert built[1]["tables"]["cell_rise"] == [[50.0, 70.0]]
        assert built[1]["tables"]["cell_fall"] == [[52.0, 72.0]]


def test_a_side_state_missing_from_the_results_fails():
    arcs = [{"pin": "A", "output": "X", "sense": "positive_unate", "states": [{"B": 0}, {"B": 1}]}]
    with pytest.raises(ch.CharacteriseError, match=r"side \{'B': 1\}\): no result at slew 5"):
        ch.tables(_result({(0, 0): (1.0, 2.0)}), {"arcs": arcs}, [5.0], [1.0, 2.0])


def test_slowest_without_states_or_with_a_gap_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.slowest([])
    with pytest.raises(ch.CharacteriseError, match="missing figure"):
        ch.slowest([[1.0, float("nan")]])


def _points(first, second):
    return {"points": [
        {"arc": 0, "state": 0, "slew": 1, "load": 2, "charge_rise": first[0], "charge_fall": first[1]},
        {"arc": 0, "state": 1, "slew": 1, "load": 2, "charge_rise": second[0], "charge_fall": second[1]},
        {"arc": 0, "state": 1, "slew": 9, "load": 2, "charge_rise": 99.0, "charge_fall": 99.0}]}


def test_pin_capacitance_takes_the_largest_state_in_both_orders():
    unit = {"cell": "x", "vdd": 2.0, "inputs": ["A"], "arcs": [{"pin": "A"}]}
    for first, second in (((4.0, 2.0), (3.0, 6.0)), ((3.0, 6.0), (4.0, 2.0))):
        assert ch.pin_capacitance(_points(first, second), unit, 1, 2) == {"A": (2.0, 3.0)}


def test_pin_capacitance_of_an_input_never_switched_fails():
    unit = {"cell": "x", "vdd": 2.0, "inputs": ["A", "B"], "arcs": [{"pin": "A"}]}
    with pytest.raises(ch.CharacteriseError, match="B"):
        ch.pin_capacitance(_points((1.0, 1.0), (1.0, 1.0)), unit, 1, 2)


def test_deck_fields_must_match():
    with pytest.raises(SpiceError, match="do not match"):
        ch.fill("* {CELL} {CORNER}\n", {"CELL": "x"})
    assert ch.fill("* {CELL} {vdd}\n", {"CELL": "x"}) == "* x {vdd}\n"


def test_hold_follows_the_last_settling_and_slew_in_proportion_to_the_load():
    assert ch.first_hold(None, 1e-15) == ch.FIRST_HOLD
    # settling decides, then the output slew, in both orders
    assert ch.first_hold((1e-9, 1e-15, 0.1e-9), 4e-15) == pytest.approx(4 * ch.HOLD_MARGIN * 1e-9)
    assert ch.first_hold((0.1e-9, 1e-15, 1e-9), 4e-15) == pytest.approx(4 * ch.HOLD_TRANSITIONS * 1e-9)
    # a smaller load than the last one keeps the last hold
    assert ch.first_hold((1e-9, 4e-15, 0.1e-9), 1e-15) == pytest.approx(ch.HOLD_MARGIN * 1e-9)
    assert ch.first_hold((1e-12, 1e-15, 1e-12), 4e-15) == ch.LEAST_HOLD


def test_print_step_limits():
    assert ch.print_step(1e-12) == 0.5e-12
    assert ch.print_step(100e-12) == 1e-12
    assert ch.print_step(10e-9) == 100e-12
    assert ch.print_step(100e-12, share=ch.STEP_SHARE) == pytest.approx(100e-12 * ch.STEP_SHARE)
    assert ch.print_step(10e-12, share=ch.STEP_SHARE) == 0.5e-12
    # the first load of a slew, where only the input ramp is known
    assert ch.print_step(10e-9, ch.FIRST_CEILING) == 5e-12
    assert ch.print_step(400e-12, ch.FIRST_CEILING) == 4e-12


class TruncatedSession:
    """Returns a waveform that stops halfway, as an ngspice run that died would."""

    def alter_devices(self, values):
        self.altered = values

    def tran(self, step, stop):
        self.stop = stop

    def vector(self, name):
        return np.linspace(0, self.stop / 2, 50)

    def clear(self):
        pass


def _unit():
    return ch.Unit(cell="x", corner="tt_025C_1v80", kind="plain", netlist="", folder="", models="", process="tt",
                   vdd=1.8, temp=25, ports=["A", "Y"], inputs=["A"], outputs=["Y"], arcs=[],
                   thresholds=MARKS.__dict__, points=[])


def test_truncated_output_fails():
    arc = {"pin": "A", "output": "Y", "sense": "positive_unate", "states": [{}]}
    with pytest.raises(SpiceError, match="before the stop time"):
        ch.simulate_point(TruncatedSession(), _unit(), arc, {}, 100e-12, 1e-15, 1e-9, 1e-12)


def test_rc_section_hand_check(tmp_path):
    [(waves, loads, transients)], _ = run_units(spice_work.rc_section, [(str(CASES / "rc_section.sp"), str(tmp_path / "log"))], 1)
    assert (loads, transients) == (0, 1)
    point = ch.measure_transient(waves["time"], waves["a"], waves["y"], waves["v_a#branch"], 1.8, MARKS,
                                 True, 1e-12, 1.2e-9, 2.4e-9)
    rc = 1e3 * 100e-15
    for edge in ("rise", "fall"):
        delay, slew = point[edge]
        assert delay == pytest.approx(rc * math.log(2), rel=1e-3)
        assert slew == pytest.approx(rc * math.log(4), rel=1e-3)
    assert point["charge_rise"] / 1.8 == pytest.approx(100e-15, rel=1e-3)
    assert point["charge_fall"] / 1.8 == pytest.approx(100e-15, rel=1e-3)


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nr1 a b\nc1 b 0 1f\n.end\n")
    with pytest.raises(SpiceError):
        run_units(spice_work.garbled, [(str(deck), str(tmp_path / "log"))], 1)


def test_inverting_edges_are_keyed_by_the_output():
    time = np.linspace(0, 10e-9, 100001)
    driven = np.interp(time, [0, 1e-9, 2e-9, 5e-9, 6e-9], [0, 0, 1.8, 1.8, 0])
    # output falls 0.3 ns after the input's middle over 1 ns, and rises 0.5 ns after it over 2 ns
    output = np.interp(time, [0, 1.8e-9, 2.8e-9, 6e-9, 8e-9, 10e-9], [1.8, 1.8, 0, 0, 1.8, 1.8])
    point = ch.measure_transient(time, driven, output, np.zeros_like(time), 1.8, MARKS, False, 1e-9, 5e-9, 10e-9)
    assert point["fall"][0] == pytest.approx(0.8e-9, abs=1e-13)
    assert point["fall"][1] == pytest.approx(0.6e-9, abs=1e-13)
    assert point["rise"][0] == pytest.approx(1.5e-9, abs=1e-13)
    assert point["rise"][1] == pytest.approx(1.2e-9, abs=1e-13)


def test_an_output_that_never_switches_fails():
    time = np.linspace(0, 10e-9, 1001)
    driven = np.interp(time, [0, 1e-9, 2e-9, 5e-9, 6e-9], [0, 0, 1.8, 1.8, 0])
    with pytest.raises(ch.CharacteriseError, match="never crosses"):
        ch.measure_transient(time, driven, np.full_like(time, 1.8), np.zeros_like(time), 1.8, MARKS, False, 1e-9, 5e-9, 10e-9)


class StallingSession:
    """Fails its first transients the way ngspice does when a ramp corner sits on its step grid."""

    def __init__(self, failures, message="stderr doAnalyses: TRAN:  Timestep too small; time = 2e-08"):
        self.failures, self.message, self.steps, self.retried = failures, message, [], 0

    def tran(self, step, stop):
        self.steps.append(step)
        if len(self.steps) <= self.failures:
            raise SpiceError(f"ngspice failed on 'tran': {self.message}")


def test_a_stalled_transient_runs_once_more_with_a_shorter_step():
    session = StallingSession(1)
    ch.transient(session, 5e-12, 1e-8)
    assert session.steps == [5e-12, pytest.approx(4.9e-12)] and session.retried == 1


def test_a_transient_that_stalls_twice_fails():
    with pytest.raises(SpiceError, match="Timestep too small"):
        ch.transient(StallingSession(2), 5e-12, 1e-8)


def test_other_ngspice_failures_are_not_run_again():
    session = StallingSession(1, "stderr Error: singular matrix")
    with pytest.raises(SpiceError, match="singular matrix"):
        ch.transient(session, 5e-12, 1e-8)
    assert session.steps == [5e-12]


def test_a_kept_edge_holds_every_percent_of_its_swing_and_ends_at_the_stop():
    axis = np.linspace(0, 2e-9, 20001)
    output = 1.8 * np.clip((axis - 0.5e-9) / 0.2e-9, 0, 1) ** 2
    time, voltage = ch.trajectory(axis, output, 1.8, True, 0.4e-9, 1.9e-9, 0.45e-9, 0.1e-9)
    assert time[0] == pytest.approx(-0.05e-9) and time[-1] == pytest.approx(1.45e-9)
    assert np.all(np.diff(time) > 0)
    # crossings come from straight lines between points, and the samples from the spline through them
    for share in (0.01, 0.5, 0.99):
        assert np.min(np.abs(voltage - share * 1.8)) < 1e-6
    exact = 1.8 * np.clip((time + 0.45e-9 - 0.5e-9) / 0.2e-9, 0, 1) ** 2
    assert voltage == pytest.approx(exact, abs=1e-6)
    # the first picoseconds after the ramp's start
    assert np.sum(time < -0.05e-9 + 1e-12) >= 20


def test_a_falling_kept_edge_crosses_its_levels_downwards():
    axis = np.linspace(0, 1e-9, 10001)
    output = 1.8 * (1 - np.clip((axis - 0.2e-9) / 0.3e-9, 0, 1))
    time, voltage = ch.trajectory(axis, output, 1.8, False, 0.1e-9, 1e-9, 0.1e-9, 0.05e-9)
    assert np.min(np.abs(voltage - 0.99 * 1.8)) < 1e-9 and np.min(np.abs(voltage - 0.01 * 1.8)) < 1e-9
    assert voltage[-1] == pytest.approx(0.0, abs=1e-12)


def test_a_unit_that_keeps_its_edges_takes_the_finer_step():
    kept, plain = ch.Unit(**{**ch.asdict(_unit()), "drivers": "cell.npz"}), _unit()
    assert ch.step_share(kept) == ch.KEPT_STEP_SHARE and ch.step_share(plain) == ch.STEP_SHARE
    assert ch.KEPT_STEP_SHARE < ch.STEP_SHARE
    finer = ch.Unit(**{**ch.asdict(kept), "cell": "sky130_fd_sc_hd__a221oi_2"})
    assert ch.step_share(finer) == ch.FINER_KEPT["sky130_fd_sc_hd__a221oi_2"] < ch.KEPT_STEP_SHARE
    assert ch.step_share(ch.Unit(**{**ch.asdict(finer), "drivers": ""})) == ch.STEP_SHARE
    assert ch.step_share(ch.Unit(**{**ch.asdict(_unit()), "refinement": 4.0})) == ch.STEP_SHARE / 4


def test_a_kept_edge_keeps_its_slope_between_coarse_points():
    # a logistic edge printed at a 25th of its 20% to 80% time, against its exact slope
    vdd, constant, middle = 1.8, 20e-12, 200e-12
    axis = np.arange(0.0, 800e-12, constant * math.log(16) / 25)
    output = vdd / (1 + np.exp(-(axis - middle) / constant))
    time, voltage = ch.trajectory(axis, output, vdd, True, 100e-12, 790e-12, 100e-12, 50e-12)
    time = time + 100e-12
    exact = vdd / constant * np.exp(-(time - middle) / constant) / (1 + np.exp(-(time - middle) / constant)) ** 2
    # a straight line between the points is off by about 1.9% of the peak slope
    assert np.max(np.abs(np.gradient(voltage, time) - exact)) < 0.002 * exact.max()
