import pytest

from conftest import CASES
from kuwirecalc.stage import driver, paths, stage

PS = 1e-12
SAMPLE_DRIVERS = {"nand3_1", "xor2_4", "buf_8"}
SPECIFIED = {"nand3_1", "a221oi_2", "mux2i_1", "o2bb2a_1", "xor2_4", "buf_8"}


# the paths file

def test_the_committed_paths_read_back():
    found = paths.read_paths(CASES / "paths.toml")
    assert len(found) >= 6
    assert all(paths.FEWEST_STAGES <= len(path.stages) <= paths.MOST_STAGES for path in found)
    drivers = {part.item.driver.split("__")[-1] for path in found for part in path.stages}
    assert SPECIFIED <= drivers
    assert {part.item.layer for path in found for part in path.stages} == {"li1", "met1", "met2", "met3"}
    lengths = [part.item.topology.length for path in found for part in path.stages]
    assert min(lengths) == 0 and max(lengths) == 1000
    fanouts = {sum(sink.count for sink in part.item.sinks) for path in found for part in path.stages}
    assert fanouts == {1, 2, 3, 4}
    sample = paths.chosen_paths(found, sample=True)
    assert len(sample) >= 2
    assert {part.item.driver.split("__")[-1] for path in sample for part in path.stages} <= SAMPLE_DRIVERS


def test_each_stages_first_sink_is_the_next_stage_and_the_last_is_the_end():
    path = paths.read_paths(CASES / "paths.toml")[0]
    for part, following in zip(path.stages, path.stages[1:]):
        first = part.item.sinks[0]
        assert (first.cell, first.pin, first.count) == (following.item.driver, following.item.pin, 1)
    assert path.stages[-1].item.sinks[0].cell == path.end.cell
    assert path.stages[1].item.sinks[0].end == "a"


STAGE = '[[path.stage]]\ndriver = "nand3_1"\npin = "A"\nlayer = "met1"\nlength = "100um"\n'
PATH = '[[path]]\nname = "p1"\ninput_slew = "50ps"\nend = "nand2_1:A"\n' + STAGE * 4


@pytest.mark.parametrize("text, message", [
    ('[[path]]\nname = "p1"\ninput_slew = "50ps"\nend = "nand2_1:A"\n' + STAGE * 3, "3 stages, not 4 to 8"),
    ('[[path]]\nname = "p1"\ninput_slew = "50ps"\nend = "nand2_1:A"\n' + STAGE * 9, "9 stages, not 4 to 8"),
    (PATH.replace('length = "100um"\n', 'length = "100um"\nfanout = ["inv_1:A*4"]\n', 1),
     "a fanout of 5 pins, more than 4"),
    (PATH.replace('end = "nand2_1:A"', 'end = "nand2_1"'), "is not cell:pin"),
    (PATH.replace('input_slew = "50ps"\n', ""), "missing keys \\['input_slew'\\]"),
    (PATH.replace('pin = "A"\n', "", 1), "stage 1: unknown keys \\[\\], missing keys \\['pin'\\]"),
    (PATH + PATH, "the name 'p1' is used twice"),
    (PATH.replace('"50ps"', '"50"'), "not a number with a unit of s"),
    (PATH.replace('length = "100um"\n', 'length = "100um"\nnext = "b"\n', 1), "which is not an end of the wire"),
    ("[[path\n", "paths.toml"),
    ("", "holds"),
])
def test_a_missing_or_garbled_path_fails(tmp_path, text, message):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    with pytest.raises(paths.PathError, match=message):
        paths.read_paths(path)


def test_a_path_of_four_and_of_eight_stages_reads(tmp_path):
    for count in (4, 8):
        path = tmp_path / "paths.toml"
        path.write_text('[[path]]\nname = "p1"\ninput_slew = "50ps"\nend = "nand2_1:A"\n' + STAGE * count)
        assert len(paths.read_paths(path)[0].stages) == count


def test_a_missing_paths_file_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no such file"):
        paths.read_paths(tmp_path / "paths.toml")


def test_an_unknown_path_or_an_empty_choice_fails():
    found = paths.read_paths(CASES / "paths.toml")
    with pytest.raises(paths.PathError, match="no path p99"):
        paths.chosen_paths(found, ["p1", "p99"])
    assert [path.name for path in paths.chosen_paths(found, ["p2", "p1"])] == ["p1", "p2"]


# edges, arcs and the sum

def test_the_output_edges_follow_each_arcs_sense():
    arcs = ["A->Y negative_unate", "A->X positive_unate", "B->X negative_unate"]
    assert paths.output_edges(arcs, "rise") == ["fall", "fall", "rise"]
    assert paths.output_edges(arcs, "fall") == ["rise", "rise", "fall"]


