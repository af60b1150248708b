"""Thevenin driver of a timing arc, solved at the query point from the arc's own delay and slew tables.

F. Dartu, N. Menezes and L. T. Pileggi, "Performance computation for precharacterized CMOS gates
with RC loads", IEEE Transactions on Computer-Aided Design, 1996. The driver is a ramp from one rail
to the other that starts at t0 and lasts dt, behind a resistance rd. Where we depart from the paper:
rd is not fitted to the waveform but taken from the load slope of the tabulated delay, scaled by
ln 2, so that a ramp of zero or more length is left to match the slew. Fitted parameters are never
tabulated or interpolated. The delay and slew tables are interpolated as Liberty does, and t0, dt
and rd are solved at each query.

Times run from the input's delay threshold. Waveforms are normalised to the swing and run from the
starting rail, so that a falling edge is the rising one mirrored.
"""

import bisect
import json
import math
import zipfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..cells import kitlib, measure
from ..cells.table import TableError, lookup as table_lookup
from ..rc import mna

EDGES = ("rise", "fall")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
RD_SCALE = math.log(2)    # rd over the local delay slope against load
ROOT_TOLERANCE = 1e-15    # s, where a crossing or ramp search stops
BRACKET_DOUBLINGS = 60    # doublings of the longest ramp tried before the slew is out of reach
SLEW_VARIABLE, LOAD_VARIABLE = "input_net_transition", "total_output_net_capacitance"


class DriverError(Exception):
    pass


@dataclass(frozen=True)
class Marks:
    """Thresholds of one output edge as progress from the starting rail (0 to 1)."""
    delay: float
    lower: float
    upper: float
    derate: float

    @property
    def slew_end(self):
        return self.upper


def edge_marks(thresholds, edge):
    """A rising edge's thresholds as they stand; a falling edge's measured down from the high rail."""
    if edge == "rise":
        return Marks(thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise,
                     thresholds.derate)
    if edge == "fall":
        return Marks(1 - thresholds.output_fall, 1 - thresholds.slew_upper_fall, 1 - thresholds.slew_lower_fall,
                     thresholds.derate)
    raise DriverError(f"unknown edge {edge!r}; edges are {', '.join(EDGES)}")


@dataclass(frozen=True)
class EdgeTables:
    """The delay and slew tables of one arc and output edge, in seconds, farads and seconds."""
    cell: str
    arc: str
    edge: str
    slews: tuple
    loads: tuple
    delay: tuple
    slew: tuple
    marks: Marks

    @property
    def name(self):
        return f"{self.cell} {self.arc} {self.edge}"


@dataclass
class Library:
    """The arcs of a Liberty file that we wrote, keyed by cell and arc name, and the folder of
    characterisation's load trajectories and output runs, which the current source reads."""
    path: str
    thresholds: measure.Thresholds
    arcs: dict
    drivers: str = ""

    def cells(self):
        return sorted({cell for cell, _ in self.arcs})

    def arc_names(self, cell):
        return [arc for name, arc in self.arcs if name == cell]


def arc_name(pin, output, sense):
    return f"{pin}->{output} {sense}"


def _array(group, name, where):
    try:
        return [float(value) for value in group.get_array(name).ravel()]
    except Exception as error:
        raise DriverError(f"{where}: unreadable {name}: {error}") from None


def _templates(library):
    """The variables of each lu_table_template, by the template's name."""
    found = {}
    for template in library.get_groups("lu_table_template"):
        name = kitlib.text_of(template.args[0])
        found[name] = tuple(kitlib.text_of(template.get_attribute(variable, ""))
                            for variable in ("variable_1", "variable_2"))
    return found


