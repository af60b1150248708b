import math
import subprocess
import sys

import pytest

from kuwirecalc.tech import wires
from kuwirecalc.tech.wires import WireError
from conftest import CASES

COMMITTED = CASES / "wire_rc_magic.csv"

MAGIC = """\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Loading "extract_wire.tcl" from command line.
Version 8.3 revision 629.  Compiled on Thu Jan  1 00:00:01 UTC 1970.
Creating new cell
wire met1 0.14 100 ngspice() 8.48628 0.125
wire met1 0.14 200 ngspice() 16.9612 0.125
"""

OPENROAD = """\
[INFO ODB-0227] LEF file: sky130_fd_sc_hd__nom.tlef, created 14 layers, 25 vias
version 26Q2
dbu_per_micron 1000
layer licon CUT 0.0 0.0 0.0 0
layer li1 ROUTING 12.8 3.69866e-5 4.0697e-5 170
layer met1 ROUTING 0.125 2.57784e-5 4.0567e-5 140
layer met2 ROUTING 0.125 1.69423e-5 3.7759e-5 140
layer met3 ROUTING 0.047 1.23729e-5 4.0989e-5 300
"""


def every_wire(drop=None):
    """Magic output with a wire of each layer, width, length and style, less the dropped line."""
    lines = ["Version 8.3 revision 629."]
    for layer, minimum in (("li1", 0.17), ("met1", 0.14), ("met2", 0.14), ("met3", 0.3)):
        for style in wires.STYLES.values():
            for width in (minimum, 2 * minimum):
                for length in (100, 200):
                    lines.append(f"wire {layer} {width:g} {length} {style} {length * 0.085:g} 0.125")
    return "\n".join(line for line in lines if line != drop) + "\n"


def openroad_corners():
    return {rc: wires.parse_openroad(OPENROAD)[2] for rc in wires.STYLES}


def test_wires_never_import_the_lef_reader():
    # a fresh interpreter, because the test session may have imported kuwirecalc.tech.lef already
    check = "import sys, kuwirecalc.tech.wires; sys.exit('kuwirecalc.tech.lef' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", check]).returncode == 0


def test_magic_output():
    version, found = wires.parse_magic(MAGIC)
    assert version == "8.3 revision 629"
    assert found[("ngspice()", "met1", 0.14, 100.0)] == (8.48628, 0.125)
    assert wires.extracted(found, "ngspice()", "met1", 0.14) == pytest.approx((0.125, 84.7492, 8.48628))


def test_magic_error_line_fails():
    with pytest.raises(WireError, match="passes DRC"):
        wires.parse_magic(MAGIC + "error: met1 at 0.135 um passes DRC, so 0.14 um is not its minimum width\n")


def test_garbled_magic_lines_fail():
    with pytest.raises(WireError, match="not a number"):
        wires.parse_magic(MAGIC.replace("8.48628", "8.48x"))
    with pytest.raises(WireError, match="cannot parse"):
        wires.parse_magic(MAGIC.replace(" 0.125\n", "\n", 1))
    with pytest.raises(WireError, match="twice"):
        wires.parse_magic(MAGIC + "wire met1 0.14 100 ngspice() 8.48628 0.125\n")


def test_magic_output_without_version_or_wires_fails():
    with pytest.raises(WireError, match="no version"):
        wires.parse_magic(MAGIC.replace("Version", "version"))
    with pytest.raises(WireError, match="no wire lines"):
        wires.parse_magic(MAGIC.split("Creating")[0])


def test_openroad_output():
    version, dbu, layers = wires.parse_openroad(OPENROAD)
    assert (version, dbu) == ("26Q2", 1000.0)
    assert layers["met1"] == {"type": "ROUTING", "resistance": 0.125, "capacitance": 2.57784e-5,
                              "edge": 4.0567e-5, "width_dbu": 140.0}


def test_openroad_error_and_garbled_lines_fail():
    with pytest.raises(WireError, match="ORD-0001"):
        wires.parse_openroad("[ERROR ORD-0001] sky130_fd_sc_hd__nom.tlef does not exist.\n")
    with pytest.raises(WireError, match="cannot parse"):
        wires.parse_openroad(OPENROAD.replace(" 140\n", "\n", 1))
    with pytest.raises(WireError, match="not a number"):
        wires.parse_openroad(OPENROAD.replace("0.047", "0,047", 1))


