import os
from pathlib import Path

import pytest

from conftest import CASES, FIXTURES
from kuwirecalc.tech import layer_report, lef, wires

ROOT = Path(__file__).parent.parent


def comparison(value, reference=1.0):
    return layer_report.Comparison("met1", 0.14, "nom", "ngspice()", "R", value, reference)


# Magic against the LEF, just inside and just past 1% on both sides

@pytest.mark.parametrize("value, finding", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_magic_limit(value, finding):
    assert comparison(value).finding == finding


def test_magic_difference_has_its_sign():
    assert comparison(1.02).difference == pytest.approx(0.02)
    assert comparison(0.98).difference == pytest.approx(-0.02)


def test_magic_met1_wire_against_the_lef(kit):
    # Magic gives 8.486 fF for 100 um of met1 at 0.14 um; the LEF gives 8.474 fF
    lefs = {rc: lef.read(kit.techlef(rc)) for rc in layer_report.CORNERS}
    magic, ours = layer_report.hundred_micron_check(lefs, wires.read(CASES / "wire_rc_magic.csv"))
    assert magic == pytest.approx(8.486e-15, rel=1e-3)
    assert ours == pytest.approx(8.474e-15, rel=1e-3)
    assert abs(magic - ours) / ours < 0.01


def test_nominal_magic_wires_have_no_finding(kit):
    lefs = {rc: lef.read(kit.techlef(rc)) for rc in layer_report.CORNERS}
    comparisons = layer_report.magic_comparisons(lefs, wires.read(CASES / "wire_rc_magic.csv"))
    assert len([c for c in comparisons if c.rc == "nom"]) == 16
    assert not [c for c in comparisons if c.rc == "nom" and c.finding]
    # the corner references take their resistance through OpenROAD's reader and must equal ours
    references = [c for c in comparisons if c.source == "reference"]
    assert len(references) == 16 and max(abs(c.difference) for c in references) < 1e-5


# the platform's set_layer_rc figures

def test_set_layer_rc_is_read_in_liberty_units(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text("# cap units pf/um\nset_layer_rc -layer met1 -capacitance 1.5E-04 -resistance 8.929e-04\n"
                    "set_layer_rc -via mcon -resistance 9.2E-3\nset_wire_rc -signal -layer met1\n")
    layers, vias = layer_report.layer_rc_commands(path, 1e3, 1e-12)
    assert layers["met1"] == pytest.approx((0.8929, 150e-18))
    assert vias["mcon"] == pytest.approx(9.2)


@pytest.mark.parametrize("line, message", [
    ("set_layer_rc -layer met1 -capacitance x -resistance 1", "is not a number"),
    ("set_layer_rc -layer met1 -capacitance 1", "cannot read"),
    ("set_layer_rc -layer met1 -capacitance 1 -resistance 1 -corner slow", "cannot read"),
])
def test_garbled_set_layer_rc_fails(tmp_path, line, message):
    path = tmp_path / "setRC.tcl"
    path.write_text(line + "\n")
    with pytest.raises(layer_report.ReportError, match=f"setRC.tcl:1: .*{message}"):
        layer_report.layer_rc_commands(path, 1e3, 1e-12)


def test_missing_set_layer_rc_fails(tmp_path):
    with pytest.raises(layer_report.ReportError, match="no set_layer_rc file"):
        layer_report.layer_rc_commands(tmp_path / "absent.tcl", 1e3, 1e-12)
    empty = tmp_path / "setRC.tcl"
    empty.write_text("set_wire_rc -signal -layer met1\n")
    with pytest.raises(layer_report.ReportError, match="no set_layer_rc -layer line"):
        layer_report.layer_rc_commands(empty, 1e3, 1e-12)


def test_platform_units(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text('library (x) {\n  pulling_resistance_unit : "1kohm";\n  capacitive_load_unit(1.0, "pf");\n')
    assert layer_report.platform_units(liberty) == (1e3, 1e-12)
    liberty.write_text('library (x) {\n  pulling_resistance_unit : "1kohm";\n')
    with pytest.raises(layer_report.ReportError, match="capacitive_load_unit"):
        layer_report.platform_units(liberty)
    with pytest.raises(layer_report.ReportError, match="no platform Liberty"):
        layer_report.platform_units(tmp_path / "absent.lib")


# the committed report

def test_committed_report_is_current(kit, tmp_path, monkeypatch):
    # the same relative paths as make layer-report, so that the sources table matches
    monkeypatch.chdir(ROOT)
    out = tmp_path / "layer_rc.md"
    layer_report.write(out, "tests/fixtures/sky130-fd-pr-tech-lef-on-file.tlef", "tests/cases/wire_rc_magic.csv",
                       "$FLOW_HOME/platforms/sky130hd")
    assert out.read_text() == (ROOT / "reports" / "layer_rc.md").read_text(), \
        "reports/layer_rc.md is stale; run make layer-report"


def test_report_needs_the_platform(kit, tmp_path):
    with pytest.raises(Exception, match="no technology LEF|no platform"):
        layer_report.write(tmp_path / "layer_rc.md", FIXTURES / "sky130-fd-pr-tech-lef-on-file.tlef",
                           CASES / "wire_rc_magic.csv", str(tmp_path / "noplatform"))


def test_platform_li1_by_hand():
    # the platform's set_layer_rc gives li1 7.176e-02 in kohm per um, which is 12.2 ohm/sq over 0.17 um
    platform = Path(os.path.expandvars("$FLOW_HOME/platforms/sky130hd"))
    units = layer_report.platform_units(platform / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    layers, _ = layer_report.layer_rc_commands(platform / "setRC.tcl", *units)
    assert layers["li1"][0] == pytest.approx(12.2 / 0.17, rel=1e-3)
    assert layers["met1"][1] == pytest.approx(172.375e-18, rel=1e-6)


@pytest.mark.parametrize("values", [(1.02, 0.97), (0.97, 1.02)])
def test_spread_of_differences_in_either_order(values):
    assert layer_report._spread([comparison(value) for value in values]) == "-3.00% to +2.00%"
    assert layer_report._spread([comparison(1.02), comparison(1.02)]) == "+2.00%"
