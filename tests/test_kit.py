import pytest
from liberty.parser import parse_liberty

from kuwirecalc.cells import kitlib, netlists
from kuwirecalc.kit import KitError, corner, kit as find_kit


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")


def test_unknown_corner_is_refused():
    with pytest.raises(KitError, match="tt_150C_9v99"):
        corner("tt_150C_9v99")


def test_plain_netlist(kit, tmp_path):
    path = netlists.write_plain("nand3_1", kit, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[1].split()[:2] == [".subckt", "sky130_fd_sc_hd__nand3_1"]
    assert netlists.ports(lines[1:]) == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(netlists.transistors(lines[1:])) == 6


def test_unknown_cell_is_an_error(kit):
    with pytest.raises(netlists.NetlistError, match="no subcircuit sky130_fd_sc_hd__nand7_1"):
        netlists.subcircuit("nand7_1", kit.spice)


def test_netlist_without_the_subcircuit(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(netlists.NetlistError, match="no subcircuit sky130_fd_sc_hd__nand3_1"):
        netlists.subcircuit("nand3_1", spice)


def test_subcircuit_without_ends(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB p w=1 l=1\n")
    with pytest.raises(netlists.NetlistError, match="no .ends"):
        netlists.subcircuit("nand3_1", spice)


def test_continuation_lines_are_joined(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB\n+ VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n")
    assert netlists.ports(netlists.subcircuit("inv_1", spice)) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_sliced_liberty_keeps_header_and_cell():
    text = 'library ("x") {\n  time_unit : "1ns";\n  cell ("a") { area : 1; pin ("A") { direction : "input"; } }\n  cell ("b") { area : 2; }\n}\n'
    library = parse_liberty(kitlib.sliced(text, ["b"]))
    assert [kitlib.text_of(cell.args[0]) for cell in library.get_groups("cell")] == ["b"]
    with pytest.raises(kitlib.LibertyError, match="no cell c"):
        kitlib.sliced(text, ["c"])
    with pytest.raises(kitlib.LibertyError, match="not closed"):
        kitlib.sliced(text[:60] + '\ncell ("c") { area : 3;', ["c"])
