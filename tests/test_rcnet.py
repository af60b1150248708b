import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES
from kuwirecalc.rc import mna, moments, rcnet, rctree
from kuwirecalc.cli import main

REPORT = Path(__file__).parent.parent / "reports" / "solver.md"


def _error(reference, value, node="n1"):
    return rcnet.Error("net", "step", node, "delay", reference, value)


# the bound

def test_bound_share_with_a_case_just_past_it():
    assert _error(100e-12, 100e-12 + 0.999e-12).within
    assert not _error(100e-12, 100e-12 + 1.001e-12).within
    assert not _error(100e-12, 100e-12 - 1.001e-12).within


def test_bound_floor_with_a_case_just_past_it():
    assert _error(5e-12, 5e-12 + 0.199e-12).within
    assert not _error(5e-12, 5e-12 + 0.201e-12).within
    assert not _error(5e-12, 5e-12 - 0.201e-12).within


def test_worst_in_both_orders():
    small, large_negative, medium = _error(1.0, 1.01, "a"), _error(1.0, 0.9, "b"), _error(1.0, 1.05, "c")
    assert rcnet.worst([small, large_negative, medium]).node == "b"
    assert rcnet.worst([medium, large_negative, small]).node == "b"
    assert rcnet.worst([medium, small]).node == "c"
    assert rcnet.worst([small, medium]).node == "c"


def test_median_and_worst_of_nothing_fail():
    assert rcnet.median([_error(1.0, 1.1), _error(1.0, 0.7), _error(1.0, 1.2)]) == pytest.approx(0.2)
    with pytest.raises(rcnet.CheckError, match="no errors"):
        rcnet.worst([])
    with pytest.raises(rcnet.CheckError, match="no errors"):
        rcnet.median([])


def _result(reference, value):
    return {"network": "net", "drive": "step", "nodes": ["n0", "n1"],
            "ngspice": {"delay": np.array(reference), "slew": np.array(reference)},
            "solver": {"delay": np.array(value), "slew": np.array(value)}}


def test_errors_refuse_figures_that_cannot_be_compared():
    assert len(rcnet.errors([_result([1e-12, 2e-12], [1e-12, 2e-12])], "solver")) == 4
    for reference, value in (([1e-12, 0.0], [1e-12, 1e-12]), ([1e-12, 1e-12], [1e-12, np.nan])):
        with pytest.raises(rcnet.CheckError, match="cannot be compared"):
            rcnet.errors([_result(reference, value)], "solver")


def test_tighter_run_names_whose_gap_it_is():
    error = _error(100e-12, 100.5e-12)
    assert "ngspice's" in rcnet._whose(error, 100.49e-12)
    assert "our solver's" in rcnet._whose(error, 100.3e-12)


# ngspice's measurements

def test_measures_are_read_per_node():
    lines = ["stdout Doing analysis at TEMP = 27.000000",
             "stdout d_n0                =  1.059627e-10 targ=  1.059627e-10 trig=  0.000000e+00",
             "stdout s_n0                =  3.675281e-10 targ=  4.626424e-10 trig=  9.511427e-11"]
    delay, slew = rcnet.parse_measures(lines, ["n0"], "case")
    assert (delay[0], slew[0]) == (1.059627e-10, 3.675281e-10)
    with pytest.raises(rcnet.CheckError, match="case: ngspice gave no d_n1, s_n1"):
        rcnet.parse_measures(lines, ["n0", "n1"], "case")
    with pytest.raises(rcnet.CheckError, match="measured s_n0 as 'failed'"):
        rcnet.parse_measures(lines[:2] + ["stdout s_n0 = failed"], ["n0"], "case")


def test_deck_reads_back_as_the_generated_network(tmp_path):
    spec = next(spec for spec in rcnet.FIXED_SET if spec[0] == "loops_30")
    network = rcnet.network(spec, 20e-12)
    path = tmp_path / "deck.sp"
    path.write_text(rcnet.deck(network, "ramp 20 ps", 1e-9))
    read = rctree.read(path)
    assert read.resistors == network.resistors and read.capacitors == network.capacitors
    text = path.read_text()
    assert ".tran 1e-15 1e-09 0 5e-13 uic" in text
    assert ".meas tran d_n29 trig at=1e-11 targ v(n29) val=0.9 rise=1" in text
    assert ".meas tran s_n29 trig v(n29) val=0.36 rise=1 targ v(n29) val=1.44 rise=1" in text


def test_fixed_set_spans_the_plan():
    names = [spec[0] for spec in rcnet.FIXED_SET]
    sizes = [spec[2] for spec in rcnet.FIXED_SET]
    assert len(set(names)) == len(names) and 35 <= len(names) <= 45
    assert min(sizes) == 2 and max(sizes) == 2000
    assert {spec[1] for spec in rcnet.FIXED_SET} == {"uniform", "tapered", "tree", "loops", "branches"}
    for spec in rcnet.FIXED_SET:
        assert len(rcnet.network(spec, 20e-12).nodes) == spec[2]
    assert rcnet.TIMED in names and rcnet.network(rcnet.FIXED_SET[names.index(rcnet.TIMED)], 0.0).is_tree()


