"""Layer resistance and capacitance from a technology LEF, held to physical ranges."""

import math
from dataclasses import dataclass, field
from pathlib import Path

# LEF's own units in SI; the UNITS section names them, and LEF allows no others
PICOFARAD = 1e-12
OHM = 1.0
MICRON = 1e-6

# units of the UNITS section: kind, the one name LEF allows, and the default
UNIT_NAMES = {
    "TIME": "NANOSECONDS",
    "CAPACITANCE": "PICOFARADS",
    "RESISTANCE": "OHMS",
    "POWER": "MILLIWATTS",
    "CURRENT": "MILLIAMPS",
    "VOLTAGE": "VOLTS",
    "FREQUENCY": "MEGAHERTZ",
    "DATABASE": "MICRONS",
}
# LEF gives every factor as 1 but the database's, which defaults to 100 per micron
DEFAULT_FACTORS = {**{kind: 1.0 for kind in UNIT_NAMES}, "DATABASE": 100.0}

# plausible physical ranges, in SI
RESISTIVITY = (1.5e-8, 1e-5)                # ohm m, copper to about six times li1 at its max corner
DIELECTRIC_HEIGHT = (0.05e-6, 20e-6)        # m, permittivity of SiO2 over CPERSQDIST
EDGE_CAPACITANCE = (1e-18, 200e-18)         # F/um
EPSILON_SIO2 = 3.9 * 8.8541878128e-12       # F/m

# blocks that the reader steps over, closed by END and their name or keyword
SKIPPED_BLOCKS = {"SITE", "VIA", "VIARULE", "MACRO", "NONDEFAULTRULE", "ARRAY", "BEGINEXT"}
NAMELESS_BLOCKS = {"PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"}
TOP_LEVEL_WORDS = {"LAYER", "END", "UNITS"} | SKIPPED_BLOCKS | NAMELESS_BLOCKS
# layer figures that a file may give once only
SINGLE_FIGURES = {"TYPE", "WIDTH", "THICKNESS", "PITCH", "RESISTANCE RPERSQ", "RESISTANCE",
                  "CAPACITANCE CPERSQDIST", "EDGECAPACITANCE"}

# candidate units for a finding, as a scale on the file's unit
CAPACITANCE_AREA_UNITS = [("fF/um²", 1e-3), ("aF/um²", 1e-6), ("nF/m²", 1e-9), ("pF/m²", 1e-12),
                          ("fF/m²", 1e-15), ("pF/mm²", 1e-6), ("fF/mm²", 1e-9), ("aF/mm²", 1e-12)]
CAPACITANCE_LENGTH_UNITS = [("fF/um", 1e-3), ("aF/um", 1e-6), ("zF/um", 1e-9), ("pF/m", 1e-6),
                            ("fF/m", 1e-9), ("aF/m", 1e-12), ("pF/mm", 1e-3), ("fF/mm", 1e-6)]
RESISTANCE_UNITS = [("mohm/sq", 1e-3), ("uohm/sq", 1e-6), ("kohm/sq", 1e3), ("Mohm/sq", 1e6)]
# A figure this close to its range is a wrong figure, not a wrong unit, because a unit one step of a
# thousand away would overshoot the range.
UNIT_FACTOR = 2.0


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Statement:
    keyword: str
    values: tuple
    line: int


@dataclass(frozen=True)
class Finding:
    file: str
    layer: str
    keyword: str
    value: str
    line: int
    reason: str
    advice: str = ""    # the unit that would make the figure plausible, where one does

    def __str__(self):
        where = f"{self.file}:{self.line}" if self.line else self.file
        subject = f"layer {self.layer} " if self.layer else ""
        advice = f"; {self.advice}" if self.advice else ""
        return f"{where}: {subject}{self.keyword} {self.value}: {self.reason}{advice}"


