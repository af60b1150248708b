import json
import math
import re
from dataclasses import asdict, replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kuwirecalc.cells import measure
from kuwirecalc.cells import receiver as cells
from kuwirecalc.stage import receiver as stage
from conftest import CASES

MARKS = measure.thresholds(parse_liberty((CASES / "header.lib").read_text()))
VDD = 1.8
DISTANCES = np.array(cells.bins(VDD))
SLEWS = [10e-12, 20e-12, 40e-12, 80e-12]


def table(edge, index):
    """A charge table that differs from every other one at every bin past the starting rail."""
    fall = 1 if edge == "fall" else 0
    return (1e-15 * DISTANCES * (1.7 + 0.31 * index + 0.05 * fall)
            + 1e-16 * DISTANCES ** 2 * (1 + 0.13 * index + 0.07 * fall)).tolist()


def pin_record(slews=SLEWS):
    edges = {edge: [{"resistance": 100.0 * (index + 1), "slew": slew, "charge": table(edge, index)}
                    for index, slew in enumerate(slews)] for edge in cells.EDGES}
    return {"arc": "A->Y negative_unate", "state": {"B": 1}, "delays": [[3.1e-11, 2.7e-11]],
            "capacitance": 2.3e-15, "edges": edges, "transients": 10, "cpu_seconds": 1.0}


def cell_record():
    return {"cell": "sky130_fd_sc_hd__nand2_1", "corner": "tt_025C_1v80", "kind": "plain", "vdd": VDD,
            "bin": cells.BIN, "load": cells.LOAD, "thresholds": asdict(MARKS),
            "pins": {"A": pin_record()}}


def written(folder, record):
    path = folder / "sky130_fd_sc_hd__nand2_1.json"
    path.write_text(json.dumps(record, indent=1))
    return path


# bins and the table check

def test_bins_step_25_mv_and_stop_short_of_the_far_rail():
    assert len(DISTANCES) == 72
    assert np.allclose(np.diff(DISTANCES), 0.025)
    assert DISTANCES[0] == 0.0 and DISTANCES[-1] == pytest.approx(1.775, rel=1e-9, abs=0)
    assert cells.bins(1.79)[-1] == pytest.approx(1.775, rel=1e-9, abs=0)
    assert cells.bins(1.95)[-1] == pytest.approx(1.925, rel=1e-9, abs=0)


def test_check_table_passes_a_monotonic_table():
    assert cells.check_table(table("rise", 0), VDD, "A rise").tolist() == table("rise", 0)


@pytest.mark.parametrize("change, message", [
    (lambda values: values[:40] + values[41:], "71 charges"),
    (lambda values: values + [values[-1]], "73 charges"),
    (lambda values: values[:10] + [math.nan] + values[11:], "no finite charge"),
    (lambda values: values[:-1] + [math.inf], "no finite charge"),
    (lambda values: [1e-18] + values[1:], "starting rail"),
    (lambda values: values[:30] + [values[28]] + values[31:], "falls at 750 mV"),
    (lambda values: values[:-1] + [values[-2] * (1 - 1e-9)], "not monotonic"),
])
def test_check_table_fails_on_a_bad_table(change, message):
    with pytest.raises(cells.ReceiverError, match=message):
        cells.check_table(change(table("rise", 0)), VDD, "A rise")


# charge and capacitance from one waveform

