"""The kuwirecalc command."""

import argparse
import sys
from pathlib import Path

FIRST_CELLS = ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_8")


def _characterise(arguments):
    from . import kitlib, liberty
    from .characterise import characterise
    from .grids import GRIDS
    from .kit import full_name, kit as find_kit

    kit = find_kit()
    cells = [full_name(cell) for cell in (arguments.cells or FIRST_CELLS)]
    characterised, thresholds, wall = characterise(cells, arguments.corner, arguments.kind, arguments.build,
                                                   kit, arguments.cores)
    loads = sorted({entry["stats"]["loads"] for entry in characterised})
    if loads != [1]:
        print(f"error: units loaded the device models {loads} times, not once; no library is written", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    shipped = kit.liberty(arguments.corner)
    library_name = f"kuwirecalc_{arguments.kind}_{arguments.corner}"
    # the header is the same whichever cells a run characterises
    command = f"kuwirecalc characterise --corner {arguments.corner} --kind {arguments.kind}"
    (out / liberty.HEADER).write_text(liberty.header(kitlib.read(shipped), library_name, command, str(shipped)))
    time_unit, capacitance_unit = thresholds.time_unit, thresholds.capacitance_unit
    for entry in characterised:
        cell = entry["cell"]
        arcs = [{**arc, "tables": {name: [[value / time_unit for value in row] for row in table]
                                   for name, table in arc["tables"].items()}} for arc in entry["arcs"]]
        capacitance = {pin: (rise / capacitance_unit, fall / capacitance_unit)
                       for pin, (rise, fall) in entry["capacitance"].items()}
        grid = GRIDS[cell.name]
        (out / f"{cell.name}.lib").write_text(
            liberty.fragment(cell, arcs, capacitance, grid["slews"], grid["loads"], f"{command} {cell.name}"))
        stats = entry["stats"]
        print(f"{cell.name}: {stats['transients']} transients in {stats['cpu_seconds']:.1f} CPU s, "
              f"{stats['retried']} run again with a shorter step")

    transients = sum(entry["stats"]["transients"] for entry in characterised)
    cpu = sum(entry["stats"]["cpu_seconds"] for entry in characterised)
    print(f"{len(characterised)} units: {transients / cpu:.2f} transients per CPU second, "
          f"model loads per unit: {loads[0]}, {wall:.0f} s wall")
    return 0


def _assemble(arguments):
    from . import liberty

    text = liberty.assemble(arguments.folder)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


def _refine(arguments):
    from .refine import refine

    entry = refine(arguments.cell, arguments.corner, arguments.build, arguments.cores)
    print(f"{arguments.cell}: {len(entry['slews'])} slews, {len(entry['loads'])} loads, written to grids.py")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kuwirecalc")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="characterise cells and write their Liberty fragments")
    step.add_argument("cells", nargs="*", help="cells (default: the cells built so far)")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--kind", default="plain")
    step.add_argument("--out", required=True, help="folder for the header and the cell fragments")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_characterise)

    step = commands.add_parser("assemble", help="one library from a folder of fragments")
    step.add_argument("folder")
    step.add_argument("out")
    step.set_defaults(run=_assemble)

    step = commands.add_parser("refine", help="grow a cell's grid until interpolation holds at midpoints")
    step.add_argument("cell")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_refine)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except Exception as error:
        if type(error).__module__.startswith("kuwirecalc"):
            print(f"error: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
