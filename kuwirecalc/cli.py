"""The kuwirecalc command."""

import argparse
import os
import sys
from pathlib import Path

from .kit import CELLS, RC_CORNERS
from .cells.netlists import KINDS


def _characterise(arguments):
    from .cells import characterise, kitlib, liberty, measure, receiver
    from .cells.grids import GRIDS, grid
    from .kit import corner as find_corner, full_name, kit as find_kit

    kit = find_kit()
    cells = [full_name(cell) for cell in (arguments.cells or CELLS)]
    out = Path(arguments.out)
    command = f"kuwirecalc characterise --corner {arguments.corner} --kind {arguments.kind}"
    thresholds = measure.read_thresholds(kit.liberty(arguments.corner))
    time_unit, capacitance_unit = thresholds.time_unit, thresholds.capacitance_unit

    # the arcs, unless only the receivers are asked for
    characterised, wall = [], 0.0
    if not arguments.receivers_only:
        characterised, thresholds, wall = characterise.characterise(cells, arguments.corner, arguments.kind,
                                                                    arguments.build, kit, arguments.cores, print,
                                                                    arguments.refinement)
        facts = [entry["cell"] for entry in characterised]
    else:
        facts = [characterise.cell_facts(kit, cell, arguments.corner) for cell in cells]
        missing = [cell.name for cell in facts if not (out / f"{cell.name}.lib").is_file()]
        if missing:
            print(f"error: {out} has no fragment of {', '.join(missing)} to put receiver tables in", file=sys.stderr)
            return 1

    # the receivers of every input pin
    slews = {cell.name: grid(cell.name, thresholds)[0] for cell in facts}
    receivers, receiver_wall = receiver.measure_cells(facts, arguments.corner, arguments.kind, arguments.build, kit,
                                                      thresholds, slews, arguments.cores, print)
    stats = [entry["stats"] for entry in characterised] + [entry["stats"] for entry in receivers.values()]
    loads = sorted({count for entry in characterised for count in entry["stats"]["unit_loads"]} |
                   {entry["stats"]["loads"] for entry in receivers.values()} |
                   {count for entry in characterised for count in entry["output_stats"]["loads"]})
    if loads != [1]:
        print(f"error: units loaded the device models {loads} times, not once; no library is written", file=sys.stderr)
        return 1
    receiver_tables = {}
    for cell in facts:
        found = receiver.liberty_tables(receivers[cell.name]["pins"], slews[cell.name], find_corner(arguments.corner).vdd,
                                        thresholds)
        receiver_tables[cell.name] = {pin: {name: [value / capacitance_unit for value in values]
                                            for name, values in tables.items()} for pin, tables in found.items()}

    out.mkdir(parents=True, exist_ok=True)
    if arguments.receivers_only:
        for cell in facts:
            path = out / f"{cell.name}.lib"
            path.write_text(liberty.with_receivers(path.read_text(), cell.name, receiver_tables[cell.name],
                                                   GRIDS[cell.name]["slews"], f"{command} --receivers-only {cell.name}"))
    else:
        shipped = kit.liberty(arguments.corner)
        library_name = f"kuwirecalc_{arguments.kind}_{arguments.corner}"
        # the header is the same whichever cells a run characterises
        (out / liberty.HEADER).write_text(liberty.header(kitlib.read(shipped), library_name, command, str(shipped)))
        for entry in characterised:
            cell = entry["cell"]
            arcs = [{**arc, "tables": {name: [[value / time_unit for value in row] for row in table]
                                       for name, table in arc["tables"].items()}} for arc in entry["arcs"]]
            capacitance = {pin: (rise / capacitance_unit, fall / capacitance_unit)
                           for pin, (rise, fall) in entry["capacitance"].items()}
            grid_entry = GRIDS[cell.name]
            (out / f"{cell.name}.lib").write_text(liberty.fragment(
                cell, arcs, capacitance, receiver_tables[cell.name], grid_entry["slews"], grid_entry["loads"],
                f"{command} {cell.name}"))

    # what each unit cost
    for entry in characterised:
        unit_stats = entry["stats"]
        print(f"{entry['cell'].name}: {unit_stats['transients']} transients in {unit_stats['cpu_seconds']:.1f} CPU s "
              f"over {unit_stats['units']} units, the longest {unit_stats['wall_seconds']:.0f} s wall, "
              f"{unit_stats['retried']} run again with a shorter step")
    for entry in characterised:
        if entry["output_stats"]["loads"]:
            print(f"{entry['cell'].name}: output C(V) and I_dc(V) in {entry['output_stats']['cpu_seconds']:.1f} CPU s")
    for name, entry in receivers.items():
        unit_stats = entry["stats"]
        print(f"{name} receivers: {len(entry['pins'])} pins, {unit_stats['transients']} transients in "
              f"{unit_stats['cpu_seconds']:.1f} CPU s, tables in {entry['path']}")
    transients = sum(entry["transients"] for entry in stats)
    cpu = sum(entry["cpu_seconds"] for entry in stats)
    units = sum(entry["stats"]["units"] for entry in characterised) + len(receivers)
    print(f"{units} arc and receiver units: {transients / cpu:.2f} transients per CPU second, "
          f"model loads per unit: {loads[0]}, {wall + receiver_wall:.0f} s wall")
    return 0


def _drift(arguments):
    from .cells import drift
    from .kit import full_name

    cells = [full_name(cell) for cell in (arguments.cells or CELLS)]
    report = drift.compare(arguments.committed, arguments.fresh, cells, arguments.rising_input)
    print("| cell | entries | past the tolerance | worst share | where |")
    print("|---|---|---|---|---|")
    for cell, found in report.items():
        output, pin, sense, table = found["table"]
        row, column = found["entry"]
        print(f"| {cell.replace('sky130_fd_sc_hd__', '')} | {found['entries']} | {found['over']} | {found['worst']:.2f} | "
              f"{pin}->{output} {sense} {table}, slew {row + 1}, load {column + 1} |")
    if arguments.reference:
        from .kit import kit as find_kit

        print()
        print(f"| cell | table | entry | committed (ns) | fresh (ns) | reference (ns) | committed off | fresh off |")
        print("|---|---|---|---|---|---|---|---|")
        for cell in cells:
            committed = drift.tables(Path(arguments.committed) / f"{cell}.lib")
            fresh = drift.tables(Path(arguments.fresh) / f"{cell}.lib")
            found = drift.shares(committed, fresh)
            if arguments.rising_input:
                found = {key: values for key, values in found.items() if drift.rising_input(key)}
            entries = drift.worst_entries(found, arguments.reference)
            figures = drift.reference(find_kit(), cell, arguments.corner, arguments.kind, arguments.build, entries,
                                      arguments.cores)
            for (_, key, entry), figure in zip(entries, figures):
                old, new = committed[key][entry], fresh[key][entry]

                def off(value):
                    return abs(value - figure) / max(drift.TOLERANCE * abs(figure), drift.FLOOR)

                print(f"| {cell.replace('sky130_fd_sc_hd__', '')} | {key[1]}->{key[0]} {key[2]} {key[3]} | "
                      f"slew {entry[0] + 1}, load {entry[1] + 1} | {old:.6g} | {new:.6g} | {figure:.6g} | "
                      f"{off(old):.2f} | {off(new):.2f} |")
    return 1 if any(found["over"] for found in report.values()) else 0