def _stage(delay, slew, pin=1 * PS):
    return paths.StageTiming("p_s", "cell", "A->Y negative_unate", "rise", "fall", 50 * PS, (pin, 20 * PS),
                             ((delay, slew), (delay + 5 * PS, slew)), 0.0)


def test_the_path_sum_adds_each_stages_on_path_delay():
    timing = paths.PathTiming("p", "rise", (_stage(100 * PS, 30 * PS), _stage(40 * PS, 60 * PS), _stage(7 * PS, 9 * PS)), ())
    # the side sinks' later delays are not on the path
    assert timing.arrival == pytest.approx(147 * PS)


class Library:
    def __init__(self, arcs):
        self.arcs = arcs

    def arc_names(self, cell):
        return self.arcs[cell]


class Context:
    def __init__(self, arcs):
        self.library = Library(arcs)


def test_an_edge_through_a_withheld_or_left_out_arc_is_not_computed_and_names_every_arc(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "WITHHELD", {("sky130_fd_sc_hd__inv_1", "A->Y negative_unate", "fall")})
    monkeypatch.setattr(stage, "LEFT_OUT", {("sky130_fd_sc_hd__nand3_1", "B->Y negative_unate", "fall")})
    text = ('[[path]]\nname = "p1"\ninput_slew = "50ps"\nend = "nand2_1:A"\n'
            + STAGE.replace('"nand3_1"', '"inv_1"') + STAGE.replace('"A"', '"B"') + STAGE * 2)
    (tmp_path / "paths.toml").write_text(text)
    path = paths.read_paths(tmp_path / "paths.toml")[0]
    context = Context({"sky130_fd_sc_hd__inv_1": ["A->Y negative_unate"],
                       "sky130_fd_sc_hd__nand3_1": ["A->Y negative_unate", "B->Y negative_unate"]})
    # inv_1 falls on a rising input, and then nand3_1's B rises; on a falling input inv_1 rises and B falls
    rising = paths.time_path(path, "rise", None, context)
    falling = paths.time_path(path, "fall", None, context)
    assert not rising.computed and not falling.computed
    assert rising.missing_text() == "inv_1 A->Y negative_unate fall (withheld)"
    assert falling.missing_text() == "nand3_1 B->Y negative_unate fall (left out)"


def test_a_pin_with_arcs_of_both_senses_needs_the_stage_to_name_one(tmp_path):
    text = '[[path]]\nname = "p1"\ninput_slew = "50ps"\nend = "nand2_1:A"\n' + STAGE.replace('"nand3_1"', '"xor2_4"') * 4
    (tmp_path / "paths.toml").write_text(text)
    path = paths.read_paths(tmp_path / "paths.toml")[0]
    context = Context({"sky130_fd_sc_hd__xor2_4": ["A->X positive_unate", "A->X negative_unate"]})
    with pytest.raises(paths.PathError, match="must name its sense"):
        paths.time_path(path, "rise", None, context)


def test_an_arc_whose_side_levels_differ_between_edges_is_refused():
    metas = {"cell": {"arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate",
                                "states": {"rise": {"B": 1}, "fall": {"B": 0}}}]}}
    with pytest.raises(paths.PathError, match="side levels differ"):
        paths.side_states(metas, "cell", "A->Y negative_unate")
    metas["cell"]["arcs"][0]["states"]["fall"] = {"B": 1}
    assert paths.side_states(metas, "cell", "A->Y negative_unate") == {"B": 1}
    with pytest.raises(paths.PathError, match="no arc B->Y"):
        paths.side_states(metas, "cell", "B->Y negative_unate")


# the gate

def _error(path, edge, reference, value):
    return paths.EndError(path, edge, 4, reference * PS, None if value is None else value * PS)


def test_a_path_end_just_past_ten_percent_misses():
    inside, outside = _error("p1", "rise", 1000, 1100), _error("p1", "fall", 1000, 1100.5)
    assert inside.within and not outside.within
    assert paths.misses([inside, outside]) == [outside]
    assert not _error("p2", "rise", 1000, 899).within


def test_the_worst_path_end_is_taken_with_unequal_errors_in_both_orders():
    small, large = _error("p1", "rise", 1000, 1020), _error("p2", "fall", 1000, 950)
    assert paths.worst([small, large]) == large and paths.worst([large, small]) == large
    assert paths.ranked([small, large]) == [large, small]


def test_an_end_not_computed_is_never_the_worst_nor_a_miss():
    missing = paths.EndError("p1", "rise", 4, 1000 * PS, None, "inv_1 A->Y negative_unate fall (withheld)")
    computed = _error("p2", "rise", 1000, 1001)
    assert paths.worst([missing, computed]) == computed
    assert paths.misses([missing]) == []
    with pytest.raises(paths.PathError, match="no computed path end"):
        paths.worst([missing])


