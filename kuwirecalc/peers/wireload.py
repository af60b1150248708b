"""Wire-load models from placement statistics on the site grid and the layer RC, one Liberty file per
corner, and OpenSTA's net capacitance on them."""

import json
import os
import re
import resource
import shutil
import subprocess
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from ..cells import kitlib, liberty
from ..kit import corner as find_corner
from ..tech import lef
from ..tools import TCL, cores_text

BLOCKS = {"glue": 50.0, "datapath": 200.0, "subsystem": 800.0}   # um, side of the square block
SITE = (0.46, 2.72)        # um, the unithd site's width and height
DATABASE = 1000            # coordinate units per um, so that every site position is an integer for FLUTE
DRAWS = 2000
SEED = 28
FANOUTS = tuple(range(1, 33))
SLOPE_FANOUTS = tuple(range(17, 33))
# fanouts past the table, drawn for the report's comparison with Liberty's linear extension
BEYOND = (40, 64)
LAYERS = ("met1", "met2")
HALF_PERIMETER = "_half_perimeter"
SELECTION = "block_area"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

# the check's netlist: one driver per net and its fanout of load pins
CHECKED_FANOUTS = (1, 2, 5, 16, 32, 40, 64)
DRIVER = ("sky130_fd_sc_hd__buf_8", "A", "X")
LOAD = ("sky130_fd_sc_hd__inv_1", "A", "Y")
CAPACITANCE_SHARE = 1e-3   # OpenSTA's net capacitance against our written model
TOP = "wireload_fanouts"

STEINER_SCRIPT = Path(__file__).with_name("flute_trees.py")
TEMPLATE = TCL / "sta_wireload.tcl"
COMMAND = "make wireload (kuwirecalc wireload --sample lib/wireload --report reports/wireload.md)"
GENERATOR = "kuwirecalc wireload"
FIGURE = "build/reports/wireload.png"


class WireloadError(Exception):
    pass


# the draws

def block_side(name):
    if name not in BLOCKS:
        raise WireloadError(f"unknown block {name!r}; blocks are {', '.join(BLOCKS)}")
    return BLOCKS[name]


def check_fanouts(fanouts):
    for fanout in fanouts:
        if int(fanout) != fanout or fanout < 1:
            raise WireloadError(f"fanout {fanout} must be a whole number of at least 1")


def grid(side):
    """The columns and rows of whole sites inside a square of the side in um."""
    columns, rows = int(side / SITE[0] + 1e-9), int(side / SITE[1] + 1e-9)
    if columns < 1 or rows < 1:
        raise WireloadError(f"a block of {side:g} um holds no whole {SITE[0]:g} um by {SITE[1]:g} um site")
    return columns, rows


def site_pitch():
    return round(SITE[0] * DATABASE), round(SITE[1] * DATABASE)


def draw_pins(side, pins, draws=DRAWS, seed=SEED):
    """Pin positions in database units, one row per draw and the driver first. Every fanout takes the
    first pins of a row, so the fanouts share their draws."""
    if draws < 2:
        raise WireloadError(f"{draws} draws give no standard error; draw at least 2")
    columns, rows = grid(side)
    generator = numpy.random.default_rng(seed)
    pitch = site_pitch()
    xs = generator.integers(0, columns, size=(draws, pins)) * pitch[0]
    ys = generator.integers(0, rows, size=(draws, pins)) * pitch[1]
    return xs, ys


def half_perimeters(xs, ys, fanouts):
    """The half-perimeter of each draw's first fanout + 1 pins, in database units."""
    check_fanouts(fanouts)
    found = numpy.empty((xs.shape[0], len(fanouts)), dtype=numpy.int64)
    for column, fanout in enumerate(fanouts):
        if fanout + 1 > xs.shape[1]:
            raise WireloadError(f"fanout {fanout} needs {fanout + 1} pins, and a draw holds {xs.shape[1]}")
        x, y = xs[:, :fanout + 1], ys[:, :fanout + 1]
        found[:, column] = x.max(axis=1) - x.min(axis=1) + y.max(axis=1) - y.min(axis=1)
    return found