def _netlists(arguments):
    from .cells import netlists
    from .kit import full_name, kit as find_kit

    kit = find_kit()
    build = Path(arguments.build)
    for cell in (arguments.cells or CELLS):
        name = full_name(cell)
        path, ports = netlists.write(name, kit, arguments.kind, build / "netlists" / arguments.kind,
                                     build / "runs" / "netlists" / arguments.kind / name)
        print(f"{name}: {path}, ports {' '.join(ports)}")
    return 0


def _map(arguments):
    from .cells import mapping

    for liberty in arguments.libraries:
        folder = Path(arguments.build) / "map" / Path(liberty).parent.name / Path(liberty).stem
        counts = mapping.map_design(liberty, folder)
        cells = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
        print(f"{liberty}: {mapping.TOP} mapped and proved equal to the design with {cells}")
    return 0


def _reference_report(arguments):
    from .cells import kitlib, reference
    from .kit import kit as find_kit

    shipped = find_kit().liberty(arguments.corner)
    sections = []
    for kind in arguments.kinds:
        folder = Path(arguments.signoff) / f"hd_{kind}"
        entries = reference.read(folder / "models" / f"reference.{arguments.corner}.csv")
        figure = reference.signoff_median(folder / "report.json", arguments.corner, kind)
        cells = sorted({entry.cell for entry in entries})
        drives = reference.drive(kitlib.read(Path(arguments.libraries) / kind / f"{arguments.corner}.lib", cells),
                                 kitlib.read(shipped, cells), cells)
        sections.append(reference.kind_section(kind, entries, figure))
        sections.append(f"Our delay slope over the kit's between the kit's last two loads, at its middle slew "
                        f"({kind} netlists):\n\n" + reference.drive_section(drives))
        print(f"{kind}: {len(entries)} entries, sign-off's median {figure:.2f}%")
    reference.write(arguments.out, sections)
    print(f"wrote {arguments.out}")
    return 0


def _assemble(arguments):
    from .cells import liberty

    text = liberty.assemble(arguments.folder)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


def _refine(arguments):
    from .cells.refine import extend_committed, refine

    grow = extend_committed if arguments.extend_only else refine
    entry = grow(arguments.cell, arguments.corner, arguments.build, arguments.cores)
    print(f"{arguments.cell}: {len(entry['slews'])} slews, {len(entry['loads'])} loads, written to grids.py")
    return 0


def _layers(arguments):
    from .tech import lef
    from .kit import kit as find_kit

    path = arguments.lef or find_kit().techlef(arguments.rc)
    tech = lef.read(path)
    if arguments.width is not None and not arguments.layer:
        raise lef.LefError("--width needs --layer, because each layer has its own minimum width")
    names = [arguments.layer] if arguments.layer else tech.routing_layers()
    wires = [lef.wire_rc(tech, name, arguments.width) for name in names]

    print(f"technology LEF: {path}")
    print(f"units: {lef.unit_note(tech)}")
    columns = ["layer", "width (um)", "R (ohm/um)", "C (aF/um)"]
    if arguments.length is not None:
        if arguments.length < 0:
            raise lef.LefError(f"length {arguments.length} um must not be negative")
        columns += ["length (um)", "R (ohm)", "C (fF)"]
    rows = []
    for wire in wires:
        row = [wire.layer, f"{wire.width:g}", f"{wire.r_per_um:.3g}", f"{wire.c_per_um * 1e18:.3g}"]
        if arguments.length is not None:
            row += [f"{arguments.length:g}", f"{wire.resistance(arguments.length):.4g}",
                    f"{wire.capacitance(arguments.length) * 1e15:.4g}"]
        rows.append(row)
    sizes = [max(len(text) for text in column) for column in zip(columns, *rows)]
    for row in [columns] + rows:
        print("  ".join(text.ljust(size) for text, size in zip(row, sizes)).rstrip())

    # a narrower wire than the layer's WIDTH breaks the minimum width rule
    for wire in wires:
        minimum = tech.layer(wire.layer).width
        if minimum is not None and wire.width < minimum:
            print(f"note: {wire.width:g} um is below the minimum width {minimum:g} um of {wire.layer}")
    for finding in tech.findings:
        print(f"finding: {finding}")
    return 0


def _wires(arguments):
    from .tech import wires

    rows = wires.write(arguments.out, arguments.build)
    print(f"wrote {len(rows)} reference wires to {arguments.out}")
    return 0


def _layer_report(arguments):
    from .tech.layer_report import write

    write(arguments.out, arguments.revision, arguments.wires, arguments.platform)
    print(f"wrote {arguments.out}")
    return 0


