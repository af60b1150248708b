import math

import numpy as np
import pytest

from conftest import CASES
from kuwirecalc.cells import receiver as runs
from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.rc import moments
from kuwirecalc.stage import driver, receiver, stage, wire

PS, FF = 1e-12, 1e-15
MARKS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0, 1e-9, 1e-12)
CELL, ARC = "case_inv", "A->Y negative_unate"


# the wire

def _path(network, node):
    """Resistance from n0 to node along the tree."""
    parents = {0: (None, 0.0)}
    pending = [0]
    while pending:
        here = pending.pop()
        for a, b, value in network.resistors:
            for near, far in ((a, b), (b, a)):
                if near == here and far not in parents:
                    parents[far] = (here, value)
                    pending.append(far)
    total = 0.0
    while node:
        node, value = parents[node]
        total += value
    return total


def test_a_line_has_the_hand_totals_and_its_pins_at_the_end():
    # 500 um at 2 ohm/um and 0.1 fF/um: 1000 ohm and 50 fF in 50 sections of 10 um
    built = wire.build("line", 2.0, 0.1 * FF, wire.straight(500.0))
    assert built.resistance() == pytest.approx(1000.0)
    assert built.capacitance() == pytest.approx(50 * FF)
    assert len(built.network.resistors) == 50
    assert built.ends == {"trunk": 50}


def test_a_short_line_keeps_forty_sections():
    built = wire.build("short", 2.0, 0.1 * FF, wire.straight(20.0))
    assert len(built.network.resistors) == 40


def test_a_tree_has_the_hand_totals_and_each_branch_its_own_end():
    # a trunk of 300 um, a of 150 um at its end, b of 50 um leaving it at 100 um
    topology = wire.tree(500.0, 300.0, [("a", 150.0, None), ("b", 50.0, 100.0)])
    built = wire.build("tree", 2.0, 0.1 * FF, topology)
    assert built.resistance() == pytest.approx(1000.0)
    assert built.capacitance() == pytest.approx(50 * FF)
    # path resistance from the driver to each end, by hand
    assert _path(built.network, built.ends["trunk"]) == pytest.approx(600.0)
    assert _path(built.network, built.ends["a"]) == pytest.approx(900.0)
    assert _path(built.network, built.ends["b"]) == pytest.approx(300.0)
    assert len({built.ends["trunk"], built.ends["a"], built.ends["b"]}) == 3


def test_a_zero_length_net_lumps_its_pins_at_the_driver():
    built = wire.build("zero", 2.0, 0.1 * FF, wire.tree(0.0, 0.0, [("a", 0.0, None), ("b", 0.0, 0.0)]))
    assert built.network.nodes == ["n0"] and built.network.capacitors == []
    assert built.ends == {"trunk": 0, "a": 0, "b": 0}


def test_a_zero_length_branch_at_the_end_of_a_trunk_ends_at_the_trunks_end():
    topology = wire.tree(500.0, 500.0, [("a", 0.0, None)])
    built = wire.build("branch", 0.893, 84.7e-18, topology)
    assert built.ends["a"] == built.ends["trunk"] != 0
    # the pin sits behind the whole trunk: 446.5 ohm into 42.35 fF of wire and 2 fF of pin
    pins = stage.loaded(built.network, [(built.ends["a"], 2 * FF)])
    elmore, _ = stage.wire_delays(pins, [built.ends["a"]], driver.edge_marks(MARKS, "rise"))
    assert elmore[0] == pytest.approx(446.5 * (42.35 * FF / 2 + 2 * FF), rel=1e-3)


@pytest.mark.parametrize("topology, message", [
    (wire.straight(-1.0), "not negative"),
    (wire.straight(float("nan")), "finite"),
    (wire.tree(500.0, 300.0, [("a", 150.0, None)]), "add up to 450 um, not the wire's 500 um"),
    (wire.tree(500.0, 300.0, [("a", 150.0, None), ("b", 60.0, None)]), "add up to 510 um"),
    (wire.tree(500.0, 300.0, [("a", 100.0, None), ("a", 100.0, None)]), "given once"),
    (wire.tree(500.0, 300.0, [("a", 200.0, 301.0)]), "past its end"),
    (wire.tree(500.0, 300.0, [("a", 250.0, None), ("b", -50.0, None)]), "not negative"),
])
def test_bad_lengths_and_branches_fail(topology, message):
    with pytest.raises(wire.WireError, match=message):
        wire.build("bad", 2.0, 0.1 * FF, topology)


def test_an_unknown_layer_fails():
    from kuwirecalc.tech import lef

    tech = lef.read(CASES / "layer_template.tlef")
    with pytest.raises(wire.WireError, match="no layer met9"):
        wire.from_lef(tech, "met9", wire.straight(100.0))


# the words of a net

