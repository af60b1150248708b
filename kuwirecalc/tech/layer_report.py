"""The layer RC report: the kit's three files, the revision on file, Magic's wires and the platform's figures."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import RC_CORNERS as CORNERS, kit as find_kit
from . import lef

LAYERS = ("li1", "met1", "met2", "met3")
# Magic and the LEF must agree within this share
MAGIC_LIMIT = 0.01
COMMAND = "make layer-report"


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    layer: str
    width: float
    rc: str
    source: str         # what is held to the LEF: Magic's nominal style, a corner style, or the reference row
    quantity: str       # R or C
    value: float        # ohm/um or F/um
    reference: float    # the LEF's figure

    @property
    def difference(self):
        return (self.value - self.reference) / self.reference

    @property
    def finding(self):
        return abs(self.difference) > MAGIC_LIMIT


def shown(path):
    """A path as the report prints it, with the kit and flow roots named rather than spelled out."""
    text = str(path)
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        root = os.environ.get(variable)
        if root and text.startswith(root.rstrip("/") + "/"):
            return f"${variable}" + text[len(root.rstrip("/")):]
    return text


# Magic against the LEF

def magic_comparisons(lefs, rows):
    """Each reference wire's R and C against lef.py's figure of the same layer, width and RC corner."""
    found = []
    for row in rows:
        ours = lef.wire_rc(lefs[row["rc"]], row["layer"], row["width_um"])
        pairs = [(row["magic_style"], "R", row["magic_r_ohm_per_um"], ours.r_per_um),
                 (row["magic_style"], "C", row["magic_c_af_per_um"] * 1e-18, ours.c_per_um)]
        if row["rc"] != "nom":
            # the corner reference takes its resistance through OpenROAD's reader, so it must match ours
            pairs.append(("reference", "R", row["r_ohm_per_um"], ours.r_per_um))
        for source, quantity, value, reference in pairs:
            found.append(Comparison(row["layer"], row["width_um"], row["rc"], source, quantity, value, reference))
    return found


def hundred_micron_check(lefs, rows, layer="met1"):
    """Magic's whole 100 um wire at minimum width against 100 um of the LEF's figure."""
    width = lefs["nom"].layer(layer).width
    for row in rows:
        if row["layer"] == layer and row["rc"] == "nom" and abs(row["width_um"] - width) < 1e-9:
            magic = row["c_100um_ff"] * 1e-15
            ours = lef.wire_rc(lefs["nom"], layer, width).capacitance(100.0)
            return magic, ours
    raise ReportError(f"Magic's wires have no nominal {layer} row at {width:g} um")


# the OpenROAD platform, a peer

LIBERTY_RESISTANCE = {"1ohm": 1.0, "1kohm": 1e3, "1Mohm": 1e6}
LIBERTY_CAPACITANCE = {"pf": 1e-12, "ff": 1e-15}


def platform_units(liberty):
    """The resistance and capacitance units that OpenSTA's commands take from the platform's Liberty."""
    path = Path(liberty)
    if not path.is_file():
        raise ReportError(f"no platform Liberty {path}")
    with path.open() as handle:
        head = "".join(line for _, line in zip(range(200), handle))
    resistance = re.search(r'pulling_resistance_unit\s*:\s*"([^"]+)"', head)
    capacitance = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', head)
    if not resistance or resistance.group(1) not in LIBERTY_RESISTANCE:
        raise ReportError(f"{path}: no pulling_resistance_unit that the report knows")
    if not capacitance or capacitance.group(2).lower() not in LIBERTY_CAPACITANCE:
        raise ReportError(f"{path}: no capacitive_load_unit that the report knows")
    return (LIBERTY_RESISTANCE[resistance.group(1)],
            float(capacitance.group(1)) * LIBERTY_CAPACITANCE[capacitance.group(2).lower()])


def layer_rc_commands(path, resistance_unit, capacitance_unit):
    """set_layer_rc figures per layer, as {layer: (ohm/um, F/um)}, and per via, as {via: ohm}."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no set_layer_rc file {path}")
    layers, vias = {}, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line.startswith("set_layer_rc"):
            continue
        words = line.split()[1:]
        if len(words) % 2:
            raise ReportError(f"{path}:{number}: cannot read {raw.strip()!r}")
        options = dict(zip(words[::2], words[1::2]))
        try:
            figures = {key: float(value) for key, value in options.items() if key in ("-resistance", "-capacitance")}
        except ValueError:
            raise ReportError(f"{path}:{number}: a figure of {raw.strip()!r} is not a number") from None
        if "-layer" in options and set(figures) == {"-resistance", "-capacitance"} and len(options) == 3:
            layers[options["-layer"]] = (figures["-resistance"] * resistance_unit,
                                         figures["-capacitance"] * capacitance_unit)
        elif "-via" in options and set(figures) == {"-resistance"} and len(options) == 2:
            vias[options["-via"]] = figures["-resistance"] * resistance_unit
        else:
            raise ReportError(f"{path}:{number}: cannot read {raw.strip()!r}")
    if not layers:
        raise ReportError(f"{path}: no set_layer_rc -layer line")
    return layers, vias


