import json
import math

import numpy as np
import pytest

from kuwirecalc.cells import characterise as ch
from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.stage import current_playback as cp
from kuwirecalc.rc import mna, rctree
from kuwirecalc.stage import driver, playback

PS, FF = 1e-12, 1e-15
MARKS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, 1e-9, 1e-12)
TIMES = np.array([0.0, 20.0, 40.0, 60.0]) * PS
# voltage and ratio of each trajectory at TIMES, two loads at each of two slews, every value distinct
FIRST = [([0, 0.6, 1.2, 1.8], [0.1, 0.5, 0.9, 1.0]), ([0, 0.3, 0.6, 0.9], [0.2, 0.4, 0.8, 0.95])]
SECOND = [([0, 0.5, 1.0, 1.5], [0.05, 0.3, 0.7, 0.9]), ([0, 0.2, 0.4, 0.6], [0.15, 0.35, 0.6, 0.85])]


def _table(slew, switching, trajectories, times=TIMES):
    return driver.SlewTable(slew, switching, tuple(
        driver.Trajectory(load, np.asarray(times, float), np.asarray(volts, float), np.asarray(ratio, float))
        for load, (volts, ratio) in zip((1 * FF, 3 * FF), trajectories)))


def _source(tables):
    # I_dc(v) = 1e-4 (1.8 - v), and C(v) of 1 fF
    return driver.CurrentSource("cell", "A->Y positive_unate", "rise", 1.8, driver.edge_marks(MARKS, "rise"),
                                tuple(tables), np.array([-0.1, 1.9]), np.array([1 * FF, 1 * FF]),
                                np.array([-0.1, 1.9]), np.array([1.9e-4, -0.1e-4]))


SOURCE = _source([_table(100 * PS, 10 * PS, FIRST), _table(300 * PS, 40 * PS, SECOND)])


def test_ratio_between_trajectories_and_slews_by_hand():
    # slew 250 ps: weight 0.75 on the second table, switching 0.25 * 10 + 0.75 * 40 = 32.5 ps
    # t = 30 ps: the first table at 7.5 ps, the second at 37.5 ps
    first = 0.275 + (0.15 - 0.1125) / (0.225 - 0.1125) * (0.25 - 0.275)    # between its two trajectories
    second = 0.35 + 0.875 * 0.25                                            # below both: the lower one's, held
    # t = 50 ps: the first table at 27.5 ps, the second at 57.5 ps, in the last interval of time
    first_late = 0.55 + (0.5 - 0.4125) / (0.825 - 0.4125) * (0.65 - 0.55)
    second_late = 0.6 + 0.875 * 0.25
    found = driver.ratio_surface(SOURCE, 250 * PS, [30 * PS, 50 * PS], [0.15, 0.5])
    assert found[0, 0] == pytest.approx(0.25 * first + 0.75 * second)
    assert found[1, 1] == pytest.approx(0.25 * first_late + 0.75 * second_late)
    current = driver.current_surface(SOURCE, 250 * PS, [30 * PS], [0.15])
    assert current[0, 0] == pytest.approx((0.25 * first + 0.75 * second) * 1e-4 * (1.8 - 0.15))


def test_a_query_past_the_envelope_holds_the_outermost_ratio():
    # on the first table's grid slew: above both trajectories, after the last sample, before the first
    found = driver.ratio_surface(SOURCE, 100 * PS, [20 * PS, 90 * PS, -5 * PS], [1.85])
    assert found[:, 0] == pytest.approx([0.5, 1.0, 0.0], abs=1e-12)


def test_a_slew_outside_the_grid_fails_and_one_within_rounding_does_not():
    with pytest.raises(driver.DriverError, match=r"A->Y positive_unate rise: input slew 301 ps is outside"):
        driver.ratio_surface(SOURCE, 301 * PS, [0.0], [0.0])
    with pytest.raises(driver.DriverError, match="outside"):
        driver.ratio_surface(SOURCE, 99 * PS, [0.0], [0.0])
    assert driver.blend(SOURCE, 300 * PS * (1 + 1e-12))[0][1] == 1.0


