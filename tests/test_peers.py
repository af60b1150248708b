from pathlib import Path
from types import SimpleNamespace

import pytest

from kuwirecalc.cells import liberty
from kuwirecalc.peers import spef, sta
from kuwirecalc.rc import rctree
from kuwirecalc.stage import driver, stage, wire

FIXTURES = Path(__file__).parent / "fixtures"
FRAGMENTS = Path(__file__).resolve().parent.parent / "lib" / "plain" / "tt_025C_1v80"
NAND3 = "sky130_fd_sc_hd__nand3_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"

# 100 um of met1 at 0.14 um, from the layer RC report's hand check: 0.893 ohm/um and 84.7 aF/um
SECTION_OHMS = 89.3
SECTION_FARADS = 8.47e-15


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "plain.lib"
    path.write_text(liberty.assemble(FRAGMENTS))
    return path


def one_section():
    network = rctree.Network("one section", ["n0", "n1"], [(0, 1, SECTION_OHMS)],
                             [(0, None, SECTION_FARADS / 2), (1, None, SECTION_FARADS / 2)], rctree.drive(1.0, 0.0),
                             [(0, 1.0)])
    return SimpleNamespace(network=network, ends={wire.TRUNK: 1}, capacitance=network.total_capacitance)


def sink(cell, pin, count, state, ports, end=wire.TRUNK):
    return {"cell": cell, "pin": pin, "count": count, "state": state, "ports": ports, "outputs": ["Y"],
            "load": 1.5e-15, "end": end}


def a_net(name="t", slew=100e-12):
    """nand3_1's C->Y into two nand2_1 A pins and one inv_1, all at the wire's end."""
    ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return {"name": name, "driver": NAND3, "pin": "C", "output": "Y", "sense": "negative_unate",
            "states": {"rise": {"A": 1, "B": 1}, "fall": {"A": 1, "B": 1}}, "ports": ports, "slew": slew,
            "sinks": [sink(NAND2, "A", 2, {"B": 1}, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]),
                      sink(INV, "A", 1, {}, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])]}


# the SPEF

def test_one_section_spef_matches_the_hand_calculation_and_the_fixture():
    net = a_net()
    text = spef.text("t", sta.WIRE, one_section().network, sta.pins(net, one_section()))
    assert text == (FIXTURES / "one_section.spef").read_text()
    parsed = spef.read(text)
    assert parsed.total == pytest.approx(8.47e-15)
    assert parsed.capacitors == {"driver:Y": pytest.approx(4.235e-15), "stage:1": pytest.approx(4.235e-15)}
    assert parsed.resistors[0] == ("driver:Y", "stage:1", pytest.approx(89.3))
    # every receiver pin hangs from the wire's end by 1 mohm
    assert sorted(parsed.resistors[1:]) == [("stage:1", pin, pytest.approx(1e-3))
                                            for pin in ("r1_1:A", "r1_2:A", "r2_1:A")]
    assert parsed.pins == {"driver:Y": "O", "r1_1:A": "I", "r1_2:A": "I", "r2_1:A": "I"}


def test_spef_in_pf_reads_back_to_the_same_capacitance():
    built = one_section()
    text = spef.text("t", sta.WIRE, built.network, sta.pins(a_net(), built), ("NS", "PF", "KOHM", "HENRY"))
    assert "*C_UNIT 1 PF" in text and "1 driver:Y 0.004235" in text
    assert spef.read(text).total == pytest.approx(8.47e-15)
    assert spef.read(text).resistors[0][2] == pytest.approx(89.3)


def test_spef_refuses_a_bad_unit_and_a_garbled_line():
    built = one_section()
    with pytest.raises(spef.SpefError, match="units"):
        spef.text("t", sta.WIRE, built.network, sta.pins(a_net(), built), ("PS", "OHM", "FF", "HENRY"))
    text = spef.text("t", sta.WIRE, built.network, sta.pins(a_net(), built))
    with pytest.raises(spef.SpefError, match="not understood"):
        spef.read(text.replace("*RES\n1 ", "*RES\n1 2 "))
    with pytest.raises(spef.SpefError, match="no complete"):
        spef.read(text.replace("*END", ""))


