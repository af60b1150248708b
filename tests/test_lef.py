import os

import pytest

from conftest import CASES, FIXTURES
from kuwirecalc.tech import lef
from kuwirecalc.cli import main
from kuwirecalc.kit import KitError

TEMPLATE = (CASES / "layer_template.tlef").read_text()
REVISION = FIXTURES / "sky130-fd-pr-tech-lef-on-file.tlef"
EPSILON_SIO2 = 3.9 * 8.8541878128e-12  # F/m


def template(rpersq="0.1", cpersqdist="25E-6", edge="40E-6"):
    """The template LEF with the RC figures of layer wire replaced."""
    text = (TEMPLATE.replace("RPERSQ 0.1 ;", f"RPERSQ {rpersq} ;")
            .replace("CPERSQDIST 25E-6 ;", f"CPERSQDIST {cpersqdist} ;")
            .replace("EDGECAPACITANCE 40E-6 ;", f"EDGECAPACITANCE {edge} ;"))
    return lef.parse(text, "template.tlef")


def findings_of(tech, keyword):
    return [finding for finding in tech.findings if finding.keyword == keyword]


# hand checks

def test_met1_at_minimum_width_by_hand(kit):
    wire = lef.wire_rc(lef.read(kit.techlef("nom")), "met1", 0.14)
    # 0.125 ohm/sq over 0.14 um; 25.7784e-6 pF/um² times 0.14 um plus twice 40.567e-6 pF/um
    assert wire.r_per_um == pytest.approx(0.8929, rel=1e-4)
    assert wire.c_per_um == pytest.approx(84.74e-18, rel=1e-4)
    assert wire.capacitance(100.0) == pytest.approx(8.474e-15, rel=1e-4)


def test_li1_at_minimum_width_by_hand(kit):
    wire = lef.wire_rc(lef.read(kit.techlef("nom")), "li1")
    # 12.8 ohm/sq over 0.17 um; 36.9866e-6 pF/um² times 0.17 um plus twice 40.697e-6 pF/um
    assert wire.width == 0.17
    assert wire.r_per_um == pytest.approx(75.29, rel=1e-4)
    assert wire.c_per_um == pytest.approx(87.68e-18, rel=1e-4)


def test_corner_files_move_resistance_only(kit):
    files = {rc: lef.read(kit.techlef(rc)) for rc in ("min", "nom", "max")}
    for rc in ("min", "max"):
        keywords = {keyword for _, keyword, _, _ in lef.differences(files[rc], files["nom"])}
        assert keywords == {"RESISTANCE RPERSQ", "RESISTANCE"}
    assert lef.wire_rc(files["min"], "li1").r_per_um == pytest.approx(9.2 / 0.17)
    assert lef.wire_rc(files["max"], "met1").r_per_um == pytest.approx(0.145 / 0.14)


def test_layers_command_prints_met1(capsys):
    assert main(["layers", "--layer", "met1"]) == 0
    output = capsys.readouterr().out
    header, row = [line for line in output.splitlines() if line.startswith(("layer", "met1"))]
    assert header.split("  ")[0] == "layer" and "R (ohm/um)" in header and "C (aF/um)" in header
    assert row.split() == ["met1", "0.14", "0.893", "84.7"]
    assert "finding" not in output


def test_layers_command_with_a_length(capsys):
    assert main(["layers", "--layer", "met1", "--width", "0.28", "--length", "1000"]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("met1")][0].split()
    # 0.125 / 0.28 ohm/um and 25.7784e-6 * 0.28 + 2 * 40.567e-6 pF/um over 1000 um
    assert row == ["met1", "0.28", "0.446", "88.4", "1000", "446.4", "88.35"]


def test_layers_command_refuses_bad_requests(capsys):
    assert main(["layers", "--width", "0.2"]) == 1
    assert "--width needs --layer" in capsys.readouterr().err
    assert main(["layers", "--layer", "met1", "--length", "-1"]) == 1
    assert "must not be negative" in capsys.readouterr().err
    assert main(["layers", "--lef", "nokit.tlef"]) == 1
    assert "no technology LEF nokit.tlef" in capsys.readouterr().err