@pytest.mark.parametrize("switching", [(10 * PS, 40 * PS), (40 * PS, 10 * PS)])
def test_tables_are_aligned_at_their_switching_times_in_both_orders(switching):
    # one ramp of ratio, shifted in each table by its own switching time
    shape = np.linspace(0.0, 1.0, 4)
    tables = [_table(slew, at, [([0, 0.6, 1.2, 1.8], shape), ([0, 0.3, 0.6, 0.9], shape)], TIMES + at)
              for slew, at in zip((100 * PS, 300 * PS), switching)]
    source = _source(tables)
    query = 200 * PS
    at = 0.5 * switching[0] + 0.5 * switching[1]
    times = at + TIMES[[0, 1, 2]] + 5 * PS
    found = driver.ratio_surface(source, query, times, [0.7])[:, 0]
    assert found == pytest.approx(np.interp(times - at, TIMES, shape))


def test_held_ratio_near_the_final_rail_and_none_valid_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * PS
    voltage = np.array([0.0, 0.6, 1.2, 1.79])

    def static(volts):
        return 1e-4 * (1.8 - np.asarray(volts))

    ratio = driver.ratios(time, voltage, 1 * FF, lambda volts: 0 * np.asarray(volts), static, 0.5e-4)
    slope = np.gradient(voltage, time)
    assert ratio[:3] == pytest.approx(1 * FF * slope[:3] / static(voltage[:3]))
    assert ratio[3] == ratio[2]
    with pytest.raises(driver.DriverError, match="below its floor at every sample"):
        driver.ratios(time, voltage, 1 * FF, lambda volts: 0 * np.asarray(volts), static, 1.0)


# files written by characterisation

def _unit(tmp_path):
    arcs = [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [{"B": 0}, {"B": 1}]}]
    return ch.Unit(cell="cell", corner="tt_025C_1v80", kind="plain", netlist="", folder="", models="", process="tt",
                   vdd=1.8, temp=25, ports=["A", "B", "Y"], inputs=["A", "B"], outputs=["Y"], arcs=arcs,
                   thresholds=MARKS.__dict__, points=[(100 * PS, 1 * FF), (100 * PS, 3 * FF)],
                   drivers=str(tmp_path / "cell.npz"))


def _edge(rising, load, end=None):
    time = np.linspace(-10, 200, 50) * PS
    progress = np.clip((time + 10 * PS) / (40 * PS * load), 0, 1)
    voltage = 1.8 * (progress if rising else 1 - progress)
    if end is not None:
        voltage[-1] = end
    return time, voltage


def _write(tmp_path, slow_rise, slow_fall, end=None):
    unit = _unit(tmp_path)
    results, waves = [], {}
    for state in (0, 1):
        for slew, load in unit.points:
            rise = 50 * PS if state == slow_rise else 20 * PS
            fall = 50 * PS if state == slow_fall else 20 * PS
            results.append({"arc": 0, "state": state, "slew": slew, "load": load, "rise": (rise, 1.0),
                            "fall": (fall, 1.0)})
            waves[(0, state, slew, load)] = {"rise": _edge(True, load / FF, end), "fall": _edge(False, load / FF)}
    ch.write_trajectories(unit, results, waves)
    (tmp_path / "cell.output.json").write_text(json.dumps({
        "capacitance_levels": [-0.1, 1.9], "current_levels": [-0.1, 1.9],
        "arcs": {"A->Y negative_unate": {edge: {"capacitance": [1e-15, 1e-15], "current": current}
                                         for edge, current in (("rise", [1.9e-4, -0.1e-4]),
                                                               ("fall", [0.1e-4, -1.9e-4]))}}}))
    return driver.Library("case", MARKS, {("cell", "A->Y negative_unate"): None}, str(tmp_path))


@pytest.mark.parametrize("slow", [(0, 1), (1, 0)])
def test_each_edge_keeps_its_slowest_side_state_in_both_orders(tmp_path, slow):
    _write(tmp_path, *slow)
    meta = ch.read_meta(tmp_path / "cell.npz")
    assert meta["arcs"][0]["states"] == {"rise": [{"B": 0}, {"B": 1}][slow[0]], "fall": [{"B": 0}, {"B": 1}][slow[1]]}


def test_a_written_source_reads_back_through_the_one_lookup(tmp_path):
    library = _write(tmp_path, 0, 1)
    source = driver.lookup(library, "cell", "A->Y negative_unate", "fall", model="current")
    assert source.slews == (100 * PS,)
    lightest = source.tables[0].trajectories[0]
    assert lightest.load == 1 * FF
    # the lightest load's fall crosses 50% at 10 ps after the ramp's start
    assert source.tables[0].switching == pytest.approx(10 * PS)


