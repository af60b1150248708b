import math
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

import pytest

from kuwirecalc import ngspice
from kuwirecalc.cells import characterise as ch, grids, measure
from kuwirecalc.ngspice import run_units
from conftest import CASES
import spice_work

PS, FF = 1e-12, 1e-15


def _whole(arcs=None):
    arcs = arcs or [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": [{"B": 1}, {"B": 0}]},
                    {"pin": "B", "output": "Y", "sense": "negative_unate", "states": [{"A": 1}]}]
    return {"cell": "cell", "kind": "plain", "folder": "runs/cell", "arcs": arcs, "pairs": None, "label": "",
            "points": [(10 * PS, 1 * FF)]}


# splitting by cost

def test_a_unit_past_its_model_loads_is_split_by_interleaved_slews(monkeypatch):
    slews, loads = [1, 2, 3, 4, 5], [1, 2, 3, 4]
    # 20 points, 40 transients, at exactly UNIT_LOADS model loads stay one group
    monkeypatch.setattr(grids, "COSTS", {"plain": {"cell": ch.UNIT_LOADS / 40}})
    assert ch.slew_groups("cell", "plain", slews, loads) == [slews]
    # just past it, two groups that share slow and fast slews
    monkeypatch.setattr(grids, "COSTS", {"plain": {"cell": ch.UNIT_LOADS / 40 * 1.001}})
    assert ch.slew_groups("cell", "plain", slews, loads) == [[1, 3, 5], [2, 4]]
    # a kind or a cell with no measured cost is never split
    assert ch.slew_groups("cell", "extracted", slews, loads) == [slews]
    monkeypatch.setattr(grids, "COSTS", {})
    assert ch.slew_groups("cell", "plain", slews, loads) == [slews]


def test_units_cover_every_arc_and_side_state_once(monkeypatch):
    monkeypatch.setattr(grids, "COSTS", {"plain": {"cell": ch.UNIT_LOADS}})
    units = ch.split(_whole(), [10 * PS, 20 * PS], [1 * FF])
    assert [unit["pairs"] for unit in units] == [[(0, 0)]] * 2 + [[(0, 1)]] * 2 + [[(1, 0)]] * 2
    assert len({unit["folder"] for unit in units}) == len({unit["label"] for unit in units}) == 6
    assert sorted(point for unit in units[:2] for point in unit["points"]) == [(10 * PS, 1 * FF), (20 * PS, 1 * FF)]


# assembly

def _result(name, pairs, slews=(10 * PS,)):
    return {"unit": name, "points": [{"arc": arc, "state": state, "slew": slew, "load": 1 * FF, "rise": (1, 1),
                                      "fall": (1, 1)} for arc, state in pairs for slew in slews]}


def test_two_units_claiming_one_arc_and_side_state_fail_the_assembly():
    for first, second in (("one", "two"), ("two", "one")):
        with pytest.raises(ch.CharacteriseError, match=f"units {first} and {second} both claim arc A->Y "
                                                        r"\(negative_unate\) in side state \{'B': 0\}"):
            ch.assemble(_whole(), [_result(first, [(0, 1)]), _result(second, [(0, 1)])])


def test_units_of_one_arc_on_other_slews_assemble():
    points = ch.assemble(_whole(), [_result("one", [(0, 0)], [10 * PS]), _result("two", [(0, 0)], [20 * PS])])
    assert [point["slew"] for point in points] == [10 * PS, 20 * PS]


def test_a_unit_without_kept_edges_fails(tmp_path):
    whole = {**_whole(), "corner": "tt_025C_1v80", "kind": "plain", "netlist": "", "models": "", "process": "tt",
             "vdd": 1.8, "temp": 25, "ports": ["A", "B", "Y"], "inputs": ["A", "B"], "outputs": ["Y"],
             "thresholds": {}, "drivers": "cell.npz"}
    result = _result("one", [(0, 0), (0, 1), (1, 0)])
    with pytest.raises(ch.CharacteriseError, match="one: no kept edges"):
        ch.kept_waveforms(whole, result["points"], [result], [str(tmp_path)])


# the pool

def test_the_pool_takes_the_cores_of_the_affinity(monkeypatch):
    sizes = []

    class Recording(ProcessPoolExecutor):
        def __init__(self, max_workers, **options):
            sizes.append(max_workers)
            super().__init__(max_workers, **options)

    monkeypatch.setattr(ngspice, "ProcessPoolExecutor", Recording)
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {6, 7})
    results, _ = run_units(abs, [-1, -2, -3])
    assert results == [1, 2, 3] and sizes == [2]