# the command

def test_rc_command_prints_every_node(capsys):
    assert main(["rc", str(CASES / "rc_tree.sp")]) == 0
    out = capsys.readouterr().out
    for node in ("a", "b", "c1", "d1", "d2"):
        assert any(line.split()[:1] == [node] and len(line.split()) == 7 for line in out.splitlines())
    # Elmore at the driver node is the source resistance times the whole capacitance: 2 kohm by 7.67 fF
    line = next(line for line in out.splitlines() if line.split()[:1] == ["a"])
    assert float(line.split()[2]) == pytest.approx(15.34, abs=1e-4)
    assert "pi model" in out


def test_rc_command_on_a_garbled_deck_fails(tmp_path, capsys):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nvin in 0 dc 1\nr1 in a 1k\nc1 a 0 1q\n")
    assert main(["rc", str(deck)]) == 1
    assert "line 4: '1q' is not a number" in capsys.readouterr().err


# the committed report

def test_report_holds_every_method_and_the_run_time():
    text = REPORT.read_text()
    assert rcnet.COMMAND in text
    for method in rcnet.METHODS:
        for quantity in rcnet.QUANTITIES:
            assert f"| {method} | {quantity} |" in text
    assert "## Run time" in text and rcnet.TIMED in text
    assert "## Steps after a breakpoint" in text and "stiff_2" in text
    assert rcnet.SPEED_HEADING in text and rcnet.SPEED_COMMAND in text
    for spec in rcnet.SPEED_SET:
        assert f"| {spec[0]} ({spec[2]} nodes) |" in text


# the fixed set against ngspice

@pytest.mark.spice
def test_fixed_set_within_the_bound(tmp_path):
    results, _ = rcnet.run(tmp_path)
    assert len({result["network"] for result in results}) == len(rcnet.FIXED_SET)
    missed = rcnet.misses(results)
    assert not missed, "\n".join(f"{error.network}, {error.drive}, {error.quantity} at {error.node}: "
                                 f"{error.value:.6g} s against {error.reference:.6g} s" for error in missed[:20])


# the stiff pair

def test_stiff_pair_runs_under_the_ramps_alone_and_every_other_entry_under_every_drive():
    for spec in rcnet.FIXED_SET:
        expected = ["ramp 20 ps", "ramp 200 ps"] if spec[0] == "stiff_2" else list(rcnet.DRIVES)
        assert list(rcnet.drives(spec)) == expected


def test_an_entry_naming_an_unknown_drive_fails():
    spec = ("pair", "branches", 2, None, None, {"sections": ((1.0, 1e-15), (2.0, 1e-15)), "drives": ("ramp 2 ps",)})
    with pytest.raises(rcnet.CheckError, match="pair: no drive ramp 2 ps"):
        rcnet.drives(spec)


def test_branches_refuse_no_branch_and_elements_that_are_not_positive():
    source = rctree.drive(1.8, 20e-12)
    with pytest.raises(rctree.NetworkError, match="needs a branch"):
        rctree.branches("pair", (), source)
    for sections in (((1.0, 0.0), (1e5, 1e-12)), ((-1.0, 1e-18), (1e5, 1e-12))):
        with pytest.raises(rctree.NetworkError, match="must be positive"):
            rctree.branches("pair", sections, source)