def steiner_lengths(blocks, fanouts, folder):
    """The FLUTE tree length of every fanout of every draw, in database units, from one OpenROAD process.
    blocks maps a name to its (xs, ys)."""
    check_fanouts(fanouts)
    if shutil.which("openroad") is None:
        raise WireloadError("openroad is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pins, lengths, log = folder / "pins.json", folder / "lengths.json", folder / "openroad.log"
    for name, (xs, ys) in blocks.items():
        if fanouts and max(fanouts) + 1 > xs.shape[1]:
            raise WireloadError(f"{name}: fanout {max(fanouts)} needs {max(fanouts) + 1} pins, and a draw holds "
                                f"{xs.shape[1]}")
    pins.write_text(json.dumps({"fanouts": list(fanouts), "blocks": [
        {"name": name, "xs": xs.tolist(), "ys": ys.tolist()} for name, (xs, ys) in blocks.items()]}))
    lengths.unlink(missing_ok=True)

    done = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(STEINER_SCRIPT),
                           str(pins), str(lengths)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not lengths.is_file():
        raise WireloadError(f"openroad's Steiner trees failed with status {done.returncode}; see {log}")
    found = json.loads(lengths.read_text())["lengths"]

    # every draw and fanout back, as whole database units
    result = {}
    for name, (xs, _) in blocks.items():
        array = numpy.asarray(found.get(name, []), dtype=numpy.int64)
        if array.shape != (xs.shape[0], len(fanouts)):
            raise WireloadError(f"{lengths}: block {name} has lengths of shape {array.shape}, not "
                                f"{(xs.shape[0], len(fanouts))}")
        result[name] = array
    return result


@dataclass
class Statistics:
    block: str
    side: float                 # um
    fanouts: tuple
    tree: numpy.ndarray         # um, mean over the draws
    tree_error: numpy.ndarray   # um, standard error of the mean
    half: numpy.ndarray
    half_error: numpy.ndarray

    def at(self, kind, fanout):
        values = self.tree if kind == "tree" else self.half
        return float(values[self.fanouts.index(fanout)])


def mean_and_error(lengths):
    """Mean and standard error over the draws of each column, in um."""
    values = numpy.asarray(lengths, dtype=float) / DATABASE
    return values.mean(axis=0), values.std(axis=0, ddof=1) / numpy.sqrt(values.shape[0])


def placement_statistics(folder, blocks=tuple(BLOCKS), draws=DRAWS, seed=SEED):
    """Tree and half-perimeter means of every block at the table's fanouts and past them."""
    fanouts = FANOUTS + BEYOND
    drawn = {name: draw_pins(block_side(name), max(fanouts) + 1, draws, seed) for name in blocks}
    trees = steiner_lengths(drawn, fanouts, folder)
    found = {}
    for name, (xs, ys) in drawn.items():
        tree, tree_error = mean_and_error(trees[name])
        half, half_error = mean_and_error(half_perimeters(xs, ys, fanouts))
        found[name] = Statistics(name, BLOCKS[name], fanouts, tree, tree_error, half, half_error)
    return found


# the models

def least_squares_slope(fanouts, lengths):
    fanouts, lengths = numpy.asarray(fanouts, dtype=float), numpy.asarray(lengths, dtype=float)
    if len(fanouts) < 2 or len(fanouts) != len(lengths):
        raise WireloadError("a slope needs two or more fanouts, each with a length")
    centred = fanouts - fanouts.mean()
    if not numpy.any(centred):
        raise WireloadError("a slope needs two different fanouts")
    return float(numpy.sum(centred * (lengths - lengths.mean())) / numpy.sum(centred * centred))


@dataclass(frozen=True)
class Model:
    name: str
    area: float          # um2
    resistance: float    # library resistance unit per um
    capacitance: float   # library capacitance unit per um
    slope: float         # um per fanout
    lengths: tuple       # (fanout, um) in rising fanout

    def length(self, fanout):
        """Liberty's length of a fanout: the table's interpolation, extended by the slope past either end
        and never negative."""
        fanouts = [entry[0] for entry in self.lengths]
        values = [entry[1] for entry in self.lengths]
        if fanout <= fanouts[0]:
            return max(values[0] - (fanouts[0] - fanout) * self.slope, 0.0)
        if fanout >= fanouts[-1]:
            return values[-1] + (fanout - fanouts[-1]) * self.slope
        return float(numpy.interp(fanout, fanouts, values))


def layer_rc(tech):
    """Resistance in ohm/um and capacitance in F/um of a wire that runs half on met1 and half on met2,
    each at its minimum width."""
    wires = [lef.wire_rc(tech, name) for name in LAYERS]
    return (sum(wire.r_per_um for wire in wires) / len(wires), sum(wire.c_per_um for wire in wires) / len(wires))


def unit_of(text, units, source):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text).strip('"'))
    if not match or match[2].lower() not in units:
        raise WireloadError(f"{source}: unit {text!r} is not one of {', '.join(units)}")
    return float(match[1]) * units[match[2].lower()]