@dataclass
class Layer:
    name: str
    line: int
    statements: list = field(default_factory=list)
    type: str = None
    width: float = None
    thickness: float = None
    pitch: tuple = None
    rpersq: float = None            # ohm per square
    cpersqdist: float = None        # F/um²
    edge_capacitance: float = None  # F/um
    cut_resistance: float = None    # ohm per cut
    dc_current_density: dict = field(default_factory=dict)   # kind: value or table text, as LEF gives it
    ac_current_density: dict = field(default_factory=dict)

    @property
    def routing(self):
        return self.type == "ROUTING"


@dataclass
class Units:
    factors: dict
    stated: dict        # kind: line of the statement
    section_line: int   # 0 when the file has no UNITS section

    @property
    def defaulted(self):
        return [kind for kind in UNIT_NAMES if kind not in self.stated]


@dataclass
class TechLef:
    path: str
    units: Units
    layers: dict
    findings: list

    def layer(self, name):
        if name not in self.layers:
            raise LefError(f"{self.path} has no layer {name}; its layers are {', '.join(self.layers)}")
        return self.layers[name]

    def routing_layers(self):
        return [layer.name for layer in self.layers.values() if layer.routing]


@dataclass(frozen=True)
class WireRC:
    layer: str
    width: float
    r_per_um: float     # ohm/um
    c_per_um: float     # F/um

    def resistance(self, length):
        return self.r_per_um * length

    def capacitance(self, length):
        return self.c_per_um * length


# tokens

def tokens(text, source):
    """(token, line) pairs; comments dropped, quoted strings kept whole."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        position, length = 0, len(raw)
        while position < length:
            character = raw[position]
            if character.isspace():
                position += 1
            elif character == "#":
                break
            elif character == '"':
                end = raw.find('"', position + 1)
                if end < 0:
                    raise LefError(f"{source}:{number}: quoted string is not closed")
                found.append((raw[position:end + 1], number))
                position = end + 1
            else:
                end = position
                while end < length and not raw[end].isspace() and raw[end] not in '#"':
                    end += 1
                word = raw[position:end]
                # a semicolon written against its value still ends the statement
                if len(word) > 1 and word.endswith(";"):
                    found.append((word[:-1], number))
                    found.append((";", number))
                else:
                    found.append((word, number))
                position = end
    return found


class _Reader:
    def __init__(self, text, source):
        self.source = source
        self.items = tokens(text, source)
        self.position = 0

    def more(self):
        return self.position < len(self.items)

    def peek(self):
        return self.items[self.position]

    def take(self):
        item = self.items[self.position]
        self.position += 1
        return item

    def statement(self, stops=(), closing=None):
        """Tokens up to the next semicolon. A stop word on a later line, or END and the open block's name,
        means that the semicolon was lost, and that is an error rather than a statement that swallows the next."""
        keyword, line = self.take()
        values = []
        while True:
            if not self.more():
                raise LefError(f"{self.source}:{line}: {keyword} has no closing ';' before the end of the file")
            word, where = self.take()
            if word == ";":
                return Statement(keyword, tuple(values), line)
            lost = (word in stops and where != line) or (
                word == "END" and closing is not None and self.more() and self.peek()[0] == closing)
            if lost:
                raise LefError(f"{self.source}:{line}: {keyword} has no closing ';' before {word} at line {where}")
            values.append(word)

    def skip_block(self, keyword, name, line):
        closing = name if name is not None else keyword
        while self.more():
            word, _ = self.take()
            if word == "END" and self.more() and self.peek()[0] == closing:
                self.take()
                return
        raise LefError(f"{self.source}:{line}: {keyword} {name or ''} has no END {closing}".replace("  ", " "))


def _number(statement, source, text=None):
    text = statement.values[0] if text is None else text
    try:
        value = float(text)
    except ValueError:
        raise LefError(f"{source}:{statement.line}: {statement.keyword} value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LefError(f"{source}:{statement.line}: {statement.keyword} value {text!r} is not a finite number")
    return value


def _one_number(statement, source, skip=0):
    values = statement.values[skip:]
    name = " ".join((statement.keyword,) + statement.values[:skip])
    if not values:
        raise LefError(f"{source}:{statement.line}: {name} has no value")
    if len(values) > 1:
        raise LefError(f"{source}:{statement.line}: {name} takes one number, not {' '.join(values)!r}")
    return _number(statement, source, values[0])


def _units(reader, line):
    factors, stated = dict(DEFAULT_FACTORS), {}
    while True:
        if not reader.more():
            raise LefError(f"{reader.source}:{line}: UNITS has no END UNITS")
        word, where = reader.peek()
        if word == "END":
            reader.take()
            if not reader.more() or reader.take()[0] != "UNITS":
                raise LefError(f"{reader.source}:{where}: UNITS is closed by something other than END UNITS")
            return Units(factors, stated, line)
        statement = reader.statement(stops=("END",))
        kind = statement.keyword
        if kind not in UNIT_NAMES:
            raise LefError(f"{reader.source}:{statement.line}: unknown unit {kind} in UNITS")
        if not statement.values:
            raise LefError(f"{reader.source}:{statement.line}: {kind} has no unit")
        if statement.values[0] != UNIT_NAMES[kind]:
            raise LefError(f"{reader.source}:{statement.line}: {kind} {statement.values[0]} is not a LEF unit; "
                           f"LEF gives {kind.lower()} in {UNIT_NAMES[kind]}")
        factors[kind] = _one_number(statement, reader.source, skip=1)
        stated[kind] = statement.line


def _current_density(statement, source, findings, layer):
    """LEF's value form is kept as a number; the table form is kept as its text for later work."""
    if not statement.values:
        raise LefError(f"{source}:{statement.line}: {statement.keyword} has no value")
    kind, rest = statement.values[0], statement.values[1:]
    if not rest:
        raise LefError(f"{source}:{statement.line}: {statement.keyword} {kind} has no value")
    try:
        value = float(rest[0])
    except ValueError:
        return kind, " ".join(rest)
    if len(rest) > 1:
        findings.append(Finding(source, layer, f"{statement.keyword} {kind}", " ".join(rest), statement.line,
                                "LEF's single-value form takes nothing after the value, so strict LEF readers "
                                "reject the file here", "the first number is kept as the value"))
    return kind, value


