import re

import numpy
import pytest

from kuwirecalc.cells import kitlib
from kuwirecalc.peers import wireload
from kuwirecalc.peers.wireload import Comparison, Model, WireloadError
from kuwirecalc.tech import lef

SIDE = 3000   # database units, the hand cases' square


# FLUTE's trees by hand

@pytest.fixture(scope="module")
def hand_trees(tmp_path_factory):
    """One OpenROAD run for every hand case: a square's corners with its diagonal first, and random
    draws whose two-pin and three-pin nets must give their half-perimeter."""
    square = (numpy.array([[0, SIDE, SIDE, 0]]), numpy.array([[0, SIDE, 0, SIDE]]))
    drawn = wireload.draw_pins(wireload.BLOCKS["glue"], 4, draws=50, seed=3)
    folder = tmp_path_factory.mktemp("flute")
    return square, drawn, wireload.steiner_lengths({"square": square, "drawn": drawn}, (1, 2, 3), folder)


@pytest.mark.tools
def test_four_corners_of_a_square_give_three_sides(hand_trees):
    _, _, lengths = hand_trees
    assert lengths["square"][0, 2] == 3 * SIDE


@pytest.mark.tools
def test_two_pins_give_their_half_perimeter(hand_trees):
    square, drawn, lengths = hand_trees
    assert lengths["square"][0, 0] == 2 * SIDE
    assert numpy.array_equal(lengths["drawn"][:, 0], wireload.half_perimeters(*drawn, (1,))[:, 0])
    # three pins too, whose rectilinear Steiner tree is their half-perimeter
    assert numpy.array_equal(lengths["drawn"][:, 1], wireload.half_perimeters(*drawn, (2,))[:, 0])


def test_two_pin_mean_on_the_site_grid_against_its_exact_sum():
    side = wireload.BLOCKS["datapath"]
    xs, ys = wireload.draw_pins(side, 2)
    mean, error = wireload.mean_and_error(wireload.half_perimeters(xs, ys, (1,)))

    # E|i - j| over n sites is the sum over distances d of 2 (n - d) d / n^2
    exact = 0.0
    for count, pitch in zip(wireload.grid(side), wireload.SITE):
        exact += pitch * sum(2 * (count - distance) * distance for distance in range(1, count)) / count ** 2
    assert abs(mean[0] - exact) < 3 * error[0]
    # the continuous square's 2a/3, against a grid that stops short of the side
    assert exact == pytest.approx(2 * side / 3, rel=0.02)


def test_grid_counts_whole_sites():
    assert wireload.grid(50.0) == (108, 18)
    assert wireload.grid(2.72) == (5, 1)
    with pytest.raises(WireloadError, match="holds no whole"):
        wireload.grid(2.71)


def test_same_seed_same_pins_and_another_seed_other_pins():
    first, second = wireload.draw_pins(50.0, 5, 20, 7), wireload.draw_pins(50.0, 5, 20, 7)
    other = wireload.draw_pins(50.0, 5, 20, 8)
    assert all(numpy.array_equal(one, two) for one, two in zip(first, second))
    assert not numpy.array_equal(first[0], other[0])


@pytest.mark.tools
def test_same_seed_gives_the_same_file_byte_for_byte(kit, tmp_path):
    texts = []
    for run, seed in ((1, 5), (2, 5), (3, 6)):
        found = wireload.placement_statistics(tmp_path / f"steiner_{run}", draws=20, seed=seed)
        path, _ = wireload.write("tt_025C_1v80", kit, tmp_path / f"lib_{run}", found, "test", draws=20)
        texts.append(path.read_bytes())
    assert texts[0] == texts[1]
    assert texts[0] != texts[2]


# the models

