import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "kuwirecalc"
# the flow's order; a part imports only from the parts before it and from the top-level modules
PARTS = ("tech", "rc", "cells", "stage", "peers")
TOP_LEVEL = {"cli", "kit", "ngspice", "tools", "pending", "sweep", "__init__", "__main__"}
# the only modules that may import peers/, and the only top-level ones that may import a part
USERS = {"cli", "sweep"}


def module_name(path, root=PACKAGE):
    return ".".join(path.relative_to(root.parent).with_suffix("").parts)


def imported(path, root=PACKAGE):
    """Every kuwirecalc module that a file imports, with relative imports resolved."""
    name = module_name(path, root).split(".")
    package = name[:-1]
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                target = package[: len(package) - node.level + 1] + (node.module.split(".") if node.module else [])
            else:
                target = node.module.split(".")
            if target[0] != "kuwirecalc":
                continue
            if len(target) == 1 or target[-1] in PARTS:
                found += [".".join(target + [alias.name]) for alias in node.names]
            else:
                found.append(".".join(target))
        elif isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.split(".")[0] == "kuwirecalc"]
    return found


def place(module):
    """The part of a dotted kuwirecalc name, or None for a top-level module."""
    words = module.split(".")
    return words[1] if len(words) > 1 and words[1] in PARTS else None


def violations(source, targets):
    """Imports of the module `source` against the flow's direction."""
    found = []
    own = place(source)
    stem = source.split(".")[-1]
    for target in targets:
        part = place(target)
        if part is None:
            if own is not None and target.split(".")[1] in USERS:
                found.append(f"{source} imports {target}, which only the command line may use")
            continue
        if own is None:
            if stem not in USERS:
                found.append(f"{source} is a shared top-level module and imports the part {target}")
            continue
        if part == "peers" and own != "peers":
            found.append(f"{source} imports {target}; only cli and sweep may import peers/")
        elif PARTS.index(part) > PARTS.index(own):
            found.append(f"{source} in {own}/ imports {target}, a later part of the flow")
    return found


def test_every_import_follows_the_flow():
    found = []
    for path in sorted(PACKAGE.rglob("*.py")):
        found += violations(module_name(path), imported(path))
    assert found == []


def test_every_module_is_placed():
    loose = [path.stem for path in PACKAGE.glob("*.py") if path.stem not in TOP_LEVEL]
    folders = sorted(path.name for path in PACKAGE.iterdir() if path.is_dir() and path.name != "__pycache__")
    assert loose == []
    assert folders == sorted(PARTS)


@pytest.mark.parametrize("source, target", [
    ("kuwirecalc.tech.lef", "kuwirecalc.cells.table"),
    ("kuwirecalc.rc.moments", "kuwirecalc.stage.ceff"),
    ("kuwirecalc.cells.liberty", "kuwirecalc.stage.driver"),
    ("kuwirecalc.stage.driver", "kuwirecalc.peers.spef"),
    ("kuwirecalc.kit", "kuwirecalc.cells.measure"),
    ("kuwirecalc.cells.measure", "kuwirecalc.cli"),
])
def test_an_import_against_the_flow_is_found(source, target):
    assert len(violations(source, [target])) == 1


@pytest.mark.parametrize("source, target", [
    ("kuwirecalc.stage.driver", "kuwirecalc.cells.table"),
    ("kuwirecalc.cells.netlists", "kuwirecalc.rc.rctree"),
    ("kuwirecalc.rc.rcnet", "kuwirecalc.ngspice"),
    ("kuwirecalc.cli", "kuwirecalc.peers.spef"),
    ("kuwirecalc.stage.ceff", "kuwirecalc.stage.driver"),
])
def test_an_import_along_the_flow_passes(source, target):
    assert violations(source, [target]) == []


def test_relative_imports_are_resolved(tmp_path):
    root = tmp_path / "kuwirecalc"
    path = root / "cells" / "example.py"
    path.parent.mkdir(parents=True)
    path.write_text("from .. import tools\nfrom ..stage import driver\nfrom .table import lookup\nimport numpy\n")
    assert imported(path, root) == ["kuwirecalc.tools", "kuwirecalc.stage.driver", "kuwirecalc.cells.table"]


def test_a_garbled_module_fails(tmp_path):
    root = tmp_path / "kuwirecalc"
    path = root / "tech" / "broken.py"
    path.parent.mkdir(parents=True)
    path.write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        imported(path, root)
