import shutil
import subprocess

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
SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.1]
RECEIVERS = {"A": {"receiver_capacitance1_rise": [0.00171, 0.00183], "receiver_capacitance1_fall": [0.00162, 0.00177],
                   "receiver_capacitance2_rise": [0.00214, 0.00229], "receiver_capacitance2_fall": [0.00195, 0.00208]}}


def write(folder, header_text=SHIPPED, receivers=RECEIVERS):
    (folder / liberty.HEADER).write_text(liberty.header(parse_liberty(header_text), "ours", "kuwirecalc test", "kit"))
    (folder / f"{CELL.name}.lib").write_text(
        liberty.fragment(CELL, ARCS, {"A": (0.0021, 0.0019)}, receivers, SLEWS, LOADS, "kuwirecalc test"))


def pin_group(library, name):
    [cell] = library.get_groups("cell")
    return [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == name][0]


def fragment_with(receivers):
    return liberty.fragment(CELL, ARCS, {"A": (0.0021, 0.0019)}, receivers, SLEWS, LOADS, "kuwirecalc test")


def test_assembled_library_reads_back(tmp_path):
    write(tmp_path)
    library = parse_liberty(liberty.assemble(tmp_path))
    assert library.get_attribute("slew_upper_threshold_pct_fall") == 80
    [timing] = pin_group(library, "X").get_groups("timing")
    table = timing.get_groups("cell_fall")[0]
    assert table.get_array("values").tolist() == [[0.06, 0.31], [0.21, 0.51]]
    assert table.get_array("index_2").tolist() == [[0.0005, 0.1]]
    assert [t.args[0] for t in library.get_groups("lu_table_template")] == ["delay_2x2", "receiver_2"]
    assert "kuwirecalc test" in liberty.assemble(tmp_path).splitlines()[0]


def test_capacitance_is_the_mean_of_rise_and_fall(tmp_path):
    write(tmp_path)
    pin = pin_group(parse_liberty(liberty.assemble(tmp_path)), "A")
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


# receiver capacitance

def test_receiver_tables_read_back_through_liberty_parser(tmp_path):
    write(tmp_path)
    library = parse_liberty(liberty.assemble(tmp_path))
    [template] = [t for t in library.get_groups("lu_table_template") if t.args[0] == "receiver_2"]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] is None
    pin = pin_group(library, "A")
    for name, values in RECEIVERS["A"].items():
        [table] = pin.get_groups(name)
        assert table.args[0] == "receiver_2"
        assert table.get_array("index_1").tolist() == [SLEWS]
        assert table.get_array("values").tolist() == [values]
    assert pin_group(library, "X").get_groups("receiver_capacitance1_rise") == []


def test_opensta_reads_receiver_tables_without_a_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    write(tmp_path)
    library = tmp_path / "assembled.lib"
    library.write_text(liberty.assemble(tmp_path))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f"puts \"pins [llength [get_lib_pins ours/{CELL.name}/*]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    output = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0, output
    assert [line for line in output if "warning" in line.lower() or "error" in line.lower()] == []
    assert "pins 2" in output


def test_fragment_without_receiver_tables_for_an_input_fails():
    with pytest.raises(liberty.WriteError, match="no receiver tables for input A"):
        fragment_with({})
    partial = {"A": {name: values for name, values in RECEIVERS["A"].items() if name != "receiver_capacitance2_fall"}}
    with pytest.raises(liberty.WriteError, match="pin A: no receiver_capacitance2_fall"):
        fragment_with(partial)


def test_fragment_with_a_receiver_table_of_the_wrong_length_fails():
    short = {"A": {**RECEIVERS["A"], "receiver_capacitance1_fall": [0.00162]}}
    with pytest.raises(liberty.WriteError, match="receiver_capacitance1_fall has 1 values for 2 slews"):
        fragment_with(short)


@pytest.mark.parametrize("value", [0.0, -0.00171, float("nan")])
def test_fragment_with_a_receiver_capacitance_not_positive_fails(value):
    bad = {"A": {**RECEIVERS["A"], "receiver_capacitance2_rise": [0.00214, value]}}
    with pytest.raises(liberty.WriteError, match="receiver_capacitance2_rise holds a capacitance that is not positive"):
        fragment_with(bad)


def test_with_receivers_replaces_the_tables_of_a_fragment():
    fresh = {"A": {name: [value * 2 for value in values] for name, values in RECEIVERS["A"].items()}}
    first = liberty.with_receivers(fragment_with(RECEIVERS), CELL.name, fresh, SLEWS, "kuwirecalc receiver-tables")
    again = liberty.with_receivers(first, CELL.name, fresh, SLEWS, "kuwirecalc receiver-tables")
    assert again == first
    for name in liberty.RECEIVER_ORDER:
        assert first.count(f"{name} (") == 1
    assert first.count("/* Receiver tables by") == 1
    library = parse_liberty("library (x) {\n" + first + "}\n")
    [table] = pin_group(library, "A").get_groups("receiver_capacitance1_rise")
    assert table.get_array("values").tolist() == [[0.00342, 0.00366]]
    assert first.replace("/* Receiver tables by `kuwirecalc receiver-tables` from kuwirecalc's own ngspice runs. */\n",
                         "").count("\n") == fragment_with(RECEIVERS).count("\n")


def test_with_receivers_for_a_missing_pin_fails():
    with pytest.raises(liberty.WriteError, match="no input pin B"):
        liberty.with_receivers(fragment_with(RECEIVERS), CELL.name, {**RECEIVERS, "B": RECEIVERS["A"]}, SLEWS,
                               "kuwirecalc receiver-tables")