def _table(group, table, templates, where):
    """One delay or slew table as input slews, loads and values[slew, load], in the file's units.
    A template that puts the load first is read transposed."""
    template = kitlib.text_of(group.args[0]) if group.args else ""
    variables = templates.get(template)
    if variables is None:
        raise DriverError(f"{where}: {table} names template {template or 'none'}, which the library does not define")
    first = _array(group, "index_1", f"{where} {table}")
    second = _array(group, "index_2", f"{where} {table}")
    try:
        values = np.array([float(value) for value in group.get_array("values").ravel()])
        values = values.reshape(len(first), len(second))
    except Exception as error:
        raise DriverError(f"{where}: {table} values do not fill its index: {error}") from None
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second)) and np.all(np.isfinite(values))):
        raise DriverError(f"{where}: {table} holds a value that is not a finite number")
    if variables == (SLEW_VARIABLE, LOAD_VARIABLE):
        return first, second, values
    if variables == (LOAD_VARIABLE, SLEW_VARIABLE):
        return second, first, values.T
    raise DriverError(f"{where}: {table}'s template {template} has variables {', '.join(variables)}, "
                      f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")


def read(path, cells=(), drivers=""):
    """The timing arcs of the named cells (every cell when none is named) from a Liberty file."""
    try:
        library = kitlib.read(path, cells or kitlib.cell_names(path))
        thresholds = measure.thresholds(library, str(path))
    except (kitlib.LibertyError, measure.MeasureError) as error:
        raise DriverError(str(error)) from None
    templates = _templates(library)
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = kitlib.text_of(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = kitlib.text_of(pin.args[0])
            for timing in pin.get_groups("timing"):
                attributes = {}
                for attribute in ("related_pin", "timing_sense"):
                    value = timing.get_attribute(attribute)
                    if value is None or not kitlib.text_of(value).strip():
                        raise DriverError(f"{path}: {cell_name} pin {pin_name}: a timing group has no {attribute}")
                    attributes[attribute] = kitlib.text_of(value)
                name = arc_name(attributes["related_pin"], pin_name, attributes["timing_sense"])
                where = f"{path}: {cell_name} {name}"
                tables = {}
                for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    groups = timing.get_groups(table)
                    if not groups:
                        raise DriverError(f"{where}: no {table}")
                    slews, loads, values = _table(groups[0], table, templates, where)
                    tables[table] = (np.array(slews) * thresholds.time_unit,
                                     np.array(loads) * thresholds.capacitance_unit,
                                     values * thresholds.time_unit)
                if (cell_name, name) in found:
                    raise DriverError(f"{where}: the arc appears twice")
                found[(cell_name, name)] = tables
    if not found:
        raise DriverError(f"{path}: no timing arc in {', '.join(cells) or 'any cell'}")
    return Library(str(path), thresholds, found, str(drivers))


# Current sources that missed playback, by cell, arc and output edge. The lookup leaves each out of
# what it hands a stage until it passes, and each stands on signoff/pending with its measured error.
# Playback still measures them, with withheld=True.
WITHHELD = {
    ("sky130_fd_sc_hd__inv_1", "A->Y negative_unate", "fall"),
    ("sky130_fd_sc_hd__xor2_4", "B->X negative_unate", "fall"),
    ("sky130_fd_sc_hd__xor2_4", "B->X positive_unate", "rise"),
}


def lookup(library, cell, arc, edge, model="thevenin", withheld=False):
    """The one way to an arc's driver data for one output edge: its tables for the Thevenin driver,
    or its current source."""
    if (cell, arc) not in library.arcs:
        arcs = library.arc_names(cell)
        if not arcs:
            raise DriverError(f"{library.path}: no cell {cell}; cells are {', '.join(library.cells())}")
        raise DriverError(f"{library.path}: {cell} has no arc {arc}; its arcs are {', '.join(arcs)}")
    if edge not in TABLES:
        raise DriverError(f"unknown edge {edge!r}; edges are {', '.join(EDGES)}")
    if model == "current":
        if (cell, arc, edge) in WITHHELD and not withheld:
            raise DriverError(f"{cell} {arc} {edge}: the current source is withheld, because it missed playback "
                              f"(signoff/pending)")
        return current_source(library, cell, arc, edge)
    if model != "thevenin":
        raise DriverError(f"unknown driver model {model!r}; models are thevenin and current")
    tables = library.arcs[(cell, arc)]
    delay_name, slew_name = TABLES[edge]
    slews, loads, delay = tables[delay_name]
    other_slews, other_loads, slew = tables[slew_name]
    if not (np.array_equal(slews, other_slews) and np.array_equal(loads, other_loads)):
        raise DriverError(f"{cell} {arc}: {delay_name} and {slew_name} have different indexes")
    return EdgeTables(cell, arc, edge, tuple(slews.tolist()), tuple(loads.tolist()),
                      tuple(map(tuple, delay.tolist())), tuple(map(tuple, slew.tolist())),
                      edge_marks(library.thresholds, edge))


# table values at a query

def delay_at(tables, slew, load):
    return table_lookup(tables.slews, tables.loads, tables.delay, slew, load)


def slew_at(tables, slew, load):
    return table_lookup(tables.slews, tables.loads, tables.slew, slew, load)


def delay_slope(tables, slew, load):
    """Local slope of delay against load at the query, in s/F.

    The delay is first interpolated in slew at every grid load, as Liberty does. At each inner grid
    load the slope is the derivative of the parabola through it and its two neighbours, which is the
    mean of the two neighbouring secants weighted by the far interval; at the first and last load it
    is the secant of the end interval. Between grid loads the slope is linear in load, and outside the
    grid it is held at the end value, where Liberty's own extrapolation is a straight line. The slope
    is so continuous in load, which the effective-capacitance loops need to settle.
    """
    loads = np.asarray(tables.loads, float)
    try:
        column = np.array([delay_at(tables, slew, grid_load) for grid_load in loads])
    except TableError as error:
        raise DriverError(f"{tables.name}: {error}") from None
    steps = np.diff(loads)
    secants = np.diff(column) / steps
    slopes = np.empty(len(loads))
    slopes[0], slopes[-1] = secants[0], secants[-1]
    slopes[1:-1] = (steps[1:] * secants[:-1] + steps[:-1] * secants[1:]) / (steps[:-1] + steps[1:])
    return float(np.interp(load, loads, slopes))


def intrinsic_delay(tables, slew):
    """The zero-load intercept of the delay at an input slew, extending the first load interval."""
    return delay_at(tables, slew, 0.0)


# the ramp behind a resistance

def response(time, dt, tau):
    """Normalised output of a unit ramp of length dt through a time constant tau, from the ramp's start."""
    time = np.asarray(time, float)
    if dt == 0 and tau == 0:
        return np.where(time >= 0, 1.0, 0.0)
    if tau == 0:
        return np.clip(time / dt, 0.0, 1.0)
    if dt == 0:
        return np.where(time >= 0, -np.expm1(-np.maximum(time, 0.0) / tau), 0.0)
    inside = np.clip(time, 0.0, dt)
    during = (inside + tau * np.expm1(-inside / tau)) / dt
    after = 1 - (tau / dt) * -np.expm1(-dt / tau) * np.exp(-np.maximum(time - dt, 0.0) / tau)
    return np.where(time <= 0, 0.0, np.where(time <= dt, during, after))


def crossing(share, dt, tau):
    """Time from the ramp's start at which the output reaches share of the swing."""
    if not 0 < share < 1:
        raise DriverError(f"threshold {share} is not a share between 0 and 1")
    if tau == 0:
        return share * dt
    if dt == 0:
        return -tau * math.log1p(-share)
    at_end = float(response(dt, dt, tau))
    if share >= at_end:
        return dt + tau * math.log((tau / dt) * -math.expm1(-dt / tau) / (1 - share))
    return brentq(lambda time: float(response(time, dt, tau)) - share, 0.0, dt, xtol=ROOT_TOLERANCE, rtol=1e-14)


def ramp_slew(marks, dt, tau):
    """Time between the slew thresholds of the output, before the derate."""
    return crossing(marks.upper, dt, tau) - crossing(marks.lower, dt, tau)


@dataclass(frozen=True)
class Thevenin:
    """A ramp from rail to rail that starts at t0 after the input's delay threshold and lasts dt,
    behind rd, solved at one input slew and load."""
    rd: float
    t0: float
    dt: float
    load: float
    delay: float
    slew: float
    marks: Marks

    @property
    def tau(self):
        return self.rd * self.load


def where(tables, slew, load):
    return (f"{tables.cell} arc {tables.arc}, {tables.edge} edge, at input slew {slew * 1e12:.4g} ps "
            f"and load {load * 1e15:.4g} fF")


def thevenin(tables, slew, load):
    """The driver of one arc and edge at an input slew and load, both in SI units."""
    if not (math.isfinite(slew) and math.isfinite(load)) or slew < 0 or load < 0:
        raise DriverError(f"{where(tables, slew, load)}: slew and load must be finite and not negative")
    marks = tables.marks
    rd = RD_SCALE * delay_slope(tables, slew, load)
    if not rd > 0:
        raise DriverError(f"{where(tables, slew, load)}: the delay does not grow with load (rd {rd:.4g} ohm)")
    delay = delay_at(tables, slew, load)
    target = slew_at(tables, slew, load) * marks.derate
    tau = rd * load
    shortest = ramp_slew(marks, 0.0, tau)
    if target < shortest:
        raise DriverError(f"{where(tables, slew, load)}: the table slew {target * 1e12:.4g} ps is shorter than "
                          f"{shortest * 1e12:.4g} ps, the slew of a step through rd {rd:.4g} ohm, so no ramp of "
                          f"zero or more length fits")
    if target == shortest:
        dt = 0.0
    else:
        # a ramp through an RC is about as slow as the ramp itself, so the search starts there
        high = target / (marks.upper - marks.lower)
        for _ in range(BRACKET_DOUBLINGS):
            if ramp_slew(marks, high, tau) >= target:
                break
            high *= 2
        else:
            raise DriverError(f"{where(tables, slew, load)}: no ramp up to {high * 1e12:.4g} ps gives the table slew")
        dt = brentq(lambda length: ramp_slew(marks, length, tau) - target, 0.0, high, xtol=ROOT_TOLERANCE,
                    rtol=1e-14)
    t0 = delay - crossing(marks.delay, dt, tau)
    return Thevenin(rd, t0, dt, load, delay, target / marks.derate, marks)


# the current source

RATIO_FLOOR = 0.05      # share of the static current at the starting rail below which a ratio is held
SETTLED = 0.005         # share of the swing within which a kept edge must end at its final rail
HOLD_SETTLING = 1.1     # a trajectory's time to its final band, as a multiple, in a playback's first hold
_SOURCES = {}           # files already read, by path and modification time


@dataclass(frozen=True)
class Trajectory:
    """One lumped-load transient: the output and the intrinsic current's ratio to I_dc at each sample."""
    load: float
    time: np.ndarray
    voltage: np.ndarray
    ratio: np.ndarray


@dataclass(frozen=True)
class SlewTable:
    """The trajectories of every load at one input slew, and the switching time that aligns them."""
    slew: float
    switching: float
    trajectories: tuple


@dataclass(frozen=True)
class CurrentSource:
    """I(t, v) of one arc and output edge in parallel with the output's own C(v). Times run from the
    input's delay threshold, and a current is positive into the output node."""
    cell: str
    arc: str
    edge: str
    vdd: float
    marks: Marks
    tables: tuple
    capacitance_levels: np.ndarray
    capacitance: np.ndarray
    current_levels: np.ndarray
    current: np.ndarray

    @property
    def name(self):
        return f"{self.cell} {self.arc} {self.edge}"

    @property
    def slews(self):
        return tuple(table.slew for table in self.tables)

    def static(self, voltage):
        """I_dc at voltage, held at the sweep's end values past it."""
        return np.interp(voltage, self.current_levels, self.current)

    def output_capacitance(self, voltage):
        return np.interp(voltage, self.capacitance_levels, self.capacitance)


def _stored(found, key, path):
    try:
        return np.asarray(found[key], dtype=float)
    except KeyError:
        raise DriverError(f"{path}: no {key}; the trajectory file is cut short") from None


def _read_files(folder, cell):
    """The trajectory file and the output file of a cell, each checked and read once."""
    trajectories = Path(folder) / f"{cell}.npz"
    outputs = Path(folder) / f"{cell}.output.json"
    for path in (trajectories, outputs):
        if not path.is_file():
            raise DriverError(f"{path}: missing; characterisation writes it (kuwirecalc characterise)")
    key = (str(trajectories), trajectories.stat().st_mtime, outputs.stat().st_mtime)
    if key not in _SOURCES:
        try:
            with np.load(trajectories) as found:
                arrays = {name: found[name] for name in found.files}
            meta = json.loads(str(arrays.pop("meta")))
            runs = json.loads(outputs.read_text())
        except (OSError, ValueError, KeyError, zipfile.BadZipFile) as error:
            raise DriverError(f"{trajectories}: unreadable: {error}") from None
        _SOURCES.clear()
        _SOURCES[key] = (meta, arrays, runs, str(trajectories))
    return _SOURCES[key]


def ratios(time, voltage, load, capacitance, static, floor):
    """The intrinsic current (load + C(v)) dv/dt over I_dc(v) along one trajectory. Where |I_dc| is
    below floor, near the final rail, the last ratio before that band is held."""
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise DriverError("a trajectory needs three or more samples in rising time")
    current = (load + capacitance(voltage)) * np.gradient(voltage, time)
    drive = static(voltage)
    valid = np.abs(drive) >= floor
    if not np.any(valid):
        raise DriverError("the static current is below its floor at every sample")
    ratio = np.where(valid, current / np.where(valid, drive, 1.0), np.nan)
    index = np.where(valid, np.arange(time.size), 0)
    np.maximum.accumulate(index, out=index)
    held = ratio[index]
    first = np.flatnonzero(valid)[0]
    held[:first] = ratio[first]
    return held


def current_source(library, cell, arc, edge):
    """The current source of one arc and output edge, from characterisation's files for the cell."""
    if not library.drivers:
        raise DriverError(f"{library.path}: no folder of load trajectories was given for the current source")
    meta, arrays, runs, path = _read_files(library.drivers, cell)
    names = [f"{entry['pin']}->{entry['output']} {entry['sense']}" for entry in meta["arcs"]]
    if arc not in names:
        raise DriverError(f"{path}: no arc {arc}; its arcs are {', '.join(names)}")
    arc_index = names.index(arc)
    found = runs.get("arcs", {}).get(arc, {}).get(edge)
    if not found or "capacitance" not in found or "current" not in found:
        raise DriverError(f"{path}: the output runs of {cell} have no C(V) and I_dc(V) of {arc} {edge}")
    vdd = float(meta["vdd"])
    capacitance_levels = np.asarray(runs["capacitance_levels"], float)
    current_levels = np.asarray(runs["current_levels"], float)
    capacitance = np.asarray(found["capacitance"], float)
    current = np.asarray(found["current"], float)
    if capacitance.shape != capacitance_levels.shape or current.shape != current_levels.shape:
        raise DriverError(f"{path}: the output runs of {arc} {edge} do not fill their levels")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(current))):
        raise DriverError(f"{path}: the output runs of {arc} {edge} hold a value that is not finite")
    marks = edge_marks(measure.Thresholds(**meta["thresholds"]), edge)
    source = CurrentSource(cell, arc, edge, vdd, marks, (), capacitance_levels, capacitance, current_levels, current)
    start_rail, final_rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    floor = RATIO_FLOOR * abs(float(source.static(start_rail)))

    tables = []
    for slew_index, slew in enumerate(meta["slews"]):
        trajectories = []
        for load_index, load in enumerate(meta["loads"]):
            key = f"{arc_index}/{edge}/{slew_index}/{load_index}"
            time = _stored(arrays, f"{key}/time", path)
            voltage = _stored(arrays, f"{key}/voltage", path)
            where = f"{path}: {arc} {edge} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
            if time.shape != voltage.shape:
                raise DriverError(f"{where}: time and voltage differ in length")
            if abs(voltage[-1] - final_rail) > SETTLED * vdd:
                raise DriverError(f"{where}: the waveform ends at {voltage[-1]:.4g} V, short of its final rail")
            try:
                ratio = ratios(time, voltage, load, source.output_capacitance, source.static, floor)
            except DriverError as error:
                raise DriverError(f"{where}: {error}") from None
            trajectories.append(Trajectory(float(load), time, voltage, ratio))
        lightest = trajectories[0]
        switching = measure.crossing(lightest.time, progress(lightest.voltage, edge, vdd), marks.delay, True,
                                     lightest.time[0])
        if switching is None:
            raise DriverError(f"{path}: {arc} {edge} at slew {slew * 1e12:.4g} ps never switches")
        tables.append(SlewTable(float(slew), switching, tuple(trajectories)))
    return replace(source, tables=tuple(tables))