def _layer(reader, name, line, findings):
    layer = Layer(name, line)
    seen = {}
    source = reader.source
    while True:
        if not reader.more():
            raise LefError(f"{source}:{line}: LAYER {name} has no END {name}")
        word, where = reader.peek()
        if word == "END":
            reader.take()
            closing = reader.take()[0] if reader.more() else None
            if closing != name:
                raise LefError(f"{source}:{line}: LAYER {name} is closed by END {closing} at line {where}")
            return layer
        if word == "LAYER":
            raise LefError(f"{source}:{line}: LAYER {name} has no END {name} before LAYER at line {where}")
        statement = reader.statement(closing=name)
        layer.statements.append(statement)
        key = statement.keyword
        if key == "RESISTANCE" and statement.values[:1] == ("RPERSQ",):
            key = "RESISTANCE RPERSQ"
        elif key == "CAPACITANCE" and statement.values[:1] == ("CPERSQDIST",):
            key = "CAPACITANCE CPERSQDIST"
        if key in SINGLE_FIGURES and key in seen:
            raise LefError(f"{source}:{statement.line}: {key} of layer {name} is given again "
                           f"(first at line {seen[key]})")
        seen.setdefault(key, statement.line)

        # figures that the layer RC uses
        if key == "TYPE":
            if len(statement.values) != 1:
                raise LefError(f"{source}:{statement.line}: TYPE of layer {name} takes one word")
            layer.type = statement.values[0]
        elif key == "WIDTH":
            layer.width = _one_number(statement, source)
        elif key == "THICKNESS":
            layer.thickness = _one_number(statement, source)
        elif key == "PITCH":
            if not statement.values:
                raise LefError(f"{source}:{statement.line}: PITCH has no value")
            if len(statement.values) > 2:
                raise LefError(f"{source}:{statement.line}: PITCH takes one or two numbers")
            layer.pitch = tuple(_number(statement, source, text) for text in statement.values)
        elif key == "RESISTANCE RPERSQ":
            layer.rpersq = _one_number(statement, source, skip=1) * OHM
        elif key == "RESISTANCE":
            layer.cut_resistance = _one_number(statement, source) * OHM
        elif key == "CAPACITANCE CPERSQDIST":
            layer.cpersqdist = _one_number(statement, source, skip=1) * PICOFARAD
        elif key == "EDGECAPACITANCE":
            layer.edge_capacitance = _one_number(statement, source) * PICOFARAD
        elif key == "DCCURRENTDENSITY":
            kind, value = _current_density(statement, source, findings, name)
            layer.dc_current_density[kind] = value
        elif key == "ACCURRENTDENSITY":
            kind, value = _current_density(statement, source, findings, name)
            layer.ac_current_density[kind] = value


