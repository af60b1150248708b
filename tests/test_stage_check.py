import pytest

from conftest import CASES
from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.ngspice import SpiceError
from kuwirecalc.stage import stage_check as check

PS = 1e-12
MARKS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, 1e-9, 1e-12)


# the nets file

def test_the_committed_nets_read_back():
    nets = check.read_nets(CASES / "nets.toml")
    assert len(nets) == 48
    drivers = {item.driver.split("__")[-1] for item in nets}
    assert drivers == {"nand3_1", "xor2_4", "buf_8"}
    assert sum(1 for item in nets if item.topology.length == 0) == 6
    assert sum(1 for item in nets if item.topology.branches) == 15
    # a zero-length branch at the end of a trunk, carrying a pin
    assert any(branch.length == 0 and branch.at == item.topology.trunk and
               any(entry.end == branch.name for entry in item.sinks)
               for item in nets for branch in item.topology.branches)
    assert {item.layer for item in nets} == {"li1", "met1", "met2", "met3"}


def test_the_held_out_nets_follow_the_sample_and_cover_every_arc():
    sample, held_out = check.read_sets(CASES / "nets.toml")
    assert [item.name for item in sample] == [f"n{number:02d}" for number in range(1, 49)]
    assert len(held_out) >= 150 and check.read_nets(CASES / "nets.toml", held_out=True) == sample + held_out
    arcs = {(item.driver.split("__")[-1], item.pin, item.sense) for item in held_out}
    assert len(arcs) == 24 and {cell for cell, _, _ in arcs} == {
        "nand3_1", "a221oi_2", "mux2i_1", "o2bb2a_1", "xor2_4", "buf_8", "inv_1", "nand2_1"}
    assert ("mux2i_1", "S", "positive_unate") in arcs and ("mux2i_1", "S", "negative_unate") in arcs
    lengths = [item.topology.length for item in held_out]
    assert min(lengths) == 0 and 1500 < max(lengths) <= 2000
    assert max(item.topology.length for item in held_out if item.layer == "li1") <= 200
    fanouts = [sum(entry.count for entry in item.sinks) for item in held_out]
    assert min(fanouts) == 1 and max(fanouts) == 16
    # every input slew lies off the slew grid of its driver's tables
    grid = (10, 23.1, 53.1, 87.8, 122.5, 202.4, 282.3, 466.5, 650.7, 862.9, 1075, 1288, 1500)
    grids = {"buf_8": (10, 28.2, 79.4, 151.5, 223.6, 426.8, 630, 1202, 1774.8), "a221oi_2": grid + (374.4,)}
    assert all(min(abs(item.slew * 1e12 - point) / point
                   for point in grids.get(item.driver.split("__")[-1], grid)) > 0.01 for item in held_out)
    # trees whose branches differ in length
    assert sum(1 for item in held_out if len({branch.length for branch in item.topology.branches}) > 1) >= 40


def test_the_generator_writes_the_committed_nets(tmp_path, monkeypatch):
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_nets", CASES / "make_nets.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    monkeypatch.setattr(generator, "OUT", tmp_path / "nets.toml")
    generator.main()
    assert (tmp_path / "nets.toml").read_bytes() == (CASES / "nets.toml").read_bytes()


def test_chosen_nets_keep_the_files_order_and_refuse_an_unknown_name():
    nets = check.read_nets(CASES / "nets.toml")
    assert [item.name for item in check.chosen_nets(nets, ["n19", "n01"])] == ["n01", "n19"]
    assert check.chosen_nets(nets, []) == nets
    with pytest.raises(check.CheckError, match="no net n99"):
        check.chosen_nets(nets, ["n01", "n99"])


NET = ('[[net]]\nname = "n1"\ndriver = "nand3_1"\npin = "A"\ninput_slew = "50ps"\nlayer = "met1"\n'
       'length = "100um"\nfanout = ["nand3_1:A*2"]\n')