def library_units(kit_library, source):
    """The kit library's resistance unit in ohm and capacitance unit in F."""
    resistance = kit_library.get_attribute("pulling_resistance_unit")
    loads = kit_library.get_attributes("capacitive_load_unit")
    if resistance is None or not loads:
        raise WireloadError(f"{source}: no pulling_resistance_unit or no capacitive_load_unit")
    scale, unit = loads[0]
    capacitance = float(scale) * unit_of(f"1{kitlib.text_of(unit)}", {"pf": 1e-12, "ff": 1e-15}, source)
    return unit_of(resistance, {"ohm": 1.0, "kohm": 1e3, "mohm": 1e6}, source), capacitance


def models(found, tech, resistance_unit, capacitance_unit):
    """Two models per block: the tree lengths under its name, the half-perimeter beside them."""
    resistance, capacitance = layer_rc(tech)
    made = []
    for name, stats in found.items():
        for suffix, kind in (("", "tree"), (HALF_PERIMETER, "half")):
            lengths = tuple((fanout, stats.at(kind, fanout)) for fanout in FANOUTS)
            slope = least_squares_slope(SLOPE_FANOUTS, [stats.at(kind, fanout) for fanout in SLOPE_FANOUTS])
            made.append(Model(name + suffix, stats.side ** 2, resistance / resistance_unit,
                              capacitance / capacitance_unit, slope, lengths))
    return made


# the Liberty file

def library_name(corner_name):
    return f"kuwirecalc_wireload_{corner_name}"


def text(made, corner_name, kit_library, source, techlef, command, draws=DRAWS):
    """A library of wire-load groups whose header is the corner's kit header."""
    heading = liberty.header(kit_library, library_name(corner_name), command, source).splitlines()
    at = next(index for index, line in enumerate(heading) if line.startswith("library ("))
    lines = [f"/* Generated by `{command}` from {draws} draws of pins on the unithd site grid and the",
             f"   layer RC of {Path(techlef).name}. Units, thresholds and operating conditions are copied",
             f"   from the kit's {kitlib.text_of(kit_library.args[0])}. */", *heading[at:]]
    for model in made:
        lines += [f'    wire_load ("{model.name}") {{',
                  f"        resistance : {liberty.number(model.resistance)};",
                  f"        capacitance : {liberty.number(model.capacitance)};",
                  f"        area : {liberty.number(model.area)};",
                  f"        slope : {liberty.number(model.slope)};"]
        lines += [f"        fanout_length ({fanout}, {liberty.number(length)});" for fanout, length in model.lengths]
        lines.append("    }")

    # the tree models by block area, the smallest block from zero
    trees = sorted((model for model in made if not model.name.endswith(HALF_PERIMETER)), key=lambda model: model.area)
    lines.append(f'    wire_load_selection ("{SELECTION}") {{')
    low = 0.0
    for model in trees:
        lines.append(f'        wire_load_from_area ({liberty.number(low)}, {liberty.number(model.area)}, '
                     f'"{model.name}");')
        low = model.area
    lines += ["    }", "}", ""]
    return "\n".join(lines)