def test_quantities_are_read_with_their_units():
    assert stage.quantity("50ps", "s", "slew") == pytest.approx(50 * PS)
    assert stage.quantity("0.05ns", "s", "slew") == pytest.approx(50 * PS)
    assert stage.length("0.5mm") == pytest.approx(500.0)
    assert stage.quantity("2.5fF", "F", "load") == pytest.approx(2.5 * FF)
    for text in ("50", "50pF", "fifty ps", "50xs"):
        with pytest.raises(stage.StageError, match="not a number with a unit of s"):
            stage.quantity(text, "s", "input slew")


def test_a_net_from_its_words():
    item = stage.net("n", "nand3_1", "A", "50ps", "met1", "500um", ["nand3_1:A*3@a", "xor2_4:B"], "300um",
                     ["a=150um", "b=50um@100um"])
    assert item.topology == wire.tree(500.0, 300.0, [("a", 150.0, None), ("b", 50.0, 100.0)])
    assert item.sinks == (stage.Sink("sky130_fd_sc_hd__nand3_1", "A", 3, "a"),
                          stage.Sink("sky130_fd_sc_hd__xor2_4", "B", 1, "trunk"))


@pytest.mark.parametrize("words, message", [
    (dict(sinks=["nand3_1:A@c"], trunk="300um", branches=["a=150um", "b=50um"]), "not an end of the wire"),
    (dict(sinks=["nand3_1"]), "is not cell:pin"),
    (dict(sinks=["nand3_1:A*0"]), "has no pins"),
    (dict(sinks=[]), "at least one sink"),
    (dict(sinks=["nand3_1:A"], branches=["a=150um"]), "needs its trunk"),
    (dict(sinks=["nand3_1:A"], trunk="300um", branches=["a=100um"]), "add up"),
])
def test_a_bad_net_fails(words, message):
    with pytest.raises(stage.StageError, match=message):
        stage.net("n", "nand3_1", "A", "50ps", "met1", "500um", words["sinks"], words.get("trunk"),
                  words.get("branches", ()))


# the stage on one sink against a hand Elmore estimate

G, OWN, VDD = 1e-4, 1 * FF, 1.8           # a driver of 10 kohm with 1 fF of its own


def _source(edge):
    """A current source whose every trajectory is a step through 1/G: a ratio of 1 to I_dc(v)."""
    times = np.linspace(0.0, 3000 * PS, 3001)

    def trajectory(load):
        tau = (load + OWN) / G
        rising = VDD * -np.expm1(-times / tau)
        return driver.Trajectory(load, times, rising if edge == "rise" else VDD - rising, np.ones(times.size))

    loads = (1 * FF, 10 * FF, 30 * FF, 90 * FF)
    tables = tuple(driver.SlewTable(slew, 0.0, tuple(trajectory(load) for load in loads)) for slew in (10 * PS, 1000 * PS))
    current = (np.array([G * (VDD + 0.1), -G * 0.1]) if edge == "rise" else np.array([G * 0.1, -G * (VDD + 0.1)]))
    return driver.CurrentSource(CELL, ARC, edge, VDD, driver.edge_marks(MARKS, edge), tables, np.array([-0.1, 1.9]),
                                np.array([OWN, OWN]), np.array([-0.1, 1.9]), current)


def _receivers(capacitance):
    distances = np.asarray(runs.bins(VDD))
    charges = tuple((capacitance * distances).tolist() for _ in range(2))
    edges = {("A", edge): receiver.Edges("rx", "A", edge, VDD, (1 * PS, 10000 * PS), charges) for edge in driver.EDGES}
    return receiver.Tables("rx", "plain", "tt", VDD, 5 * FF, {"A": {}}, edges)


@pytest.fixture
def one_sink(monkeypatch):
    monkeypatch.setattr(driver, "current_source", lambda library, cell, arc, edge: _source(edge))
    library = driver.read(CASES / "driver_arc.lib")
    context = stage.Context(library, {"rx": _receivers(5 * FF)}, {("rx", "A"): {"rise": 5 * FF, "fall": 5 * FF}})
    item = stage.Net("one", CELL, "A", "", 100 * PS, "m", None, wire.straight(100.0), (stage.Sink("rx", "A", 1, "trunk"),))
    built = wire.build("one", 10.0, 0.1 * FF, item.topology)
    return item, built, context


@pytest.mark.parametrize("edge", driver.EDGES)
def test_the_stage_on_one_sink_against_a_hand_elmore_estimate(one_sink, edge):
    item, built, context = one_sink
    found = stage.edge_result(item, built, context, CELL, ARC, edge, lambda line: None)
    # ln 2 times the Elmore delay: 10 kohm into 16 fF and 1 kohm of wire into 5 fF of wire and 5 fF of pin
    elmore = 1e4 * 16 * FF + 1e3 * (5 * FF + 5 * FF)
    sink = found.sinks[0]
    assert found.published
    assert sink.delay == pytest.approx(math.log(2) * elmore, rel=0.03)
    assert sink.slew == pytest.approx(math.log(4) * elmore, rel=0.05)
    assert sink.elmore == pytest.approx(1e3 * (5 * FF + 5 * FF), rel=1e-3)
    # both passes looked the receiver up at the slew of the Liberty pass
    assert sink.receiver_slew == pytest.approx(sink.slew, rel=1e-3)