def test_charge_to_half_swing_matches_a_hand_integration():
    """An RC rise into 2 fF, then an RC fall out of 3 fF, with ngspice's sign on the sensing source."""
    tau, rise_capacitance, fall_capacitance = 50e-12, 2e-15, 3e-15
    step = tau / 400
    axis = np.arange(0, 41 * tau, step)
    start, end = 10 * step, 10 * step + 20 * tau
    # put the fall's own start half a step after end, so that no sample sits on its corner
    corner = end + step / 2
    high = VDD * (1 - math.exp(-(end - start) / tau))
    rising, falling = (axis >= start) & (axis < corner), axis >= corner
    voltage = np.zeros_like(axis)
    current = np.zeros_like(axis)
    voltage[rising] = VDD * (1 - np.exp(-(axis[rising] - start) / tau))
    current[rising] = rise_capacitance * VDD / tau * np.exp(-(axis[rising] - start) / tau)
    voltage[falling] = high * np.exp(-(axis[falling] - corner) / tau)
    current[falling] = -fall_capacitance * high / tau * np.exp(-(axis[falling] - corner) / tau)

    # the rise
    charges = cells.charge_table(axis, voltage, current, start, True, VDD)
    assert cells.charge_at(charges, 0.9, VDD) == pytest.approx(rise_capacitance * 0.9, rel=1e-4, abs=0)
    assert charges[-1] == pytest.approx(rise_capacitance * 1.775, rel=1e-4, abs=0)
    assert cells.capacitances(charges, VDD, MARKS, "rise") == pytest.approx((rise_capacitance,) * 2, rel=1e-4, abs=0)
    assert cells.edge_slew(axis, voltage, start, True, VDD, MARKS) == pytest.approx(tau * math.log(4), rel=1e-4, abs=0)

    # the fall
    charges = cells.charge_table(axis, voltage, current, end, False, VDD)
    assert cells.charge_at(charges, 0.9, VDD) == pytest.approx(fall_capacitance * (high - 0.9), rel=1e-4, abs=0)
    assert charges[-1] == pytest.approx(fall_capacitance * (high - 0.025), rel=1e-4, abs=0)
    assert cells.capacitances(charges, VDD, MARKS, "fall") == pytest.approx((fall_capacitance,) * 2, rel=1e-4, abs=0)


def test_capacitances_use_each_edge_s_own_thresholds():
    """Charge k d squared gives k times the mean of each span's two ends."""
    marks = replace(MARKS, input_fall=0.4, slew_upper_rise=0.7, slew_lower_fall=0.1)
    charges = (1e-15 * DISTANCES ** 2).tolist()
    assert cells.capacitances(charges, VDD, marks, "rise") == pytest.approx((0.9e-15, 2.16e-15), rel=1e-3, abs=0)
    assert cells.capacitances(charges, VDD, marks, "fall") == pytest.approx((1.08e-15, 2.70e-15), rel=1e-3, abs=0)


# choices made before the runs

def test_targets_and_resistances_span_the_grid():
    targets = cells.targets(10e-12, 1.5e-9)
    assert len(targets) == cells.EDGES_PER_PIN
    assert targets[0] == pytest.approx(7e-12, rel=1e-9, abs=0) and targets[-1] == pytest.approx(3.6e-9, rel=1e-9, abs=0)
    assert np.allclose(np.diff(np.log(targets)), math.log(targets[1] / targets[0]))
    resistances = cells.resistances(10e-12, 1.5e-9, 2e-15, 1.0)
    assert [r * math.log(4) * (2e-15 + cells.SHUNT) for r in resistances] == pytest.approx(targets, rel=1e-9, abs=0)
    with pytest.raises(cells.ReceiverError, match="not positive"):
        cells.resistances(10e-12, 1.5e-9, 0.0, 1.0)


@pytest.mark.parametrize("delays, chosen", [
    ([[5e-11, 2e-11], [3e-11, 4e-11]], 0),
    ([[3e-11, 4e-11], [2e-11, 5e-11]], 1),
    ([[1e-11, 2e-11], [6e-11, 1e-11], [2e-11, 3e-11]], 1),
])
def test_slowest_state_takes_the_largest_slower_edge(delays, chosen):
    assert cells.slowest_state(delays) == chosen


def test_slowest_state_on_a_tie_takes_the_first():
    assert cells.slowest_state([[4e-11, 2e-11], [1e-11, 4e-11]]) == 0


def test_slowest_state_of_no_arc_fails():
    with pytest.raises(cells.ReceiverError, match="no arc"):
        cells.slowest_state([])


