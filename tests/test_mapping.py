import json
import re

import pytest

from kuwirecalc.cells import mapping
from conftest import CASES

LIBRARY = CASES / "map_cells.lib"


def _without(cell, tmp_path):
    text = LIBRARY.read_text()
    start = text.index(f'    cell ("{cell}")')
    end = text.index("    cell (", start + 1) if "    cell (" in text[start + 1:] else text.rindex("}")
    path = tmp_path / f"without_{cell}.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_the_small_design_maps_onto_the_case_library(tmp_path):
    counts = mapping.map_design(LIBRARY, tmp_path)
    assert set(counts) <= {"map_buf", "map_inv", "map_nand2", "map_nor2"}
    assert sum(counts.values()) > 5


def test_a_library_without_its_inverter_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="mapping"):
        mapping.map_design(_without("map_inv", tmp_path), tmp_path / "run")


def test_a_mapped_netlist_with_a_gate_swapped_fails_the_proof(tmp_path):
    mapping.map_design(LIBRARY, tmp_path)
    text = (tmp_path / "mapped.v").read_text()
    assert "map_nand2" in text
    swapped = tmp_path / "swapped.v"
    swapped.write_text(re.sub(r"\bmap_nand2\b", "map_nor2", text, count=1))
    with pytest.raises(mapping.MappingError, match="proof"):
        mapping.prove(LIBRARY, mapping.DESIGN, swapped, tmp_path / "proof")


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no library"):
        mapping.map_design(tmp_path / "none.lib", tmp_path)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { time_unit : "1ns"; }\n')
    with pytest.raises(mapping.MappingError, match="no cell group"):
        mapping.map_design(garbled, tmp_path)


def test_a_garbled_or_foreign_netlist_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text("{not json")
    with pytest.raises(mapping.MappingError, match="cannot read"):
        mapping.mapped_cells(path)
    path.write_text(json.dumps({"modules": {"other": {}}}))
    with pytest.raises(mapping.MappingError, match="no module map_small"):
        mapping.mapped_cells(path)
    path.write_text(json.dumps({"modules": {"map_small": {"cells": {
        "g1": {"type": "map_inv"}, "g2": {"type": "$_AND_"}, "g3": {"type": "map_inv"}}}}}))
    assert mapping.mapped_cells(path) == {"map_inv": 2, "$_AND_": 1}


def test_an_unmapped_gate_or_an_empty_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "mapped_cells", lambda path: {"map_inv": 1, "$_AND_": 1})
    with pytest.raises(mapping.MappingError, match=r"not the library's: \$_AND_"):
        mapping.map_design(LIBRARY, tmp_path)
    monkeypatch.setattr(mapping, "mapped_cells", lambda path: {})
    with pytest.raises(mapping.MappingError, match="holds no cell"):
        mapping.map_design(LIBRARY, tmp_path)


def test_our_library_without_its_inverter_fails(tmp_path):
    from kuwirecalc.cells import liberty

    committed = CASES.parent.parent / "lib" / "plain" / "tt_025C_1v80"
    folder = tmp_path / "fragments"
    folder.mkdir()
    for path in committed.glob("*.lib"):
        if path.name != "sky130_fd_sc_hd__inv_1.lib":
            (folder / path.name).write_text(path.read_text())
    library = tmp_path / "without_inv_1.lib"
    library.write_text(liberty.assemble(folder))
    with pytest.raises(mapping.MappingError, match="mapping"):
        mapping.map_design(library, tmp_path / "run")