def test_a_missing_or_cut_short_trajectory_file_fails(tmp_path):
    library = _write(tmp_path, 0, 1)
    (tmp_path / "cell.output.json").unlink()
    with pytest.raises(driver.DriverError, match="cell.output.json: missing"):
        driver.lookup(library, "cell", "A->Y negative_unate", "rise", model="current")

    library = _write(tmp_path, 0, 1)
    with np.load(tmp_path / "cell.npz") as found:
        arrays = {name: found[name] for name in found.files if name != "0/rise/0/1/voltage"}
    np.savez(tmp_path / "cell.npz", **arrays)
    with pytest.raises(driver.DriverError, match="no 0/rise/0/1/voltage; the trajectory file is cut short"):
        driver.lookup(library, "cell", "A->Y negative_unate", "rise", model="current")

    library = _write(tmp_path, 0, 1, end=1.5)
    with pytest.raises(driver.DriverError, match="ends at 1.5 V, short of its final rail"):
        driver.lookup(library, "cell", "A->Y negative_unate", "rise", model="current")


def test_a_garbled_trajectory_file_fails(tmp_path):
    library = _write(tmp_path, 0, 1)
    (tmp_path / "cell.npz").write_bytes(b"not a zip file")
    with pytest.raises(driver.DriverError, match="unreadable"):
        driver.lookup(library, "cell", "A->Y negative_unate", "rise", model="current")


# the table that ngspice reads

def test_thinning_keeps_a_column_just_past_the_tolerance():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    bent = np.array([[0.0], [1.0 + 0.0011], [2.0], [3.0]])
    straight = np.array([[0.0], [1.0 + 0.0009], [2.0], [3.0]])
    assert driver.thin(times, bent, 0.001) == [0, 1, 3]
    assert driver.thin(times, straight, 0.001) == [0, 3]


def test_the_table_file_keeps_zero_current_before_the_input_moves():
    text = cp.table_text(SOURCE, 250 * PS).splitlines()
    columns = [float(value) for value in text[3].split()]
    rows = [[float(value) for value in line.split()] for line in text[5:]]
    assert int(text[1]) == len(columns) and int(text[2]) == len(rows)
    assert columns[0] == -1.0 and columns[-1] == 1.0
    head = 1 + driver.ZERO_COLUMNS
    assert all(not any(row[:head]) for row in rows)
    assert any(row[head] != 0 for row in rows)


def test_the_output_charge_is_the_integral_of_its_capacitance_from_the_low_rail():
    source = driver.CurrentSource("cell", "A->Y positive_unate", "rise", 1.8, driver.edge_marks(MARKS, "rise"), (),
                                  np.array([-0.1, 1.9]), np.array([1 * FF, 3 * FF]), np.array([-0.1, 1.9]),
                                  np.array([1e-4, -1e-5]))
    points = driver.charge_points(1.8)
    found = driver.charges(source, 1.8)
    # C(v) = 1 fF + 1 fF/V (v + 0.1) between the levels, held past them
    at = list(points).index(0.9)
    assert found[at] == pytest.approx(0.9 * 1 * FF + 1 * FF * ((1.0 ** 2 - 0.1 ** 2) / 2))
    assert found[-1] - found[-2] == pytest.approx(3 * FF * (points[-1] - points[-2]))
    assert found[list(points).index(0.0)] == 0


def test_playback_points_of_an_arc():
    slews, loads = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], [10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0]
    pis = [("short li1", type("Pi", (), {"c1": 1.0, "r": 2.0, "c2": 3.0})())]
    points = cp.arc_points(slews, loads, pis, [{"label": "case", "slew": 2.5, "load": 15.0}])
    lumped = [(point["slew"], point["c1"]) for point in points if point["kind"] == "lumped"]
    assert sorted({slew for slew, _ in lumped}) == pytest.approx([3.4, 5.4, 6.4, 7.0])
    assert sorted({load for _, load in lumped}) == pytest.approx([64.0, 256.0, 512.0, 1280.0])
    assert len(lumped) == 16
    assert [point["slew"] for point in points if point["kind"] == "pi"] == pytest.approx([3.4, 5.4, 6.4])
    assert points[-1]["kind"] == "case" and points[-1]["c1"] == 15.0


def test_a_case_file_without_a_load_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\ncell = "a221oi_2"\narc = "C1->Y negative_unate"\nlabel = "x"\nslew_ps = 1500\n')
    with pytest.raises(cp.PlaybackError, match="lacks a readable 'load_ff'"):
        cp.read_cases(path)
    path.write_text("[[case]\n")
    with pytest.raises(cp.PlaybackError, match="cases.toml"):
        cp.read_cases(path)