@pytest.mark.parametrize("delays", [
    [[math.nan, 2e-11], [3e-11, 4e-11]],
    [[2e-11, math.nan], [3e-11, 4e-11]],
    [[2e-11, 3e-11], [4e-11, math.nan]],
    [[2e-11, math.inf], [3e-11, 4e-11]],
    [[2e-11, 3e-11], [4e-11, -math.inf]],
])
def test_slowest_state_with_a_non_finite_delay_fails(delays):
    with pytest.raises(cells.ReceiverError, match="no delay"):
        cells.slowest_state(delays)


# the span check, on a grid from 10 ps to 1.5 ns

@pytest.mark.parametrize("slews", [
    [10e-12, 100e-12, 3e-9],
    [9.9e-12, 100e-12, 3.1e-9],
    [10e-12 * (1 - 1e-9), 100e-12, 3e-9 * (1 + 1e-9)],
])
def test_check_span_passes_edges_just_inside(slews):
    cells.check_span(slews, 10e-12, 1.5e-9, "A rise")


@pytest.mark.parametrize("slews", [
    [10e-12 * (1 + 1e-9), 100e-12, 3e-9],
    [10e-12, 100e-12, 3e-9 * (1 - 1e-9)],
])
def test_check_span_fails_edges_just_past(slews):
    with pytest.raises(cells.ReceiverError, match="A rise: the edges span"):
        cells.check_span(slews, 10e-12, 1.5e-9, "A rise")


@pytest.mark.parametrize("slews", [[10e-12, 100e-12, 100e-12, 3e-9], [10e-12, 3e-9, 100e-12, 3e-9]])
def test_check_span_fails_slews_that_do_not_grow(slews):
    with pytest.raises(cells.ReceiverError, match="do not grow"):
        cells.check_span(slews, 10e-12, 1.5e-9, "A rise")


def test_liberty_tables_are_linear_in_slew_between_edges():
    """Linear charge tables give both capacitances equal to each edge's own capacitance."""
    capacitance = [2e-15, 2.4e-15, 3.2e-15]
    edges = [{"slew": slew, "charge": (value * DISTANCES).tolist()}
             for slew, value in zip([5e-12, 50e-12, 2.5e-9], capacitance)]
    found = cells.liberty_tables({"A": {"edges": {"rise": edges, "fall": edges}}}, [10e-12, 1e-9], VDD, MARKS)
    expected = [2e-15 + 0.4e-15 / 9, 2.4e-15 + 0.8e-15 * 0.95 / 2.45]
    for name in ("receiver_capacitance1_rise", "receiver_capacitance2_rise", "receiver_capacitance2_fall"):
        assert found["A"][name] == pytest.approx(expected, rel=1e-6, abs=0)


# stage lookup

def test_lookup_between_two_slews_is_linear_in_slew(tmp_path):
    record = cell_record()
    values = [c for edge in cells.EDGES for entry in record["pins"]["A"]["edges"][edge] for c in entry["charge"][1:]]
    assert len(set(values)) == len(values)
    tables = stage.read(written(tmp_path, record))

    # 13 ps lies 0.3 of the way from 10 to 20 ps, and 70 ps 0.75 of the way from 40 to 80 ps
    distances, charges = stage.lookup(tables, "A", "rise", 13e-12)
    assert distances.tolist() == DISTANCES.tolist()
    assert charges == pytest.approx(0.7 * np.array(table("rise", 0)) + 0.3 * np.array(table("rise", 1)), rel=1e-12, abs=0)
    _, charges = stage.lookup(tables, "A", "fall", 70e-12)
    assert charges == pytest.approx(0.25 * np.array(table("fall", 2)) + 0.75 * np.array(table("fall", 3)), rel=1e-12, abs=0)
    assert charges[36] == pytest.approx(0.25 * table("fall", 2)[36] + 0.75 * table("fall", 3)[36], rel=1e-12, abs=0)


def test_lookup_at_the_end_slews_gives_their_own_tables(tmp_path):
    tables = stage.read(written(tmp_path, cell_record()))
    assert stage.lookup(tables, "A", "rise", 10e-12)[1].tolist() == table("rise", 0)
    assert stage.lookup(tables, "A", "fall", 80e-12)[1].tolist() == table("fall", 3)