def test_slope_against_a_hand_least_squares():
    # centred fanouts -1.5, -0.5, 0.5, 1.5 against centred lengths -2, 0, -1, 3: 7 over 5
    assert wireload.least_squares_slope([1, 2, 3, 4], [1, 3, 2, 6]) == pytest.approx(1.4, rel=1e-12)
    assert wireload.least_squares_slope([4, 3, 2, 1], [6, 2, 3, 1]) == pytest.approx(1.4, rel=1e-12)
    with pytest.raises(WireloadError, match="two different fanouts"):
        wireload.least_squares_slope([3, 3], [1, 2])
    with pytest.raises(WireloadError, match="two or more"):
        wireload.least_squares_slope([3], [1])


MODEL = Model("hand", 2500.0, 1e-3, 1e-4, 3.0, ((1, 10.0), (2, 16.0), (4, 20.0)))


def test_fanout_past_the_table_follows_liberty_linear_extension():
    # the last entry plus the slope times the fanouts past it
    assert MODEL.length(6) == pytest.approx(20.0 + 2 * 3.0)
    assert MODEL.length(4) == pytest.approx(20.0)


def test_fanout_inside_the_table_is_interpolated():
    assert MODEL.length(3) == pytest.approx(18.0)
    assert MODEL.length(1.5) == pytest.approx(13.0)


def test_fanout_below_the_table_is_extended_and_never_negative():
    assert MODEL.length(0) == pytest.approx(7.0)
    assert Model("steep", 1.0, 1.0, 1.0, 30.0, ((1, 10.0), (2, 16.0))).length(0) == 0.0


def test_unknown_block_fails():
    with pytest.raises(WireloadError, match="unknown block 'core'; blocks are glue, datapath, subsystem"):
        wireload.block_side("core")


def test_fanout_of_zero_fails(tmp_path):
    xs, ys = wireload.draw_pins(50.0, 3, 4)
    with pytest.raises(WireloadError, match="fanout 0 must be"):
        wireload.half_perimeters(xs, ys, (0, 1))
    with pytest.raises(WireloadError, match="fanout 0 must be"):
        wireload.steiner_lengths({"glue": (xs, ys)}, (0,), tmp_path)
    with pytest.raises(WireloadError, match="fanout 3 needs 4 pins"):
        wireload.half_perimeters(xs, ys, (3,))


def test_layer_rc_by_hand(kit):
    resistance, capacitance = wireload.layer_rc(lef.read(kit.techlef("nom")))
    # met1 and met2 at 0.14 um: RPERSQ 0.125 both, CPERSQDIST 25.7784 and 16.9423 aF/um2, EDGECAPACITANCE
    # 40.567 and 37.759 aF/um
    assert resistance == pytest.approx(0.125 / 0.14, rel=1e-9)
    met1, met2 = 25.7784e-18 * 0.14 + 2 * 40.567e-18, 16.9423e-18 * 0.14 + 2 * 37.759e-18
    assert capacitance == pytest.approx((met1 + met2) / 2, rel=1e-9)


def test_technology_lef_without_met2_fails(kit, tmp_path):
    text = kit.techlef("nom").read_text()
    cut = re.sub(r"^LAYER met2\b.*?^END met2\s*$", "", text, flags=re.S | re.M)
    assert cut != text
    path = tmp_path / "without_met2.tlef"
    path.write_text(cut)
    with pytest.raises(lef.LefError, match="has no layer met2"):
        wireload.layer_rc(lef.read(path))


def test_library_units():
    library = kitlib.parse_liberty('library (x) { pulling_resistance_unit : "1kohm"; capacitive_load_unit (1, "pf"); }')
    assert wireload.library_units(library, "x") == (1e3, 1e-12)
    garbled = kitlib.parse_liberty('library (x) { pulling_resistance_unit : "1furlong"; capacitive_load_unit (1, "pf"); }')
    with pytest.raises(WireloadError, match="furlong"):
        wireload.library_units(garbled, "x")
    missing = kitlib.parse_liberty('library (x) { capacitive_load_unit (1, "pf"); }')
    with pytest.raises(WireloadError, match="no pulling_resistance_unit"):
        wireload.library_units(missing, "x")