def progress(voltage, edge, vdd):
    """Share of the swing covered from the starting rail."""
    voltage = np.asarray(voltage, float)
    return voltage / vdd if edge == "rise" else 1 - voltage / vdd


def blend(source, slew):
    """The tables around slew, each with its weight and its time shift onto the query's switching time."""
    slews = source.slews
    # a slew within rounding of a grid end is that end, because grids are kept in Liberty's units
    for end in (slews[0], slews[-1]):
        if math.isfinite(slew) and abs(slew - end) <= 1e-9 * end:
            slew = end
    if not (math.isfinite(slew) and slews[0] <= slew <= slews[-1]):
        raise DriverError(f"{source.name}: input slew {slew * 1e12:.4g} ps is outside the characterised "
                          f"{slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps")
    upper = min(int(np.searchsorted(slews, slew, side="left")), len(slews) - 1)
    if slews[upper] == slew:
        return [(source.tables[upper], 1.0, 0.0)]
    lower = upper - 1
    weight = (slew - slews[lower]) / (slews[upper] - slews[lower])
    first, second = source.tables[lower], source.tables[upper]
    switching = (1 - weight) * first.switching + weight * second.switching
    return [(first, 1 - weight, first.switching - switching), (second, weight, second.switching - switching)]


def _settling(trajectory, edge, vdd):
    """Time from the input's delay threshold at which a trajectory last lay outside its final band."""
    final = vdd if edge == "rise" else 0.0
    outside = np.flatnonzero(np.abs(trajectory.voltage - final) > SETTLED * vdd)
    return trajectory.time[outside[-1]] if outside.size else trajectory.time[0]