def test_spef_needs_one_driver_on_node_zero():
    built = one_section()
    pins = sta.pins(a_net(), built)
    with pytest.raises(spef.SpefError, match="one driver"):
        spef.text("t", sta.WIRE, built.network, pins[1:])
    moved = [spef.Pin("driver", "Y", NAND3, "O", 1)] + pins[1:]
    with pytest.raises(spef.SpefError, match="one driver"):
        spef.text("t", sta.WIRE, built.network, moved)


# the netlist

def test_netlist_ties_the_side_pins_and_refuses_states_that_differ():
    text = sta.verilog(a_net())
    assert f"{NAND3} driver (.A(1'b1), .B(1'b1), .C(in), .Y({sta.WIRE}));" in text
    assert f"{NAND2} r1_2 (.A({sta.WIRE}), .B(1'b1), .Y(r1_2_y));" in text
    net = a_net()
    net["states"] = {"rise": {"A": 1, "B": 1}, "fall": {"A": 1, "B": 0}}
    with pytest.raises(sta.PeerError, match="differ"):
        sta.verilog(net)


# OpenSTA's report

GOOD = """peer version 3.1.0
peer begin edges driver/C driver/Y
C -> Y combinational
  ^ -> v 234.028748:234.028748
  v -> ^ 253.965958:253.965958
peer end
peer begin slews driver/Y
driver/Y ^ 273.151611:273.151611 v 260.185638:260.185638
peer end
peer begin edges driver/Y r1_1/A
driver/Y -> r1_1/A wire
  ^ -> ^ 2.819783:2.819783
  v -> v 2.819172:2.819172
peer end
peer begin slews r1_1/A
r1_1/A ^ 273.194214:273.194214 v 260.228485:260.228485
peer end
peer begin net stage
Net stage
 Pin capacitance: 4.112810-4.112870
 Wire capacitance: 20.000000
 Total capacitance: 24.112808-24.112869

Driver pins
 driver/Y output (sky130_fd_sc_hd__nand3_1)
peer end
""".splitlines()


def test_a_good_report_is_read():
    found = sta.parse(GOOD, "good")
    assert found["edges"][("driver/Y", "r1_1/A")][("rise", "rise")] == pytest.approx(2.819783e-12)
    assert found["slews"]["r1_1/A"]["fall"] == pytest.approx(260.228485e-12)
    assert found["capacitance"] == (pytest.approx(20e-15), pytest.approx(20e-15))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + ["Warning: net.spef line 7, pin r1_1:A not found."] + lines[3:], "net.spef line 7"),
    (lambda lines: lines[:3] + ["  ^ -> v 234.0"] + lines[3:], "not an arc's edge"),
    (lambda lines: ["report_dcalc went here"] + lines, "outside"),
    (lambda lines: lines[:-1], "never ends"),
])
def test_a_warning_or_an_unparsed_line_fails(change, message):
    with pytest.raises(sta.PeerError, match=message):
        sta.parse(change(list(GOOD)), "bad")


def test_a_missing_arc_fails():
    net = a_net()
    net["sinks"] = net["sinks"][:1]
    net["sinks"][0]["count"] = 1
    report = sta.parse(GOOD, "good")
    assert sta.sink_figures(net, report, "good")[0]["fall"][0][0] == pytest.approx((234.028748 + 2.819172) * 1e-12)
    missing = [line for line in GOOD if "v -> v 2.819172" not in line]
    with pytest.raises(sta.PeerError, match="no fall wire arc"):
        sta.sink_figures(net, sta.parse(missing, "bad"), "bad")
    no_driver = [line for line in GOOD if "^ -> v 234" not in line]
    with pytest.raises(sta.PeerError, match="no rise to fall edge"):
        sta.sink_figures(net, sta.parse(no_driver, "bad"), "bad")


def test_early_and_late_figures_that_differ_fail():
    changed = [line.replace("273.194214:273.194214", "273.194214:280.0") for line in GOOD]
    with pytest.raises(sta.PeerError, match="differ"):
        sta.parse(changed, "bad")


def test_capacitance_just_past_the_share_fails():
    report = {"capacitance": (20.0199e-15, 20.0199e-15), "pins": 4e-15}
    sta.check_capacitance(report, 20e-15, "inside")
    report["capacitance"] = (20.0201e-15, 20.0201e-15)
    with pytest.raises(sta.PeerError, match="0.1%"):
        sta.check_capacitance(report, 20e-15, "outside")