def test_stiff_pair_against_each_branch_by_hand():
    # Each branch is one section on the source. The 1 aF branch follows the 20 ps ramp a time constant
    # late, so its delay is RC and its slew 60% of the ramp; the 1 pF branch is a section whose time
    # constant is far past the ramp.
    spec = next(spec for spec in rcnet.FIXED_SET if spec[0] == "stiff_2")
    network = rcnet.network(spec, 20e-12)
    assert network.source_resistors == [(0, 1.0), (1, 100e3)] and network.resistors == []
    span = mna.window(network, moments.elmore(moments.node_moments(network, 1)))
    timing = mna.timing(network, span, rcnet.MARKS)
    assert timing.delay[0] == pytest.approx(1e-18, rel=0, abs=1e-15)
    assert timing.slew[0] == pytest.approx(0.6 * 20e-12, rel=1e-4)

    tau, ramp = 100e3 * 1e-12, 20e-12

    def response(moment):
        if moment <= ramp:
            return (moment - tau * (1 - math.exp(-moment / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-moment / tau)

    at = [brentq(lambda moment: response(moment) - share, 0, 20 * tau, xtol=1e-22, rtol=1e-15)
          for share in rcnet.MARKS]
    assert timing.delay[1] == pytest.approx(at[0] - ramp / 2, rel=1e-4)
    assert timing.slew[1] == pytest.approx(at[2] - at[1], rel=1e-4)


# speed at equal accuracy

def test_gap_is_the_worst_share_of_the_bound_in_both_orders():
    reference = {"delay": np.array([100e-12, 10e-12]), "slew": np.array([200e-12, 50e-12])}
    # 0.5 ps over 100 ps is half the bound; 0.1 ps at 10 ps is half the 0.2 ps floor; 1 ps at 200 ps is half
    figures = {"delay": np.array([100.5e-12, 10.1e-12]), "slew": np.array([201e-12, 50e-12])}
    assert rcnet.gap("net", "step", ["a", "b"], reference, figures) == pytest.approx(0.5)
    worse = {"delay": np.array([100.5e-12, 10.3e-12]), "slew": np.array([201e-12, 50e-12])}
    assert rcnet.gap("net", "step", ["a", "b"], reference, worse) == pytest.approx(1.5)
    swapped = {"delay": np.array([100.9e-12, 10.1e-12]), "slew": np.array([201e-12, 50e-12])}
    assert rcnet.gap("net", "step", ["a", "b"], reference, swapped) == pytest.approx(0.9)
    with pytest.raises(rcnet.CheckError, match="not finite"):
        rcnet.gap("net", "step", ["a", "b"], reference, {**figures, "slew": np.array([np.nan, 50e-12])})


def _speed_result(gaps):
    runs = [{"run": "our solver", "seconds": 1.0, "points": 10, "gap": gaps[0]}]
    runs += [{"run": f"ngspice, span/{steps}", "steps": steps, "seconds": steps / 100, "points": steps, "gap": gap}
             for steps, gap in zip((250, 500, 1000, 2000), gaps[1:])]
    return {"network": "net", "nodes": 2, "drive": "step", "runs": runs}


def test_matched_takes_the_coarsest_step_at_our_gap_or_better():
    assert rcnet.matched(_speed_result([0.001, 0.007, 0.001, 0.0003, 0.0001]))["steps"] == 500
    assert rcnet.matched(_speed_result([0.001, 0.007, 0.0011, 0.0003, 0.0001]))["steps"] == 1000
    section = rcnet.speed_section([_speed_result([0.001, 0.007, 0.0011, 0.0003, 0.0001])], 1.0, 1)
    assert "| net | step | 1/1000 of the span | 10.000 | 1.000 | 10.0 |" in section
    assert "a gap of up to 1.1 times ours, and there ngspice takes 5.0 to 5.0 times our time" in section
    assert "lies within 0.0001 of the bound of the reference" in section
    # a finer step that happens to do worse is not taken over a coarser one that reaches
    assert rcnet.matched(_speed_result([0.001, 0.0009, 0.002, 0.0003, 0.0001]))["steps"] == 250
    assert rcnet.matched(_speed_result([0.0001, 0.007, 0.001, 0.0003, 0.0002])) is None
    section = rcnet.speed_section([_speed_result([0.0001, 0.007, 0.001, 0.0003, 0.0002])], 1.0, 1)
    assert "| net | step | none reaches our gap |" in section and rcnet.SPEED_COMMAND in section


# the report's sections

def test_rc_check_replaces_its_own_sections_and_keeps_the_others():
    old = ("# Transient solver against ngspice\n\nold\n\n## Errors against ngspice\n\nold\n\n## Run time\n\nold\n\n"
           f"{rcnet.SPEED_HEADING}\n\nspeed\n\n## Nonlinear nodes\n\nnonlinear\n")
    new = "# Transient solver against ngspice\n\nnew\n\n## Errors against ngspice\n\nnew\n\n## Run time\n\nnew\n"
    written = rcnet.with_report(old, new)
    assert written == new + f"\n{rcnet.SPEED_HEADING}\n\nspeed\n\n## Nonlinear nodes\n\nnonlinear\n"
    assert rcnet.with_report("", new) == new


def test_speed_section_goes_after_rc_checks_part_and_is_replaced_in_place():
    text = "# Title\n\nhead\n\n## Run time\n\ntimes\n\n## Nonlinear nodes\n\nnonlinear\n"
    first = rcnet.with_section(text, f"{rcnet.SPEED_HEADING}\n\none\n", rcnet.SPEED_HEADING)
    assert first == ("# Title\n\nhead\n\n## Run time\n\ntimes\n\n"
                     f"{rcnet.SPEED_HEADING}\n\none\n\n## Nonlinear nodes\n\nnonlinear\n")
    again = rcnet.with_section(first, f"{rcnet.SPEED_HEADING}\n\ntwo\n", rcnet.SPEED_HEADING)
    assert again == first.replace("one", "two")
    alone = rcnet.with_section("# Title\n\n## Run time\n\ntimes\n", f"{rcnet.SPEED_HEADING}\n\none\n",
                               rcnet.SPEED_HEADING)
    assert alone == f"# Title\n\n## Run time\n\ntimes\n\n{rcnet.SPEED_HEADING}\n\none\n"