def first_hold(sources, point, full):
    """The first hold of a playback point: the settling time of the lightest trajectory at least as
    heavy as the point's load, or of the heaviest grown with the load past it, and the pi's own time
    constants, after an input ramp of length full."""
    load = point["c1"] + point["c2"]
    longest = 0.0
    for edge, source in sources.items():
        for table, _, _ in blend(source, point["slew"]):
            heavier = [trajectory for trajectory in table.trajectories if trajectory.load >= load]
            chosen = heavier[0] if heavier else table.trajectories[-1]
            longest = max(longest, _settling(chosen, edge, source.vdd) * max(1.0, load / chosen.load))
    return full + HOLD_SETTLING * longest + 6 * point["r"] * point["c2"]


def ratio_surface(source, slew, times, voltages):
    """The ratio I/I_dc at every time by every voltage: between the trajectories of a table at that
    time, linear in voltage and held past the outermost, and blended across slew after alignment.
    Before a trajectory's first sample, the start of the input ramp, its ratio is 0."""
    times, voltages = np.asarray(times, float), np.asarray(voltages, float)
    surface = None
    for table, weight, shift in blend(source, slew):
        shifted = times + shift
        at = np.array([np.interp(shifted, trajectory.time, trajectory.voltage) for trajectory in table.trajectories])
        # no current before the input moves, and the last ratio held after the output settles
        ratio = np.array([np.interp(shifted, trajectory.time, trajectory.ratio, left=0.0)
                          for trajectory in table.trajectories])

        # every time at once: the trajectories in voltage order, and the voltages read between them as
        # np.interp reads them, held past the outermost
        order = np.argsort(at, axis=0, kind="stable")
        # trajectories that meet at one voltage are separated by rounding's worth, so the order holds
        levels = np.take_along_axis(at, order, axis=0) + np.arange(at.shape[0])[:, None] * 1e-12
        values = np.take_along_axis(ratio, order, axis=0)

        # each time's pieces in voltage, the held ends first and last with no rise
        count = at.shape[0]
        pieces = (times.size, count + 1)
        start_value, start_level = np.empty(pieces), np.zeros(pieces)
        rise, run = np.zeros(pieces), np.ones(pieces)
        start_value[:, 0], start_value[:, 1:] = values[0], values.T
        start_level[:, 1:count] = levels[:-1].T
        rise[:, 1:count] = (values[1:] - values[:-1]).T
        run[:, 1:count] = (levels[1:] - levels[:-1]).T

        # The piece of each time and voltage is how many trajectories lie at or below the voltage, a
        # count that a cumulative sum over the flattened grid gives. One more count past the last
        # voltage of every time makes that sum the piece's flat index.
        width = voltages.size + 1
        first = np.searchsorted(voltages, levels, side="left") + (np.arange(times.size) * width)[None, :]
        ends = np.arange(times.size) * width + voltages.size
        counts = np.bincount(np.concatenate((first.ravel(), ends)), minlength=times.size * width)
        picked = np.cumsum(counts).reshape(times.size, width)[:, :voltages.size]
        read = voltages[None, :] - start_level.take(picked)
        read *= rise.take(picked)
        read /= run.take(picked)
        read += start_value.take(picked)
        # the first table is taken as it stands, because zero plus it is itself
        surface = weight * read if surface is None else surface + weight * read
    return surface


