"""Cell netlists: the kit's SPICE subcircuits, written one per file."""

import re
from pathlib import Path

from .kit import full_name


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
    """(name, drain, gate, source, bulk, model, parameters) of each device line."""
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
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