def _rc(arguments):
    from .rc import mna, moments, rctree
    from .rc.rcnet import MARKS

    network = rctree.read(arguments.deck)
    node_moments = moments.node_moments(network, 2)
    span = arguments.span if arguments.span is not None else mna.window(network, moments.elmore(node_moments))
    timing = mna.timing(network, span, MARKS)
    source = network.source
    middle, lower, upper = MARKS
    methods = {"solver": (timing.delay, timing.slew), **moments.estimates(network, node_moments, MARKS)}

    print(f"deck: {arguments.deck}, {len(network.nodes)} nodes, "
          f"{'a tree' if network.is_tree() else 'a general network'}, source {source.name} to {source.final:g} V")
    print(f"delay from the source's {middle:.0%} time to the node's, slew from {lower:.0%} to {upper:.0%}, in ps")
    columns = ["node"] + [f"delay {name}" for name in methods] + [f"slew {name}" for name in methods]
    rows = [[node] + [f"{methods[name][0][index] * 1e12:.4f}" for name in methods]
            + [f"{methods[name][1][index] * 1e12:.4f}" for name in methods]
            for index, node in enumerate(network.nodes)]
    sizes = [max(len(text) for text in column) for column in zip(columns, *rows)]
    for row in [columns] + rows:
        print("  ".join(text.rjust(size) for text, size in zip(row, sizes)))

    if len(network.source_resistors) == 1:
        y1, y2, y3 = moments.admittance_moments(network)
        pi = moments.pi_model(y1, y2, y3)
        print(f"driving point at {network.nodes[network.driver]}: y1 {y1:.6g} F, y2 {y2:.6g} F s, y3 {y3:.6g} F s^2")
        print(f"pi model: C1 {pi.c1 * 1e15:.4f} fF, R {pi.r:.4f} ohm, C2 {pi.c2 * 1e15:.4f} fF")
    run = timing.transient
    print(f"solver: {run.steps} steps, {run.rejections} rejected, {run.factorisations} factorisations, "
          f"span {span * 1e12:.6g} ps")
    return 0


def _rc_check(arguments):
    import os

    from .rc import rcnet

    results, wall = rcnet.run(arguments.build, arguments.cores)
    cores = arguments.cores or len(os.sched_getaffinity(0))
    for method in rcnet.METHODS:
        found = rcnet.errors(results, method)
        for quantity in rcnet.QUANTITIES:
            chosen = [error for error in found if error.quantity == quantity]
            bad = rcnet.worst(chosen)
            print(f"{method} {quantity}: worst {bad.relative * 100:+.3f}% ({bad.network}, {bad.drive}, {bad.node}), "
                  f"median {rcnet.median(chosen) * 100:.4f}%")
    if arguments.report:
        path = Path(arguments.report)
        kept = path.read_text() if path.is_file() else ""
        path.write_text(rcnet.with_report(kept, rcnet.report(results, wall, cores)))
        print(f"wrote {arguments.report}")
    missed = rcnet.misses(results)
    for error in missed:
        print(f"miss: {error.network}, {error.drive}, {error.quantity} at {error.node}: {error.value * 1e12:.5g} ps "
              f"against ngspice's {error.reference * 1e12:.5g} ps", file=sys.stderr)
    print(f"{len(missed)} figures of the fixed set outside {rcnet.BOUND_SHARE:.0%} or {rcnet.BOUND_FLOOR * 1e12:g} ps")
    return 1 if missed else 0


def _current_playback(arguments, cells):
    from .kit import kit as find_kit
    from .ngspice import run_units
    from .stage import current_playback, driver, playback

    drivers = arguments.drivers or str(Path(arguments.build) / "drivers" / "plain" / arguments.corner)
    library = driver.read(arguments.library, cells, drivers)
    cases = current_playback.read_cases(arguments.cases)
    units = playback.by_pin(current_playback.plan(library, cells, arguments.corner, arguments.build, find_kit(),
                                                  not arguments.lumped, cases, arguments.arc))
    results, wall = run_units(current_playback.run, units, arguments.cores)
    loads = sorted({result["loads"] for result in results})
    if loads != [1]:
        print(f"error: units loaded the device models {loads} times, not once", file=sys.stderr)
        return 1
    errors, failures = current_playback.compare(units, results)
    for line in current_playback.summary(errors, failures, results):
        print(line)
    if arguments.report:
        thevenin = playback.read_errors(Path(arguments.build) / "playback" / "errors.json")
        path = Path(arguments.report)
        path.write_text(current_playback.with_section(path.read_text(), current_playback.section(
            units, results, errors, failures, thevenin, wall, arguments.cores, arguments.build)))
        print(f"wrote the current-source section of {arguments.report}")
    missed, unmade, held = current_playback.misses(errors, failures)
    for error in missed:
        print(f"miss: {error.where}: {error.value * 1e12:.5g} ps against the cell's {error.reference * 1e12:.5g} ps "
              f"({error.relative * 100:+.2f}%)", file=sys.stderr)
    for failure in unmade:
        print(f"miss: {failure.name}, {failure.label} load {failure.load * 1e15:.4g} fF, input slew "
              f"{failure.slew * 1e12:.4g} ps: {failure.message}", file=sys.stderr)
    for entry in held:
        text = (f"{entry.value * 1e12:.5g} ps against the cell's {entry.reference * 1e12:.5g} ps "
                f"({entry.relative * 100:+.2f}%)" if hasattr(entry, "value") else entry.message)
        print(f"withheld, on signoff/pending: {entry.where if hasattr(entry, 'where') else entry.name}: {text}")
    gated = [error for error in errors if error.kind != "case" and not current_playback.withheld(error)]
    gated_misses = [entry for entry in missed + unmade if entry.kind != "case"]
    case_misses = len(missed) + len(unmade) - len(gated_misses)
    print(f"{len(gated_misses)} of {len(gated)} current-source figures of the sources that the lookup hands out "
          f"outside {playback.BOUND_SHARE:.0%} or {playback.BOUND_FLOOR * 1e12:g} ps, {case_misses} missed on the "
          f"written cases, and {len(held)} on withheld sources")
    return 1 if gated_misses else 0