# against ngspice

def test_the_step_rule_on_an_rc_section_with_a_long_hold(tmp_path):
    rc = 1e3 * 100e-15
    transition = rc * math.log(4)
    step = ch.print_step(transition, share=ch.STEP_SHARE)
    # a hold forty times the edge, so that the step rests at its largest for most of the run
    t2, stop = 40 * transition, 80 * transition
    [waves], _ = run_units(spice_work.rc_section_at, [(str(CASES / "rc_section.sp"), str(tmp_path / "log"),
                                                      step, t2, stop)], 1)
    marks = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, 1e-9, 1e-12)
    point = ch.measure_transient(waves["time"], waves["a"], waves["y"], waves["v_a#branch"], 1.8, marks,
                                 True, 1e-12, t2, stop)
    for edge in ("rise", "fall"):
        delay, slew = point[edge]
        assert delay == pytest.approx(rc * math.log(2), abs=0.05 * PS)
        assert slew == pytest.approx(transition, abs=0.05 * PS)


def _small_unit(kit, tmp_path, name, pairs):
    thresholds = measure.read_thresholds(kit.liberty("tt_025C_1v80"))
    facts = ch.cell_facts(kit, "sky130_fd_sc_hd__o2bb2a_1", "tt_025C_1v80")
    points = [(50 * PS, 2 * FF), (50 * PS, 6 * FF)]
    whole = ch.unit_for(kit, facts, "tt_025C_1v80", "plain", tmp_path / name, points, tmp_path / "netlists",
                        thresholds)
    return {**whole, "pairs": pairs}


def test_units_without_resets_match_resets_and_split_units(kit, tmp_path):
    # two side states of one arc and one state of another, so that the session changes both
    pairs = [(0, 0), (0, 1), (1, 0)]
    whole = _small_unit(kit, tmp_path, "whole", pairs)
    resets = _small_unit(kit, tmp_path, "resets", pairs)
    parts = [_small_unit(kit, tmp_path, f"part{number}", [pair]) for number, pair in enumerate(pairs)]
    context = get_context("spawn")
    with ProcessPoolExecutor(3, mp_context=context, max_tasks_per_child=1) as pool:
        found = pool.submit(ch.run, whole)
        reset = pool.submit(spice_work.unit_with_resets, resets)
        split = [pool.submit(ch.run, part) for part in parts]
        found, reset, split = found.result(), reset.result(), [part.result() for part in split]
    # a transient for each input edge
    assert found["loads"] == 1 and found["transients"] == reset["transients"] == 12

    # the same crossings with and without a reset between loads
    for ours, theirs in zip(found["points"], reset["points"]):
        for edge in ("rise", "fall"):
            assert ours[edge] == pytest.approx(theirs[edge], rel=1e-6)

    # split units assemble into the whole unit's points, and the side states differ
    assembled = {(p["arc"], p["state"], p["load"]): p for p in ch.assemble(whole, split)}
    for point in found["points"]:
        other = assembled[(point["arc"], point["state"], point["load"])]
        for edge in ("rise", "fall"):
            assert point[edge] == pytest.approx(other[edge], rel=1e-6)
    first, second = (next(p for p in found["points"] if (p["arc"], p["state"], p["load"]) == (0, state, 2 * FF))
                     for state in (0, 1))
    assert abs(first["rise"][0] - second["rise"][0]) > 0.1 * PS or abs(first["fall"][0] - second["fall"][0]) > 0.1 * PS


def test_an_edge_does_not_hang_on_the_hold_before_it(kit, tmp_path):
    # a221oi_2 A1 with B1 high, at a 1.29 ns input into its first load, where a stack node settles slowly
    thresholds = measure.read_thresholds(kit.liberty("tt_025C_1v80"))
    facts = ch.cell_facts(kit, "sky130_fd_sc_hd__a221oi_2", "tt_025C_1v80")
    slews, loads = grids.grid(facts.name, thresholds)
    whole = ch.unit_for(kit, facts, "tt_025C_1v80", "plain", tmp_path / "a", [(slews[11], loads[0])],
                        tmp_path / "netlists", thresholds)
    arc = next(index for index, found in enumerate(whole["arcs"]) if found["pin"] == "A1")
    state = next(index for index, found in enumerate(whole["arcs"][arc]["states"]) if found["B1"] == 1)
    [short, long], _ = run_units(spice_work.point_with_hold, [(whole, arc, state, 1e-9), (whole, arc, state, 16e-9)], 2)
    for edge in ("rise", "fall"):
        assert short[edge] == pytest.approx(long[edge], rel=1e-4)