@pytest.mark.parametrize("slew", [80e-12 * (1 + 1e-9), 9.99e-12])
def test_lookup_outside_the_characterised_edges_fails_naming_the_pin(tmp_path, slew):
    tables = stage.read(written(tmp_path, cell_record()))
    with pytest.raises(stage.ReceiverError, match="pin A rise: slew .* outside its characterised edges"):
        stage.lookup(tables, "A", "rise", slew)


def test_lookup_of_an_unknown_pin_fails(tmp_path):
    tables = stage.read(written(tmp_path, cell_record()))
    with pytest.raises(stage.ReceiverError, match="pin B rise"):
        stage.lookup(tables, "B", "rise", 20e-12)


def test_read_keeps_the_side_state_and_load(tmp_path):
    tables = stage.read(written(tmp_path, cell_record()))
    assert tables.states == {"A": {"B": 1}}
    assert (tables.cell, tables.vdd, tables.load) == ("sky130_fd_sc_hd__nand2_1", VDD, cells.LOAD)
    assert tables.edges[("A", "fall")].slews == tuple(SLEWS)


# stage read of a bad file

def test_read_of_a_table_with_a_missing_bin_fails(tmp_path):
    record = cell_record()
    del record["pins"]["A"]["edges"]["fall"][2]["charge"][20]
    with pytest.raises(stage.ReceiverError, match="pin A fall: 71 charges"):
        stage.read(written(tmp_path, record))


def test_read_of_a_table_not_monotonic_in_v_fails(tmp_path):
    record = cell_record()
    charge = record["pins"]["A"]["edges"]["rise"][1]["charge"]
    charge[50] = charge[48]
    with pytest.raises(stage.ReceiverError, match="pin A rise: the charge falls at 1250 mV"):
        stage.read(written(tmp_path, record))


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("pins"), "pins"),
    (lambda record: record.update(bin=0.05), "bins of 0.05 V"),
    (lambda record: record["pins"]["A"]["edges"]["rise"].reverse(), "slews do not grow"),
])
def test_read_of_a_bad_record_fails(tmp_path, change, message):
    record = cell_record()
    change(record)
    with pytest.raises(stage.ReceiverError, match=message):
        stage.read(written(tmp_path, record))


@pytest.mark.parametrize("text", ['{"cell": "sky130_fd_sc_hd__nand2_1", "vdd": 1.8,', "", "[]", "null"])
def test_read_of_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "sky130_fd_sc_hd__nand2_1.json"
    path.write_text(text)
    with pytest.raises(stage.ReceiverError, match="nand2_1.json"):
        stage.read(path)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(stage.ReceiverError, match="no receiver tables"):
        stage.read(tmp_path / "sky130_fd_sc_hd__nand2_1.json")


def test_stored_charge_of_a_fall_rises_with_absolute_voltage():
    charges = np.array(table("fall", 0))
    voltage, stored = stage.stored_charge(DISTANCES, charges, VDD, "fall")
    assert voltage[0] == pytest.approx(VDD - 1.775, rel=1e-9, abs=0) and voltage[-1] == VDD and np.all(np.diff(voltage) > 0)
    assert stored[0] == 0.0 and stored[-1] == charges[-1] and np.all(np.diff(stored) > 0)
    assert stage.stored_charge(DISTANCES, charges, VDD, "rise")[1].tolist() == charges.tolist()
    with pytest.raises(stage.ReceiverError, match="unknown edge"):
        stage.stored_charge(DISTANCES, charges, VDD, "both")


# weights of the characterised edges

EDGE_SLEWS = [10e-12, 20e-12, 50e-12, 120e-12]


@pytest.mark.parametrize("slew, expected", [
    (12.5e-12, [0.75, 0.25, 0.0, 0.0]),
    (64e-12, [0.0, 0.0, 0.8, 0.2]),
])
def test_weights_are_linear_between_the_nearest_edges(slew, expected):
    found = stage.weights(EDGE_SLEWS, slew, "nand2_1 pin A rise")
    assert found == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert sum(found) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert sum(weight != 0 for weight in found) == 2