def _nonlinear_check(arguments):
    from .kit import full_name, kit as find_kit
    from .ngspice import run_units
    from .stage import driver, solver_check

    cells = [full_name(cell) for cell in (arguments.cells or ("nand3_1", "xor2_4"))]
    folder = Path(arguments.build) / "drivers" / "plain" / arguments.corner
    library = driver.read(arguments.library, cells, folder)
    receivers = Path(arguments.build) / "receivers" / "plain" / arguments.corner / f"{solver_check.RECEIVER[0]}.json"
    units = solver_check.plan(library, cells, arguments.corner, arguments.build, find_kit(), receivers)
    if arguments.sample:
        units = [{**unit, "arcs": unit["arcs"][:1]} for unit in units]
    results, wall = run_units(solver_check.run, units, arguments.cores)
    errors = solver_check.compare(results)
    for cell in cells:
        chosen = [error for error in errors if error.cell == cell]
        bad = solver_check.worst(chosen)
        print(f"{cell}: {len(chosen)} figures, worst {bad.share():.2f} of the bound ({bad.where})")
    spent = solver_check.seconds(results)
    print(f"our solver {spent['solver']:.1f} CPU s, ngspice's transient analyses {spent['ngspice']:.1f} s")
    if arguments.report and arguments.sample:
        print("error: the report takes every arc; leave out --sample", file=sys.stderr)
        return 1
    if arguments.report:
        path = Path(arguments.report)
        path.write_text(solver_check.with_section(path.read_text(), solver_check.section(
            results, errors, wall, arguments.cores or len(os.sched_getaffinity(0)))))
        print(f"wrote the nonlinear section of {arguments.report}")
    missed = solver_check.misses(errors)
    for error in missed:
        print(f"miss: {error.where}: ours {error.value * 1e12:.5g} ps against ngspice's {error.reference * 1e12:.5g} ps",
              file=sys.stderr)
    print(f"{len(missed)} of {len(errors)} figures outside {solver_check.BOUND_SHARE:.0%} or "
          f"{solver_check.BOUND_FLOOR * 1e12:g} ps")
    return 1 if missed else 0


def _playback(arguments):
    from .kit import full_name, kit as find_kit
    from .ngspice import run_units
    from .stage import driver, playback

    if arguments.model == "current":
        return _current_playback(arguments, [full_name(cell) for cell in (arguments.cells or CELLS)])
    if arguments.report and arguments.lumped:
        print("error: the driver report needs the resistive loads too; leave out --lumped", file=sys.stderr)
        return 1
    cells = [full_name(cell) for cell in (arguments.cells or CELLS)]
    library = driver.read(arguments.library, cells)
    folder = Path(arguments.build) / "playback"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "ceff.log", "w") as log:
        units = playback.by_pin(playback.plan(library, cells, arguments.corner, arguments.build, find_kit(),
                                              lambda line: print(line, file=log), not arguments.lumped, arguments.arc))
    results, wall = run_units(playback.run, units, arguments.cores)
    loads = sorted({result["loads"] for result in results})
    if loads != [1]:
        print(f"error: units loaded the device models {loads} times, not once", file=sys.stderr)
        return 1
    errors, failures, loops = playback.compare(units, results)
    playback.write_errors(Path(arguments.build) / "playback" / "errors.json", errors)
    for line in playback.summary(errors, failures, results):
        print(line)
    if arguments.report:
        Path(arguments.report).write_text(playback.report(units, results, errors, failures, loops, library,
                                                          wall, arguments.cores))
        print(f"wrote {arguments.report}")
    missed, unfitted = playback.misses(errors, failures)
    for error in missed:
        print(f"miss: {error.where}: {error.value * 1e12:.5g} ps against the cell's {error.reference * 1e12:.5g} ps "
              f"({error.relative * 100:+.2f}%)", file=sys.stderr)
    for failure in unfitted:
        print(f"miss: {failure.name}, lumped load {failure.load * 1e15:.4g} fF: {failure.message}", file=sys.stderr)
    lumped = [error for error in errors if error.kind == "lumped"]
    print(f"{len(missed) + len(unfitted)} of {len(lumped) + len([f for f in failures if f.kind == 'lumped'])} "
          f"lumped-load figures outside {playback.BOUND_SHARE:.0%} or {playback.BOUND_FLOOR * 1e12:g} ps")
    return 1 if missed or unfitted else 0


def _receiver_tables(arguments):
    from .cells import characterise, measure, receiver
    from .cells.grids import grid
    from .kit import full_name, kit as find_kit

    kit = find_kit()
    thresholds = measure.read_thresholds(kit.liberty(arguments.corner))
    facts = [characterise.cell_facts(kit, full_name(cell), arguments.corner) for cell in (arguments.cells or CELLS)]
    slews = {cell.name: grid(cell.name, thresholds)[0] for cell in facts}
    found, wall = receiver.measure_cells(facts, arguments.corner, arguments.kind, arguments.build, kit, thresholds,
                                         slews, arguments.cores)
    for name, entry in found.items():
        print(f"{name}: {len(entry['pins'])} pins, {entry['stats']['transients']} transients in "
              f"{entry['stats']['cpu_seconds']:.1f} CPU s, tables in {entry['path']}")
    loads = sorted({entry["stats"]["loads"] for entry in found.values()})
    if loads != [1]:
        print(f"error: units loaded the device models {loads} times, not once", file=sys.stderr)
        return 1
    return 0


def _receivers(arguments):
    from .cells import characterise, measure
    from .cells.grids import grid
    from .kit import kit as find_kit
    from .ngspice import run_units
    from .stage import receiver_nets

    kit = find_kit()
    inputs = {cell: characterise.cell_facts(kit, cell, arguments.corner).inputs for cell in CELLS}
    nets, sample, cases = receiver_nets.read_nets(arguments.nets, inputs)
    chosen = (sample if arguments.sample else nets) + cases
    units = receiver_nets.plan(chosen, arguments.corner, arguments.library, arguments.build, kit)
    results, wall = run_units(receiver_nets.run, units, arguments.cores)
    loads = sorted({result["loads"] for result in results})
    if loads != [1]:
        print(f"error: nets loaded the device models {loads} times, not once", file=sys.stderr)
        return 1
    errors = receiver_nets.compare(units, results)
    for line in receiver_nets.summary(errors, results, wall):
        print(line)
    if arguments.report:
        thresholds = measure.read_thresholds(kit.liberty(arguments.corner))
        slews = {cell: grid(cell, thresholds)[0] for cell in CELLS}
        Path(arguments.report).write_text(receiver_nets.report(units, results, errors, arguments.library,
                                                               arguments.build, arguments.corner, slews, wall,
                                                               arguments.cores))
        print(f"wrote {arguments.report}")
    missed = [error for error in errors if error.model == "receiver" and not error.within]
    gated = [error for error in missed if not error.case]
    for error in missed:
        print(f"{'miss' if not error.case else 'case miss (not gated)'}: {error.net}: far {error.edge} {error.quantity} "
              f"{error.value * 1e12:.5g} ps against the real receivers' {error.reference * 1e12:.5g} ps "
              f"({error.relative * 100:+.2f}%)", file=sys.stderr)
    figures = [error for error in errors if error.model == "receiver" and not error.case]
    print(f"{len(gated)} of {len(figures)} far-end figures of the receiver model outside "
          f"{receiver_nets.BOUND_SHARE:.0%} or {receiver_nets.BOUND_FLOOR * 1e12:g} ps")
    return 1 if gated else 0


