from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from kuwirecalc.rc import rcnet, rctree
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
    assert {spec[1] for spec in rcnet.FIXED_SET} == {"uniform", "tapered", "tree", "loops"}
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


# the fixed set against ngspice

@pytest.mark.spice
def test_fixed_set_within_the_bound(tmp_path):
    results, _ = rcnet.run(tmp_path)
    assert len({result["network"] for result in results}) == len(rcnet.FIXED_SET)
    missed = rcnet.misses(results)
    assert not missed, "\n".join(f"{error.network}, {error.drive}, {error.quantity} at {error.node}: "
                                 f"{error.value:.6g} s against {error.reference:.6g} s" for error in missed[:20])
