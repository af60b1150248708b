import shutil

import pytest

from test_paths import INV, NAND2, two_stage_timings, two_stages
from kuwirecalc.cells import liberty
from kuwirecalc.peers import sdf, spef, timed_paths
from kuwirecalc.rc import rctree
from kuwirecalc.stage import paths

from conftest import FIXTURES

PS = 1e-12
FRAGMENTS = FIXTURES.parent.parent / "lib" / "plain" / "tt_025C_1v80"


def entries():
    return timed_paths.sdf_entries([two_stages()], [two_stage_timings()])


# the SDF writer

def test_the_two_stage_sdf_matches_the_hand_written_file():
    iopaths, interconnects = entries()
    assert sdf.text(paths.DESIGN, iopaths, interconnects) == (FIXTURES / "two_stage.sdf").read_text()


def test_an_edge_that_no_timing_reached_is_left_empty():
    iopaths, interconnects = timed_paths.sdf_entries([two_stages()], [two_stage_timings()[:1]])
    assert iopaths[0] == sdf.Iopath("t_s1", NAND2, "A", "Y", None, 20 * PS)
    assert "(IOPATH A Y () (20.0000:20.0000:20.0000))" in sdf.text(paths.DESIGN, iopaths, interconnects)


def test_an_unknown_time_scale_an_arc_written_twice_or_nothing_to_write_fails():
    iopaths, interconnects = entries()
    with pytest.raises(sdf.SdfError, match="time scale '1fs'"):
        sdf.text(paths.DESIGN, iopaths, interconnects, "1fs")
    with pytest.raises(sdf.SdfError, match="an arc is written twice"):
        sdf.text(paths.DESIGN, iopaths + iopaths[:1], interconnects)
    with pytest.raises(sdf.SdfError, match="no delay"):
        sdf.text(paths.DESIGN, [], [])
    with pytest.raises(sdf.SdfError, match="not finite"):
        sdf.text(paths.DESIGN, [sdf.Iopath("t_s1", NAND2, "A", "Y", float("nan"), None)], [])


def test_a_time_scale_of_1ns_writes_the_same_delays_in_nanoseconds():
    iopaths, interconnects = entries()
    text = sdf.text(paths.DESIGN, iopaths, interconnects, "1ns")
    assert "(TIMESCALE 1ns)" in text and "(IOPATH A Y (0.0300:0.0300:0.0300) (0.0200:0.0200:0.0200))" in text


# the SPEF of the design

def test_the_design_spef_holds_every_net_under_one_header():
    network = rctree.Network("w", ["n0", "n1"], [(0, 1, 10.0)], [(0, None, 1e-15), (1, None, 1e-15)],
                             rctree.drive(1.0, 0.0), [(0, 1.0)])
    pins = [spef.Pin("a", "Y", INV, "O", 0), spef.Pin("b", "A", INV, "I", 1)]
    text = spef.design_text(paths.DESIGN, [("n1", network, pins), ("n2", network, pins)])
    assert text.count("*SPEF") == 1 and text.count("*D_NET") == 2 and text.count("*END") == 2
    with pytest.raises(spef.SpefError, match="a net is written twice"):
        spef.design_text(paths.DESIGN, [("n1", network, pins), ("n1", network, pins)])
    with pytest.raises(spef.SpefError, match="no net"):
        spef.design_text(paths.DESIGN, [])


# OpenSTA on the SDF

@pytest.fixture(scope="module")
def design(tmp_path_factory):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not installed; the SDF tests run it")
    folder = tmp_path_factory.mktemp("sdf")
    (folder / "plain.lib").write_text(liberty.assemble(FRAGMENTS))
    (folder / "paths.v").write_text(paths.verilog([two_stages()]))
    return folder


def opensta(folder, text):
    unit = two_stages()
    path = folder / "paths.sdf"
    path.write_text(text)
    files = {"liberty": folder / "plain.lib", "verilog": folder / "paths.v"}
    lines = timed_paths.run_sta(folder, "sdf", timed_paths.environment([unit], files, "dmp_ceff_elmore", sdf_path=path))
    found, _ = timed_paths.parse(lines, timed_paths.on_path_pins(unit), "OpenSTA on the test SDF")
    return timed_paths.sums_against([unit], [two_stage_timings()], found)


def test_opensta_reads_the_two_stage_sdf_with_no_warning_and_gives_our_sums(design):
    rows, off = opensta(design, (FIXTURES / "two_stage.sdf").read_text())
    assert off == []
    # on a rising input: 25 ps to t_s2/A falling, then 17.5 ps more to t_end/A rising
    assert [(row[2], row[3], round(row[5] / PS, 4)) for row in rows] == [
        ("t_s2/A", "fall", 25.0), ("t_end/A", "rise", 42.5), ("t_s2/A", "rise", 34.0), ("t_end/A", "fall", 47.25)]


def test_an_sdf_without_its_time_scale_is_read_in_nanoseconds_and_misses_our_sums(design):
    text = (FIXTURES / "two_stage.sdf").read_text().replace("  (TIMESCALE 1ps)\n", "")
    _, off = opensta(design, text)
    assert len(off) == 4


def test_an_sdf_naming_an_instance_that_is_not_in_the_design_fails(design):
    text = (FIXTURES / "two_stage.sdf").read_text().replace("(INSTANCE t_s2)", "(INSTANCE t_s9)")
    with pytest.raises(timed_paths.PeerError, match="not an arrival"):
        opensta(design, text)


def test_an_arrival_just_past_the_stage_allowance_is_off_our_sum():
    unit = two_stages()
    rising, falling = two_stage_timings()
    arrivals = {"t_s2/A": {"fall": 25 * PS + 0.01 * PS, "rise": 34 * PS},
                "t_end/A": {"rise": 42.5 * PS + 0.02 * PS, "fall": 47.25 * PS + 0.0201 * PS}}
    _, off = timed_paths.sums_against([unit], [[rising, falling]], arrivals)
    assert [(row[2], row[3]) for row in off] == [("t_end/A", "fall")]


def test_a_pin_without_an_arrival_or_a_stray_line_fails():
    with pytest.raises(timed_paths.PeerError, match="no arrival at t_end/A"):
        timed_paths.parse(["path version 3.1.0", "path arrival t_s2/A 1.0 2.0"], ["t_s2/A", "t_end/A"], "test")
    with pytest.raises(timed_paths.PeerError, match="not an arrival"):
        timed_paths.parse(["path version 3.1.0", "Warning: paths.sdf line 3, something"], [], "test")