def test_a_withheld_source_publishes_nothing_unless_forced(one_sink, monkeypatch):
    item, built, context = one_sink
    monkeypatch.setattr(driver, "WITHHELD", {(CELL, ARC, "rise")})
    found = stage.edge_result(item, built, context, CELL, ARC, "rise", lambda line: None)
    assert found.status == "withheld" and found.sinks[0].delay is None
    assert found.sinks[0].thevenin_delay > 0
    assert any("withheld" in line for line in stage.notes([found]))
    forced = stage.edge_result(item, built, context, CELL, ARC, "rise", lambda line: None, force=True)
    assert forced.status == "withheld" and forced.sinks[0].delay > 0


def test_a_receiver_slew_outside_its_edges_fails_and_names_the_pin(one_sink):
    item, built, context = one_sink
    context.receivers["rx"] = _receivers(5 * FF).__class__(**{**_receivers(5 * FF).__dict__, "edges": {
        key: receiver.Edges("rx", "A", key[1], VDD, (1 * PS, 2 * PS), value.charges)
        for key, value in _receivers(5 * FF).edges.items()}})
    with pytest.raises(stage.StageError, match="sink rx:A\\*1@trunk: rx pin A rise: slew .* outside"):
        stage.edge_result(item, built, context, CELL, ARC, "rise", lambda line: None)


def test_a_zero_length_net_needs_no_loop(one_sink):
    item, _, context = one_sink
    built = wire.build("zero", 10.0, 0.1 * FF, wire.straight(0.0))
    lines = []
    found = stage.edge_result(item, built, context, CELL, ARC, "rise", lines.append)
    assert found.loops.delay.iterations == 0 and found.loops.delay.ceff == pytest.approx(5 * FF)
    # the driver alone: 10 kohm into 6 fF
    assert found.sinks[0].delay == pytest.approx(math.log(2) * 1e4 * 6 * FF, rel=0.02)
    assert found.sinks[0].elmore == 0.0


def test_tables_missing_from_the_build_folder_are_named_for_characterisation(tmp_path):
    cell = "sky130_fd_sc_hd__nand3_1"
    folder = tmp_path / "drivers" / "plain" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{cell}.npz").write_text("")
    assert stage.missing_tables(tmp_path, "tt", [cell], [cell]) == ([cell], [cell])
    (folder / f"{cell}.output.json").write_text("")
    receivers = runs.table_path(tmp_path, "plain", "tt", cell)
    receivers.parent.mkdir(parents=True)
    receivers.write_text("")
    assert stage.missing_tables(tmp_path, "tt", [cell], [cell]) == ([], [])


def test_one_rc_section_gives_its_exact_elmore_and_d2m_delays():
    from kuwirecalc.rc import rctree

    network = rctree.Network("one", ["n0", "n1"], [(0, 1, 1e3)], [(1, None, 10 * FF)], rctree.drive(1.0, 0.0),
                             [(0, 1.0)])
    elmore, d2m = stage.wire_delays(network, [0, 1], driver.edge_marks(MARKS, "rise"))
    assert elmore == pytest.approx([0.0, 10 * PS], rel=1e-6)
    assert d2m[1] == pytest.approx(math.log(2) * 10 * PS, rel=1e-6)


@pytest.mark.parametrize("edge", driver.EDGES)
def test_the_zero_wire_stage_on_a_lumped_load_against_the_hand_figure(edge):
    delay, slew = stage.lumped_figures(_source(edge), 100 * PS, 10 * FF)
    # 10 kohm into 10 fF and the driver's own 1 fF
    assert delay == pytest.approx(math.log(2) * 1e4 * 11 * FF, rel=1e-3)
    assert slew == pytest.approx(math.log(4) * 1e4 * 11 * FF, rel=1e-3)


def test_the_thevenin_figure_of_a_zero_length_net_is_the_table_at_its_load(one_sink):
    item, _, context = one_sink
    built = wire.build("zero", 10.0, 0.1 * FF, wire.straight(0.0))
    found = stage.edge_result(item, built, context, CELL, ARC, "fall", lambda line: None)
    tables = driver.lookup(context.library, CELL, ARC, "fall")
    assert found.sinks[0].thevenin_delay == pytest.approx(driver.delay_at(tables, 100 * PS, 5 * FF), rel=1e-4)
    assert found.sinks[0].thevenin_slew == pytest.approx(driver.slew_at(tables, 100 * PS, 5 * FF), rel=1e-4)
