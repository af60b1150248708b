"""Yosys maps a small design onto a library that we wrote, and the mapped netlist is held to the design."""

import json
import re
from pathlib import Path

from .. import tools

DESIGN = tools.ROOT / "tests" / "cases" / "map_small.v"
TOP = "map_small"
CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


class MappingError(Exception):
    pass


def library_cells(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise MappingError(f"no library {path}")
    cells = CELL.findall(path.read_text())
    if not cells:
        raise MappingError(f"{path}: no cell group")
    return set(cells)


def mapping_script(liberty, design, folder):
    return "\n".join([
        f"read_verilog {design}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -o {folder / 'stat.txt'} stat -liberty {liberty}",
        f"write_json {folder / 'mapped.json'}",
        f"write_verilog -noattr {folder / 'mapped.v'}",
    ]) + "\n"


def proof_script(liberty, design, mapped):
    """The mapped netlist against the design, with the library's cells read as logic from their
    Liberty functions."""
    return "\n".join([
        f"read_liberty -ignore_miss_func {liberty}",
        f"read_verilog {design}",
        f"rename {TOP} gold",
        f"read_verilog {mapped}",
        f"rename {TOP} gate",
        "proc",
        "flatten",
        "equiv_make gold gate equiv",
        "equiv_simple",
        "equiv_status -assert",
    ]) + "\n"


def _yosys(script_text, folder, name, liberty):
    (folder / f"{name}.ys").write_text(script_text)
    try:
        tools.run(["yosys", "-s", str(folder / f"{name}.ys")], folder, folder / f"{name}.log")
    except tools.ToolError as error:
        raise MappingError(f"{liberty}: {name}: {error}") from None


def mapped_cells(path):
    """Cell types and counts of the top module of Yosys's JSON netlist."""
    try:
        netlist = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"cannot read the mapped netlist {path}: {error}") from None
    module = netlist.get("modules", {}).get(TOP)
    if module is None:
        raise MappingError(f"{path}: no module {TOP}")
    counts = {}
    for cell in module.get("cells", {}).values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def prove(liberty, design, mapped, folder):
    """Fails unless Yosys proves the mapped netlist equal to the design."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _yosys(proof_script(Path(liberty).resolve(), Path(design).resolve(), Path(mapped).resolve()), folder, "proof", liberty)


def map_design(liberty, folder, design=DESIGN):
    """Maps the design with the library and proves the result equal to it; returns the mapped cell
    counts. A library that ABC cannot map with, or a cell that is not the library's, fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    liberty = Path(liberty).resolve()
    cells = library_cells(liberty)
    _yosys(mapping_script(liberty, Path(design).resolve(), folder), folder, "mapping", liberty)
    counts = mapped_cells(folder / "mapped.json")
    if not counts:
        raise MappingError(f"{liberty}: the mapped {TOP} holds no cell")
    foreign = sorted(set(counts) - cells)
    if foreign:
        raise MappingError(f"{liberty}: the mapped {TOP} holds cells that are not the library's: {', '.join(foreign)}")
    prove(liberty, design, folder / "mapped.v", folder)
    return counts