def test_openroad_output_with_missing_pieces_fails():
    with pytest.raises(WireError, match="no version"):
        wires.parse_openroad(OPENROAD.replace("version 26Q2\n", ""))
    with pytest.raises(WireError, match="no DBU"):
        wires.parse_openroad(OPENROAD.replace("dbu_per_micron 1000\n", ""))
    with pytest.raises(WireError, match="no layer met3"):
        wires.parse_openroad("\n".join(line for line in OPENROAD.splitlines() if " met3 " not in line))


def test_every_wire_makes_24_rows():
    rows = wires.references(wires.parse_magic(every_wire())[1], openroad_corners())
    assert len(rows) == 24
    assert {row["magic_style"] for row in rows if row["rc"] == "max"} == {"ngspice(hrhc)"}


def test_missing_wire_fails():
    found = wires.parse_magic(every_wire(drop="wire met2 0.28 200 ngspice(lrlc) 17 0.125"))[1]
    with pytest.raises(WireError, match=r"no wire met2 0.28 um by 200 um in ngspice\(lrlc\)"):
        wires.references(found, openroad_corners())


def test_committed_csv_reads():
    rows = wires.read(COMMITTED)
    assert len(rows) == 24
    assert {row["rc"] for row in rows} == {"min", "nom", "max"}
    assert all(isinstance(row[key], float) for row in rows for key in wires.NUMBERS)


def test_committed_met1_hand_check():
    [row] = [row for row in wires.read(COMMITTED) if (row["layer"], row["width_um"], row["rc"]) == ("met1", 0.14, "nom")]
    assert math.isclose(row["r_ohm_per_um"], 0.125 / 0.14, rel_tol=1e-4)
    assert math.isclose(row["c_100um_ff"], 8.486, rel_tol=1e-4)


def broken(tmp_path, old, new):
    path = tmp_path / "wire_rc_magic.csv"
    path.write_text(COMMITTED.read_text().replace(old, new, 1))
    return path


def test_missing_csv_fails(tmp_path):
    with pytest.raises(WireError, match="wire_rc_magic.csv: no such file"):
        wires.read(tmp_path / "wire_rc_magic.csv")


def test_wrong_header_fails(tmp_path):
    with pytest.raises(WireError, match=r"wire_rc_magic.csv:\d+: header"):
        wires.read(broken(tmp_path, "c_100um_ff,", "c_100um_pf,"))


def test_wrong_field_count_fails(tmp_path):
    with pytest.raises(WireError, match=r"wire_rc_magic.csv:\d+: 8 fields, not 9"):
        wires.read(broken(tmp_path, ",nom,", ","))


def test_bad_number_fails(tmp_path):
    with pytest.raises(WireError, match=r"wire_rc_magic.csv:\d+: c_100um_ff: '8.48x' is not a number"):
        wires.read(broken(tmp_path, "8.48628", "8.48x"))


def test_missing_row_fails(tmp_path):
    path = tmp_path / "wire_rc_magic.csv"
    path.write_text("".join(line for line in COMMITTED.read_text().splitlines(True) if not line.startswith("met2,0.28,max,")))
    with pytest.raises(WireError, match="no row for met2 0.28 um max"):
        wires.read(path)


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(WireError, match=r"wire_rc_magic.csv:\d+: unknown layer 'met9'"):
        wires.read(broken(tmp_path, "met3,0.3,min,", "met9,0.3,min,"))


def test_wire_lookup():
    rows = wires.read(COMMITTED)
    r, c = wires.wire(rows, "met1", 0.14, "nom")
    assert math.isclose(r, 0.125 / 0.14, rel_tol=1e-4) and 80 < c < 90
    with pytest.raises(WireError, match="no reference wire met4 0.3 um nom; there are li1 0.17 um"):
        wires.wire(rows, "met4", 0.3, "nom")


@pytest.mark.tools
def test_fresh_run_matches_the_committed_csv(tmp_path):
    # both sides are compared as written, because the rows that write() returns are not yet rounded
    assert len(wires.write(tmp_path / "wire_rc_magic.csv", build=tmp_path / "build")) == 24
    fresh, committed = wires.read(tmp_path / "wire_rc_magic.csv"), wires.read(COMMITTED)
    assert len(fresh) == len(committed)
    for new, old in zip(fresh, committed):
        for key in wires.HEADER:
            if key in wires.NUMBERS:
                assert math.isclose(new[key], old[key], rel_tol=1e-6), (key, new, old)
            else:
                assert new[key] == old[key], (key, new, old)