def _statistics():
    fanouts = wireload.FANOUTS + wireload.BEYOND
    tree = numpy.array([10.0 * fanout ** 0.5 for fanout in fanouts])
    half = numpy.array([8.0 * fanout ** 0.25 for fanout in fanouts])
    zeros = numpy.zeros(len(fanouts))
    return {name: wireload.Statistics(name, side, fanouts, tree * side, zeros, half * side, zeros)
            for name, side in wireload.BLOCKS.items()}


def test_written_file_reads_back(kit, tmp_path):
    found = _statistics()
    path, _ = wireload.write("ss_100C_1v60", kit, tmp_path, found, "test")
    text = path.read_text()
    assert text.startswith("/* Generated by `test` from 2000 draws")
    assert 'operating_conditions ("ss_100C_1v60")' in text
    assert 'wire_load_from_area (0, 2500, "glue");' in text
    assert 'wire_load_from_area (40000, 640000, "subsystem");' in text
    written = {model.name: model for model in wireload.read_models(path)}
    assert sorted(written) == sorted(name + suffix for name in wireload.BLOCKS for suffix in ("", "_half_perimeter"))
    datapath = written["datapath"]
    assert datapath.area == 40000
    assert [fanout for fanout, _ in datapath.lengths] == list(wireload.FANOUTS)
    assert datapath.length(32) == pytest.approx(found["datapath"].at("tree", 32), rel=1e-6)
    expected = wireload.least_squares_slope(wireload.SLOPE_FANOUTS,
                                            [found["datapath"].at("half", fanout) for fanout in wireload.SLOPE_FANOUTS])
    assert written["datapath_half_perimeter"].slope == pytest.approx(expected, rel=1e-6)
    # the max LEF's RPERSQ of 0.145 on both layers, in kohm
    assert datapath.resistance == pytest.approx(0.145 / 0.14 / 1e3, rel=1e-5)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(WireloadError, match="no wire-load file"):
        wireload.read_models(tmp_path / "absent.lib")
    path = tmp_path / "garbled.lib"
    path.write_text('library (x) { wire_load ("glue") { capacitance : 1; area : 1; slope : 1; '
                    'fanout_length (1, 2); } }')
    with pytest.raises(WireloadError, match="glue has no resistance"):
        wireload.read_models(path)
    path.write_text("library (x) { wire_load (")
    with pytest.raises(WireloadError):
        wireload.read_models(path)


# OpenSTA's report

REPORT = """wireload version 3.1.0
wireload begin glue fanout_2
Net fanout_2
 Pin capacitance: 4.112800-4.112960
 Wire capacitance: 3.997221-3.997222
 Total capacitance: 8.110022-8.110181
 Number of drivers: 1
 Number of loads: 2
 Number of pins: 3

Driver pins
 driver_2/X output (sky130_fd_sc_hd__buf_8)

Load pins
 load_2_0/A input (sky130_fd_sc_hd__inv_1) 2.056400-2.056480
 load_2_1/A input (sky130_fd_sc_hd__inv_1) 2.056400-2.056480

wireload end
""".splitlines()


def test_report_is_read():
    found = wireload.parse(REPORT, "sta.log")
    assert found["version"] == "3.1.0"
    assert found[("glue", "fanout_2")] == {"Pin": (4.1128, 4.11296), "Wire": (3.997221, 3.997222),
                                            "Total": (8.110022, 8.110181)}


def test_warning_fails_with_file_and_line():
    lines = REPORT[:1] + ["Warning 1187: wireload.lib line 271, wireload subsistem not found."] + REPORT[1:]
    with pytest.raises(WireloadError, match=r"sta.log, line 2: OpenSTA said 'Warning 1187: wireload.lib line 271"):
        wireload.parse(lines, "sta.log")