def read_models(path):
    """The models as written, read back from the file."""
    path = Path(path)
    if not path.is_file():
        raise WireloadError(f"no wire-load file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise WireloadError(f"{path}: {error}") from None
    found = []
    for group in library.get_groups("wire_load"):
        name = kitlib.text_of(group.args[0])
        figures = {}
        for attribute in ("resistance", "capacitance", "area", "slope"):
            value = group.get_attribute(attribute)
            if value is None:
                raise WireloadError(f"{path}: wire_load {name} has no {attribute}")
            figures[attribute] = float(value)
        lengths = sorted((float(fanout), float(length)) for fanout, length in group.get_attributes("fanout_length"))
        if not lengths:
            raise WireloadError(f"{path}: wire_load {name} has no fanout_length")
        found.append(Model(name, lengths=tuple(lengths), **figures))
    if not found:
        raise WireloadError(f"{path}: no wire_load group")
    return found


def write(corner_name, kit, folder, found, command, draws=DRAWS):
    corner = find_corner(corner_name)
    techlef = kit.techlef(corner.rc)
    tech = lef.read(techlef)
    shipped = kit.liberty(corner_name)
    kit_library = kitlib.read(shipped)
    resistance_unit, capacitance_unit = library_units(kit_library, str(shipped))
    made = models(found, tech, resistance_unit, capacitance_unit)
    path = Path(folder) / f"{corner_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(made, corner_name, kit_library, str(shipped), techlef, command, draws))
    return path, layer_rc(tech)


# OpenSTA's net capacitance

def net_name(fanout):
    return f"fanout_{fanout}"


def verilog(fanouts=CHECKED_FANOUTS):
    """One buffer per checked fanout, each driving its own net into that many inverters."""
    driver, driver_in, driver_out = DRIVER
    load, load_in, load_out = LOAD
    outputs = [f"out_{fanout}_{index}" for fanout in fanouts for index in range(fanout)]
    lines = [f"module {TOP} (in, {', '.join(outputs)});", "  input in;", *[f"  output {port};" for port in outputs],
             *[f"  wire {net_name(fanout)};" for fanout in fanouts], ""]
    for fanout in fanouts:
        net = net_name(fanout)
        lines.append(f"  {driver} driver_{fanout} (.{driver_in}(in), .{driver_out}({net}));")
        lines += [f"  {load} load_{fanout}_{index} (.{load_in}({net}), .{load_out}(out_{fanout}_{index}));"
                  for index in range(fanout)]
    return "\n".join(lines + ["endmodule", ""])


def load_pin_capacitance(cell_library):
    """The load pin's rise and fall capacitance from our cell library, in its capacitance unit."""
    library = kitlib.read(cell_library, [LOAD[0]])
    for pin in kitlib.cell_group(library, LOAD[0]).get_groups("pin"):
        if kitlib.text_of(pin.args[0]) == LOAD[1]:
            values = [pin.get_attribute(name) for name in ("rise_capacitance", "fall_capacitance")]
            if None in values:
                raise WireloadError(f"{cell_library}: pin {LOAD[1]} of {LOAD[0]} has no rise or fall capacitance")
            return tuple(float(value) for value in values)
    raise WireloadError(f"{cell_library}: {LOAD[0]} has no pin {LOAD[1]}")


VALUE = r"(-?[0-9.]+(?:e[-+]?\d+)?)"
NET_LINES = [re.compile(pattern) for pattern in (
    r"Net \S+$", r"\s*Number of (drivers|loads|pins): \d+$", r"(Driver|Load) pins$",
    r"\s*\S+ (input|output) \(\S+\)( .*)?$", r"$")]
CAPACITANCE_LINE = re.compile(rf"\s*(Pin|Wire|Total) capacitance: {VALUE}(?:-{VALUE})?$")


def parse(lines, log):
    """Each model's and net's (least, greatest) pin, wire and total capacitance in fF. A warning, an
    error, a line outside the frames and a line that is not understood each fail with the log's line."""
    found, block = {}, None
    for number, line in enumerate(lines, 1):
        here = f"{log}, line {number}"
        if re.match(r"\s*(\[?warning|\[?error)\b", line, re.I):
            raise WireloadError(f"{here}: OpenSTA said {line.strip()!r}")
        words = line.split()
        if block is None:
            if words[:2] == ["wireload", "begin"] and len(words) == 4:
                block = (words[2], words[3], {})
            elif words[:2] == ["wireload", "version"] and len(words) == 3:
                found["version"] = words[2]
            else:
                raise WireloadError(f"{here}: a line outside OpenSTA's framed reports: {line!r}")
            continue
        if words == ["wireload", "end"]:
            model, net, figures = block
            if set(figures) != {"Pin", "Wire", "Total"}:
                raise WireloadError(f"{here}: the report of {net} under {model} lacks a capacitance")
            found[(model, net)] = figures
            block = None
            continue
        match = CAPACITANCE_LINE.match(line)
        if match:
            block[2][match[1]] = (float(match[2]), float(match[3] or match[2]))
        elif not any(pattern.match(line) for pattern in NET_LINES):
            raise WireloadError(f"{here}: a line of report_net not understood: {line!r}")
    if block is not None:
        raise WireloadError(f"{log}: the report of {block[1]} under {block[0]} never ends")
    if "version" not in found:
        raise WireloadError(f"{log}: no OpenSTA version")
    return found


def run_sta(wireload_file, cell_library, folder, names):
    """OpenSTA's report of every net under every named model, one session per model, and under the
    selection by area in a session of its own, whose reports are kept under the name selection."""
    if shutil.which("sta") is None:
        raise WireloadError("sta (OpenSTA) is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fanouts.v").write_text(verilog())
    environment = {**os.environ, "CELLS": str(Path(cell_library).resolve()),
                   "WIRELOAD": str(Path(wireload_file).resolve()),
                   "WIRELOAD_LIBRARY": library_name(Path(wireload_file).stem), "VERILOG": str(folder / "fanouts.v"),
                   "TOP": TOP, "NETS": " ".join(net_name(fanout) for fanout in CHECKED_FANOUTS)}
    found = {}
    for name in [*names, ""]:
        log = folder / f"sta_{name or 'selection'}.log"
        done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(TEMPLATE)], cwd=folder,
                              env={**environment, "MODEL": name, "SELECTION": SELECTION}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise WireloadError(f"sta exited with status {done.returncode}; see {log}")
        found.update(parse((done.stdout + done.stderr).splitlines(), log))
    return found