@pytest.mark.parametrize("index", range(len(EDGE_SLEWS)))
def test_weights_at_a_characterised_slew_take_that_edge_alone(index):
    found = stage.weights(EDGE_SLEWS, EDGE_SLEWS[index], "nand2_1 pin A rise")
    assert found == [1.0 if place == index else 0.0 for place in range(len(EDGE_SLEWS))]


@pytest.mark.parametrize("slew", [EDGE_SLEWS[-1] * (1 + 1e-9), EDGE_SLEWS[0] * (1 - 1e-9)], ids=["past the last", "before the first"])
def test_weights_outside_the_edges_fail_with_where(slew):
    with pytest.raises(stage.ReceiverError, match=re.escape("nand2_1 pin A rise")):
        stage.weights(EDGE_SLEWS, slew, "nand2_1 pin A rise")


def test_a_receiver_element_holds_fanout_pins_of_its_stored_charge_and_extends_it(tmp_path):
    tables = stage.read(written(tmp_path, cell_record()))
    volts, stored = stage.stored_charge(*stage.lookup(tables, "A", "fall", 10e-12), VDD, "fall")
    element = stage.element(tables, "A", "fall", 10e-12, 3, fanout=4)
    assert element.node == 3 and element.current is None
    # on a bin, halfway along a segment, and past the high rail along the last segment
    assert element.charge(volts[5])[0] == pytest.approx(4 * stored[5], rel=1e-12, abs=0)
    middle = 0.5 * (volts[5] + volts[6])
    slope = (stored[6] - stored[5]) / (volts[6] - volts[5])
    assert element.charge(middle) == pytest.approx((4 * 0.5 * (stored[5] + stored[6]), 4 * slope), rel=1e-12, abs=0)
    last = (stored[-1] - stored[-2]) / (volts[-1] - volts[-2])
    assert element.charge(volts[-1] + 0.1) == pytest.approx((4 * (stored[-1] + 0.1 * last), 4 * last), rel=1e-12,
                                                           abs=0)


# the charge that decks read

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_deck_charge_runs_on_half_a_volt_past_each_rail_as_the_element_does(edge):
    vdd = 1.8
    distances = np.asarray(cells.bins(vdd))
    # a charge whose end segments have different slopes, so that each end's extension shows
    charges = 1e-15 * (1.7 * distances + 0.4 * distances ** 2)
    volts, stored = stage.stored_charge(distances, charges, vdd, edge)
    pairs = [float(value) for value in stage.charge_pwl(volts, stored, vdd).split(", ")]
    found_volts, found_charges = pairs[0::2], pairs[1::2]
    assert found_volts[0] == -0.5 and found_volts[-1] == pytest.approx(vdd + 0.5, abs=1e-12)
    assert found_volts[1:-1] == pytest.approx(list(volts), abs=1e-9)
    tables = stage.Tables("rx", "plain", "tt", vdd, 1e-15, {"A": {}}, {
        ("A", side): stage.Edges("rx", "A", side, vdd, (1e-12, 2e-12), (tuple(charges), tuple(charges)))
        for side in stage.EDGES})
    element = stage.element(tables, "A", edge, 1e-12, 0)
    for volt, charge in ((found_volts[0], found_charges[0]), (found_volts[-1], found_charges[-1])):
        assert charge == pytest.approx(element.charge(volt)[0], rel=1e-8)


def test_pwl_pairs_take_numbers_and_parameter_names():
    assert stage.pwl([-0.1, 0.05], [1.5e-15, 2.25e-15]) == "-0.1, 1.5e-15, 0.05, 2.25e-15"
    assert stage.pwl([-0.1, 0.05], ["q_rise_0", "q_rise_1"]) == "-0.1, q_rise_0, 0.05, q_rise_1"


# the step and hold of one edge