def parse(text, source="LEF"):
    reader = _Reader(text, source)
    units, layers, findings = None, {}, []
    while reader.more():
        word, line = reader.peek()
        if word == "UNITS":
            reader.take()
            if units is not None:
                raise LefError(f"{source}:{line}: a second UNITS section (the first is at line {units.section_line})")
            units = _units(reader, line)
        elif word == "LAYER":
            reader.take()
            if not reader.more():
                raise LefError(f"{source}:{line}: LAYER has no name")
            name = reader.take()[0]
            if name in layers:
                raise LefError(f"{source}:{line}: layer {name} is defined again (first at line {layers[name].line})")
            layers[name] = _layer(reader, name, line, findings)
        elif word in SKIPPED_BLOCKS:
            reader.take()
            if not reader.more():
                raise LefError(f"{source}:{line}: {word} has no name")
            reader.skip_block(word, reader.take()[0], line)
        elif word in NAMELESS_BLOCKS:
            reader.take()
            reader.skip_block(word, None, line)
        elif word == "END":
            reader.take()
            closing = reader.take()[0] if reader.more() else None
            if closing != "LIBRARY":
                raise LefError(f"{source}:{line}: END {closing} closes nothing that is open")
            break
        else:
            reader.statement(stops=TOP_LEVEL_WORDS)
    if units is None:
        units = Units(dict(DEFAULT_FACTORS), {}, 0)
    if not layers:
        raise LefError(f"{source}: no LAYER in the file")
    lef = TechLef(source, units, layers, findings)
    lef.findings[:0] = unit_findings(lef)
    lef.findings.extend(plausibility(lef))
    lef.findings.sort(key=lambda finding: finding.line)
    return lef


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no technology LEF {path}")
    return parse(path.read_text(), str(path))


# wire figures

def wire_rc(lef, name, width=None):
    layer = lef.layer(name)
    if not layer.routing:
        raise LefError(f"{lef.path}: {name} is a {layer.type or 'typeless'} layer, not a routing layer; "
                       f"routing layers are {', '.join(lef.routing_layers())}")
    width = layer.width if width is None else width
    if width is None:
        raise LefError(f"{lef.path}: layer {name} has no WIDTH; give a width")
    if not width > 0:
        raise LefError(f"width {width} um of {name} must be positive")
    missing = [keyword for keyword, value in (("RESISTANCE RPERSQ", layer.rpersq),
                                              ("CAPACITANCE CPERSQDIST", layer.cpersqdist),
                                              ("EDGECAPACITANCE", layer.edge_capacitance)) if value is None]
    if missing:
        raise LefError(f"{lef.path}: layer {name} has no {' and no '.join(missing)}")
    r_per_um = layer.rpersq / width
    c_per_um = layer.cpersqdist * width + 2 * layer.edge_capacitance
    return WireRC(name, width, r_per_um, c_per_um)