@pytest.mark.parametrize("text, message", [
    (NET.replace('layer = "met1"\n', ""), "missing keys \\['layer'\\]"),
    (NET + 'colour = "red"\n', "unknown keys \\['colour'\\]"),
    (NET + NET, "the names n1 are used twice"),
    (NET.replace('"50ps"', '"50"'), "not a number with a unit of s"),
    (NET.replace('"100um"', '"-100um"'), "not negative"),
    (NET + "[other]\n", "not \\[.other.\\]"),
    ("[[net\n", "nets.toml"),
    ("", "holds"),
    (NET + NET.replace("[[net]]", "[[held_out]]"), "the names n1 are used twice"),
    (NET + NET.replace("[[net]]", "[[heldout]]").replace("n1", "n2"), "not \\['heldout'\\]"),
    (NET + 'held_out = 3\n', "unknown keys \\['held_out'\\]"),
    ('held_out = 3\n' + NET, "held_out must be an array of tables"),
    (NET + NET.replace("[[net]]", "[held_out]").replace("n1", "n2"), "held_out must be an array of tables"),
    (NET.replace("[[net]]", "[[held_out]]"), "holds \\[\\[net\\]\\] tables and"),
    (NET + NET.replace("[[net]]", "[[held_out]]").replace('"50ps"', '"fast"'), "\\[\\[held_out\\]\\] 1"),
])
def test_a_missing_or_garbled_net_fails(tmp_path, text, message):
    path = tmp_path / "nets.toml"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.read_nets(path)


def test_the_held_out_nets_are_read_only_when_asked_for(tmp_path):
    path = tmp_path / "nets.toml"
    path.write_text(NET + NET.replace("[[net]]", "[[held_out]]").replace("n1", "n2"))
    assert [item.name for item in check.read_nets(path)] == ["n1"]
    assert [item.name for item in check.read_nets(path, held_out=True)] == ["n1", "n2"]


def test_a_missing_nets_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no such file"):
        check.read_nets(tmp_path / "nets.toml")


# the reference deck

def _net(sense):
    return {"index": 0, "name": "n1", "thresholds": vars(MARKS), "vdd": 1.8, "sense": sense, "slew": 60 * PS,
            "pin": "A", "states": {"rise": {"B": 1}, "fall": {"B": 0}}, "output": "Y", "driver": "cell",
            "ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "nodes": ["n0", "t1_1"],
            "resistors": [(0, 1, 100.0)], "capacitors": [(0, 1e-15), (1, 1e-15)],
            "sinks": [{"cell": "rx", "pin": "A", "count": 2, "node": 1, "state": {}, "ports": ["A", "VGND", "Y"],
                       "outputs": ["Y"], "load": 5e-15}]}


def test_a_copy_of_an_inverting_driver_moves_its_input_the_other_way():
    lines, measures = check.copy_lines(_net("negative_unate"), "rise")
    # the output rises on a falling input: 1.8 V down to 0 over 60 ps / 0.6
    assert lines[1] == "v_in0r in0r 0 pwl(0 1.8 5e-11 1.8 1.5e-10 0.0)"
    assert lines[2] == "xd0r in0r high VGND VNB VPB VPWR w0r_n0 cell"
    assert sum(line.startswith("xr0r_0_") for line in lines) == 2
    assert measures == [".meas tran r_0r TRIG v(in0r) VAL=0.9 FALL=1 TARG v(w0r_n0) VAL=0.9 RISE=1",
                        ".meas tran d_0r_0 TRIG v(in0r) VAL=0.9 FALL=1 TARG v(w0r_t1_1) VAL=0.9 RISE=1",
                        ".meas tran s_0r_0 TRIG v(w0r_t1_1) VAL=0.36 RISE=1 TARG v(w0r_t1_1) VAL=1.44 RISE=1"]
    _, falling = check.copy_lines(_net("positive_unate"), "fall")
    assert falling[0].endswith("TRIG v(in0f) VAL=0.9 FALL=1 TARG v(w0f_n0) VAL=0.9 FALL=1")
    assert falling[1].endswith("TRIG v(in0f) VAL=0.9 FALL=1 TARG v(w0f_t1_1) VAL=0.9 FALL=1")
    assert falling[2].endswith("TRIG v(w0f_t1_1) VAL=1.44 FALL=1 TARG v(w0f_t1_1) VAL=0.36 FALL=1")


class Session:
    """Prints scripted .meas lines for each transient, or fails."""

    def __init__(self, scripts):
        self.scripts = list(scripts)
        self.lines = []
        self.steps = []
        self.stops = []
        self.retried = 0

    def tran(self, step, stop):
        self.steps.append(step)
        self.stops.append(stop)
        script = self.scripts.pop(0)
        if isinstance(script, Exception):
            raise script
        self.lines = script

    def clear(self):
        pass


def _unit():
    net = {**_net("positive_unate"), "sinks": [_net("positive_unate")["sinks"][0]]}
    return {"name": "stage_01", "nets": [net], "step": 1 * PS, "stop": 3e-9}


def _printed(failed=(), slews=(-30e-12, -30e-12)):
    lines = []
    for edge, slew in zip("rf", slews):
        for name, value in ((f"r_0{edge}", 25e-12), (f"d_0{edge}_0", 40e-12), (f"s_0{edge}_0", slew)):
            lines.append(f"stderr .meas tran {name} trig ... failed!" if name in failed
                         else f"stdout {name}                 =  {value:e} targ=  1e-10 trig=  6e-11")
    return lines


