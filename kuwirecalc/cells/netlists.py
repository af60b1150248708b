"""Cell netlists: the kit's SPICE subcircuits and Magic's extraction of the kit's layout, one per file."""

import os
import re
from collections import defaultdict
from pathlib import Path

from .. import tools
from ..kit import full_name
from ..rc import rctree

KINDS = ("plain", "extracted")
# share of a device group's total width by which two netlists may differ
WIDTH_TOLERANCE = 1e-6


class NetlistError(Exception):
    pass


def subcircuit(cell, spice):
    """The lines of one .subckt block of a SPICE file, continuation lines joined."""
    name = full_name(cell)
    lines, inside = [], False
    for number, raw in enumerate(Path(spice).read_text().splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                inside, first = True, number
                lines.append(line)
            continue
        lines.append(line)
        if words and words[0].lower() == ".ends":
            return lines
    if inside:
        raise NetlistError(f"{spice}: subcircuit {name} opened at line {first} has no .ends")
    raise NetlistError(f"{spice}: no subcircuit {name}")


def ports(lines):
    return lines[0].split()[2:]


def transistors(lines):
    """(name, drain, gate, source, bulk, model, parameters) of each device line. Capacitors are
    skipped, and any other element is an error, because an extraction must hold no resistor."""
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] in "Cc":
            continue
        if words[0][0] not in "XxMm" or len(words) < 6:
            raise NetlistError(f"unexpected line in subcircuit {lines[0].split()[1]}: {line}")
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        devices.append((words[0], *words[1:6], values))
    return devices


def write_plain(cell, kit, folder):
    """Copies the kit's subcircuit of the cell to folder/CELL.spice."""
    lines = subcircuit(cell, kit.spice)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{full_name(cell)}.spice"
    header = f"* {full_name(cell)} as the kit's SPICE gives it (libs.ref/sky130_fd_sc_hd/spice), written by kuwirecalc\n"
    path.write_text(header + "\n".join(lines) + "\n")
    return path


def _number(text, where):
    try:
        return rctree.number(text, where)
    except rctree.NetworkError as error:
        raise NetlistError(str(error)) from None


def device_groups(lines):
    """Total width and count of the transistors of a subcircuit, grouped by model, gate, the
    unordered pair of channel nets, bulk and length. Widths and lengths keep the netlist's scale."""
    cell = lines[0].split()[1]
    groups = defaultdict(lambda: [0.0, 0])
    for name, drain, gate, source, bulk, model, values in transistors(lines):
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"{cell}: device {name} has no {key}=")
        if any(key in values for key in ("m", "mult", "nf")):
            raise NetlistError(f"{cell}: device {name} has a multiplier, which the comparison does not take")
        width = _number(values["w"], f"{cell} device {name} w")
        length = _number(values["l"], f"{cell} device {name} l")
        key = (model, gate, tuple(sorted((drain, source))), bulk, float(f"{length:.6g}"))
        groups[key][0] += width
        groups[key][1] += 1
    return dict(groups)


def compare(plain_lines, extracted_lines):
    """Differences between two netlists of one cell, by device group; an empty list when they agree.

    Magic names internal nets by their position in the layout, and the kit's SPICE was written
    with the same names, so the groups of both netlists must match one for one.
    """
    differences = []
    if set(ports(plain_lines)) != set(ports(extracted_lines)):
        differences.append(f"ports {' '.join(ports(plain_lines))} against {' '.join(ports(extracted_lines))}")
    plain_groups, extracted_groups = device_groups(plain_lines), device_groups(extracted_lines)
    for key in sorted(set(plain_groups) | set(extracted_groups)):
        model, gate, (first, second), bulk, length = key
        plain_width, plain_count = plain_groups.get(key, (0.0, 0))
        extracted_width, extracted_count = extracted_groups.get(key, (0.0, 0))
        if abs(plain_width - extracted_width) > WIDTH_TOLERANCE * max(plain_width, extracted_width):
            differences.append(f"{model} gate {gate} between {first} and {second}, bulk {bulk}, l={length:g}: "
                               f"{plain_count} devices {plain_width:g} wide in the plain netlist, "
                               f"{extracted_count} devices {extracted_width:g} wide extracted")
    return differences


def write_extracted(cell, kit, folder, run_folder):
    """Magic's extraction of the kit's layout of the cell to folder/CELL.spice, held to the kit's
    devices. The plain netlist that kuwirecalc writes is the one compared, so a fault in either shows."""
    name = full_name(cell)
    folder, run_folder = Path(folder), Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_folder.mkdir(parents=True, exist_ok=True)
    path = (folder / f"{name}.spice").resolve()
    if not kit.magicrc.is_file():
        raise NetlistError(f"no Magic startup file {kit.magicrc}")
    environment = {**os.environ, "CELL": name, "LAYOUT": str(kit.library / "mag"), "NETLIST": str(path)}
    # an earlier run's file must not stand in for this one
    path.unlink(missing_ok=True)
    try:
        tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(tools.TCL / "extract_cell.tcl")],
                  run_folder, run_folder / "magic.log", environment)
    except tools.ToolError as error:
        raise NetlistError(f"{name}: Magic extraction failed: {error}") from None
    if not path.is_file():
        raise NetlistError(f"{name}: Magic wrote no {path}")
    extracted = subcircuit(name, path)
    if not transistors(extracted):
        raise NetlistError(f"{name}: the extracted subcircuit holds no transistor")
    plain = subcircuit(name, write_plain(name, kit, run_folder / "plain"))
    differences = compare(plain, extracted)
    if differences:
        raise NetlistError(f"{name}: the extracted devices differ from the plain netlist's: " + "; ".join(differences))
    return path


def write(cell, kit, kind, folder, run_folder):
    """The netlist of a kind, folder/CELL.spice, and its subcircuit's ports in their order."""
    if kind == "plain":
        path = write_plain(cell, kit, folder)
    elif kind == "extracted":
        path = write_extracted(cell, kit, folder, run_folder)
    else:
        raise NetlistError(f"unknown netlist kind {kind!r}; kinds are {', '.join(KINDS)}")
    return path, ports(subcircuit(full_name(cell), path))