def current_surface(source, slew, times, voltages):
    """I(t, v) in amperes at every time by every voltage."""
    return ratio_surface(source, slew, times, voltages) * source.static(np.asarray(voltages, float))[None, :]


# the tables that ngspice and our solver read
EXTENSION = 10.0            # V, how far past each rail the tables and charges reach, held flat or linear
VOLTAGE_STEP = 0.025        # V, between the voltage rows of a table
VOLTAGE_MARGIN = 0.5        # V, past each rail where the rows still lie that close
SHORTEST_STEP = 0.02e-12    # s, the least time between a table's columns
TABLE_TOLERANCE = 1e-3      # share of the largest current within which a left-out column is redrawn
ZERO_COLUMNS = 4            # columns of zero current just before a table's first sample


def voltage_rows(vdd):
    inner = np.arange(-VOLTAGE_MARGIN, vdd + VOLTAGE_MARGIN + VOLTAGE_STEP / 2, VOLTAGE_STEP)
    return np.concatenate(([-EXTENSION], np.round(inner, 9), [vdd + EXTENSION]))


def time_columns(source, slew):
    """Every sample time of the trajectories that the query blends, on the query's time axis, no closer
    than SHORTEST_STEP, behind a far column and ZERO_COLUMNS columns just before the first sample, and
    ahead of a far column, so that the table covers any transient. The columns before the first
    sample hold the zero current before the input moves. table2d interpolates linearly across the
    far column's interval, and takes its slopes from neighbouring columns, so one zero column would
    leave a slope where there is no current."""
    times = np.concatenate([trajectory.time - shift for table, _, shift in blend(source, slew)
                            for trajectory in table.trajectories])
    times = np.unique(times).tolist()
    kept = [times[0]]
    for time in times[1:]:
        if time - kept[-1] >= SHORTEST_STEP:
            kept.append(time)
    before = kept[0] - SHORTEST_STEP * np.arange(ZERO_COLUMNS, 0, -1)
    return np.concatenate(([-1.0], before, kept, [1.0]))


