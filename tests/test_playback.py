import pytest

from kuwirecalc.stage import playback


def test_off_grid_points_lie_inside_three_intervals():
    index = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
    # six intervals: the third, the fifth and the last
    assert playback.off_grid(index, 0.4) == pytest.approx([4.0 + 1.6, 16.0 + 6.4, 32.0 + 12.8])


def test_off_grid_on_a_short_index_keeps_each_interval_once():
    assert playback.off_grid([1.0, 2.0, 3.0], 0.5) == pytest.approx([1.5, 2.5])


def test_lumped_points_reach_twice_the_last_load():
    points = playback.lumped_points([1.0, 2.0, 3.0, 4.0], [10.0, 20.0, 40.0, 80.0])
    loads = sorted({load for _, load in points})
    slews = sorted({slew for slew, _ in points})
    assert loads[-1] == 160.0 and loads[-2] == pytest.approx(40.0 + 0.6 * 40.0)
    assert slews == pytest.approx([2.4, 3.4])
    assert len(points) == len(slews) * len(loads)


@pytest.mark.parametrize("figures, expected", [
    ([(10e-12, 30e-12), (12e-12, 20e-12)], (12e-12, 30e-12)),
    ([(12e-12, 20e-12), (10e-12, 30e-12)], (12e-12, 30e-12)),
])
def test_slowest_takes_delay_and_slew_each_on_its_own(figures, expected):
    assert tuple(playback.slowest(figures)) == pytest.approx(expected)


@pytest.mark.parametrize("figures", [[None, (1e-12, 2e-12)], [], [(float("nan"), 1e-12)]])
def test_slowest_of_a_missing_figure_fails(figures):
    with pytest.raises(playback.PlaybackError):
        playback.slowest(figures)


def error(value, reference=100e-12, kind="lumped", quantity="delay", cell="sky130_fd_sc_hd__inv_1"):
    return playback.Error(cell, "A->Y negative_unate", "rise", kind, kind, 50e-12, 5e-15, quantity, "near",
                          reference, value)


@pytest.mark.parametrize("value, within", [(104.99e-12, True), (105.01e-12, False), (94.99e-12, False)])
def test_the_bound_just_inside_and_past_five_percent(value, within):
    assert error(value).within is within


@pytest.mark.parametrize("value, within", [(11.99e-12, True), (12.01e-12, False), (7.99e-12, False)])
def test_the_bound_just_inside_and_past_two_picoseconds(value, within):
    assert error(value, reference=10e-12).within is within