class EdgeSession:
    """Stands in for ngspice on the receiver deck: the pin follows an RC edge of time constant tau
    from t1, and the output Y falls delay after the pin's middle, ramping over ramp."""

    def __init__(self, tau, delay=50e-12, ramp=20e-12, capacitance=2e-15):
        self.tau, self.delay, self.ramp, self.capacitance = tau, delay, ramp, capacitance
        self.stops, self.steps, self.transients, self.retried = [], [], 0, 0

    def alter(self, values):
        self.values = dict(values)

    def alter_devices(self, values):
        self.devices = dict(values)

    def tran(self, step, stop):
        self.transients += 1
        self.steps.append(step)
        self.stops.append(stop)
        axis = np.arange(0.0, stop + step / 2, step)
        # the pin's one ramp, as `alter @v_a[pwl]` gives it
        points = [float(value) for value in self.devices["@v_a[pwl]"].strip("[] ").split()]
        start, low, high = points[2], points[3], points[5]
        progress = np.where(axis > start, 1 - np.exp(-(axis - start) / self.tau), 0.0)
        pin = low + (high - low) * progress
        flow = self.capacitance * np.gradient(pin, axis)
        switched = start + self.tau * math.log(2) + self.delay
        output = np.clip((axis - switched) / self.ramp, 0.0, 1.0)
        output = VDD * (1 - output) if high > low else VDD * output
        self.waves = {"time": axis, "a": pin, "vs_a#branch": flow, "y": output}

    def vector(self, name):
        return self.waves[name]

    def clear(self):
        pass


UNIT = cells.Unit(cell="sky130_fd_sc_hd__inv_1", corner="tt_025C_1v80", kind="plain", netlist="", folder="",
                  models="", process="tt", vdd=VDD, temp=25.0, ports=["A", "Y"], inputs=["A"], outputs=["Y"],
                  arcs=[], thresholds=asdict(MARKS), first_slew=10e-12, last_slew=1e-9)


@pytest.mark.parametrize("limit", ["SHORTEST_STEP", "LONGEST_STEP"])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_the_step_is_a_share_of_the_edge_within_its_limits(limit, factor):
    capacitance = 1e-15
    bound = getattr(cells, limit)
    # the resistance whose share of the edge is the limit itself, then just inside or past it
    resistance = bound / (cells.STEP_SHARE * cells.LN4 * (capacitance + cells.SHUNT)) * factor
    inside = (factor > 1) == (limit == "SHORTEST_STEP")
    expected = bound * factor if inside else bound
    assert cells.edge_step(resistance, capacitance) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("edge", cells.EDGES)
def test_an_edge_that_settles_within_its_first_hold_runs_once(edge):
    resistance, capacitance = 10e3, 2e-15
    tau = resistance * (capacitance + cells.SHUNT)
    session = EdgeSession(tau)
    hold = cells.table_hold(resistance, capacitance)
    found, (axis, voltage, waves, start), settle = cells.simulate(session, UNIT, "A", resistance, capacitance,
                                                                 edge, hold)
    assert session.transients == 1 and waves == {}
    assert session.stops == [pytest.approx(start + cells.FAST_RAMP + hold)]
    assert found["slew"] == pytest.approx(cells.LN4 * tau / MARKS.derate, rel=0.02)
    # the pin's charge at half swing, from its capacitance
    assert cells.charge_at(found["charge"], VDD / 2, VDD) == pytest.approx(2e-15 * VDD / 2, rel=0.02)
    # the pin leaves the band of its far rail at ln(200) time constants
    assert settle == pytest.approx(tau * math.log(1 / cells.SETTLED), rel=0.02)