def test_the_measurements_are_read_and_a_fall_slew_is_taken_as_its_size():
    found = check.reference(Session([_printed()]), _unit())
    assert found == [{"rise": [(40e-12, 30e-12)], "fall": [(40e-12, 30e-12)], "root": {"rise": 25e-12, "fall": 25e-12}}]


def test_a_driver_output_that_never_crosses_its_threshold_fails():
    session = Session([_printed({"r_0f"})] * (check.RETRIES + 1))
    with pytest.raises(check.CheckError, match="r_0f never crossed"):
        check.reference(session, _unit())


def test_a_failed_measurement_doubles_the_hold_and_then_passes():
    session = Session([_printed({"s_0f_0"}), _printed()])
    check.reference(session, _unit())
    assert session.stops == [3e-9, pytest.approx(check.INPUT_START + 2 * (3e-9 - check.INPUT_START))]


def test_a_reference_that_never_crosses_a_threshold_fails():
    session = Session([_printed({"d_0r_0"})] * (check.RETRIES + 1))
    with pytest.raises(check.CheckError, match="d_0r_0 never crossed"):
        check.reference(session, _unit())


def test_a_step_just_past_its_share_of_the_fastest_slew_is_refined_once():
    # 1/25 of the 30 ps slew is 1.2 ps, and the step is planned at 0.8 of that
    assert check.fine_enough(1.2 * PS, [30 * PS, 40 * PS]) and check.fine_enough(1.2 * PS, [40 * PS, 30 * PS])
    assert not check.fine_enough(1.21 * PS, [40 * PS, 30 * PS]) and not check.fine_enough(1.21 * PS, [30 * PS, 40 * PS])
    session = Session([_printed(slews=(-30e-12, -60e-12)), _printed()])
    check.reference(session, {**_unit(), "step": 1.21 * PS})
    assert session.steps == [1.21 * PS, pytest.approx(0.96 * PS)]
    assert session.stops == [3e-9, 3e-9]


def test_the_finest_step_is_fine_enough_for_any_slew():
    assert check.planned_step(10 * PS) == check.FINEST_STEP
    assert check.planned_step(30 * PS) == pytest.approx(0.96 * PS)
    assert check.fine_enough(check.FINEST_STEP, [1 * PS])
    assert not check.fine_enough(check.FINEST_STEP * 1.01, [1 * PS])


def test_a_failed_and_coarse_transient_doubles_the_hold_and_refines_the_step():
    session = Session([_printed({"d_0r_0"}), _printed()])
    check.reference(session, {**_unit(), "step": 2 * PS})
    assert session.steps == [2 * PS, pytest.approx(0.96 * PS)]
    assert session.stops == [3e-9, pytest.approx(check.INPUT_START + 2 * (3e-9 - check.INPUT_START))]


def test_a_step_that_stays_coarse_fails():
    # each transient measures a slew 0.7 of the last, under the 0.8 that the refined step allows for
    scripts = [_printed(slews=(-3e-9 * 0.7 ** attempt, -3e-9)) for attempt in range(check.RETRIES + 1)]
    with pytest.raises(check.CheckError, match="stayed coarser"):
        check.reference(Session(scripts), {**_unit(), "step": 200 * PS})


def _tables(delay, slew):
    from kuwirecalc.stage import driver
    return driver.EdgeTables("cell", "A->Y negative_unate", "rise", (10 * PS, 100 * PS), (1e-15, 10e-15), delay, slew,
                             driver.edge_marks(MARKS, "rise"))


def test_the_expected_time_scale_comes_from_the_tables_at_the_whole_load():
    # corners that all differ; the query lies off the grid in both axes
    tables = _tables(((20 * PS, 50 * PS), (30 * PS, 70 * PS)), ((10 * PS, 40 * PS), (16 * PS, 60 * PS)))
    slew, settling = check.expected(tables, 55 * PS, 5.5e-15, 2 * PS)
    assert slew == pytest.approx((10 + 40 + 16 + 60) / 4 * PS)
    assert settling == pytest.approx((20 + 50 + 30 + 70) / 4 * PS + slew + check.WIRE_SETTLING * 2 * PS)


def test_a_negative_extrapolation_is_taken_as_no_time():
    tables = _tables(((20 * PS, 50 * PS), (30 * PS, 70 * PS)), ((10 * PS, 40 * PS), (16 * PS, 60 * PS)))
    slew, settling = check.expected(tables, 1 * PS, -10e-15, 0.0)
    assert slew == 0.0 and settling == 0.0
    assert check.planned_step(slew) == check.FINEST_STEP