# findings

def _statement(layer, keyword):
    for statement in layer.statements:
        key = statement.keyword
        if statement.values[:1] in (("RPERSQ",), ("CPERSQDIST",)):
            key = f"{key} {statement.values[0]}"
        if key == keyword:
            return statement
    return None


def _plausible_unit(value, candidates, plausible):
    """The candidate unit, as (name, scale), that puts value nearest the middle of its range, or None."""
    low, high = plausible
    middle = math.sqrt(low * high)
    inside = [(abs(math.log(value * scale / middle)), order) for order, (_, scale) in enumerate(candidates)
              if low <= value * scale <= high]
    if not inside:
        return None
    return candidates[min(inside)[1]]


def _advice(value, candidates, plausible, file_unit):
    low, high = plausible
    if low / UNIT_FACTOR <= value <= high * UNIT_FACTOR:
        return f"it is within a factor of {UNIT_FACTOR:g} of the range, so the figure rather than its unit is off"
    unit = _plausible_unit(value, candidates, plausible)
    if unit is None:
        return "no unit makes it plausible"
    return f"plausible if read as {unit[0]} (a scale of {unit[1]:g} on {file_unit})"


def _range_text(figure, plausible, unit, scale=1.0):
    low, high = plausible
    side = "below" if figure < low else "above"
    bound = low if figure < low else high
    return f"{figure / scale:.3g} {unit} is {side} the plausible {bound / scale:.3g} {unit}"


def unit_findings(lef):
    """A stated factor other than 1 on a unit that the layer RC reads; LEF's figures ignore it."""
    found = []
    units = lef.units
    for kind in ("CAPACITANCE", "RESISTANCE"):
        if kind in units.stated and units.factors[kind] != 1.0:
            found.append(Finding(lef.path, "", f"UNITS {kind} {UNIT_NAMES[kind]}", f"{units.factors[kind]:g}",
                                 units.stated[kind],
                                 f"LEF figures are in {UNIT_NAMES[kind].lower()} whatever this factor says, "
                                 "so it is not applied"))
    return found


def unit_note(lef):
    """One sentence on the units that the file leaves to LEF's defaults."""
    units = lef.units
    if not units.section_line:
        return "the file has no UNITS section, so every unit is LEF's default"
    if not units.defaulted:
        return "every unit is stated in UNITS"
    kinds = _listed(units.defaulted)
    defaults = _listed([UNIT_NAMES[kind].lower() for kind in units.defaulted])
    return f"{kinds} are not stated in UNITS, so LEF's defaults ({defaults}) are taken"