@dataclass(frozen=True)
class Comparison:
    corner: str
    model: str
    fanout: int
    quantity: str      # wire or total
    ours: float        # fF
    theirs: tuple      # fF, OpenSTA's least and greatest

    @property
    def error(self):
        return max(abs(value - self.ours) / self.ours for value in self.theirs)


def compare(corner_name, written, report, pins, wire_unit, pin_unit):
    """OpenSTA's wire and total capacitance of each net against our written model, wire plus pins. The
    wire must be the model's at every edge, and the total lies between the rise and fall pins'. The
    units are the capacitance units of the wire-load file and of the cell library, in F."""
    found = []
    for model in written:
        for fanout in CHECKED_FANOUTS:
            key = (model.name, net_name(fanout))
            if key not in report:
                raise WireloadError(f"{corner_name}: OpenSTA gave no report of {key[1]} under {key[0]}")
            wire = model.length(fanout) * model.capacitance * wire_unit / 1e-15
            figures = report[key]
            found.append(Comparison(corner_name, model.name, fanout, "wire", wire, figures["Wire"]))
            totals = sorted(wire + fanout * pin * pin_unit / 1e-15 for pin in pins)
            found.append(Comparison(corner_name, model.name, fanout, "total low", totals[0], figures["Total"][:1]))
            found.append(Comparison(corner_name, model.name, fanout, "total high", totals[1], figures["Total"][1:]))
    return found