# physical ranges, just inside and just past each limit

@pytest.mark.parametrize("rpersq, finding", [(0.01502, False), (0.01498, True), (9.99, False), (10.01, True)])
def test_resistivity_limits(rpersq, finding):
    # THICKNESS 1 um, so RPERSQ 0.015 is 1.5e-8 ohm m and 10 is 1e-5 ohm m
    tech = template(rpersq=rpersq)
    assert bool(findings_of(tech, "RESISTANCE RPERSQ")) == finding


@pytest.mark.parametrize("height, scale, finding", [(0.05e-6, 1.001, False), (0.05e-6, 0.999, True),
                                                    (20e-6, 0.999, False), (20e-6, 1.001, True)])
def test_dielectric_height_limits(height, scale, finding):
    # F/m² equals pF/um²
    cpersqdist = EPSILON_SIO2 / (height * scale)
    tech = template(cpersqdist=f"{cpersqdist:.9e}")
    assert bool(findings_of(tech, "CAPACITANCE CPERSQDIST")) == finding


@pytest.mark.parametrize("edge, finding", [(1.001e-6, False), (0.999e-6, True), (199.9e-6, False), (200.1e-6, True)])
def test_edge_capacitance_limits(edge, finding):
    tech = template(edge=f"{edge:.6e}")
    assert bool(findings_of(tech, "EDGECAPACITANCE")) == finding


def test_template_has_no_finding():
    tech = template()
    assert tech.findings == []
    assert tech.layer("wire").pitch == (0.5, 0.4)
    assert tech.layer("wire").dc_current_density == {"AVERAGE": 2.8}
    assert tech.layer("cut").cut_resistance == 4.5


def test_finding_names_the_unit_that_fits():
    tech = template(rpersq="1E-4", cpersqdist="25E6", edge="40")
    edge, = findings_of(tech, "EDGECAPACITANCE")
    assert edge.advice.startswith("plausible if read as aF/um") and edge.value == "40" and edge.layer == "wire"
    area, = findings_of(tech, "CAPACITANCE CPERSQDIST")
    assert area.advice.startswith("plausible if read as pF/m²") and area.value == "25E6"
    resistance, = findings_of(tech, "RESISTANCE RPERSQ")
    assert resistance.advice.startswith("plausible if read as kohm/sq")


def test_figure_near_its_range_is_no_unit_error():
    # 1.0e-8 ohm m, 1.5 times under the range, as the rdl figure of the revision on file
    resistance, = findings_of(template(rpersq="0.01"), "RESISTANCE RPERSQ")
    assert "figure rather than its unit is off" in resistance.advice


@pytest.mark.parametrize("rc", ["min", "nom", "max"])
def test_a_sheet_resistance_in_mohm_is_found_on_every_routing_layer(kit, rc):
    text = open(kit.techlef(rc)).read()
    for layer in lef.read(kit.techlef(rc)).layers.values():
        if not layer.routing:
            continue
        # the layer's sheet resistance, a thousand times larger
        statement, = [found for found in layer.statements if found.values[:1] == ("RPERSQ",)]
        lines = text.splitlines()
        lines[statement.line - 1] = lines[statement.line - 1].replace(
            statement.values[-1], f"{float(statement.values[-1]) * 1000:g}")
        tech = lef.parse("\n".join(lines) + "\n", "slip.tlef")
        slips = [item for item in lef.plausibility(tech) if item.layer == layer.name
                 and item.keyword == "RESISTANCE RPERSQ"]
        assert len(slips) == 1 and "mohm/sq" in slips[0].advice, (rc, layer.name)


def test_li1_of_the_max_file_is_no_finding(kit):
    tech = lef.read(kit.techlef("max"))
    assert tech.layers["li1"].rpersq / lef.OHM == pytest.approx(17.0)
    assert not [item for item in lef.plausibility(tech) if item.layer == "li1"]