@pytest.mark.parametrize("factor, runs", [(0.99, 1), (1.01, 2)])
def test_a_pin_slower_than_its_hold_doubles_the_hold_until_it_settles(factor, runs):
    resistance, capacitance = 10e3, 2e-15
    # a time constant just inside or just past the one that the first hold settles
    hold = cells.table_hold(resistance, capacitance)
    tau = factor * (hold + cells.FAST_RAMP) / math.log(1 / cells.SETTLED)
    session = EdgeSession(tau)
    cells.simulate(session, UNIT, "A", resistance, capacitance, "rise", hold)
    start = 20 * cells.edge_step(resistance, capacitance)
    assert session.stops == [pytest.approx(start + cells.FAST_RAMP + hold * 2 ** run) for run in range(runs)]


def test_an_output_that_switches_after_the_hold_doubles_it_when_outputs_are_waited_for():
    resistance, capacitance = 10e3, 2e-15
    tau = resistance * (capacitance + cells.SHUNT)
    hold = cells.table_hold(resistance, capacitance)
    # the output's ramp ends just past the first stop
    delay = hold + cells.FAST_RAMP - tau * math.log(2) - 20e-12 + 1e-12
    session = EdgeSession(tau, delay=delay)
    cells.simulate(session, UNIT, "A", resistance, capacitance, "fall", hold)
    assert session.transients == 1
    _, (axis, voltage, waves, start), settle = cells.simulate(session, UNIT, "A", resistance, capacitance,
                                                            "fall", hold, outputs=True)
    assert session.transients == 3
    assert waves["Y"][-1] == pytest.approx(VDD)
    assert settle == pytest.approx(tau * math.log(2) + delay + 20e-12, abs=2 * cells.edge_step(resistance, capacitance))


def test_an_edge_that_never_settles_fails_naming_its_hold():
    resistance, capacitance = 10e3, 2e-15
    hold = cells.table_hold(resistance, capacitance)
    session = EdgeSession(1e3 * hold)
    with pytest.raises(cells.ReceiverError, match="did not settle within a hold of .* after the pin's rise"):
        cells.simulate(session, UNIT, "A", resistance, capacitance, "rise", hold)
    assert session.transients == cells.RETRIES + 1


def test_output_delays_take_each_edge_from_its_own_run():
    marks = MARKS
    axis = np.linspace(0, 1e-9, 1001)
    rise_pin = np.clip((axis - 100e-12) / 100e-12, 0, 1) * VDD
    fall_pin = VDD - rise_pin
    rise_out = VDD - np.clip((axis - 180e-12) / 100e-12, 0, 1) * VDD
    fall_out = np.clip((axis - 230e-12) / 100e-12, 0, 1) * VDD
    waves = {"rise": (axis, rise_pin, {"Y": rise_out}, 100e-12), "fall": (axis, fall_pin, {"Y": fall_out}, 100e-12)}
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate"}
    rise, fall = cells.output_delays(UNIT, arc, waves)
    assert rise == pytest.approx(80e-12 + 100e-12 * (marks.output_fall - marks.input_rise), abs=1e-13)
    assert fall == pytest.approx(130e-12 + 100e-12 * (marks.output_rise - (1 - marks.input_fall)), abs=1e-13)
    # an output that never switches on one edge fails
    waves["fall"] = (axis, fall_pin, {"Y": np.zeros_like(axis)}, 100e-12)
    with pytest.raises(cells.ReceiverError, match="does not switch on the pin's fall edge"):
        cells.output_delays(UNIT, arc, waves)


def test_the_settling_of_an_edge_is_its_latest_node_in_either_order():
    resistance, capacitance = 10e3, 2e-15
    tau = resistance * (capacitance + cells.SHUNT)
    hold = 4 * cells.table_hold(resistance, capacitance)
    step = cells.edge_step(resistance, capacitance)
    # the output before the pin, then the pin before the output
    early, late = EdgeSession(tau, delay=0.0), EdgeSession(tau, delay=8 * tau)
    settles = [cells.simulate(session, UNIT, "A", resistance, capacitance, "rise", hold, outputs=True)[2]
               for session in (early, late)]
    assert settles[0] == pytest.approx(tau * math.log(1 / cells.SETTLED), abs=2 * step)
    assert settles[1] == pytest.approx(tau * math.log(2) + 8 * tau + 20e-12, abs=2 * step)
