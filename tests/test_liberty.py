import pytest
from liberty.parser import parse_liberty

from kuwirecalc.cells import liberty
from kuwirecalc.cells.characterise import Cell
from conftest import CASES

SHIPPED = (CASES / "header.lib").read_text()

CELL = Cell("sky130_fd_sc_hd__buf_1", 3.7536, ["A", "VGND", "VNB", "VPB", "VPWR", "X"], ["A"], ["X"], {"X": "A"},
            [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")],
            [0.01, 1.5], [0.0005, 0.1])
TABLES = {"cell_rise": [[0.05, 0.3], [0.2, 0.5]], "rise_transition": [[0.02, 0.4], [0.3, 0.6]],
          "cell_fall": [[0.06, 0.31], [0.21, 0.51]], "fall_transition": [[0.03, 0.41], [0.31, 0.61]]}
ARCS = [{"pin": "A", "output": "X", "sense": "positive_unate", "tables": TABLES}]


def write(folder, header_text=SHIPPED):
    (folder / liberty.HEADER).write_text(liberty.header(parse_liberty(header_text), "ours", "kuwirecalc test", "kit"))
    (folder / f"{CELL.name}.lib").write_text(
        liberty.fragment(CELL, ARCS, {"A": (0.0021, 0.0019)}, [0.01, 1.5], [0.0005, 0.1], "kuwirecalc test"))


def test_assembled_library_reads_back(tmp_path):
    write(tmp_path)
    library = parse_liberty(liberty.assemble(tmp_path))
    assert library.get_attribute("slew_upper_threshold_pct_fall") == 80
    [cell] = library.get_groups("cell")
    pin = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "X"][0]
    [timing] = pin.get_groups("timing")
    table = timing.get_groups("cell_fall")[0]
    assert table.get_array("values").tolist() == [[0.06, 0.31], [0.21, 0.51]]
    assert table.get_array("index_2").tolist() == [[0.0005, 0.1]]
    assert [t.args[0] for t in library.get_groups("lu_table_template")] == ["delay_2x2"]
    assert "kuwirecalc test" in liberty.assemble(tmp_path).splitlines()[0]


def test_capacitance_is_the_mean_of_rise_and_fall(tmp_path):
    write(tmp_path)
    [cell] = parse_liberty(liberty.assemble(tmp_path)).get_groups("cell")
    pin = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "A"][0]
    assert (pin["capacitance"], pin["rise_capacitance"], pin["fall_capacitance"]) == (0.002, 0.0021, 0.0019)


def test_header_without_a_threshold_fails(tmp_path):
    with pytest.raises(liberty.WriteError, match="nom_voltage"):
        write(tmp_path, SHIPPED.replace("    nom_voltage : 1.8;\n", ""))


def test_folder_without_fragments_fails(tmp_path):
    (tmp_path / liberty.HEADER).write_text("library (x) {\n")
    with pytest.raises(liberty.WriteError, match="no cell fragment"):
        liberty.assemble(tmp_path)


def test_folder_without_header_fails(tmp_path):
    with pytest.raises(liberty.WriteError, match="no library.lib"):
        liberty.assemble(tmp_path)