def thin(times, surface, tolerance):
    """Indexes of the columns to keep: a column is left out where the straight line between its kept
    neighbours stays within tolerance of it and of every column left out between them. The span
    from each kept column is found by doubling and then halving."""
    spacing = np.asarray(times, float)

    def straight(start, end):
        if end == start + 1:
            return True
        # the line and its gap to each left-out column in place, because most calls span few columns
        first = surface[start]
        share = (spacing[start + 1:end] - spacing[start]) / (spacing[end] - spacing[start])
        line = share[:, None] * (surface[end] - first)
        line += first
        line -= surface[start + 1:end]
        return np.abs(line, out=line).max() <= tolerance

    last = times.size - 1
    kept, start = [0], 0
    while start < last:
        span = 1
        while start + 2 * span <= last and straight(start, start + 2 * span):
            span *= 2
        good, bad = start + span, min(start + 2 * span, last + 1)
        while bad - good > 1:
            middle = (good + bad) // 2
            if straight(start, middle):
                good = middle
            else:
                bad = middle
        kept.append(good)
        start = good
    return kept


def charge_points(vdd):
    """The voltages of the output's charge table: the capacitance levels and a far point past each rail."""
    levels = np.round(np.arange(-0.1, vdd + 0.1 + 0.025, 0.05), 9)
    return np.concatenate(([-EXTENSION], levels, [vdd + EXTENSION]))