# the report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _findings(findings):
    rows = [[str(finding.line), finding.layer or "UNITS", finding.keyword, finding.value,
             finding.reason + (f"; {finding.advice}" if finding.advice else "")] for finding in findings]
    return _table(["line", "layer", "keyword", "value", "finding"], rows)


def _percent(value):
    return f"{value:+.2%}"


def _spread(comparisons):
    differences = [c.difference for c in comparisons]
    if _percent(min(differences)) == _percent(max(differences)):
        return _percent(differences[0])
    return f"{_percent(min(differences))} to {_percent(max(differences))}"


def render(lefs, revision, rows, platform_lef, platform_layers, platform_vias, sources):
    out = []
    out.append("# Layer RC")
    out.append(f"This report was generated by `{COMMAND}` (`kuwirecalc layer-report`) and must not be edited by "
               "hand. It reads the kit's technology LEFs, the technology LEF revision on file, Magic's reference "
               "wires and the OpenROAD platform sky130hd, which are listed at the end.")

    # per-unit-length table
    out.append("## Resistance and capacitance per micrometre")
    spread = {keyword for rc in ("min", "max") for _, keyword, _, _ in lef.differences(lefs[rc], lefs["nom"])}
    out.append("Each routing layer is taken at its WIDTH w, with R/um = RPERSQ / w and "
               "C/um = CPERSQDIST w + 2 EDGECAPACITANCE. The min and max files differ from the nom file in "
               f"{' and '.join(sorted(spread))} only.")
    table = []
    for name in LAYERS:
        wires = {rc: lef.wire_rc(lefs[rc], name) for rc in CORNERS}
        capacitances = [f"{wires[rc].c_per_um * 1e18:.4g}" for rc in CORNERS]
        table.append([name, f"{wires['nom'].width:g}"] + [f"{wires[rc].r_per_um:.4g}" for rc in CORNERS]
                     + [capacitances[0] if len(set(capacitances)) == 1 else " / ".join(capacitances)])
    out.append(_table(["layer", "w (um)", "R min (ohm/um)", "R nom (ohm/um)", "R max (ohm/um)", "C (aF/um)"], table))
    notes = sorted({lef.unit_note(lefs[rc]) for rc in CORNERS})
    out.append("`kuwirecalc layers --rc RC` prints the same figures for any layer, width and length. "
               f"In the kit's files {'; '.join(notes)}.")

    # findings
    out.append("## Findings")
    kit_findings = [finding for rc in CORNERS for finding in lefs[rc].findings]
    out.append(_findings(kit_findings) if kit_findings else
               "No figure of the kit's min, nom or max file lies outside the physical ranges.")
    out.append("The technology LEF on file (from the sky130_fd_pr 0.10.1 change, section tech/sky130_fd_pr.tlef) "
               "is read with the same reader. Its findings are these.")
    out.append(_findings(revision.findings))
    figures = ("RESISTANCE RPERSQ", "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE")
    changed = {(name, keyword): (first, second)
               for name, keyword, first, second in lef.differences(revision, lefs["nom"], LAYERS)}
    compared = []
    for name in LAYERS:
        row = [name]
        for keyword in figures:
            first, second = changed.get((name, keyword), (None, None))
            row.append(f"{first} against {second}" if first else "same")
        compared.append(row)
    out.append("Its RC figures against the installed nom file:")
    out.append(_table(["layer", "RPERSQ (ohm/sq)", "CPERSQDIST (pF/um²)", "EDGECAPACITANCE (pF/um)"], compared))
    out.append(f"In the revision on file {lef.unit_note(revision)}.")

    # Magic's wires
    out.append("## Magic's reference wires")
    out.append("Magic draws each wire over bare substrate and extracts it with the kit's magicrc, so its figures "
               f"never pass through our LEF reader. A difference over {MAGIC_LIMIT:.0%} from the LEF is a finding.")
    comparisons = magic_comparisons(lefs, rows)
    pairs = {}
    for c in comparisons:
        pairs.setdefault((c.rc, c.layer, c.width, c.source), {})[c.quantity] = c
    nominal = [[layer, f"{width:g}", _figure("R", q["R"].value), _figure("R", q["R"].reference), _percent(q["R"].difference),
                _figure("C", q["C"].value), _figure("C", q["C"].reference), _percent(q["C"].difference)]
               for (rc, layer, width, source), q in pairs.items() if rc == "nom"]
    out.append(_table(["layer", "w (um)", "R Magic", "R LEF", "R difference", "C Magic", "C LEF", "C difference"],
                      nominal))
    magic, ours = hundred_micron_check(lefs, rows)
    misses = [c for c in comparisons if c.rc == "nom" and c.finding]
    out.append(f"A 100 um met1 wire at 0.14 um, ends included, is {magic * 1e15:.4g} fF in Magic and "
               f"{ours * 1e15:.4g} fF from the LEF ({_percent((magic - ours) / ours)}). "
               + (f"{len(misses)} nominal figures differ by more than {MAGIC_LIMIT:.0%}: "
                  + ", ".join(f"{c.layer} {c.width:g} um {c.quantity} {_percent(c.difference)}" for c in misses) + "."
                  if misses else f"No nominal figure differs by more than {MAGIC_LIMIT:.0%}."))

    references = [c for c in comparisons if c.source == "reference"]
    worst = max(abs(c.difference) for c in references)
    out.append("A corner's reference wire keeps Magic's nominal capacitance and takes its resistance from the "
               "corner's LEF as OpenROAD's reader gives it. On all "
               f"{len(references)} corner rows that resistance lies within a share of {worst:.1e} of ours. "
               "Magic's own corner styles are compared with the min and max files below, and these findings stand "
               "outside every accuracy check.")
    corner_misses = {}
    for c in comparisons:
        if c.rc != "nom" and c.finding:
            corner_misses.setdefault((c.source, c.quantity), []).append(c)
    lines = []
    for (source, quantity), members in corner_misses.items():
        wires = ", ".join(f"{c.layer} {c.width:g} um" for c in members)
        lines.append(f"- {source} {quantity} differs from the {members[0].rc} file by {_spread(members)} "
                     f"on {wires}.")
    out.append("\n".join(lines) if lines else f"No corner style differs from its LEF by more than {MAGIC_LIMIT:.0%}.")

    # the platform
    out.append("## Peer: the OpenROAD platform sky130hd")
    out.append("The platform's technology LEF and its set_layer_rc figures are shown beside ours. They are not used.")
    differing = lef.differences(platform_lef, lefs["nom"])
    described = "; ".join(f"{name} {keyword} {first} against {second}" for name, keyword, first, second in differing)
    out.append((_findings(platform_lef.findings) + "\n\n" if platform_lef.findings else
                "The platform's LEF has no figure outside the physical ranges. ")
               + (f"It differs from the installed nom file in {described}." if differing else
                  "It gives the same figures as the installed nom file."))
    peer = []
    for name in LAYERS:
        wire = lef.wire_rc(lefs["nom"], name)
        theirs = lef.wire_rc(platform_lef, name)
        resistance, capacitance = platform_layers.get(name, (None, None))
        peer.append([name, f"{wire.width:g}", f"{wire.r_per_um:.4g}", f"{theirs.r_per_um:.4g}",
                     f"{resistance:.4g}" if resistance else "none", f"{wire.c_per_um * 1e18:.4g}",
                     f"{theirs.c_per_um * 1e18:.4g}", f"{capacitance * 1e18:.4g}" if capacitance else "none"])
    out.append(_table(["layer", "w (um)", "R ours (ohm/um)", "R platform LEF", "R set_layer_rc",
                       "C ours (aF/um)", "C platform LEF", "C set_layer_rc"], peer))
    vias = ", ".join(f"{name} {resistance:.4g} ohm (nom LEF {_lef_cut(lefs['nom'], name)})"
                     for name, resistance in platform_vias.items())
    out.append("The platform correlated its set_layer_rc capacitances against routed designs, so they include "
               "coupling that a lone wire over substrate does not have. Its via resistances are " + vias + ".")

    # sources
    out.append("## Sources")
    out.append(_table(["what", "file"], [[what, f"`{shown(path)}`"] for what, path in sources]))
    return "\n\n".join(out) + "\n"


