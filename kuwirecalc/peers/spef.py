"""SPEF (IEEE 1481) of a stage's net, from the RC tree that the stage solves."""

import math
import re
from dataclasses import dataclass

# A SPEF node holds one pin, so each receiver pin hangs from its end of the wire by this resistance.
HANGER = 1e-3             # ohm
UNITS = {"PS": ("T", 1e-12), "NS": ("T", 1e-9), "FF": ("C", 1e-15), "PF": ("C", 1e-12), "OHM": ("R", 1.0),
         "KOHM": ("R", 1e3), "HENRY": ("L", 1.0)}
DEFAULT_UNITS = ("PS", "FF", "OHM", "HENRY")
DIGITS = 9


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """An instance pin on the net: the driver's output or a receiver's input."""
    instance: str
    pin: str
    cell: str
    direction: str        # O for the driver, I for a receiver
    node: int             # the tree's node that it sits on

    @property
    def name(self):
        return f"{self.instance}:{self.pin}"


def _check_units(units):
    kinds = [UNITS.get(unit, ("?",))[0] for unit in units]
    if kinds != ["T", "C", "R", "L"]:
        raise SpefError(f"SPEF units {units} must be a time, a capacitance, a resistance and an inductance unit of "
                        f"{', '.join(UNITS)}")


def _value(value, unit):
    return f"{value / UNITS[unit][1]:.{DIGITS}g}"


def text(design, net, network, pins, units=DEFAULT_UNITS):
    """The SPEF of one net. The driver pin takes the tree's node n0 and every other node is an internal
    node of the net; each receiver pin hangs from its node by HANGER."""
    return design_text(design, [(net, network, pins)], units)


def design_text(design, nets, units=DEFAULT_UNITS):
    """The SPEF of a design's nets, each given as (net, network, pins), under one header."""
    _check_units(units)
    if not nets:
        raise SpefError(f"{design}: no net to write")
    if len({net for net, _, _ in nets}) != len(nets):
        raise SpefError(f"{design}: a net is written twice")
    time_unit, capacitance_unit, resistance_unit, inductance_unit = units
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "kuwirecalc"',
        '*PROGRAM "kuwirecalc peers"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT 1 {time_unit}",
        f"*C_UNIT 1 {capacitance_unit}",
        f"*R_UNIT 1 {resistance_unit}",
        f"*L_UNIT 1 {inductance_unit}",
    ]
    for net, network, pins in nets:
        lines += ["", *_section(net, network, pins, capacitance_unit, resistance_unit)]
    return "\n".join(lines + [""])


def _section(net, network, pins, capacitance_unit, resistance_unit):
    """One *D_NET, from the tree's capacitors and resistors and the hangers of its receiver pins."""
    drivers = [pin for pin in pins if pin.direction == "O"]
    if len(drivers) != 1 or drivers[0].node != 0:
        raise SpefError(f"{net}: the net needs one driver pin on node 0, not {[pin.name for pin in drivers]}")
    receivers = [pin for pin in pins if pin.direction == "I"]
    if not receivers or len(receivers) + 1 != len(pins):
        raise SpefError(f"{net}: pins must be the driver and at least one receiver, each I or O")
    for pin in receivers:
        if not 0 <= pin.node < len(network.nodes):
            raise SpefError(f"{net}: pin {pin.name} sits on node {pin.node}, which the tree does not have")
    if len({pin.name for pin in pins}) != len(pins):
        raise SpefError(f"{net}: a pin is named twice")
    names = [drivers[0].name] + [f"{net}:{number}" for number in range(1, len(network.nodes))]

    # capacitances, each to ground
    capacitors = []
    for node, other, value in network.capacitors:
        if other is not None:
            raise SpefError(f"{net}: a coupling capacitor is not written, because the stage has none")
        if not (math.isfinite(value) and value >= 0):
            raise SpefError(f"{net}: capacitance {value!r} F is not a finite positive value")
        if value > 0:
            capacitors.append((names[node], value))
    total = sum(value for _, value in capacitors)

    # resistances, the wire's then the hangers
    resistors = [(names[a], names[b], value) for a, b, value in network.resistors]
    resistors += [(names[pin.node], pin.name, HANGER) for pin in receivers]

    return [
        f"*D_NET {net} {_value(total, capacitance_unit)}",
        "*CONN",
        *[f"*I {pin.name} {pin.direction} *D {pin.cell}" for pin in pins],
        "*CAP",
        *[f"{index} {name} {_value(value, capacitance_unit)}" for index, (name, value) in enumerate(capacitors, 1)],
        "*RES",
        *[f"{index} {a} {b} {_value(value, resistance_unit)}" for index, (a, b, value) in enumerate(resistors, 1)],
        "*END",
    ]


# reading back, for the checks

@dataclass(frozen=True)
class Parsed:
    net: str
    total: float                 # F, as *D_NET gives it
    capacitors: dict             # node name: F
    resistors: list              # (node, node, ohm)
    pins: dict                   # pin name: direction


HEADER = re.compile(r"\*([TCRL])_UNIT\s+(\S+)\s+(\S+)$")


def read(source):
    """One net's SPEF, in SI units, with every unit taken from the file's header."""
    scales, net, total, section = {}, None, None, None
    capacitors, resistors, pins = {}, [], {}
    for number, line in enumerate(source.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("//"):
            continue
        header = HEADER.match(line.strip())
        try:
            if header:
                unit = header[3].upper()
                if UNITS.get(unit, ("?",))[0] != header[1]:
                    raise SpefError(f"unit {header[3]} is not a {header[1]} unit")
                scales[header[1]] = float(header[2]) * UNITS[unit][1]
            elif words[0] == "*D_NET":
                net, total = words[1], float(words[2]) * scales["C"]
            elif words[0] in ("*CONN", "*CAP", "*RES", "*END"):
                section = words[0]
            elif words[0].startswith("*") and section is None:
                continue
            elif section == "*CONN" and words[0] in ("*I", "*P"):
                pins[words[1]] = words[2]
            elif section == "*CAP" and len(words) == 3:
                capacitors[words[1]] = capacitors.get(words[1], 0.0) + float(words[2]) * scales["C"]
            elif section == "*RES" and len(words) == 4:
                resistors.append((words[1], words[2], float(words[3]) * scales["R"]))
            else:
                raise SpefError(f"line not understood: {line.strip()!r}")
        except (KeyError, ValueError, IndexError) as error:
            raise SpefError(f"line {number}: {line.strip()!r}: {error}") from None
        except SpefError as error:
            raise SpefError(f"line {number}: {error}") from None
    if net is None or section != "*END":
        raise SpefError("no complete *D_NET")
    return Parsed(net, total, capacitors, resistors, pins)