@pytest.mark.parametrize("candidates", [[("small", 1e-3), ("smaller", 1e-6)], [("smaller", 1e-6), ("small", 1e-3)]])
def test_unit_nearest_the_middle_wins_in_either_order(candidates):
    # 5e3 * 1e-3 = 5 lies nearer the middle of 1 to 100 than 5e3 * 1e-6
    assert lef._plausible_unit(5e3, candidates, (1e-3, 100))[0] == "small"
    assert lef._plausible_unit(5e6, candidates, (1e-3, 100))[0] == "smaller"


def test_missing_figures_are_findings():
    text = TEMPLATE.replace("  THICKNESS 1.0 ;\n", "").replace("  EDGECAPACITANCE 40E-6 ;\n", "")
    tech = lef.parse(text, "template.tlef")
    assert [finding.keyword for finding in tech.findings] == ["THICKNESS", "EDGECAPACITANCE"]
    with pytest.raises(lef.LefError, match="has no EDGECAPACITANCE"):
        lef.wire_rc(tech, "wire")


# the revision on file

def test_revision_on_file_findings():
    tech = lef.read(REVISION)
    area = {finding.layer: finding for finding in findings_of(tech, "CAPACITANCE CPERSQDIST")}
    edge = {finding.layer: finding for finding in findings_of(tech, "EDGECAPACITANCE")}
    assert area["li1"].value == "36900000" and area["li1"].line == 59
    assert "pF/m²" in area["li1"].advice
    assert edge["li1"].value == "3.26" and "aF/um" in edge["li1"].advice
    assert {"li1", "met1", "met2", "met3"} <= set(area) & set(edge)
    # the trailing FREQUENCY that strict readers refuse is reported, not fatal
    assert [finding.line for finding in findings_of(tech, "ACCURRENTDENSITY RMS")] == [96, 131, 165, 199, 229]


def test_revision_li1_against_installed_nom(kit):
    rows = lef.differences(lef.read(REVISION), lef.read(kit.techlef("nom")), ["li1"])
    assert ("li1", "RESISTANCE RPERSQ", "12.2", "12.8") in rows


# units

def test_missing_units_section_takes_lef_defaults():
    text = TEMPLATE[:TEMPLATE.index("UNITS")] + TEMPLATE[TEMPLATE.index("END UNITS") + len("END UNITS"):]
    tech = lef.parse(text, "template.tlef")
    assert "no UNITS section" in lef.unit_note(tech)
    assert tech.units.factors["DATABASE"] == 100.0
    assert lef.wire_rc(tech, "wire").c_per_um == pytest.approx(25e-6 * 0.2e-12 + 80e-18)


def test_unstated_unit_is_noted():
    tech = lef.parse(TEMPLATE.replace("  CAPACITANCE PICOFARADS 1 ;\n", ""), "template.tlef")
    note = lef.unit_note(tech)
    assert note.startswith("CAPACITANCE, POWER") and "(picofarads, milliwatts" in note
    assert "CAPACITANCE" in tech.units.defaulted


def test_capacitance_factor_is_a_finding():
    tech = lef.parse(TEMPLATE.replace("PICOFARADS 1 ;", "PICOFARADS 1000 ;"), "template.tlef")
    finding, = tech.findings
    assert finding.keyword == "UNITS CAPACITANCE PICOFARADS" and finding.value == "1000"


def test_unit_that_lef_does_not_know_fails():
    with pytest.raises(lef.LefError, match="template.tlef:7: CAPACITANCE FEMTOFARADS is not a LEF unit"):
        lef.parse(TEMPLATE.replace("PICOFARADS", "FEMTOFARADS"), "template.tlef")


# garbled and missing files

