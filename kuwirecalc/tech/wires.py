"""Reference wires: lone wire R and C from Magic's extraction and OpenROAD's LEF reader, never from lef.py."""

import math
import os
import re
import shutil
import time
from pathlib import Path

from .. import tools
from ..kit import RC_CORNERS, kit as find_kit

LAYERS = ("li1", "met1", "met2", "met3")
STYLES = dict(zip(RC_CORNERS, ("ngspice(lrlc)", "ngspice()", "ngspice(hrhc)")))
SHORT, LONG = 100.0, 200.0
HEADER = ("layer", "width_um", "rc", "r_ohm_per_um", "c_af_per_um", "c_100um_ff",
          "magic_style", "magic_r_ohm_per_um", "magic_c_af_per_um")
NUMBERS = ("width_um", "r_ohm_per_um", "c_af_per_um", "c_100um_ff", "magic_r_ohm_per_um", "magic_c_af_per_um")
COMMAND = "make wires (kuwirecalc wires)"


class WireError(Exception):
    pass


def run(command, folder, log, environment=None):
    return tools.run(command, folder, log, environment, WireError)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WireError(f"{where}: {text!r} is not a finite number")
    return value


# Magic

def parse_magic(text):
    """Magic's version and {(style, layer, width, length): (C in fF, sheet resistance in ohm/sq)}."""
    version, wires = None, {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("error:"):
            raise WireError(f"Magic: {line}")
        found = re.match(r"Version (\S+) revision (\S+?)\.?\s", line + " ")
        if found:
            version = f"{found[1]} revision {found[2]}"
        if not words or words[0] != "wire":
            continue
        if len(words) != 7:
            raise WireError(f"Magic: cannot parse '{line}'")
        layer, style = words[1], words[4]
        width, length, capacitance, sheet = (number(word, f"Magic: '{line}'") for word in words[2:4] + words[5:7])
        key = (style, layer, width, length)
        if key in wires:
            raise WireError(f"Magic: wire {layer} {width:g} um by {length:g} um in {style} printed twice")
        wires[key] = (capacitance, sheet)
    if version is None:
        raise WireError("Magic: no version line")
    if not wires:
        raise WireError("Magic: no wire lines")
    return version, wires


def extracted(wires, style, layer, width):
    """Sheet resistance, C per um and C of the short wire of one layer and width in one style.

    C per um comes from the difference of the long and the short wire, so that the wire ends drop out.
    """
    found = {}
    for length in (SHORT, LONG):
        if (style, layer, width, length) not in wires:
            raise WireError(f"Magic: no wire {layer} {width:g} um by {length:g} um in {style}")
        found[length] = wires[(style, layer, width, length)]
    if found[SHORT][1] != found[LONG][1]:
        raise WireError(f"Magic: {layer} {width:g} um in {style} has sheet resistances "
                        f"{found[SHORT][1]:g} and {found[LONG][1]:g} ohm/sq at the two lengths")
    per_um = (found[LONG][0] - found[SHORT][0]) / (LONG - SHORT) * 1000
    return found[SHORT][1], per_um, found[SHORT][0]


# OpenROAD

def parse_openroad(text):
    """OpenROAD's version, DBU per micron and {layer: {type, resistance, capacitance, edge, width_dbu}}."""
    version, dbu, layers = None, None, {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise WireError(f"OpenROAD: {line}")
        if not words:
            continue
        if words[0] == "version":
            if len(words) != 2:
                raise WireError(f"OpenROAD: cannot parse '{line}'")
            version = words[1]
        elif words[0] == "dbu_per_micron":
            if len(words) != 2:
                raise WireError(f"OpenROAD: cannot parse '{line}'")
            dbu = number(words[1], f"OpenROAD: '{line}'")
        elif words[0] == "layer":
            if len(words) != 7:
                raise WireError(f"OpenROAD: cannot parse '{line}'")
            values = [number(word, f"OpenROAD: '{line}'") for word in words[3:]]
            layers[words[1]] = dict(zip(("resistance", "capacitance", "edge", "width_dbu"), values),
                                    type=words[2])
    if version is None:
        raise WireError("OpenROAD: no version line")
    if dbu is None or dbu <= 0:
        raise WireError("OpenROAD: no DBU per micron")
    for layer in LAYERS:
        if layer not in layers:
            raise WireError(f"OpenROAD: no layer {layer}; layers are {', '.join(layers) or 'none'}")
        if layers[layer]["type"] != "ROUTING" or layers[layer]["resistance"] <= 0:
            raise WireError(f"OpenROAD: {layer} is no routing layer with a sheet resistance: {layers[layer]}")
    return version, dbu, layers


# rows

def references(wires, lefs):
    """One row per layer, width and rc corner from Magic's wires and the three LEFs' layers."""
    rows = []
    for layer in LAYERS:
        widths = sorted({width for style, name, width, length in wires if name == layer and style == STYLES["nom"]})
        if len(widths) != 2:
            raise WireError(f"Magic: {layer} has widths {widths} um in {STYLES['nom']}, not a minimum and its double")
        for width in widths:
            sheet, per_um, short = extracted(wires, STYLES["nom"], layer, width)
            for rc, style in STYLES.items():
                ratio = lefs[rc][layer]["resistance"] / lefs["nom"][layer]["resistance"]
                style_sheet, style_per_um, _ = extracted(wires, style, layer, width)
                rows.append({"layer": layer, "width_um": width, "rc": rc, "r_ohm_per_um": sheet / width * ratio,
                             "c_af_per_um": per_um, "c_100um_ff": short, "magic_style": style,
                             "magic_r_ohm_per_um": style_sheet / width, "magic_c_af_per_um": style_per_um})
    return rows


def csv_text(rows, magic_version, openroad_version):
    lines = [f"# Generated by {COMMAND} from Magic {magic_version} and OpenROAD {openroad_version}. Do not edit by hand.",
             f"# r and c are Magic's {STYLES['nom']} extraction of lone wires over bare substrate, with r scaled to each",
             "# rc corner by the corner LEF's RPERSQ over the nominal LEF's as OpenROAD reads them.",
             "# The magic_ columns hold the corner style's own figures and are reported for comparison only.",
             ",".join(HEADER)]
    for row in rows:
        lines.append(",".join(row[key] if isinstance(row[key], str) else f"{row[key]:.6g}" for key in HEADER))
    return "\n".join(lines) + "\n"


def write(out, build="build"):
    """Runs OpenROAD on the three LEFs and Magic once in build/wires/, and writes the CSV to out."""
    kit = find_kit()
    folder = Path(build) / "wires"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # OpenROAD, one run per LEF
    lefs, versions = {}, set()
    started = time.time()
    for rc in STYLES:
        lef = kit.techlef(rc)
        if not lef.is_file():
            raise WireError(f"no technology LEF {lef}")
        output = run(["openroad", "-exit", "-no_init", "-no_splash", str(tools.TCL / "lef_layers.tcl")], folder,
                     folder / f"openroad_{rc}.log", {**os.environ, "LEF": str(lef)})
        version, _, lefs[rc] = parse_openroad(output)
        versions.add(version)
    print(f"OpenROAD: {len(lefs)} LEFs read in {time.time() - started:.1f} s")
    if len(versions) != 1:
        raise WireError(f"OpenROAD reported versions {sorted(versions)} in one run")

    # Magic, once for every wire and style
    magicrc = kit.magicrc
    if not magicrc.is_file():
        raise WireError(f"no Magic startup file {magicrc}")
    started = time.time()
    output = run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(tools.TCL / "extract_wire.tcl")], folder,
                 folder / "magic.log")
    magic_version, wires = parse_magic(output)
    print(f"Magic: {len(wires)} wires extracted in {time.time() - started:.1f} s")

    rows = references(wires, lefs)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(csv_text(rows, magic_version, versions.pop()))
    return rows