def test_a_garbled_table_fails():
    from kuwirecalc.cells.table import TableError
    with pytest.raises(TableError):
        check.expected(_tables(((20 * PS,),), ((10 * PS,),)), 55 * PS, 5.5e-15, 0.0)


def test_a_reference_deck_that_fails_in_ngspice_fails_the_check():
    with pytest.raises(SpiceError, match="singular matrix"):
        check.reference(Session([SpiceError("ngspice failed on 'tran': singular matrix")]), _unit())


def test_a_missing_measurement_is_no_pass():
    assert check.measured(["stdout d_0r_0 = 1e-11"], ["d_0r_0", "s_0r_0"]) == {"d_0r_0": 1e-11, "s_0r_0": None}


# comparison

def _error(value, reference=100 * PS, status="published", model="published", net="n1"):
    return check.Error(net, "cell", "A->Y negative_unate", "rise", "rx:A*1@trunk", model, status, "delay",
                       reference, value)


def test_a_figure_just_past_the_bound_misses_and_the_worst_is_taken_in_both_orders():
    # 5% of 100 ps is 5 ps; under 40 ps the 2 ps floor holds
    assert check.misses([_error(105.01 * PS), _error(104.99 * PS)]) == [_error(105.01 * PS)]
    assert check.misses([_error(12.01 * PS, 10 * PS)]) and not check.misses([_error(11.99 * PS, 10 * PS)])
    small, large = _error(103 * PS, net="a"), _error(96 * PS, net="b")
    assert check.worst([small, large]) == large and check.worst([large, small]) == large


def test_withheld_arcs_and_the_thevenin_figures_are_not_gated():
    errors = [_error(120 * PS, status="withheld"), _error(120 * PS, model="thevenin"), _error(101 * PS)]
    assert check.gated(errors) == [_error(101 * PS)]
    assert check.misses(errors) == []


def test_a_net_that_our_stage_cannot_estimate_is_a_failure():
    unit = _unit()
    results = [{"points": [{"rise": [(1e-11, 1e-11)], "fall": [(1e-11, 1e-11)]}],
                "ours": [{"error": "n1: sink rx:A*1@trunk: slew outside", "seconds": 0.1}]}]
    errors, failures = check.compare([unit], results)
    assert errors == [] and failures == [check.Failure("n1", "n1: sink rx:A*1@trunk: slew outside")]


def test_the_wire_delay_is_the_sinks_delay_less_the_driver_outputs():
    from kuwirecalc.stage import stage

    sink = stage.SinkFigures("rx:A*1@trunk", "t1_1", 101 * PS, 30 * PS, 99 * PS, 31 * PS, 16 * PS, 14 * PS, None)
    found = stage.EdgeResult("n1", "cell", "A->Y negative_unate", "fall", "published", None, (sink,), 0.1)
    results = [{"points": [{"rise": [(90 * PS, 30 * PS)], "fall": [(100 * PS, 30 * PS)],
                            "root": {"rise": 70 * PS, "fall": 85 * PS}}], "ours": [{"results": [found]}]}]
    errors = check.wire_errors([_unit()], results)
    assert [(error.model, error.edge, error.quantity) for error in errors] == [
        ("elmore", "fall", "wire delay"), ("d2m", "fall", "wire delay")]
    assert errors[0].reference == pytest.approx(15 * PS) and errors[0].value == pytest.approx(16 * PS)
    assert errors[1].value == pytest.approx(14 * PS)
    rows = check.result_rows(errors, {("cell", "A->Y negative_unate"): "inverting"}, {"n1"})
    assert {(row.set, row.arc_class) for row in rows} == {("held out", "inverting")}
    assert check.result_rows(errors, {("cell", "A->Y negative_unate"): "inverting"}, set())[0].set == "sample"


def test_no_figure_to_choose_from_fails():
    with pytest.raises(check.CheckError, match="no figure"):
        check.worst([])


# the zero-wire median

def _zero(ours, kit, inside=True, status="published"):
    point = {"inside": inside, "status": status, "kit": kit}
    if inside:
        point["ours"] = ours
    return point