def _figure(quantity, value):
    return f"{value:.4g} ohm/um" if quantity == "R" else f"{value * 1e18:.4g} aF/um"


def _lef_cut(tech, name):
    if name not in tech.layers or tech.layers[name].cut_resistance is None:
        return "none"
    return f"{tech.layers[name].cut_resistance:.4g}"


def write(out, revision_path, wires_path, platform):
    from . import wires

    kit = find_kit()
    lefs = {rc: lef.read(kit.techlef(rc)) for rc in CORNERS}
    revision = lef.read(revision_path)
    rows = wires.read(wires_path)
    platform = Path(os.path.expandvars(platform))
    if "$" in str(platform):
        raise ReportError(f"platform path {platform} names an unset variable")
    platform_lef_path = platform / "lef" / "sky130_fd_sc_hd.tlef"
    platform_liberty = platform / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    set_rc = platform / "setRC.tcl"
    platform_lef = lef.read(platform_lef_path)
    layers, vias = layer_rc_commands(set_rc, *platform_units(platform_liberty))
    sources = [(f"kit, {rc}", kit.techlef(rc)) for rc in CORNERS] + [
        ("revision on file", revision_path), ("Magic's reference wires", wires_path),
        ("platform LEF", platform_lef_path), ("platform set_layer_rc", set_rc),
        ("platform Liberty, for set_layer_rc's units", platform_liberty)]
    text = render(lefs, revision, rows, platform_lef, layers, vias, sources)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text