def test_unread_or_unended_report_fails():
    with pytest.raises(WireloadError, match="not understood"):
        wireload.parse(REPORT[:4] + [" Wire resistance: 1"] + REPORT[4:], "sta.log")
    with pytest.raises(WireloadError, match="never ends"):
        wireload.parse(REPORT[:-1], "sta.log")
    with pytest.raises(WireloadError, match="outside"):
        wireload.parse(REPORT + ["stray"], "sta.log")
    with pytest.raises(WireloadError, match="no OpenSTA version"):
        wireload.parse(REPORT[1:], "sta.log")
    with pytest.raises(WireloadError, match="lacks a capacitance"):
        wireload.parse([line for line in REPORT if "Wire capacitance" not in line], "sta.log")


def test_comparison_takes_the_worse_end_in_both_orders():
    assert Comparison("tt", "glue", 1, "wire", 10.0, (10.0, 10.2)).error == pytest.approx(0.02)
    assert Comparison("tt", "glue", 1, "wire", 10.0, (9.7, 10.0)).error == pytest.approx(0.03)
    just_past = Comparison("tt", "glue", 1, "wire", 10.0, (10.0101,))
    within = Comparison("tt", "glue", 1, "wire", 10.0, (10.0099,))
    assert wireload.misses([within, just_past]) == [just_past]
    assert wireload.misses([just_past, within]) == [just_past]


def test_unknown_corner_fails_on_the_command_line(capsys):
    from kuwirecalc import cli

    assert cli.main(["wireload", "--corners", "tt_025C_1v81"]) == 1
    assert "unknown corner 'tt_025C_1v81'" in capsys.readouterr().err


def test_compare_adds_the_pins_and_fails_on_a_missing_net():
    model = Model("glue", 2500.0, 1e-3, 1e-4, 3.0, ((1, 10.0), (32, 40.0)))
    report = {("glue", wireload.net_name(fanout)): {"Wire": (0.1 * model.length(fanout),) * 2,
                                                    "Total": (0.1 * model.length(fanout) + fanout * 2.0,
                                                              0.1 * model.length(fanout) + fanout * 2.5)}
              for fanout in wireload.CHECKED_FANOUTS}
    found = wireload.compare("tt", [model], report, (2.5, 2.0), 1e-12, 1e-15)
    assert not wireload.misses(found)
    at_64 = [entry for entry in found if entry.fanout == 64 and entry.quantity == "wire"][0]
    assert at_64.ours == pytest.approx(0.1 * (40.0 + 32 * 3.0))
    del report[("glue", "fanout_40")]
    with pytest.raises(WireloadError, match="no report of fanout_40 under glue"):
        wireload.compare("tt", [model], report, (2.0, 2.0), 1e-12, 1e-15)


def test_netlist_has_each_fanout():
    text = wireload.verilog((1, 3))
    assert text.count("sky130_fd_sc_hd__inv_1 load_3_") == 3
    assert "sky130_fd_sc_hd__buf_8 driver_1 (.A(in), .X(fanout_1));" in text


TINY_LIBRARY = """library (tiny) {
    capacitive_load_unit (1, "pf");
    pulling_resistance_unit : "1kohm";
    cell ("sky130_fd_sc_hd__buf_8") { area : 10; }
    cell ("sky130_fd_sc_hd__inv_1") { area : 2;
        pin ("A") { direction : "input"; rise_capacitance : 0.0021; fall_capacitance : 0.0019; } }
}
"""


def test_design_area_and_load_pins_from_a_small_library(tmp_path):
    path = tmp_path / "tiny.lib"
    path.write_text(TINY_LIBRARY)
    # seven buffers and 1 + 2 + 5 + 16 + 32 + 40 + 64 = 160 inverters
    assert wireload.design_area(path) == pytest.approx(7 * 10 + 160 * 2)
    assert wireload.load_pin_capacitance(path) == (0.0021, 0.0019)
    # another file, because the Liberty reader keeps each path's text
    garbled = tmp_path / "without_fall.lib"
    garbled.write_text(TINY_LIBRARY.replace("fall_capacitance : 0.0019; ", ""))
    with pytest.raises(WireloadError, match="no rise or fall capacitance"):
        wireload.load_pin_capacitance(garbled)