def charges(source, vdd):
    """The output's own charge at each charge point, the integral of C(v) from the low rail, extended linearly."""
    points = charge_points(vdd)
    capacitance = source.output_capacitance(points)
    stored = np.concatenate(([0.0], np.cumsum(np.diff(points) * (capacitance[1:] + capacitance[:-1]) / 2)))
    return stored - np.interp(0.0, points, stored)


@dataclass(frozen=True)
class Table:
    """I(t, v) of one current source at one input slew on a grid, as ngspice's table2d and our solver
    read it: values[time, voltage], interpolated bilinearly."""
    times: np.ndarray
    voltages: np.ndarray
    values: np.ndarray

    def at(self, time, voltage):
        """The current at one time and voltage and its slope in voltage. Past the grid's edges the
        current is held at its edge value, so that past the first or last voltage row it has no slope."""
        try:
            read = self._read
        except AttributeError:
            read = self.reader()
            object.__setattr__(self, "_read", read)
        return read(time, voltage)

    def reader(self, delay=0.0):
        """at() as a function of the time since delay. The solver calls it at every Newton iteration,
        so it works on Python lists, not arrays, and its lists are bound once."""
        times, voltages, values = self.times.tolist(), self.voltages.tolist(), self.values
        delay = float(delay)
        # A search among the inner points gives the interval, the end ones held, with no clamping.
        inner_times, inner_voltages = times[1:-1], voltages[1:-1]
        # columns are turned into lists as a run first reaches them, because most are never read
        columns = {}

        def read(time, voltage):
            if delay:
                time = time - delay
            column = bisect.bisect_right(inner_times, time)
            row = bisect.bisect_right(inner_voltages, voltage)
            t0, t1 = times[column], times[column + 1]
            v0, v1 = voltages[row], voltages[row + 1]
            share = (time - t0) / (t1 - t0)
            if share < 0.0:
                share = 0.0
            elif share > 1.0:
                share = 1.0
            before = columns.get(column)
            if before is None:
                before = columns[column] = values[column].tolist()
            after = columns.get(column + 1)
            if after is None:
                after = columns[column + 1] = values[column + 1].tolist()
            low = before[row] + share * (after[row] - before[row])
            high = before[row + 1] + share * (after[row + 1] - before[row + 1])
            place = (voltage - v0) / (v1 - v0)
            if place < 0.0:
                return low, 0.0
            if place > 1.0:
                return high, 0.0
            return low + place * (high - low), (high - low) / (v1 - v0)
        return read