def test_the_report_section_is_replaced_or_added():
    report = "# Thevenin driver\n\ntext\n"
    added = cp.with_section(report, "## Current source\n\nfirst\n")
    assert added == "# Thevenin driver\n\ntext\n\n## Current source\n\nfirst\n"
    assert cp.with_section(added, "## Current source\n\nsecond\n") == \
        "# Thevenin driver\n\ntext\n\n## Current source\n\nsecond\n"


def test_a_withheld_source_is_refused_to_a_stage_and_handed_to_playback(tmp_path, monkeypatch):
    library = _write(tmp_path, 0, 1)
    monkeypatch.setattr(driver, "WITHHELD", {("cell", "A->Y negative_unate", "fall")})
    with pytest.raises(driver.DriverError, match="cell A->Y negative_unate fall: the current source is withheld"):
        driver.lookup(library, "cell", "A->Y negative_unate", "fall", model="current")
    assert driver.lookup(library, "cell", "A->Y negative_unate", "fall", model="current", withheld=True).edge == "fall"
    assert driver.lookup(library, "cell", "A->Y negative_unate", "rise", model="current").edge == "rise"


# comparison

def _compared(model_rise, withheld_set, monkeypatch):
    monkeypatch.setattr(driver, "WITHHELD", withheld_set)
    point = {"kind": "lumped", "label": "lumped", "slew": 100 * PS, "c1": 5 * FF, "r": 1.0, "c2": 0.0}
    unit = {"cell": "cell", "arcs": [{"name": "A->Y negative_unate", "points": [point]}]}
    cell = {"rise": {"near": (100 * PS, 50 * PS)}, "fall": {"near": (80 * PS, 40 * PS)}}
    model = {"rise": {"near": model_rise}, "fall": {"near": (81 * PS, 40.5 * PS)}}
    result = {"points": [{"arc": 0, "point": 0, "cell": cell, "model": model}]}
    errors, failures = cp.compare([unit], [result])
    return errors, failures, cp.misses(errors, failures)


def test_a_figure_just_past_the_bound_misses_and_a_withheld_one_is_apart(monkeypatch):
    # 5% of 100 ps is the bound of the rise delay: 105.1 ps misses, 104.9 ps does not
    errors, failures, (missed, unmade, held) = _compared((105.1 * PS, 50 * PS), set(), monkeypatch)
    assert [(error.edge, error.quantity) for error in missed] == [("rise", "delay")] and not failures
    errors, failures, (missed, unmade, held) = _compared((104.9 * PS, 50 * PS), set(), monkeypatch)
    assert not missed
    errors, failures, (missed, unmade, held) = _compared(
        (105.1 * PS, 50 * PS), {("cell", "A->Y negative_unate", "rise")}, monkeypatch)
    assert not missed and [(entry.edge, entry.quantity) for entry in held] == [("rise", "delay")]


def test_a_source_that_never_makes_its_edge_is_a_miss_and_a_cell_without_one_fails(monkeypatch):
    errors, failures, (missed, unmade, held) = _compared(None, set(), monkeypatch)
    assert [(failure.edge, failure.kind) for failure in unmade] == [("rise", "lumped")]
    assert "never crosses" in unmade[0].message
    point = {"kind": "lumped", "label": "lumped", "slew": 100 * PS, "c1": 5 * FF, "r": 1.0, "c2": 0.0}
    unit = {"cell": "cell", "arcs": [{"name": "A->Y negative_unate", "points": [point]}]}
    result = {"points": [{"arc": 0, "point": 0, "cell": {"rise": {"near": None}, "fall": {"near": None}},
                          "model": {"rise": {"near": None}, "fall": {"near": None}}}]}
    with pytest.raises(cp.PlaybackError, match="the cell has no crossing"):
        cp.compare([unit], [result])
    with pytest.raises(cp.PlaybackError, match="no result for point 0"):
        cp.compare([unit], [{"points": []}])