def _prepare(arguments, driver_cells, sink_cells):
    """Characterises each driver and receiver whose tables are not yet in the build folder, on its
    first use by a stage."""
    from .cells import characterise, measure, receiver
    from .cells.grids import grid
    from .kit import kit as find_kit
    from .stage import stage

    drivers, sinks = stage.missing_tables(arguments.build, arguments.corner, driver_cells, sink_cells)
    kit = find_kit()
    if drivers:
        print(f"characterising {', '.join(drivers)}, whose trajectories are not in {arguments.build}")
        characterise.characterise(drivers, arguments.corner, "plain", arguments.build, kit, arguments.cores)
    if sinks:
        print(f"measuring the receivers of {', '.join(sinks)}, whose tables are not in {arguments.build}")
        thresholds = measure.read_thresholds(kit.liberty(arguments.corner))
        facts = [characterise.cell_facts(kit, cell, arguments.corner) for cell in sinks]
        slews = {cell.name: grid(cell.name, thresholds)[0] for cell in facts}
        receiver.measure_cells(facts, arguments.corner, "plain", arguments.build, kit, thresholds, slews,
                               arguments.cores)


def _stage(arguments):
    from .kit import corner as find_corner, kit as find_kit
    from .stage import stage
    from .tech import lef

    item = stage.net("net", arguments.driver, arguments.pin, arguments.slew, arguments.layer, arguments.length,
                     arguments.fanout, arguments.trunk, arguments.branch or (), arguments.sense or "", arguments.width)
    _prepare(arguments, [item.driver], item.cells)
    drivers = Path(arguments.build) / "drivers" / "plain" / arguments.corner
    found = stage.context(arguments.library, drivers, arguments.build, arguments.corner, [item.driver], item.cells)
    tech = lef.read(find_kit().techlef(find_corner(arguments.corner).rc))
    built = stage.build_wire(item, tech)
    print(stage.describe(item, built))
    results = stage.estimate(item, tech, found)
    print()
    for line in stage.table(results) + stage.notes(results):
        print(line)
    return 0


def _stage_check(arguments):
    from .kit import kit as find_kit
    from .ngspice import run_units
    from .stage import stage_check

    # a net named on the command line may be held out
    every = stage_check.read_nets(arguments.nets, held_out=arguments.held_out or bool(arguments.net))
    nets = stage_check.chosen_nets(every, arguments.net)
    _prepare(arguments, [item.driver for item in nets], [cell for item in nets for cell in item.cells])
    units = stage_check.plan(nets, arguments.corner, arguments.library, arguments.build, find_kit())
    results, wall = run_units(stage_check.run, units, arguments.cores)
    loads = sorted({result["loads"] for result in results})
    if loads != [1]:
        print(f"error: stage decks loaded the device models {loads} times, not once", file=sys.stderr)
        return 1
    errors, failures = stage_check.compare(units, results)
    for line in stage_check.summary(units, results, errors, failures):
        print(line)
    ours, spice = stage_check.seconds(results)
    print(f"our stages {ours:.1f} CPU s, the ngspice sessions {spice:.1f} CPU s, {wall:.0f} s wall")
    # the results file and the histograms of every arc class
    rows = None
    if arguments.held_out or arguments.report:
        from .stage import arc_classes, driver
        library = driver.read(arguments.library, sorted({item.driver for item in nets}))
        classes = {(cell, arc): arc_classes.arc_class(arc, library.arc_names(cell))
                   for cell, arc in library.arcs}
        held_out = {item.name for item in nets} - {item.name for item in stage_check.read_nets(arguments.nets)}
        results_path = Path(arguments.build) / stage_check.RESULTS
        arc_classes.write(results_path, stage_check.result_rows(errors + stage_check.wire_errors(units, results),
                                                                classes, held_out))
        rows = arc_classes.read(results_path)
        # the small picture goes beside the report, which links it by name
        small = Path(arguments.report).with_name(stage_check.PICTURE.name) if arguments.report else None
        for written in arc_classes.draw(rows, Path(arguments.build) / stage_check.HISTOGRAMS, small):
            print(f"wrote {written}")
    if arguments.report:
        path = Path(arguments.report)
        text = stage_check.report(units, results, errors, failures, wall, arguments.cores or len(os.sched_getaffinity(0)),
                                  rows, held_out)
        # the zero-wire section is kept from the last run of stage-zero
        old = path.read_text() if path.is_file() else ""
        at = old.find("\n" + stage_check.ZERO_HEADING + "\n")
        path.write_text(text if at < 0 else stage_check.with_section(text, old[at + 1:]))
        print(f"wrote {arguments.report}")
    missed = stage_check.misses(errors)
    for error in missed:
        print(f"miss: {error.where}: {error.value * 1e12:.5g} ps against ngspice's {error.reference * 1e12:.5g} ps "
              f"({error.relative * 100:+.2f}%)", file=sys.stderr)
    for failure in failures:
        print(f"miss: {failure.net}: {failure.message}", file=sys.stderr)
    held = [error for error in errors if error.model == "published" and error.status != "published"
            and not error.within]
    for error in held:
        print(f"{error.status}, on signoff/pending: {error.where}: {error.value * 1e12:.5g} ps against ngspice's "
              f"{error.reference * 1e12:.5g} ps ({error.relative * 100:+.2f}%)")
    gated = stage_check.gated(errors)
    print(f"{len(missed)} of {len(gated)} sink figures of the published arcs outside {stage_check.BOUND_SHARE:.0%} "
          f"or {stage_check.BOUND_FLOOR * 1e12:g} ps, {len(failures)} nets that our stage could not estimate, and "
          f"{len(held)} misses on arcs that the stage does not publish")
    return 1 if missed or failures else 0