def check(path, cell_library, folder):
    """Every model of one written file through OpenSTA; returns the comparisons, OpenSTA's version and
    the greatest wire capacitance in fF that OpenSTA gave under the selection by area."""
    corner_name = Path(path).stem
    written = read_models(path)
    report = run_sta(path, cell_library, folder, [model.name for model in written])
    pins = load_pin_capacitance(cell_library)
    wire_unit = library_units(parse_liberty(Path(path).read_text()), str(path))[1]
    pin_unit = library_units(kitlib.read(cell_library), str(cell_library))[1]
    selected = max(report[("selection", net_name(fanout))]["Wire"][1] for fanout in CHECKED_FANOUTS)
    return compare(corner_name, written, report, pins, wire_unit, pin_unit), report["version"], selected


def design_area(cell_library, fanouts=CHECKED_FANOUTS):
    """The check netlist's cell area in um2 from our cell library."""
    library = kitlib.read(cell_library, [DRIVER[0], LOAD[0]])
    areas = {}
    for cell in (DRIVER[0], LOAD[0]):
        value = kitlib.cell_group(library, cell).get_attribute("area")
        if value is None:
            raise WireloadError(f"{cell_library}: {cell} has no area")
        areas[cell] = float(value)
    return len(fanouts) * areas[DRIVER[0]] + sum(fanouts) * areas[LOAD[0]]


def misses(comparisons):
    return [entry for entry in comparisons if entry.error > CAPACITANCE_SHARE]


# the run

def run(corners, kit, build, cell_library, command, draws=DRAWS, seed=SEED):
    """The statistics, each corner's file and OpenSTA's comparison on it, with their CPU times."""
    for corner_name in corners:
        find_corner(corner_name)
    if not Path(cell_library).is_file():
        raise WireloadError(f"no cell library {cell_library}; run `make assemble-plain` first")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = clock.time()
    found = placement_statistics(Path(build) / "wireload" / "steiner", draws=draws, seed=seed)
    steiner = resource.getrusage(resource.RUSAGE_CHILDREN)
    steiner_wall = clock.time() - wall
    files, layers, selections, comparisons, versions = {}, {}, {}, [], set()
    for corner_name in corners:
        path, rc = write(corner_name, kit, Path(build) / "lib" / "wireload", found, command, draws)
        files[corner_name] = path
        layers[corner_name] = rc
        entries, version, selections[corner_name] = check(path, cell_library, Path(build) / "wireload" / corner_name)
        comparisons += entries
        versions.add(version)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"statistics": found, "files": files, "layers": layers, "draws": draws, "seed": seed, "selections": selections,
            "area": design_area(cell_library), "comparisons": comparisons, "versions": sorted(versions),
            "steiner_seconds": steiner.ru_utime + steiner.ru_stime - before.ru_utime - before.ru_stime,
            "steiner_wall": steiner_wall,
            "sta_seconds": after.ru_utime + after.ru_stime - steiner.ru_utime - steiner.ru_stime,
            "wall": clock.time() - wall}


# the report

def extension_rows(found, written):
    """Each model's drawn length at the fanouts past the table against Liberty's extension by its slope."""
    rows = []
    for model in written:
        block = model.name.removesuffix(HALF_PERIMETER)
        kind = "half" if model.name.endswith(HALF_PERIMETER) else "tree"
        stats = found[block]
        errors = stats.half_error if kind == "half" else stats.tree_error
        for fanout in BEYOND:
            drawn = stats.at(kind, fanout)
            rows.append((model.name, fanout, drawn, float(errors[stats.fanouts.index(fanout)]), model.length(fanout)))
    return rows