# OpenSTA on our Liberty

def run_all(net, built, folder, library, calculators=("dmp_ceff_elmore",)):
    return sta.peer_net(net, built, folder, library, calculators)


def test_one_section_net_in_opensta_keeps_the_tree_capacitance(tmp_path, library):
    found = run_all(a_net(), one_section(), tmp_path, library, sta.CALCULATORS)
    for calculator, figures in found.items():
        assert figures["capacitance"][1] == pytest.approx(SECTION_FARADS, rel=1e-3), calculator
        assert not figures["zero_wire"]
        # later sinks are later and slower than the driver pin
        assert figures["sinks"]["rise"][0][0] > figures["driver"][("fall", "rise")]


def test_spef_in_pf_read_by_opensta_and_a_factor_of_1000_shows(tmp_path, library):
    net, built = a_net(), one_section()
    files = sta.write_files(net, built, tmp_path, library)
    pins = sta.pins(net, built)
    text = spef.text("t", sta.WIRE, built.network, pins, ("NS", "PF", "KOHM", "HENRY"))
    Path(files["spef"]).write_text(text)
    assert sta.measure(net, files, "dmp_ceff_elmore", SECTION_FARADS)["capacitance"][1] == \
        pytest.approx(SECTION_FARADS, rel=1e-3)
    # femtofarad figures under a picofarad header
    Path(files["spef"]).write_text(spef.text("t", sta.WIRE, built.network, pins).replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    with pytest.raises(sta.PeerError, match="8470 fF is not the tree's 8.47 fF"):
        sta.measure(net, files, "dmp_ceff_elmore", SECTION_FARADS)


def test_opensta_warning_names_the_file_and_line(tmp_path, library):
    net, built = a_net(), one_section()
    files = sta.write_files(net, built, tmp_path, library)
    Path(files["spef"]).write_text(Path(files["spef"]).read_text().replace("r2_1:A I", "r9_1:A I"))
    with pytest.raises(sta.PeerError, match=r"net\.spef line \d+"):
        sta.measure(net, files, "dmp_ceff_elmore", SECTION_FARADS)


def bilinear(tables, values, slew, load):
    """The table at (slew, load) by hand: the row pair and column pair around the point."""
    row = max(index for index, value in enumerate(tables.slews[:-1]) if value <= slew)
    column = max(index for index, value in enumerate(tables.loads[:-1]) if value <= load)
    x = (slew - tables.slews[row]) / (tables.slews[row + 1] - tables.slews[row])
    y = (load - tables.loads[column]) / (tables.loads[column + 1] - tables.loads[column])
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1])


def test_zero_length_wire_gives_the_driver_table_at_the_pins(tmp_path, library):
    net = a_net(slew=150e-12)
    built = wire.build("zero", 0.893, 84.7e-18, wire.straight(0.0))
    found = run_all(net, built, tmp_path, library)["dmp_ceff_elmore"]
    assert found["capacitance"][1] <= 1e-20 and found["zero_wire"]
    pins = stage.pin_capacitances(library, [NAND2, INV])
    arcs = driver.read(library, [NAND3])
    for into, edge in (("rise", "fall"), ("fall", "rise")):
        load = 2 * pins[(NAND2, "A")][edge] + pins[(INV, "A")][edge]
        tables = driver.lookup(arcs, NAND3, "C->Y negative_unate", edge)
        assert tables.slews[0] < net["slew"] < tables.slews[-1] and tables.loads[0] < load < tables.loads[-1]
        expected = bilinear(tables, tables.delay, net["slew"], load)
        assert found["driver"][(into, edge)] == pytest.approx(expected, rel=1e-4)
        assert found["sinks"][edge][0][0] == pytest.approx(expected, rel=1e-4)


# the comparison

def test_a_calculator_is_kept_out_only_when_every_wired_net_had_no_wire_delay():
    wired = ["n1", "n2"]
    zero = {calculator: [] for calculator in sta.CALCULATORS}
    zero["arnoldi"] = ["n1", "n2"]
    zero["dmp_ceff_two_pole"] = ["n2"]
    assert sta.kept_out(zero, wired) == ["arnoldi"]
    assert sta.kept_out(zero, []) == []