def test_the_budget_share():
    assert error(103e-12).share(playback.BUDGET_SHARE) == pytest.approx(1.5)
    assert error(103e-12).share() == pytest.approx(0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = [error(103e-12), error(96e-12, quantity="slew")][::order]
    assert playback.worst(found).quantity == "slew"


def test_worst_of_nothing_fails():
    with pytest.raises(playback.PlaybackError):
        playback.worst([])


def test_misses_gate_lumped_loads_only():
    found = [error(110e-12), error(110e-12, kind="pi"), error(101e-12)]
    failures = [playback.Failure("c", "A->Y negative_unate", "fall", kind, kind, 50e-12, 5e-15, "no ramp")
                for kind in ("lumped", "pi")]
    missed, unfitted = playback.misses(found, failures)
    assert [(item.kind, item.value) for item in missed] == [("lumped", 110e-12)]
    assert [item.kind for item in unfitted] == ["lumped"]


def planned(states=2, kind="lumped", failures=None):
    point = {"kind": kind, "label": kind, "slew": 50e-12, "c1": 5e-15, "r": 1.0, "c2": 0.0,
             "drivers": {f"{edge}_{fit}": (1e3, 1e-12, 10e-12) for edge in ("rise", "fall")
                         for fit in ("delay", "slew")},
             "failures": failures or {}, "ceff": {}}
    arc = {"name": "A->Y negative_unate", "sense": "negative_unate", "states": [{}] * states, "points": [point]}
    return [{"cell": "sky130_fd_sc_hd__inv_1", "arcs": [arc]}]


def measured(cell, model):
    sides = lambda figure: {"near": figure, "far": figure}
    return {"cell": {edge: sides(cell[edge]) for edge in ("rise", "fall")},
            "model": {f"{edge}_{fit}": sides(model[edge]) for edge in ("rise", "fall") for fit in ("delay", "slew")}}


def test_compare_holds_the_driver_to_the_slowest_state():
    model = {"rise": (20e-12, 30e-12), "fall": (15e-12, 25e-12)}
    results = [{"points": [
        {"arc": 0, "state": 0, "point": 0, **measured({"rise": (19e-12, 31e-12), "fall": (15e-12, 20e-12)}, model)},
        {"arc": 0, "state": 1, "point": 0, **measured({"rise": (18e-12, 33e-12), "fall": (16e-12, 26e-12)}, model)},
    ]}]
    errors, failures, loops = playback.compare(planned(), results)
    figures = {(item.edge, item.quantity): (item.value, item.reference) for item in errors}
    assert figures[("rise", "delay")] == pytest.approx((20e-12, 19e-12))
    assert figures[("rise", "slew")] == pytest.approx((30e-12, 33e-12))
    assert figures[("fall", "delay")] == pytest.approx((15e-12, 16e-12))
    assert figures[("fall", "slew")] == pytest.approx((25e-12, 26e-12))
    assert len(errors) == 4 and failures == [] and loops == []


def test_compare_with_a_missing_side_state_fails():
    model = {"rise": (20e-12, 30e-12), "fall": (15e-12, 25e-12)}
    results = [{"points": [{"arc": 0, "state": 0, "point": 0,
                             **measured({"rise": (19e-12, 31e-12), "fall": (15e-12, 20e-12)}, model)}]}]
    with pytest.raises(playback.PlaybackError, match="1 results for 2 side states"):
        playback.compare(planned(), results)


def test_compare_with_an_uncrossed_edge_fails():
    model = {"rise": (20e-12, 30e-12), "fall": (15e-12, 25e-12)}
    entry = measured({"rise": (19e-12, 31e-12), "fall": (15e-12, 20e-12)}, model)
    entry["cell"]["fall"]["near"] = None
    results = [{"points": [{"arc": 0, "state": 0, "point": 0, **entry}]}]
    with pytest.raises(playback.PlaybackError, match="no crossing"):
        playback.compare(planned(states=1), results)


def test_a_point_with_no_driver_is_a_failure():
    model = {"rise": (20e-12, 30e-12), "fall": (15e-12, 25e-12)}
    results = [{"points": [{"arc": 0, "state": 0, "point": 0,
                             **measured({"rise": (19e-12, 31e-12), "fall": (15e-12, 20e-12)}, model)}]}]
    errors, failures, _ = playback.compare(planned(states=1, failures={"fall": "no ramp fits"}), results)
    assert [failure.edge for failure in failures] == ["fall"]
    assert {item.edge for item in errors} == {"rise"}


@pytest.mark.spice
def test_the_deck_plays_the_solved_driver_back(kit, tmp_path):
    """ngspice's run of the drivers in the deck against their closed forms, on one lumped and one pi load."""
    from pathlib import Path

    from kuwirecalc.cells import liberty
    from kuwirecalc.ngspice import run_units
    from kuwirecalc.rc.moments import PiModel
    from kuwirecalc.stage import ceff, driver

    root = Path(__file__).resolve().parent.parent
    path = tmp_path / "plain.lib"
    path.write_text(liberty.assemble(root / "lib" / "plain" / "tt_025C_1v80"))
    cell = "sky130_fd_sc_hd__inv_1"
    library = driver.read(path, [cell])
    units = playback.plan(library, [cell], "tt_025C_1v80", tmp_path, kit, lambda line: None)
    arc = units[0]["arcs"][0]
    lumped = next(point for point in arc["points"] if point["kind"] == "lumped")
    resistive = next(point for point in arc["points"] if point["label"] == "long li1")
    arc["points"] = [lumped, resistive]
    results, _ = run_units(playback.run, units, 1)
    figures = {entry["point"]: entry["model"] for entry in results[0]["points"]}
    for edge in driver.EDGES:
        tables = driver.lookup(library, cell, arc["name"], edge)
        solved = driver.thevenin(tables, lumped["slew"], lumped["c1"])
        delay, slew = figures[0][f"{edge}_delay"]["near"]
        assert delay == pytest.approx(solved.delay, abs=0.1e-12)
        assert slew == pytest.approx(solved.slew, abs=0.1e-12)

        rd, t0, dt = resistive["drivers"][f"{edge}_delay"]
        response = ceff.pi_response(rd, PiModel(resistive["c1"], resistive["r"], resistive["c2"]), dt)
        near = ceff.crossing_time(response.near, tables.marks.delay, dt + rd * resistive["c1"])
        far = ceff.crossing_time(response.far, tables.marks.delay, dt + rd * resistive["c1"])
        assert figures[1][f"{edge}_delay"]["near"][0] == pytest.approx(t0 + near, abs=0.1e-12)
        assert figures[1][f"{edge}_delay"]["far"][0] == pytest.approx(t0 + far, abs=0.1e-12)


def test_the_report_names_each_arc_and_its_worst(tmp_path):
    from conftest import CASES
    from kuwirecalc.stage import driver

    library = driver.read(CASES / "driver_arc.lib")
    units = planned(states=1)
    units[0].update(cell="case_inv", corner="tt_025C_1v80")
    pi_point = dict(units[0]["arcs"][0]["points"][0], kind="pi", label="short li1", c1=1e-15, r=700.0, c2=2e-15,
                    ceff={f"{edge}_{fit}": (2e-15, 3) for edge in ("rise", "fall") for fit in ("delay", "slew")})
    units[0]["arcs"][0]["points"].append(pi_point)
    model = {"rise": (20e-12, 30e-12), "fall": (15e-12, 25e-12)}
    results = [{"transients": 2, "cpu_seconds": 3.0, "loads": 1, "points": [
        {"arc": 0, "state": 0, "point": 0, **measured({"rise": (19e-12, 31e-12), "fall": (15e-12, 20e-12)}, model)},
        {"arc": 0, "state": 0, "point": 1, **measured({"rise": (18e-12, 33e-12), "fall": (16e-12, 26e-12)}, model)},
    ]}]
    errors, failures, loops = playback.compare(units, results)
    text = playback.report(units, results, errors, failures, loops, library, 10.0, 2)
    assert "| case_inv | A->Y negative_unate | fall | 1 | +0.00% (+0.00 ps) | +25.00% (+5.00 ps) | 2.50 | 2.50 |" in text
    assert "| case_inv | short li1 | +11.11% (+2.00 ps) | -9.09% (-3.00 ps) |" in text
    assert "loops took 3 to 3 iterations" in text
    assert "3 of 4 figures are within the bound" in text


def test_a_lumped_plan_has_no_resistive_point(kit, tmp_path):
    from pathlib import Path

    from kuwirecalc.cells import liberty
    from kuwirecalc.stage import driver

    root = Path(__file__).resolve().parent.parent
    path = tmp_path / "plain.lib"
    path.write_text(liberty.assemble(root / "lib" / "plain" / "tt_025C_1v80"))
    cell = "sky130_fd_sc_hd__nand2_1"
    library = driver.read(path, [cell])
    for resistive, kinds in ((False, {"lumped"}), (True, {"lumped", "pi"})):
        units = playback.plan(library, [cell], "tt_025C_1v80", tmp_path, kit, lambda line: None, resistive)
        assert {point["kind"] for arc in units[0]["arcs"] for point in arc["points"]} == kinds
        assert [arc["name"] for arc in units[0]["arcs"]] == ["A->Y negative_unate", "B->Y negative_unate"]


def test_an_arc_name_takes_both_senses_and_only_that_pin(kit):
    from kuwirecalc.cells.characterise import cell_facts

    facts = cell_facts(kit, "sky130_fd_sc_hd__xor2_4", "tt_025C_1v80")
    chosen = playback.chosen_arcs(facts, ["A->X"])
    assert sorted((arc.pin, arc.sense) for arc in chosen) == [("A", "negative_unate"), ("A", "positive_unate")]
    assert len(playback.chosen_arcs(facts, [])) == 4


def test_an_arc_that_the_cell_lacks_fails(kit):
    from kuwirecalc.cells.characterise import cell_facts

    facts = cell_facts(kit, "sky130_fd_sc_hd__xor2_4", "tt_025C_1v80")
    with pytest.raises(playback.PlaybackError, match="has no arc C->X"):
        playback.chosen_arcs(facts, ["C->X"])


def test_by_pin_gives_each_input_pin_its_own_unit():
    arcs = [{"name": name, "pin": name[0]} for name in ("A->X negative_unate", "B->X negative_unate",
                                                          "A->X positive_unate", "B->X positive_unate")]
    units = [{"cell": "xor", "corner": "tt", "folder": "build/playback/xor", "arcs": arcs},
             {"cell": "inv", "corner": "tt", "folder": "build/playback/inv", "arcs": [{"name": "A->Y", "pin": "A"}]}]
    split = playback.by_pin(units)
    assert [(unit["cell"], unit["pin"]) for unit in split] == [("xor", "A"), ("xor", "B"), ("inv", "A")]
    assert [arc["name"] for arc in split[1]["arcs"]] == ["B->X negative_unate", "B->X positive_unate"]
    assert len({unit["folder"] for unit in split}) == 3
    assert units[0]["arcs"] == arcs