def test_zero_wire_errors_leave_out_points_outside_and_withheld_arcs():
    points = [_zero((110 * PS, 50 * PS), (100 * PS, 40 * PS)), _zero((90 * PS, 40 * PS), (100 * PS, 50 * PS)),
              _zero(None, (1 * PS, 1 * PS), inside=False), _zero((1 * PS, 1 * PS), (2 * PS, 2 * PS), status="withheld")]
    found, outside, withheld = check.zero_errors([{"points": points}])
    assert found["delay"] == pytest.approx([0.1, 0.1]) and found["slew"] == pytest.approx([0.25, 0.2])
    assert (outside, withheld) == (1, 1)
    assert check.median([0.1, 0.3, 0.2]) == pytest.approx(0.2)


def test_zero_wire_errors_without_a_point_inside_fail():
    with pytest.raises(check.CheckError, match="no point"):
        check.zero_errors([{"points": [_zero(None, (1 * PS, 1 * PS), inside=False)]}])
    with pytest.raises(check.CheckError, match="no value"):
        check.median([])


def test_the_report_names_each_left_out_arc_with_its_measured_error():
    from kuwirecalc.stage import stage, wire

    item = stage.Net("n1", "cell", "A", "", 50 * PS, "met1", None, wire.straight(10.0),
                     (stage.Sink("rx", "A", 1, "trunk"),))
    unit = {"name": "stage_01", "corner": "tt", "nets": [{"item": item, "name": "n1", "driver": "cell",
                                                           "arc": "A->Y negative_unate"}]}
    results = [{"ours": [{"seconds": 2.0}], "cpu_seconds": 10.0}]
    errors = [_error(101 * PS), _error(100 * PS, model="thevenin"),
              check.Error("n1", "cell", "A->Y negative_unate", "fall", "rx:A*1@trunk", "published", "left out",
                          "slew", 100 * PS, 106 * PS),
              check.Error("n1", "cell", "A->Y negative_unate", "fall", "rx:A*1@trunk", "thevenin", "left out",
                          "slew", 100 * PS, 90 * PS)]
    text = check.report([unit], results, errors, [], 12.0, 2)
    assert "1 of 1 published sink figures lie within the bound" in text
    assert ("cell A->Y negative_unate fall is left out of the published figures, because it missed on n1. Its worst "
            "figure is the slew at rx:A*1@trunk of n1, +6.00% (+6.00 ps), 1.20 of the bound.") in text
    assert "| stage_01 | n1 | 2.0 | 10.0 | 5.0 |" in text


def test_a_new_zero_wire_section_keeps_the_sections_after_it():
    text = "# Stage\n\n## Cost\n\nold cost\n\n" + check.ZERO_HEADING + "\n\nold zero\n\n## Reference step\n\nkept\n"
    replaced = check.with_section(text, check.ZERO_HEADING + "\n\nnew zero\n")
    assert replaced == "# Stage\n\n## Cost\n\nold cost\n\n" + check.ZERO_HEADING + "\n\nnew zero\n\n## Reference step\n\nkept\n"
    assert check.with_section("# Stage\n", check.ZERO_HEADING + "\n\nfirst\n") == \
        "# Stage\n\n" + check.ZERO_HEADING + "\n\nfirst\n"


def _report_net(name):
    from kuwirecalc.stage import stage, wire

    item = stage.Net(name, "cell", "A", "", 50 * PS, "met1", None, wire.straight(10.0),
                     (stage.Sink("rx", "A", 1, "trunk"),))
    return {"item": item, "name": name, "driver": "cell", "arc": "A->Y negative_unate"}


def test_the_report_splits_the_sets_and_gives_each_arc_class_its_figures():
    unit = {"name": "stage_01", "corner": "tt", "nets": [_report_net("n1"), _report_net("n2")]}
    results = [{"ours": [{"seconds": 1.0}, {"seconds": 1.0}], "cpu_seconds": 10.0}]
    errors = [_error(101 * PS), _error(100 * PS, model="thevenin"), _error(107 * PS, net="n2"),
              _error(110 * PS, model="thevenin", net="n2")]
    rows = check.result_rows(errors, {("cell", "A->Y negative_unate"): "inverting"}, {"n2"})
    text = check.report([unit], results, errors, [], 12.0, 2, rows, {"n2"})
    assert "on the 1 nets of CI's sample and the 1 held-out nets of" in text
    assert "1 of 2 published sink figures lie within the bound" in text
    assert "On CI's sample 1 of 1 lie within it, and on the held-out nets 0 of 1." in text
    assert "| inverting | published delay | 2 | 4.00% | +7.00% (+7.00 ps) | 1.40 | n2 cell A->Y negative_unate rise" in text
    assert "| inverting | Thevenin and Ceff delay | 2 | 5.00% | +10.00% (+10.00 ps) | 2.00 |" in text
    assert f"![Errors by arc class]({check.PICTURE.name})" in text