def figure(found, written, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    models = {model.name: model for model in written}
    axes_list = pyplot.subplots(1, len(found), figsize=(4.2 * len(found), 3.6), squeeze=False)[1][0]
    for axes, (name, stats) in zip(axes_list, found.items()):
        table = list(FANOUTS)
        extended = list(range(FANOUTS[-1], max(BEYOND) + 1))
        for kind, suffix, colour, label in (("tree", "", "tab:blue", "Steiner tree"),
                                            ("half", HALF_PERIMETER, "tab:orange", "half-perimeter")):
            model = models[name + suffix]
            axes.plot(table, [stats.at(kind, fanout) for fanout in table], "o-", markersize=3, color=colour,
                      label=label)
            axes.plot(extended, [model.length(fanout) for fanout in extended], "--", color=colour,
                      label=f"{label}, extension by slope")
            axes.plot(BEYOND, [stats.at(kind, fanout) for fanout in BEYOND], "x", markersize=8, color=colour,
                      label=f"{label}, drawn past the table")
        axes.set_title(f"{name} ({stats.side:g} um block)")
        axes.set_xlabel("fanout")
        axes.set_ylabel("mean net length (um)")
        axes.grid(True, alpha=0.3)
    axes_list[0].legend(fontsize=7)
    pyplot.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    pyplot.savefig(path, dpi=110)
    pyplot.close("all")


def _percent(value):
    return f"{value * 100:+.1f}%"


def report(result, cores, figure_path=FIGURE):
    found, comparisons = result["statistics"], result["comparisons"]
    written = read_models(result["files"]["tt_025C_1v80"]) if "tt_025C_1v80" in result["files"] else \
        read_models(next(iter(result["files"].values())))
    columns, rows = zip(*(grid(stats.side) for stats in found.values()))
    lines = [
        "# Wire-load models", "",
        f"This report was generated by `{COMMAND}` on {cores_text(cores)} in {result['wall']:.0f} s. The {result['draws']} "
        f"Steiner trees of each fanout and block were built by OpenROAD's FLUTE in one `openroad -python` process, "
        f"which took {result['steiner_seconds']:.1f} CPU s, and OpenSTA {', '.join(result['versions'])} read the "
        f"files in {result['sta_seconds']:.1f} CPU s. The figure is `{figure_path}`, written by the same command.", "",
        "## Design", "",
        f"For fanout k, k + 1 pins are drawn at random sites of the unithd grid ({SITE[0]:g} um by {SITE[1]:g} um) "
        f"inside a square block, the first pin being the driver. The generator's seed is {result['seed']}, and every "
        f"fanout takes the first pins of the same {result['draws']} draws, so the lengths rise smoothly with fanout. "
        "A net's length is the length of its rectilinear Steiner tree from FLUTE, and its half-perimeter is kept "
        "beside it. Each model's length at a fanout is the mean over the draws. For two and three pins the tree "
        "is the half-perimeter, so the two kinds part from fanout 3 on.", "",
        "The wire runs half on met1 and half on met2, each at its minimum width, with the resistance and "
        "capacitance per unit length that `kuwirecalc.tech.lef` reads from the corner's technology LEF. Each "
        "corner's file `build/lib/wireload/CORNER.lib` copies its units, thresholds and operating conditions from "
        "the kit's Liberty of that corner and holds two `wire_load` groups per block: the tree lengths under the "
        f"block's name and the half-perimeter lengths under the name with `{HALF_PERIMETER}` appended. Each group "
        f"tabulates fanouts {FANOUTS[0]} to {FANOUTS[-1]}, and its `slope` is a least-squares fit over fanouts "
        f"{SLOPE_FANOUTS[0]} to {SLOPE_FANOUTS[-1]}. The `wire_load_selection` `{SELECTION}` picks the tree models "
        "by block area, because the half-perimeter falls far below the tree at high fanout. The tt file is "
        "committed as `lib/wireload/tt_025C_1v80.lib`.", "",
        "| block | side (um) | site columns | site rows | area (um2) |", "|---|---|---|---|---|",
        *[f"| {name} | {stats.side:g} | {column} | {row} | {stats.side ** 2:g} |"
          for (name, stats), column, row in zip(found.items(), columns, rows)], "",
        "## Layer RC", "",
        "| corner | technology LEF | R (ohm/um) | C (aF/um) |", "|---|---|---|---|",
        *[f"| {corner_name} | {find_corner(corner_name).rc} | {resistance:.4g} | {capacitance * 1e18:.4g} |"
          for corner_name, (resistance, capacitance) in result["layers"].items()], "",
        *(["Note that met1 and met2 have the same capacitance in every technology LEF read here, so the corners' "
           "files differ only in resistance and header.", ""]
          if len({capacitance for _, capacitance in result["layers"].values()}) == 1 else []),
        "## Lengths", "",
        "Each row gives the mean length in um with its standard error over the draws and the half-perimeter's share "
        "of the tree. The figure plots every fanout.", "",
    ]
    header = "| fanout | " + " | ".join(f"{name} tree | {name} half-perimeter | share" for name in found) + " |"
    lines += [header, "|---|" + "---|---|---|" * len(found)]
    for fanout in (1, 2, 4, 8, 16, 32) + BEYOND:
        cells = []
        for stats in found.values():
            index = stats.fanouts.index(fanout)
            cells += [f"{stats.tree[index]:.1f} ± {stats.tree_error[index]:.2f}",
                      f"{stats.half[index]:.1f} ± {stats.half_error[index]:.2f}",
                      f"{stats.half[index] / stats.tree[index]:.2f}"]
        lines.append(f"| {fanout} | " + " | ".join(cells) + " |")
    lines += ["", "## Past the table", "",
              f"Past fanout {FANOUTS[-1]}, Liberty and OpenSTA extend the length linearly by `slope`. The draws at "
              f"fanouts {' and '.join(map(str, BEYOND))} show how far that extension lies from the placement "
              "statistics. The error is the extension's, relative to the drawn mean.", "",
              "| model | slope (um) | fanout | drawn (um) | extension (um) | error |", "|---|---|---|---|---|---|"]
    slopes = {model.name: model.slope for model in written}
    for name, fanout, drawn, error, extended in extension_rows(found, written):
        lines.append(f"| {name} | {slopes[name]:.4g} | {fanout} | {drawn:.1f} ± {error:.2f} | {extended:.1f} | "
                     f"{_percent(extended / drawn - 1)} |")

    # OpenSTA
    worst = {}
    for entry in comparisons:
        if entry.corner not in worst or entry.error > worst[entry.corner].error:
            worst[entry.corner] = entry
    count = {corner_name: sum(1 for entry in comparisons if entry.corner == corner_name) for corner_name in worst}
    lines += ["", "## OpenSTA", "",
              "`tcl/sta_wireload.tcl` reads our plain cell library of tt and one wire-load file into OpenSTA, sets "
              "one model with `set_wire_load_model` and `set_wire_load_mode top`, and reports the capacitance of "
              f"nets with fanouts {', '.join(map(str, CHECKED_FANOUTS))} in fF with six digits. Each net is driven "
              f"by a {DRIVER[0].split('__')[1]} and loads {LOAD[0].split('__')[1]} pins. The wire capacitance must be "
              "the written model's length times its capacitance, and the total must be that plus the load pins' "
              f"rise and fall capacitance, each within {CAPACITANCE_SHARE:.1%}, at every fanout of every model of "
              "every corner. Note that one OpenSTA session is run per model, because OpenSTA 3.1 keeps the wire "
              "capacitance of the first model that a report used when `set_wire_load_model` later names another. "
              "Every log was read with no warning. Only tt is characterised, so the load pins of every corner's "
              "check come from the tt library. `report_net` gives no resistance, so the written resistance is held "
              "to the LEF by the unit tests alone.", "",
              "| corner | figures | worst error | worst at |", "|---|---|---|---|"]
    for corner_name, entry in worst.items():
        lines.append(f"| {corner_name} | {count[corner_name]} | {entry.error:.2e} | {entry.model}, fanout "
                     f"{entry.fanout}, {entry.quantity} |")
    missed = misses(comparisons)
    area = result["area"]
    trees = sorted((model for model in written if not model.name.endswith(HALF_PERIMETER)), key=lambda model: model.area)
    picked = next((model.name for model in trees if area <= model.area), trees[-1].name)
    lines += ["", f"{len(missed)} of {len(comparisons)} figures lie outside {CAPACITANCE_SHARE:.1%}.", ""]
    selected = max(result["selections"].values())
    lines.append(f"The netlist's cells cover {area:.0f} um2, so the selection `{SELECTION}` picks `{picked}`. Under "
                 f"`set_wire_load_selection_group {SELECTION}` OpenSTA gave at most {selected:g} fF of wire on any "
                 "net at any corner" + (", so it reads the selection but does not apply it, and the selection is "
                 "held only by our own reading of the file." if selected == 0 else "."))
    lines.append("")
    return "\n".join(lines)