def _stage_zero(arguments):
    from .kit import full_name, kit as find_kit
    from .ngspice import run_units
    from .stage import stage_check

    cells = [full_name(cell) for cell in arguments.cells]
    _prepare(arguments, cells, [])
    drivers = Path(arguments.build) / "drivers" / "plain" / arguments.corner
    units = stage_check.zero_plan(arguments.library, find_kit().liberty(arguments.corner), drivers, cells,
                                  arguments.build)
    results, wall = run_units(stage_check.zero_run, units, arguments.cores)
    found, outside, withheld = stage_check.zero_errors(results)
    for result in results:
        print(f"{result['cell']}: {len(result['points'])} points of the kit's tables in "
              f"{result['cpu_seconds']:.1f} CPU s")
    delay, slew = stage_check.median(found["delay"]), stage_check.median(found["slew"])
    print(f"{len(found['delay'])} points inside the current sources, {outside} outside them and {withheld} on arcs "
          f"that the stage does not publish, {wall:.0f} s wall")
    print(f"zero-wire stage against the kit's tables: median delay error {delay * 100:.2f}% "
          f"(bound {stage_check.ZERO_MEDIAN:.0%}), median slew error {slew * 100:.2f}% (not gated)")
    if arguments.report:
        path = Path(arguments.report)
        section = stage_check.zero_section(results, found, outside, withheld, wall,
                                           arguments.cores or len(os.sched_getaffinity(0)))
        path.write_text(stage_check.with_section(path.read_text() if path.is_file() else "# Stage\n", section))
        print(f"wrote the zero-wire section of {arguments.report}")
    return 1 if delay > stage_check.ZERO_MEDIAN else 0


def _peers(arguments):
    from .kit import kit as find_kit
    from .ngspice import run_units
    from .peers import sta
    from .stage import driver, stage_check

    nets = stage_check.read_nets(arguments.nets)
    stage_check.chosen_nets(nets, arguments.names)
    units = sta.plan(nets, arguments.names, arguments.corner, arguments.library, arguments.build, find_kit())
    results, wall = run_units(sta.run, units, arguments.cores)
    errors, zero, wired = sta.compare(units, results)
    drivers = sorted({net["driver"] for unit in units for net in unit["nets"]})
    library = driver.read(arguments.library, drivers)
    classes = {(net["driver"], net["arc"]): sta.arc_class(library, net["driver"], net["sense"])
               for unit in units for net in unit["nets"]}
    cores = arguments.cores or len(os.sched_getaffinity(0))
    text = sta.section(units, results, errors, zero, wired, classes, wall, cores)
    print(text)
    if arguments.report:
        path = Path(arguments.report)
        path.write_text(stage_check.with_section(path.read_text() if path.is_file() else "# Stage\n", text,
                                                 sta.HEADING))
        print(f"wrote the peer section of {arguments.report}")
    print(f"OpenSTA {sum(result['sta_seconds'] for result in results):.1f} CPU s, our stages and the rest "
          f"{sum(result['python_seconds'] for result in results):.1f} CPU s, {wall:.0f} s wall")
    return 0


def _paths(arguments):
    from .kit import kit as find_kit
    from .ngspice import run_units
    from .peers import timed_paths
    from .stage import paths
    from .tech import lef

    every = paths.read_paths(arguments.paths)
    if arguments.write_verilog:
        units = paths.plan(every, arguments.corner, arguments.library, arguments.build, find_kit())
        Path(arguments.verilog).write_text(paths.verilog(units))
        print(f"wrote {arguments.verilog}")
        return 0
    chosen = paths.chosen_paths(every, arguments.names, arguments.sample)
    _prepare(arguments, paths.driver_cells(chosen), paths.sink_cells(chosen))
    units = paths.plan(chosen, arguments.corner, arguments.library, arguments.build, find_kit())
    paths.check_verilog(units, arguments.verilog, len(chosen) == len(every))

    # our timing and ngspice, one worker for each path
    results, wall = run_units(paths.run, units, arguments.cores)
    loads = sorted({result["loads"] for result in results})
    if loads != [1]:
        print(f"error: path decks loaded the device models {loads} times, not once", file=sys.stderr)
        return 1
    errors = paths.compare(units, results)
    for line in paths.summary(errors):
        print(line)

    # OpenSTA on our SDF and on our SPEF
    timings = [result["ours"]["timings"] for result in results]
    peer = timed_paths.run(units, timings, Path(arguments.build) / "paths" / "sta", arguments.library,
                           arguments.verilog, lef.read(units[0]["techlef"]))
    sdf_ends = timed_paths.end_arrivals(units, peer["sdf"])
    peer_ends = {name: timed_paths.end_arrivals(units, found) for name, found in peer["peers"].items()}
    for name, found in peer_ends.items():
        print(f"OpenSTA {name} on our SPEF: " + ", ".join(
            f"{key[0]} {key[1]} {value * 1e12:.2f} ps" for key, value in found.items()))
    largest = max(abs(row[5] - row[4]) for row in peer["rows"])
    print(f"OpenSTA on our SDF: {len(peer['rows'])} arrivals, {len(peer['off'])} off our sums, the largest "
          f"difference {largest * 1e12:.4f} ps")
    ours = sum(result["ours"]["seconds"] for result in results)
    spice = sum(result["cpu_seconds"] for result in results)
    print(f"our path timing {ours:.1f} CPU s, the ngspice sessions {spice:.1f} CPU s, OpenSTA "
          f"{sum(peer['seconds'].values()):.1f} CPU s, {wall:.0f} s wall")
    if arguments.report:
        cores = arguments.cores or len(os.sched_getaffinity(0))
        Path(arguments.report).write_text(paths.report(units, results, errors, peer, sdf_ends, peer_ends, wall, cores,
                                                       timed_paths.CALCULATORS))
        print(f"wrote {arguments.report}")

    # the gate
    missed = paths.misses(errors)
    for error in missed:
        print(f"miss: {error.path} {error.edge}: {error.value * 1e12:.2f} ps against ngspice's "
              f"{error.reference * 1e12:.2f} ps ({error.relative * 100:+.2f}%, bound {paths.BOUND:.0%})",
              file=sys.stderr)
    for name, edge, pin, out, total, theirs in peer["off"]:
        print(f"miss: OpenSTA on our SDF gives {theirs * 1e12:.4f} ps at {pin} ({name} {edge}), not our "
              f"{total * 1e12:.4f} ps", file=sys.stderr)
    computed = paths.ranked(errors)
    print(f"{len(missed)} of {len(computed)} computed path ends outside {paths.BOUND:.0%} of ngspice, "
          f"{len(errors) - len(computed)} not computed")
    return 1 if missed or peer["off"] else 0


