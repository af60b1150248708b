import os
import stat

import pytest

from kuwirecalc.cells import netlists
from kuwirecalc.kit import Kit

HEADER = ".subckt sky130_fd_sc_hd__pair A VGND VNB VPB VPWR Y"
PLAIN = [HEADER,
         "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
         "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
         ".ends"]


def test_the_same_devices_in_other_units_and_order_agree():
    extracted = [HEADER.replace("A VGND", "VGND A"),
                 "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15",
                 "C0 A Y 0.1f",
                 "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                 ".ends"]
    assert netlists.compare(PLAIN, extracted) == []


def test_fingers_add_up_to_one_device():
    fingers = [HEADER,
               "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.325 l=0.15",
               "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.325 l=0.15",
               "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
               ".ends"]
    assert netlists.compare(PLAIN, fingers) == []


def test_a_longer_pull_down_is_named():
    longer = [line.replace("l=150000u", "l=300000u") if "nfet" in line else line for line in PLAIN]
    for first, second in ((PLAIN, longer), (longer, PLAIN)):
        differences = netlists.compare(first, second)
        assert len(differences) == 2
        assert all("sky130_fd_pr__nfet_01v8 gate A between VGND and Y" in text for text in differences)


def test_a_narrower_device_and_another_gate_net_are_named():
    narrower = [line.replace("w=1e+06u", "w=900000u") for line in PLAIN]
    assert "1 devices 1 wide in the plain netlist, 1 devices 0.9 wide extracted" in netlists.compare(PLAIN, narrower)[0]
    rewired = [line.replace("Y A VGND", "Y VPB VGND") for line in PLAIN]
    assert len(netlists.compare(PLAIN, rewired)) == 2


def test_other_ports_are_named():
    assert netlists.compare(PLAIN, [HEADER.replace(" Y", " Z")] + PLAIN[1:])[0].startswith("ports ")


def test_a_resistor_a_multiplier_or_a_missing_length_fails():
    with pytest.raises(netlists.NetlistError, match="unexpected line"):
        netlists.device_groups(PLAIN[:2] + ["R0 Y A 10"] + PLAIN[2:])
    with pytest.raises(netlists.NetlistError, match="multiplier"):
        netlists.device_groups(PLAIN[:2] + ["X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"] + PLAIN[2:])
    with pytest.raises(netlists.NetlistError, match="no l="):
        netlists.device_groups([HEADER, "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1", ".ends"])
    with pytest.raises(netlists.NetlistError, match="not a number"):
        netlists.device_groups([HEADER, "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15", ".ends"])


def test_extracted_cells_hold_the_kits_devices(kit, tmp_path):
    for cell in ("sky130_fd_sc_hd__xor2_4", "sky130_fd_sc_hd__mux2i_1"):
        path, ports = netlists.write(cell, kit, "extracted", tmp_path / "netlists", tmp_path / "run" / cell)
        lines = netlists.subcircuit(cell, path)
        assert set(ports) == set(netlists.ports(netlists.subcircuit(cell, kit.spice)))
        assert any(line.startswith("C") for line in lines)
        assert not any(line[0] in "Rr" for line in lines[1:])
        assert (tmp_path / "run" / cell / f"{cell}.ext").is_file()


def test_magic_without_the_layout_fails(kit, tmp_path):
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag").mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.tech" / "magic").symlink_to(kit.magicrc.parent)
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice").symlink_to(kit.spice.parent)
    bare = Kit("sky130A", tmp_path)
    with pytest.raises(netlists.NetlistError, match="no layout"):
        netlists.write("inv_1", bare, "extracted", tmp_path / "netlists", tmp_path / "run")


def _stub_magic(folder, body):
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_magic_that_writes_nothing_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _stub_magic(tmp_path / "bin", "exit 0\n"))
    # a netlist of an earlier run must not pass for this one
    netlists.write("inv_1", kit, "plain", tmp_path / "netlists", tmp_path / "run")
    assert (tmp_path / "netlists" / "sky130_fd_sc_hd__inv_1.spice").is_file()
    with pytest.raises(netlists.NetlistError, match="Magic wrote no"):
        netlists.write("inv_1", kit, "extracted", tmp_path / "netlists", tmp_path / "run")


def test_magic_that_writes_no_subcircuit_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _stub_magic(tmp_path / "bin", 'echo "* nothing" > "$NETLIST"\n'))
    with pytest.raises(netlists.NetlistError, match="no subcircuit sky130_fd_sc_hd__inv_1"):
        netlists.write("inv_1", kit, "extracted", tmp_path / "netlists", tmp_path / "run")


def test_magic_that_exits_with_an_error_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _stub_magic(tmp_path / "bin", 'echo "error: broken"\nexit 1\n'))
    with pytest.raises(netlists.NetlistError, match="error: broken"):
        netlists.write("inv_1", kit, "extracted", tmp_path / "netlists", tmp_path / "run")


def test_an_unknown_kind_fails(kit, tmp_path):
    with pytest.raises(netlists.NetlistError, match="unknown netlist kind"):
        netlists.write("inv_1", kit, "drawn", tmp_path, tmp_path)