def table(source, slew):
    """The source's table at one input slew. Columns that a straight line between their neighbours
    gives within TABLE_TOLERANCE of the largest current are left out, because table2d reads and
    searches every column at each reset."""
    times, voltages = time_columns(source, slew), voltage_rows(source.vdd)
    surface = current_surface(source, slew, times, voltages)
    # the far columns and the zero columns before the first sample stay, whatever their neighbours
    head = 1 + ZERO_COLUMNS
    inner = slice(head, times.size - 1)
    kept = list(range(head)) + [head + index for index in
                                thin(times[inner], surface[inner], TABLE_TOLERANCE * np.max(np.abs(surface)))]
    kept.append(times.size - 1)
    return Table(times[kept], voltages, surface[kept])


def element(source, slew, node, threshold, found=None):
    """The source at one input slew as a nonlinear element of our solver at node, with its input's
    delay threshold at time threshold: the table's current and the output's own charge. The first
    sample's time is a corner, where the current starts, and the table's column spacing there is
    the time scale of the first step after it. found is the table, when it is at hand."""
    found = found or table(source, slew)
    points = charge_points(source.vdd).tolist()
    stored = charges(source, source.vdd).tolist()
    slopes = [(stored[index + 1] - stored[index]) / (points[index + 1] - points[index])
              for index in range(len(points) - 1)]

    current = found.reader(threshold)

    inner = points[1:-1]

    # the charge's own segment slope, as ngspice's pwl charge gives it, so that Newton's Jacobian is exact
    def charge(voltage):
        segment = bisect.bisect_right(inner, voltage)
        return stored[segment] + slopes[segment] * (voltage - points[segment]), slopes[segment]

    first = 1 + ZERO_COLUMNS
    start = threshold + found.times[first]
    # at one time the table is linear in v between its rows, and the charge between its points
    knots = sorted(set(found.voltages[1:-1].tolist()) | set(points[1:-1]))
    return mna.Nonlinear(node, current=current, charge=charge, corners=(start,) if start > 0 else (),
                         scale=float(found.times[first + 1] - found.times[first]),
                         voltage_range=(float(found.voltages[0]), float(found.voltages[-1])), knots=tuple(knots))