def test_a_reference_without_an_arrival_fails():
    timing = paths.PathTiming("p1", "rise", (_stage(100 * PS, 30 * PS),), ())
    unit = {"name": "p1", "stages": [{}]}
    result = {"ours": {"timings": [timing]}, "points": {"rise": [(None, None)], "fall": [(None, None)]}}
    with pytest.raises(paths.PathError, match="no arrival at the path end"):
        paths.compare([unit], [result])
    result["points"]["rise"] = [(110 * PS, 20 * PS)]
    assert paths.compare([unit], [result])[0].relative == pytest.approx(-10 / 110)


# a two-stage design: nand2_1 from the input into 100 um, inv_1 into 50 um, and a nand2_1 at the end

NAND2 = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND2_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def _sink(cell, pin, count, state, ports, node=1):
    return {"cell": cell, "pin": pin, "count": count, "node": node, "state": state, "ports": ports,
            "outputs": ["Y"], "load": 5e-15}


def two_stages():
    from types import SimpleNamespace

    from kuwirecalc.stage import wire
    stages = [
        {"instance": "t_s1", "cell": NAND2, "pin": "A", "arc": "A->Y negative_unate", "output": "Y",
         "ports": NAND2_PORTS, "state": {"B": 1}, "nodes": ["n0", "n1"], "resistors": [(0, 1, 100.0)],
         "capacitors": [(0, 1e-15), (1, 1e-15)],
         "sinks": [_sink(INV, "A", 1, {}, INV_PORTS), _sink(INV, "A", 2, {}, INV_PORTS)]},
        {"instance": "t_s2", "cell": INV, "pin": "A", "arc": "A->Y negative_unate", "output": "Y",
         "ports": INV_PORTS, "state": {}, "nodes": ["n0", "n1"], "resistors": [(0, 1, 50.0)],
         "capacitors": [(0, 0.5e-15), (1, 0.5e-15)], "sinks": [_sink(NAND2, "A", 1, {"B": 1}, NAND2_PORTS)]},
    ]
    path = SimpleNamespace(input_port="t_in", stages=(SimpleNamespace(net="t_n1"), SimpleNamespace(net="t_n2")),
                           end=SimpleNamespace(cell=NAND2, pin="A"), sample=True, slew=50 * PS, name="t")
    return {"name": "t", "path": path, "stages": stages, "slew": 50 * PS, "vdd": 1.8,
            "thresholds": {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                           "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2,
                           "slew_upper_fall": 0.8, "derate": 1.0, "time_unit": 1e-9, "capacitance_unit": 1e-12},
            "ends": wire.TRUNK}


def two_stage_timings():
    """Known stage delays: on a rising input nand2_1 falls and inv_1 rises, and the other way round."""
    rising = paths.PathTiming("t", "rise", (
        paths.StageTiming("t_s1", NAND2, "A->Y negative_unate", "rise", "fall", 50 * PS, (20 * PS, 30 * PS),
                          ((25 * PS, 35 * PS), (26 * PS, 36 * PS)), 0.0),
        paths.StageTiming("t_s2", INV, "A->Y negative_unate", "fall", "rise", 35 * PS, (15 * PS, 25 * PS),
                          ((17.5 * PS, 26 * PS),), 0.0)), ())
    falling = paths.PathTiming("t", "fall", (
        paths.StageTiming("t_s1", NAND2, "A->Y negative_unate", "fall", "rise", 50 * PS, (30 * PS, 40 * PS),
                          ((34 * PS, 45 * PS), (35 * PS, 46 * PS)), 0.0),
        paths.StageTiming("t_s2", INV, "A->Y negative_unate", "rise", "fall", 45 * PS, (12 * PS, 20 * PS),
                          ((13.25 * PS, 21 * PS),), 0.0)), ())
    return [rising, falling]


def test_the_receivers_of_each_stage_come_on_path_first_then_each_copy():
    unit = two_stages()
    assert [(instance, index) for instance, index, _ in paths.stage_sinks(unit, 1)] == \
        [("t_s2", 0), ("t_s1_r1_1", 1), ("t_s1_r1_2", 1)]
    assert [(instance, index) for instance, index, _ in paths.stage_sinks(unit, 2)] == [("t_end", 0)]


def test_the_netlist_ties_the_side_pins_and_leaves_the_receivers_outputs_open():
    text = paths.verilog([two_stages()])
    assert f"  {NAND2} t_s1 (.A(t_in), .B(1'b1), .Y(t_n1));" in text
    assert f"  {INV} t_s2 (.A(t_n1), .Y(t_n2));" in text
    assert f"  {INV} t_s1_r1_2 (.A(t_n1), .Y());" in text
    assert f"  {NAND2} t_end (.A(t_n2), .B(1'b1), .Y());" in text