def _listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def plausibility(lef):
    """A finding for every routing-layer figure outside its physical range, or missing."""
    found = []
    for layer in lef.layers.values():
        if not layer.routing:
            continue

        def finding(keyword, value, reason, advice=""):
            # the value as the file writes it
            statement = _statement(layer, keyword)
            if statement is not None:
                value = statement.values[-1]
            found.append(Finding(lef.path, layer.name, keyword, value,
                                 statement.line if statement else layer.line, reason, advice))

        # implied resistivity
        if layer.rpersq is None:
            finding("RESISTANCE RPERSQ", "missing", "a routing layer needs a sheet resistance")
        elif layer.thickness is None:
            finding("THICKNESS", "missing", "the implied resistivity cannot be checked without it")
        else:
            resistivity = layer.rpersq * layer.thickness * MICRON
            if not RESISTIVITY[0] <= resistivity <= RESISTIVITY[1]:
                reason = (f"implied resistivity (RPERSQ times THICKNESS {layer.thickness:g} um) "
                          + _range_text(resistivity, RESISTIVITY, "ohm m"))
                finding("RESISTANCE RPERSQ", f"{layer.rpersq / OHM:g}", reason,
                        _advice(resistivity, RESISTANCE_UNITS, RESISTIVITY, "ohm/sq"))

        # implied dielectric height
        if layer.cpersqdist is None:
            finding("CAPACITANCE CPERSQDIST", "missing", "a routing layer needs an area capacitance")
        elif not layer.cpersqdist > 0:
            finding("CAPACITANCE CPERSQDIST", f"{layer.cpersqdist / PICOFARAD:g}", "must be positive")
        else:
            per_square_metre = layer.cpersqdist / MICRON ** 2
            height = EPSILON_SIO2 / per_square_metre
            if not DIELECTRIC_HEIGHT[0] <= height <= DIELECTRIC_HEIGHT[1]:
                # a smaller unit means a larger height, so the range is mapped through the inverse
                capacitance_range = (EPSILON_SIO2 / DIELECTRIC_HEIGHT[1] * MICRON ** 2 / PICOFARAD,
                                     EPSILON_SIO2 / DIELECTRIC_HEIGHT[0] * MICRON ** 2 / PICOFARAD)
                reason = "implied SiO2 height " + _range_text(height, DIELECTRIC_HEIGHT, "um", MICRON)
                finding("CAPACITANCE CPERSQDIST", f"{layer.cpersqdist / PICOFARAD:g}", reason,
                        _advice(layer.cpersqdist / PICOFARAD, CAPACITANCE_AREA_UNITS, capacitance_range, "pF/um²"))

        # edge capacitance per micrometre
        if layer.edge_capacitance is None:
            finding("EDGECAPACITANCE", "missing", "a routing layer needs an edge capacitance")
        elif not EDGE_CAPACITANCE[0] <= layer.edge_capacitance <= EDGE_CAPACITANCE[1]:
            value = layer.edge_capacitance / PICOFARAD
            edge_range = tuple(bound / PICOFARAD for bound in EDGE_CAPACITANCE)
            reason = _range_text(layer.edge_capacitance * 1e18, tuple(b * 1e18 for b in EDGE_CAPACITANCE), "aF/um")
            finding("EDGECAPACITANCE", f"{value:g}", reason,
                    _advice(value, CAPACITANCE_LENGTH_UNITS, edge_range, "pF/um") if value > 0 else "it must be positive")
    return found


# two files side by side

FIGURES = (("TYPE", "type", 1.0), ("WIDTH", "width", 1.0), ("THICKNESS", "thickness", 1.0),
           ("PITCH", "pitch", 1.0), ("RESISTANCE RPERSQ", "rpersq", OHM),
           ("CAPACITANCE CPERSQDIST", "cpersqdist", PICOFARAD), ("EDGECAPACITANCE", "edge_capacitance", PICOFARAD),
           ("RESISTANCE", "cut_resistance", OHM))


def differences(first, second, layers=None):
    """(layer, keyword, first value, second value) for each figure that the two files give differently."""
    names = layers or [name for name in first.layers if name in second.layers]
    found = []
    for name in names:
        if name not in first.layers or name not in second.layers:
            found.append((name, "LAYER", "present" if name in first.layers else "missing",
                          "present" if name in second.layers else "missing"))
            continue
        one, other = first.layers[name], second.layers[name]
        for keyword, attribute, unit in FIGURES:
            a, b = getattr(one, attribute), getattr(other, attribute)
            if a == b:
                continue
            if isinstance(a, float) and isinstance(b, float) and math.isclose(a, b, rel_tol=1e-12):
                continue
            found.append((name, keyword, _lef_text(a, unit), _lef_text(b, unit)))
    return found


def _lef_text(value, unit):
    if value is None:
        return "missing"
    if isinstance(value, tuple):
        return " ".join(f"{item:.8g}" for item in value)
    if isinstance(value, float):
        return f"{value / unit:.8g}"
    return str(value)