def test_the_first_edge_waits_for_the_earliest_source_in_both_orders():
    early = _source([_table(100 * PS, 10 * PS, FIRST, TIMES - 50 * PS)])
    late = _source([_table(100 * PS, 10 * PS, FIRST)])
    lead = 20 * PS
    # the early source's first column lies 50 ps and four zero columns before its threshold
    expected = 20 * 1e-12 + 50 * PS + driver.ZERO_COLUMNS * driver.SHORTEST_STEP - lead
    assert cp.first_edge({"rise": early, "fall": late}, 100 * PS, lead, 1e-12) == pytest.approx(expected)
    assert cp.first_edge({"rise": late, "fall": early}, 100 * PS, lead, 1e-12) == pytest.approx(expected)
    assert cp.first_edge({"rise": late, "fall": late}, 100 * PS, lead, 1e-12) == pytest.approx(20e-12)



def test_the_table_is_the_surface_at_its_own_points_and_bilinear_between():
    found = driver.table(SOURCE, 250 * PS)
    column, row = 1 + driver.ZERO_COLUMNS + 3, list(np.round(found.voltages, 6)).index(0.15)
    time = found.times[column]
    assert found.at(time, 0.15)[0] == pytest.approx(driver.current_surface(SOURCE, 250 * PS, [time], [0.15])[0, 0])
    # halfway between two rows, and its slope across them
    middle = 0.5 * (found.values[column, row] + found.values[column, row + 1])
    value, slope = found.at(time, 0.15 + driver.VOLTAGE_STEP / 2)
    assert value == pytest.approx(middle)
    assert slope == pytest.approx((found.values[column, row + 1] - found.values[column, row]) / driver.VOLTAGE_STEP)


def test_the_solver_reads_the_table_as_at_reads_it_after_its_delay():
    found = driver.table(SOURCE, 180 * PS)
    delay = 7 * PS
    read = found.reader(delay)
    # off the grid in both axes, in the last interval of each, and past the last voltage row
    last = found.times[-2] + 0.3 * (found.times[-1] - found.times[-2])
    for time, volts in ((40 * PS, 0.137), (last, found.voltages[-2] + 0.01), (55 * PS, found.voltages[-1] + 1.0)):
        assert read(time + delay, volts) == pytest.approx(found.at(time, volts), rel=1e-9, abs=1e-15)
    assert read(55 * PS + delay, found.voltages[-1] + 1.0)[1] == 0.0


def test_our_solver_with_a_source_element_against_a_hand_exponential():
    # I_dc(v) = g (1.8 - v) and a ratio of 1, so a load C with C(v) = 1 fF charges with tau = (C + 1 fF) / g
    conductance = 1e-4
    times = np.linspace(0.0, 400 * PS, 801)

    def trajectory(load):
        tau = (load + 1 * FF) / conductance
        return driver.Trajectory(load, times, 1.8 * -np.expm1(-times / tau), np.ones(times.size))

    tables = (driver.SlewTable(100 * PS, 0.0, tuple(trajectory(load) for load in (1 * FF, 3 * FF, 9 * FF))),)
    source = driver.CurrentSource("cell", "A->Y positive_unate", "rise", 1.8, driver.edge_marks(MARKS, "rise"),
                                  tables, np.array([-0.1, 1.9]), np.array([1 * FF, 1 * FF]), np.array([-0.1, 1.9]),
                                  np.array([conductance * 1.9, -conductance * 0.1]))
    network = rctree.Network("lumped", ["y"], [], [(0, None, 2 * FF)], rctree.drive(1.8, 0.0), [(0, 1e30)])
    found = mna.simulate(network, 400 * PS, (0.9, 0.36, 1.44), nonlinear=[driver.element(source, 100 * PS, 0, 0.0)])
    tau = 3 * FF / conductance
    assert found.crossings[:, 0] == pytest.approx([tau * math.log(2), tau * math.log(1 / 0.8), tau * math.log(5)],
                                                  rel=1e-3)