def _wireload(arguments):
    from .kit import kit as find_kit
    from .peers import wireload

    corners = arguments.corners or list(wireload.CORNERS)
    result = wireload.run(corners, find_kit(), arguments.build, arguments.library, wireload.GENERATOR)
    for corner_name, path in result["files"].items():
        print(f"wrote {path}")
    for name, stats in result["statistics"].items():
        last = stats.fanouts.index(wireload.FANOUTS[-1])
        print(f"{name}: fanout {wireload.FANOUTS[-1]} tree {stats.tree[last]:.1f} um, half-perimeter "
              f"{stats.half[last]:.1f} um")
    print(f"Steiner trees {result['steiner_seconds']:.1f} CPU s ({result['steiner_wall']:.1f} s wall), OpenSTA "
          f"{result['sta_seconds']:.1f} CPU s, {result['wall']:.0f} s wall")

    # the committed sample of the tt file
    tt = result["files"].get("tt_025C_1v80")
    if (arguments.sample or arguments.check_sample) and tt is None:
        raise wireload.WireloadError("the sample is the tt file, and tt_025C_1v80 was not written")
    if arguments.sample:
        Path(arguments.sample).mkdir(parents=True, exist_ok=True)
        (Path(arguments.sample) / tt.name).write_bytes(tt.read_bytes())
        print(f"wrote {Path(arguments.sample) / tt.name}")
    if arguments.check_sample:
        sample = Path(arguments.check_sample) / tt.name
        if not sample.is_file() or sample.read_bytes() != tt.read_bytes():
            raise wireload.WireloadError(f"{tt} is not the committed {sample}; run `make wireload` and commit it")
        print(f"{tt} is the committed {sample} byte for byte")

    if arguments.report:
        cores = len(os.sched_getaffinity(0))
        wireload.figure(result["statistics"], wireload.read_models(tt or next(iter(result["files"].values()))),
                        wireload.FIGURE)
        Path(arguments.report).write_text(wireload.report(result, cores))
        print(f"wrote {arguments.report} and {wireload.FIGURE}")
    missed = wireload.misses(result["comparisons"])
    for entry in missed:
        print(f"miss: {entry.corner} {entry.model} fanout {entry.fanout} {entry.quantity}: OpenSTA "
              f"{entry.theirs} fF against our {entry.ours:.6g} fF ({entry.error:.2%})", file=sys.stderr)
    worst = max(result["comparisons"], key=lambda entry: entry.error)
    print(f"{len(missed)} of {len(result['comparisons'])} OpenSTA net capacitances outside "
          f"{wireload.CAPACITANCE_SHARE:.1%} of our models; worst {worst.error:.2e} ({worst.corner} {worst.model} "
          f"fanout {worst.fanout} {worst.quantity})")
    return 1 if missed else 0