@pytest.mark.parametrize("old, new, message", [
    ("END wire\n", "", r"template.tlef:26: LAYER wire has no END wire before LAYER at line 38"),
    ("END cut\n", "", r"template.tlef:39: LAYER cut is closed by END stack at line 48"),
    ("  WIDTH 0.2 ;", "  WIDTH ;", r"template.tlef:30: WIDTH has no value"),
    ("  WIDTH 0.2 ;", "  WIDTH 0.2x ;", r"template.tlef:30: WIDTH value '0.2x' is not a number"),
    ("  WIDTH 0.2 ;", "  WIDTH 0.2 0.3 ;", r"template.tlef:30: WIDTH takes one number"),
    ("RPERSQ 0.1 ;", "RPERSQ ;", r"template.tlef:34: RESISTANCE RPERSQ has no value"),
    ("RPERSQ 0.1 ;", "RPERSQ 0.1", r"template.tlef:34: RESISTANCE RPERSQ takes one number, not '0.1 DCCURRENT"),
    ("RMS 6.1 ;", "RMS 6.1", r"template.tlef:36: ACCURRENTDENSITY has no closing ';' before END at line 37"),
    ("  THICKNESS 1.0 ;", "  THICKNESS nan ;", r"template.tlef:31: THICKNESS value 'nan' is not a finite number"),
    ("  TYPE CUT ;", "  TYPE CUT ;\n  RESISTANCE 4.6 ;", r"RESISTANCE of layer cut is given again"),
    ("END UNITS", "END UNIT", r"template.tlef:10: UNITS is closed by something other than END UNITS"),
    ('"TYPE NWELL ;" ;', '"TYPE NWELL ; ;', r"template.tlef:23: quoted string is not closed"),
])
def test_garbled_file_fails_with_its_line(old, new, message):
    text = TEMPLATE.replace(old, new)
    with pytest.raises(lef.LefError, match=message):
        lef.parse(text, "template.tlef")


def test_file_cut_short_fails():
    with pytest.raises(lef.LefError, match="LAYER wire has no END wire"):
        lef.parse(TEMPLATE[:TEMPLATE.index("END wire")], "template.tlef")
    with pytest.raises(lef.LefError, match="no LAYER"):
        lef.parse(TEMPLATE[:TEMPLATE.index("LAYER nwell")], "template.tlef")


def test_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no technology LEF"):
        lef.read(tmp_path / "absent.tlef")


def test_unknown_layer_lists_the_layers():
    with pytest.raises(lef.LefError, match="has no layer met9; its layers are nwell, wire, cut"):
        lef.wire_rc(template(), "met9")


def test_wire_on_a_cut_layer_or_of_no_width_fails():
    tech = template()
    with pytest.raises(lef.LefError, match="cut is a CUT layer, not a routing layer; routing layers are wire"):
        lef.wire_rc(tech, "cut")
    with pytest.raises(lef.LefError, match="must be positive"):
        lef.wire_rc(tech, "wire", 0.0)


def test_unknown_rc_corner_fails(kit):
    with pytest.raises(KitError, match="unknown RC corner 'typ'; the kit has min, nom, max"):
        kit.techlef("typ")


# a second reader

@pytest.mark.tools
@pytest.mark.parametrize("rc", ["min", "nom", "max"])
def test_openroad_reads_the_same_figures(kit, rc, tmp_path):
    from kuwirecalc import tools
    from kuwirecalc.tech import wires

    path = kit.techlef(rc)
    output = wires.run(["openroad", "-exit", "-no_init", "-no_splash", str(tools.TCL / "lef_layers.tcl")], tmp_path,
                       tmp_path / "openroad.log", {**os.environ, "LEF": str(path)})
    _, dbu, theirs = wires.parse_openroad(output)
    ours = lef.read(path)
    assert list(theirs) == list(ours.layers)
    for name, layer in ours.layers.items():
        other = theirs[name]
        assert other["type"] == layer.type, name
        if layer.routing:
            assert other["resistance"] == pytest.approx(layer.rpersq, rel=1e-9), name
            assert other["capacitance"] * 1e-12 == pytest.approx(layer.cpersqdist, rel=1e-9), name
            assert other["edge"] * 1e-12 == pytest.approx(layer.edge_capacitance, rel=1e-9), name
            assert other["width_dbu"] / dbu == pytest.approx(layer.width, rel=1e-9), name
        elif layer.type == "CUT":
            assert other["resistance"] == pytest.approx(layer.cut_resistance or 0.0, rel=1e-9), name