def test_a_committed_netlist_that_differs_from_the_written_one_fails(tmp_path):
    unit = two_stages()
    path = tmp_path / "paths.v"
    path.write_text(paths.verilog([unit]))
    paths.check_verilog([unit], path, whole=True)
    path.write_text(paths.verilog([unit]).replace(".B(1'b1), .Y(t_n1)", ".B(1'b0), .Y(t_n1)"))
    with pytest.raises(paths.PathError, match="is not the netlist"):
        paths.check_verilog([unit], path, whole=True)
    with pytest.raises(paths.PathError, match="lacks 1 lines"):
        paths.check_verilog([unit], path, whole=False)
    with pytest.raises(paths.PathError, match="no such file"):
        paths.check_verilog([unit], tmp_path / "none.v", whole=True)


# the reference deck

def test_a_copy_chains_the_stages_and_measures_each_on_path_sink_from_the_input():
    lines, measures = paths.copy_lines(two_stages(), "rise")
    assert lines[1] == "v_inr inr 0 pwl(0 0.0 5e-11 0.0 1.33333333e-10 1.8)"
    assert lines[2] == "xdr1 inr high VGND VNB VPB VPWR wr1_n0 sky130_fd_sc_hd__nand2_1"
    # the second stage's driver sits on the first wire's end, and the end on the second's
    assert "xdr2 wr1_n1 VGND VNB VPB VPWR wr2_n0 sky130_fd_sc_hd__inv_1" in lines
    assert "xrr2_0_0 wr2_n1 high VGND VNB VPB VPWR or2_0_0_y sky130_fd_sc_hd__nand2_1" in lines
    assert sum(line.startswith("xrr1_1_") for line in lines) == 2
    assert not any(line.startswith("xrr1_0_") for line in lines)
    assert measures == [
        ".meas tran d_r_1 TRIG v(inr) VAL=0.9 RISE=1 TARG v(wr1_n1) VAL=0.9 FALL=1",
        ".meas tran s_r_1 TRIG v(wr1_n1) VAL=1.44 FALL=1 TARG v(wr1_n1) VAL=0.36 FALL=1",
        ".meas tran d_r_2 TRIG v(inr) VAL=0.9 RISE=1 TARG v(wr2_n1) VAL=0.9 RISE=1",
        ".meas tran s_r_2 TRIG v(wr2_n1) VAL=0.36 RISE=1 TARG v(wr2_n1) VAL=1.44 RISE=1"]


class Session:
    """Prints scripted .meas lines for each transient."""

    def __init__(self, scripts):
        self.scripts = list(scripts)
        self.lines, self.steps, self.stops = [], [], []
        self.retried = 0

    def tran(self, step, stop):
        self.steps.append(step)
        self.stops.append(stop)
        self.lines = self.scripts.pop(0)

    def clear(self):
        pass


def _printed(failed=()):
    lines = []
    for edge in "rf":
        for number in (1, 2):
            for kind, value in (("d", 40e-12 * number), ("s", -30e-12)):
                name = f"{kind}_{edge}_{number}"
                lines.append(f"stderr .meas tran {name} trig ... failed!" if name in failed
                             else f"stdout {name}                 =  {value:e} targ=  1e-10 trig=  6e-11")
    return lines


def test_the_reference_reads_every_stages_arrival_and_slew():
    unit = {**two_stages(), "step": 1 * PS, "stop": 3e-9}
    found = paths.reference(Session([_printed()]), unit)
    assert found == {"rise": [(40e-12, 30e-12), (80e-12, 30e-12)], "fall": [(40e-12, 30e-12), (80e-12, 30e-12)]}


def test_a_reference_whose_path_end_never_crosses_fails():
    unit = {**two_stages(), "step": 1 * PS, "stop": 3e-9}
    session = Session([_printed({"d_f_2"})] * (paths.RETRIES + 1))
    with pytest.raises(paths.PathError, match="d_f_2 never crossed"):
        paths.reference(session, unit)
    assert session.stops[1] == pytest.approx(paths.INPUT_START + 2 * (3e-9 - paths.INPUT_START))


def test_ngspices_stage_delay_is_the_difference_of_its_arrivals():
    unit = two_stages()
    result = {"ours": {"timings": two_stage_timings()},
              "points": {"rise": [(30 * PS, 1 * PS), (50 * PS, 1 * PS)], "fall": [(33 * PS, 1 * PS), (48 * PS, 1 * PS)]}}
    found = [(entry[1], entry[2], round(entry[4] / PS, 4), round(entry[5] / PS, 4))
             for entry in paths.stage_delays([unit], [result])]
    assert found == [("rise", 1, 25.0, 30.0), ("rise", 2, 17.5, 20.0), ("fall", 1, 34.0, 33.0), ("fall", 2, 13.25, 15.0)]
    unit["thresholds"] = {**unit["thresholds"], "output_fall": 0.4}
    with pytest.raises(paths.PathError, match="thresholds differ"):
        paths.stage_delays([unit], [result])