def main(argv=None):
    from .ngspice import one_thread

    one_thread()
    parser = argparse.ArgumentParser(prog="kuwirecalc")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="characterise cells and write their Liberty fragments")
    step.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--kind", default="plain", choices=KINDS, help="netlist kind")
    step.add_argument("--out", required=True, help="folder for the header and the cell fragments")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.add_argument("--receivers-only", action="store_true",
                      help="only the receiver runs, put into the fragments already in --out")
    step.add_argument("--refinement", type=float, default=1.0,
                      help="steps this many times finer than the rule's, for a reference of the step rule")
    step.set_defaults(run=_characterise)

    step = commands.add_parser("drift", help="fresh cell fragments against the committed ones, as shares of the "
                                             "rebuilt tolerance")
    step.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    step.add_argument("--committed", required=True, help="the folder of committed fragments")
    step.add_argument("--fresh", required=True, help="the folder of fragments characterised afresh")
    step.add_argument("--reference", type=int, default=0, metavar="COUNT",
                      help="simulate each cell's COUNT worst entries again with finer steps")
    step.add_argument("--rising-input", action="store_true",
                      help="only the tables of the edge that the switching input's rise makes")
    step.add_argument("--kind", default="plain", choices=KINDS, help="netlist kind of the reference runs")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_drift)

    step = commands.add_parser("netlists", help="write the cell netlists of a kind to BUILD/netlists/KIND")
    step.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    step.add_argument("--kind", default="plain", choices=KINDS,
                      help="plain (the kit's SPICE) or extracted (Magic, held to the plain netlist's devices)")
    step.add_argument("--build", default="build")
    step.set_defaults(run=_netlists)

    step = commands.add_parser("assemble", help="one library from a folder of fragments")
    step.add_argument("folder")
    step.add_argument("out")
    step.set_defaults(run=_assemble)

    step = commands.add_parser("map", help="map the small design with Yosys onto each library and prove it equal")
    step.add_argument("libraries", nargs="+", help="Liberty files that we wrote")
    step.add_argument("--build", default="build")
    step.set_defaults(run=_map)

    step = commands.add_parser("reference-report", help="our tables against the kit's, from sign-off's reference check")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--kinds", nargs="+", default=["plain", "extracted"])
    step.add_argument("--signoff", default="build/signoff", help="sign-off's output folders, one per configuration")
    step.add_argument("--libraries", default="build/lib", help="our libraries, one folder per kind")
    step.add_argument("--out", default="reports/reference.md")
    step.set_defaults(run=_reference_report)

    step = commands.add_parser("refine", help="grow a cell's grid until interpolation holds at midpoints "
                                              "and its last load interval extends to twice its last load")
    step.add_argument("cell")
    step.add_argument("--extend-only", action="store_true",
                      help="only extend the loads of the committed grid, keeping its midpoint refinement")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_refine)

    step = commands.add_parser("layers", help="resistance and capacitance per micrometre from a technology LEF")
    source = step.add_mutually_exclusive_group()
    source.add_argument("--lef", help="technology LEF (default: the kit's file of --rc)")
    source.add_argument("--rc", default="nom", choices=RC_CORNERS, help="the kit's RC corner")
    step.add_argument("--layer", help="one routing layer (default: all)")
    step.add_argument("--width", type=float, help="wire width in um (default: the layer's WIDTH)")
    step.add_argument("--length", type=float, help="wire length in um, to print its whole R and C")
    step.set_defaults(run=_layers)

    step = commands.add_parser("wires", help="extract the reference wires in Magic, never through the LEF reader")
    step.add_argument("--out", default="tests/cases/wire_rc_magic.csv")
    step.add_argument("--build", default="build")
    step.set_defaults(run=_wires)

    step = commands.add_parser("layer-report", help="write the layer RC report")
    step.add_argument("--out", default="reports/layer_rc.md")
    step.add_argument("--revision", default="tests/fixtures/sky130-fd-pr-tech-lef-on-file.tlef",
                      help="the technology LEF revision on file")
    step.add_argument("--wires", default="tests/cases/wire_rc_magic.csv", help="Magic's reference wires")
    step.add_argument("--platform", default="$FLOW_HOME/platforms/sky130hd", help="the OpenROAD platform, a peer")
    step.set_defaults(run=_layer_report)

    step = commands.add_parser("rc", help="delay and slew at every node of an RC deck by the solver, Elmore and D2M")
    step.add_argument("deck", help="a SPICE deck of R, C and one V line")
    step.add_argument("--span", type=float, help="simulated time in s (default: the last corner and five Elmore delays)")
    step.set_defaults(run=_rc)

    step = commands.add_parser("rc-check", help="the solver, Elmore and D2M against ngspice on the fixed set")
    step.add_argument("--report", help="write the report here")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_rc_check)

    step = commands.add_parser("nonlinear-check", help="our solver against ngspice with the current source and "
                                                       "receivers, on the playback loads")
    step.add_argument("cells", nargs="*", help="driver cells (default: nand3_1 and xor2_4)")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the nonlinear section of this solver report")
    step.add_argument("--sample", action="store_true", help="only the first arc of each cell, as CI runs it")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_nonlinear_check)

    step = commands.add_parser("playback", help="a driver model of every arc against the cell in ngspice")
    step.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    step.add_argument("--model", choices=("thevenin", "current"), default="thevenin")
    step.add_argument("--drivers", help="the folder of load trajectories and output runs "
                                        "(default: BUILD/drivers/plain/CORNER)")
    step.add_argument("--cases", default="tests/cases/current_source.toml",
                      help="written cases of the current source, measured and listed, not gated")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the driver report here")
    step.add_argument("--lumped", action="store_true",
                      help="only the lumped loads, which the bound gates, and not the resistive pi loads")
    step.add_argument("--arc", action="append", default=[], metavar="PIN->OUTPUT",
                      help="only this arc of each cell, in both senses; may be given again")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_playback)

    step = commands.add_parser("receiver-tables", help="measure the receiver tables of each input pin into build/receivers")
    step.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--kind", default="plain", choices=KINDS, help="netlist kind")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_receiver_tables)

    step = commands.add_parser("receivers", help="the receiver model against real receiver cells on nets they dominate")
    step.add_argument("--nets", default="tests/cases/receiver_nets.toml")
    step.add_argument("--sample", action="store_true", help="only CI's fixed sample and the cases")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the receiver report here")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_receivers)

    step = commands.add_parser("stage", help="the delay and slew at every sink of a driver, a wire and its fanout")
    step.add_argument("--driver", default="nand3_1", help="the driver cell")
    step.add_argument("--pin", default="A", help="the driver's switching input")
    step.add_argument("--sense", choices=("positive_unate", "negative_unate"),
                      help="the arc's sense, where the pin has two arcs (default: every arc of the pin)")
    step.add_argument("--slew", default="50ps", help="the input slew with its unit")
    step.add_argument("--layer", default="met1")
    step.add_argument("--width", help="the wire width with its unit (default: the layer's minimum)")
    step.add_argument("--length", default="500um", help="the whole wire length with its unit")
    step.add_argument("--trunk", help="a tree's trunk length with its unit")
    step.add_argument("--branch", action="append",
                      help="a tree's branch, name=length or name=length@place on the trunk; repeatable")
    step.add_argument("--fanout", nargs="+", default=["nand3_1:A*4"],
                      help="sinks as cell:pin*count@branch, at the trunk's end unless a branch is named")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_stage)

    step = commands.add_parser("stage-check", help="every sink of the test nets against transistor-level stages")
    step.add_argument("--nets", default="tests/cases/nets.toml")
    step.add_argument("--net", action="append", default=[], metavar="NAME",
                      help="only this net of the file; may be given again")
    step.add_argument("--held-out", action="store_true", help="the held-out nets as well as CI's sample")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the stage report here")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_stage_check)

    step = commands.add_parser("stage-zero", help="the zero-wire stage against the kit's tables, by the median")
    step.add_argument("cells", nargs="*", default=["nand3_1", "xor2_4", "buf_8"],
                      help="driver cells (default: the cells whose trajectories CI rebuilds)")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the zero-wire section of this stage report")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_stage_zero)

    step = commands.add_parser("peers", help="OpenSTA's delay calculators on our Liberty and SPEF of the test "
                                             "nets, beside our stage and the stage check's references")
    step.add_argument("names", nargs="*", metavar="NETS", help="nets of the nets file (default: every net)")
    step.add_argument("--nets", default="tests/cases/nets.toml")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the peer section of this stage report")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_peers)

    step = commands.add_parser("paths", help="the timed paths, stage by stage, against the whole path at "
                                             "transistor level, and OpenSTA on our SDF and SPEF")
    step.add_argument("names", nargs="*", metavar="PATHS", help="paths of the paths file (default: every path)")
    step.add_argument("--sample", action="store_true", help="only the paths marked as CI's sample")
    step.add_argument("--paths", default="tests/cases/paths.toml")
    step.add_argument("--verilog", default="tests/cases/paths.v", help="the design's netlist")
    step.add_argument("--write-verilog", action="store_true", help="write the netlist from the paths file and stop")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib", help="the Liberty that we wrote")
    step.add_argument("--corner", default="tt_025C_1v80")
    step.add_argument("--report", help="write the paths report here")
    step.add_argument("--build", default="build")
    step.add_argument("--cores", type=int)
    step.set_defaults(run=_paths)

    step = commands.add_parser("wireload", help="wire-load models of each corner from the site grid and the layer "
                                                "RC, with OpenSTA's net capacitance on them")
    step.add_argument("--corners", nargs="+", metavar="CORNER", help="corners to write (default: tt, ss and ff)")
    step.add_argument("--library", default="build/lib/plain/tt_025C_1v80.lib",
                      help="the cell library that OpenSTA reads beside each file")
    step.add_argument("--sample", metavar="FOLDER", help="copy the tt file into this folder")
    step.add_argument("--check-sample", metavar="FOLDER", help="fail unless the tt file is this folder's byte for byte")
    step.add_argument("--report", help="write this report and its figure")
    step.add_argument("--build", default="build")
    step.set_defaults(run=_wireload)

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