def _unit_results(folder):
    """Two characterisation units of one arc each, and the two output runs."""
    runs = folder / "runs" / "cell.tt_025C_1v80.plain"
    for label, arc, transients, seconds in (("A", 0, 4, 3.0), ("B", 1, 6, 5.0)):
        (runs / label).mkdir(parents=True)
        (runs / label / "result.json").write_text(json.dumps({
            "points": [{"arc": arc}] * (transients // 2), "transients": transients, "cpu_seconds": seconds}))
    for name in ("capacitance", "current"):
        (folder / "runs" / f"cell.tt_025C_1v80.plain.output_{name}").mkdir()
        (folder / "runs" / f"cell.tt_025C_1v80.plain.output_{name}" / "result.json").write_text(
            json.dumps({"cpu_seconds": 2.0}))


def test_the_cost_of_each_arc_comes_from_the_units_that_ran_it(tmp_path):
    _unit_results(tmp_path)
    unit = {"cell": "cell", "corner": "tt_025C_1v80", "arcs": [{"name": "A->Y"}, {"name": "B->Y"}]}
    lines = cp._costs([unit], tmp_path)
    assert lines[2:] == ["| cell | A->Y | 4 | 3.0 | 2.0 |", "| cell | B->Y | 6 | 5.0 | 2.0 |"]


def test_the_cost_without_unit_results_fails(tmp_path):
    unit = {"cell": "cell", "corner": "tt_025C_1v80", "arcs": [{"name": "A->Y"}]}
    with pytest.raises(cp.PlaybackError, match="no characterisation unit results"):
        cp._costs([unit], tmp_path)


def test_the_cost_joins_the_units_of_one_cells_pins(tmp_path):
    _unit_results(tmp_path)
    cell = {"cell": "cell", "corner": "tt_025C_1v80", "folder": "f",
            "arcs": [{"name": "A->Y", "pin": "A"}, {"name": "B->Y", "pin": "B"}]}
    lines = cp._costs(playback.by_pin([cell]), tmp_path)
    assert lines[2:] == ["| cell | A->Y | 4 | 3.0 | 2.0 |", "| cell | B->Y | 6 | 5.0 | 2.0 |"]


# the first hold of a playback point

@pytest.mark.parametrize("edges, slew, c1, c2, settling", [
    # the 1 fF trajectory of the first table last lies outside its band at 40 ps
    (("rise",), 100 * PS, 0.5 * FF, 0.5 * FF, 40 * PS),
    # past the heaviest trajectory: its 60 ps grown by 6 fF over 3 fF
    (("rise",), 100 * PS, 5.0 * FF, 1.0 * FF, 120 * PS),
    # between slews both tables count, and the 3 fF trajectories of each last leave their band at 60 ps
    (("rise",), 250 * PS, 1.5 * FF, 0.5 * FF, 60 * PS),
    # measured against the low rail, the 1 fF trajectory is still away from it at 60 ps
    (("fall",), 100 * PS, 0.5 * FF, 0.5 * FF, 60 * PS),
    # the longer of the two edges stands
    (("rise", "fall"), 100 * PS, 0.5 * FF, 0.5 * FF, 60 * PS),
])
def test_the_first_hold_by_hand(edges, slew, c1, c2, settling):
    point = {"slew": slew, "c1": c1, "r": 1000.0, "c2": c2}
    full = 200 * PS
    expected = full + driver.HOLD_SETTLING * settling + 6 * 1000.0 * c2
    assert driver.first_hold({edge: SOURCE for edge in edges}, point, full) == pytest.approx(expected, rel=1e-12)


def test_the_solver_reads_past_every_edge_of_a_table_as_its_edge():
    times, voltages = np.array([0.0, 1.0, 3.0]), np.array([-1.0, 0.5, 2.0])
    values = np.array([[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 11.0, 8.0]])
    read = driver.Table(times, voltages, values).reader()

    def bilinear(time, volts):
        column, row = min(int(np.searchsorted(times, time, side="right")) - 1, 1), \
            min(int(np.searchsorted(voltages, volts, side="right")) - 1, 1)
        column, row = max(column, 0), max(row, 0)
        share = min(max((time - times[column]) / (times[column + 1] - times[column]), 0.0), 1.0)
        low, high = (values[column, row + side] + share * (values[column + 1, row + side] - values[column, row + side])
                     for side in (0, 1))
        place = (volts - voltages[row]) / (voltages[row + 1] - voltages[row])
        if place < 0.0 or place > 1.0:
            return (low if place < 0.0 else high), 0.0
        return low + place * (high - low), (high - low) / (voltages[row + 1] - voltages[row])

    # off the grid, in the last interval of each axis, and before and past every edge
    for time in (-0.5, 0.4, 2.2, 3.0, 4.5):
        for volts in (-3.0, -1.0, 0.1, 1.7, 2.0, 2.6):
            assert read(time, volts) == pytest.approx(bilinear(time, volts), rel=1e-15)
    # by hand in the last interval of both: rows 9.4 and 6.8 at a share of 0.6, 0.8 of the way between
    assert read(2.2, 1.7) == pytest.approx((9.4 + 0.8 * (6.8 - 9.4), (6.8 - 9.4) / 1.5))