# the committed CSV

def read(path):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such file")
    rows, header = [], None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        if line.startswith("#") or (header is None and not line.strip()):
            continue
        fields = line.split(",")
        if header is None:
            if tuple(fields) != HEADER:
                raise WireError(f"{where}: header is '{line}', not '{','.join(HEADER)}'")
            header = fields
            continue
        if len(fields) != len(HEADER):
            raise WireError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, fields))
        if row["layer"] not in LAYERS:
            raise WireError(f"{where}: unknown layer {row['layer']!r}; layers are {', '.join(LAYERS)}")
        if row["rc"] not in STYLES:
            raise WireError(f"{where}: unknown rc {row['rc']!r}; rc corners are {', '.join(STYLES)}")
        if row["magic_style"] != STYLES[row["rc"]]:
            raise WireError(f"{where}: magic_style {row['magic_style']} for rc {row['rc']}, not {STYLES[row['rc']]}")
        for key in NUMBERS:
            row[key] = number(row[key], f"{where}: {key}")
        row["line"] = line_number
        rows.append(row)
    if header is None:
        raise WireError(f"{path}: no header line")

    # every layer, both widths, all three corners
    seen = {}
    for row in rows:
        key = (row["layer"], row["width_um"], row["rc"])
        if key in seen:
            raise WireError(f"{path}:{row['line']}: {row['layer']} {row['width_um']:g} um {row['rc']} "
                            f"repeats line {seen[key]}")
        seen[key] = row["line"]
    for layer in LAYERS:
        widths = sorted({width for name, width, rc in seen if name == layer})
        if len(widths) != 2:
            raise WireError(f"{path}: {layer} has widths {widths} um, not a minimum and its double")
        for width in widths:
            for rc in STYLES:
                if (layer, width, rc) not in seen:
                    raise WireError(f"{path}: no row for {layer} {width:g} um {rc}")
    for row in rows:
        del row["line"]
    return rows


def wire(rows, layer, width, rc):
    """(r in ohm/um, c in aF/um) of one layer, width and rc corner."""
    for row in rows:
        if row["layer"] == layer and row["rc"] == rc and math.isclose(row["width_um"], width, rel_tol=1e-6):
            return row["r_ohm_per_um"], row["c_af_per_um"]
    there = sorted({f"{row['layer']} {row['width_um']:g} um" for row in rows})
    raise WireError(f"no reference wire {layer} {width:g} um {rc}; there are {', '.join(there)} "
                    f"in rc {', '.join(sorted({row['rc'] for row in rows}))}")

