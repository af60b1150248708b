"""RC networks from the R, C and source lines of a SPICE deck, and the generated networks of the solver check."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GROUND = {"0", "gnd"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
DRAWS = 1000                                     # tries at an unjoined pair of nodes for each loop
# control lines that carry no element; any other dot line is an error
CONTROL_LINES = {".tran", ".option", ".options", ".meas", ".measure", ".end", ".title", ".save", ".print", ".plot"}


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    """A voltage source between a node and ground: a DC level or a PWL wave, held after its last point.

    The network starts with every capacitor discharged, as ngspice's transient with uic does, so a
    DC source or a PWL wave that starts away from zero is a step at time zero.
    """
    name: str
    node: str
    times: tuple
    values: tuple
    line: int

    @property
    def final(self):
        return self.values[-1]

    @property
    def corners(self):
        """Times where the wave bends, which the solver must step onto."""
        return tuple(time for time in self.times if time > 0)

    def value(self, time):
        return float(np.interp(time, self.times, self.values))

    def crossing(self, level):
        """First time at which the wave, starting from zero, reaches level in the direction of its final value."""
        sense = 1.0 if self.final > 0 else -1.0
        if sense * self.values[0] >= sense * level:
            return 0.0
        for (t0, v0), (t1, v1) in zip(zip(self.times, self.values), zip(self.times[1:], self.values[1:])):
            if sense * v0 < sense * level <= sense * v1:
                return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        raise NetworkError(f"source {self.name} never reaches {level:g} V")


@dataclass
class Network:
    """Nodes by index; resistors and capacitors as (node, node, value) with None for ground.

    The source reaches the network through its source resistors, (node, ohms), which the solver
    turns into Norton pairs.
    """
    title: str
    nodes: list
    resistors: list
    capacitors: list
    source: Source
    source_resistors: list
    lines: dict = field(default_factory=dict)

    def index(self, name):
        try:
            return self.nodes.index(name)
        except ValueError:
            raise NetworkError(f"{self.title}: no node {name}") from None

    @property
    def driver(self):
        """The one node that the source resistance feeds."""
        if len(self.source_resistors) != 1:
            raise NetworkError(f"{self.title}: the source feeds {len(self.source_resistors)} nodes, not one driver node")
        return self.source_resistors[0][0]

    def is_tree(self):
        """True when the resistors with the source node form a tree and every capacitor is grounded."""
        if any(b is not None for _, b, _ in self.capacitors):
            return False
        return len(self.resistors) + len(self.source_resistors) == len(self.nodes)

    def total_capacitance(self):
        return sum(value for _, _, value in self.capacitors)


# reading

def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise NetworkError(f"{where}: '{text}' is not a number")
    value = float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetworkError(f"{where}: '{text}' is not a finite number")
    return value


def _logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number.

    SPICE's first line is the title, whatever it holds.
    """
    lines = text.splitlines()
    if not lines:
        return "", []
    joined = []
    for number, line in enumerate(lines[1:], 2):
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetworkError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((number, line.strip()))
    return lines[0], joined


def _source(words, where):
    """A source line: name, plus node, minus node, then 'dc V', 'V' or 'pwl(t v ...)'."""
    if len(words) < 4:
        raise NetworkError(f"{where}: a source needs two nodes and a value")
    name, plus, minus = words[0], words[1].lower(), words[2].lower()
    if plus.lower() in GROUND or minus.lower() not in GROUND:
        raise NetworkError(f"{where}: source {name} must drive a node against ground")
    rest = " ".join(words[3:])
    found = re.fullmatch(r"(?:dc\s+)?(\S+)", rest, re.I)
    if found and "(" not in rest:
        return Source(name, plus, (0.0,), (number(found[1], where),), 0)
    found = re.fullmatch(r"pwl\s*\(([^()]*)\)", rest, re.I)
    if not found:
        raise NetworkError(f"{where}: source {name} must be a DC level or a pwl(...) wave, not '{rest}'")
    figures = [number(word, where) for word in found[1].replace(",", " ").split()]
    if len(figures) < 2 or len(figures) % 2:
        raise NetworkError(f"{where}: pwl of {name} needs time and value pairs")
    times, values = tuple(figures[0::2]), tuple(figures[1::2])
    if times[0] != 0:
        raise NetworkError(f"{where}: pwl of {name} must start at time 0")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise NetworkError(f"{where}: pwl times of {name} must increase")
    return Source(name, plus, times, values, 0)


def parse(text, title=None):
    """The network of a deck's R, C and V lines. Any other element or unreadable line is an error."""
    first, lines = _logical_lines(text)
    title = title or first.lstrip("* ").strip() or "deck"
    resistors, capacitors, sources, seen = [], [], [], {}
    tran = None
    for number_, line in lines:
        where = f"{title}: line {number_}"
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head not in CONTROL_LINES:
                raise NetworkError(f"{where}: '{words[0]}' is not read; only R, C and V lines and {', '.join(sorted(CONTROL_LINES))}")
            if head == ".tran":
                tran = (number_, words)
            continue
        kind = head[0]
        if kind not in "rcv":
            raise NetworkError(f"{where}: '{words[0]}' is not an R, C or V element")
        if words[0].lower() in seen:
            raise NetworkError(f"{where}: element {words[0]} is also on line {seen[words[0].lower()]}")
        seen[words[0].lower()] = number_
        if kind == "v":
            source = _source(words, where)
            sources.append(Source(source.name, source.node, source.times, source.values, number_))
            continue
        if len(words) != 4:
            raise NetworkError(f"{where}: '{line}' is not NAME NODE NODE VALUE")
        # ngspice folds node names to lower case, so N1 and n1 are one node
        name, a, b, text_value = words[0], words[1].lower(), words[2].lower(), words[3]
        value = number(text_value, where)
        if value <= 0:
            raise NetworkError(f"{where}: {name} is {text_value}; an element must be positive")
        if a.lower() in GROUND and b.lower() in GROUND or a == b:
            raise NetworkError(f"{where}: both ends of {name} are on one node")
        (resistors if kind == "r" else capacitors).append((name, a, b, value, number_))

    if len(sources) != 1:
        raise NetworkError(f"{title}: a deck must hold one source, not {len(sources)}")
    source = sources[0]
    if tran is not None and "uic" not in (word.lower() for word in tran[1]):
        raise NetworkError(f"{title}: line {tran[0]}: .tran needs uic, because the network starts discharged")
    return _build(title, source, resistors, capacitors)


def _build(title, source, resistors, capacitors):
    """Indexes the nodes, splits off the source resistors and finds floating nodes."""
    lines, order = {}, []

    def node(name, line):
        if name.lower() in GROUND:
            return None
        if name not in lines:
            lines[name] = line
            order.append(name)
        return name

    network_resistors, source_resistors = [], []
    for name, a, b, value, line in resistors:
        if source.node in (a, b):
            other = b if a == source.node else a
            if other.lower() in GROUND:
                raise NetworkError(f"{title}: line {line}: {name} shorts the source to ground")
            source_resistors.append((node(other, line), value, line))
            continue
        if a.lower() in GROUND or b.lower() in GROUND:
            raise NetworkError(f"{title}: line {line}: {name} goes to ground; an RC interconnect has no resistor to ground")
        network_resistors.append((node(a, line), node(b, line), value))
    grounded = []
    for name, a, b, value, line in capacitors:
        if source.node in (a, b):
            raise NetworkError(f"{title}: line {line}: {name} sits on the source node; the source must reach the network through a resistor")
        grounded.append((node(a, line), node(b, line), value))
    if not source_resistors:
        raise NetworkError(f"{title}: line {source.line}: no resistor joins source {source.name} to the network")

    index = {name: number for number, name in enumerate(order)}
    network = Network(
        title, order,
        [(index[a], index[b], value) for a, b, value in network_resistors],
        [_capacitor(index, a, b, value) for a, b, value in grounded],
        source,
        [(index[name], value) for name, value, _ in source_resistors],
        lines)

    # floating nodes: none may lack a resistive path to the source
    reached = np.zeros(len(order), bool)
    neighbours = [[] for _ in order]
    for a, b, _ in network.resistors:
        neighbours[a].append(b)
        neighbours[b].append(a)
    stack = [name for name, _ in network.source_resistors]
    while stack:
        current = stack.pop()
        if not reached[current]:
            reached[current] = True
            stack.extend(neighbours[current])
    for number, name in enumerate(order):
        if not reached[number]:
            raise NetworkError(f"{title}: line {lines[name]}: node {name} has no resistive path to the source")
    if not network.capacitors:
        raise NetworkError(f"{title}: the network has no capacitor")
    return network


def _capacitor(index, a, b, value):
    """A capacitor as (node, node or None for ground, farads)."""
    if a is None:
        return index[b], None, value
    return index[a], index[b] if b is not None else None, value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"no deck {path}")
    return parse(path.read_text(), path.name)


# writing

def elements(network):
    """The network's R, C and source lines, as parse reads them back."""
    source = network.source
    if len(source.times) == 1:
        wave = f"dc {source.values[0]:.17g}"
    else:
        wave = "pwl(" + " ".join(f"{time:.17g} {value:.17g}" for time, value in zip(source.times, source.values)) + ")"
    lines = [f"{source.name} {source.node} 0 {wave}"]
    for number, (node, value) in enumerate(network.source_resistors):
        lines.append(f"rs{number} {source.node} {network.nodes[node]} {value:.17g}")
    for number, (a, b, value) in enumerate(network.resistors):
        lines.append(f"r{number} {network.nodes[a]} {network.nodes[b]} {value:.17g}")
    for number, (a, b, value) in enumerate(network.capacitors):
        lines.append(f"c{number} {network.nodes[a]} {network.nodes[b] if b is not None else 0} {value:.17g}")
    return lines


# generators

def drive(final, ramp):
    """A step (ramp 0) or a ramp from zero that starts at time zero."""
    if ramp < 0:
        raise NetworkError(f"a ramp of {ramp:g} s is negative")
    if ramp == 0:
        return Source("vin", "in", (0.0,), (final,), 0)
    return Source("vin", "in", (0.0, ramp), (0.0, final), 0)


def _network(title, parents, resistances, capacitances, source, source_resistance):
    """A tree from each node's parent (-1 for the driver node) and the resistance to it."""
    nodes = [f"n{number}" for number in range(len(parents))]
    if source_resistance <= 0:
        raise NetworkError(f"{title}: the source resistance must be positive, not {source_resistance:g}")
    resistors = [(number, parent, resistances[number]) for number, parent in enumerate(parents) if parent >= 0]
    capacitors = [(number, None, value) for number, value in enumerate(capacitances)]
    roots = [number for number, parent in enumerate(parents) if parent < 0]
    if roots != [0]:
        raise NetworkError(f"{title}: node n0 must be the only driver node")
    if min(resistances[1:], default=1.0) <= 0 or min(capacitances) <= 0:
        raise NetworkError(f"{title}: elements must be positive")
    return Network(title, nodes, resistors, capacitors, source, [(0, source_resistance)])


def uniform_ladder(title, nodes, resistance, capacitance, source, source_resistance, load=0.0):
    """nodes equal sections, with load added at the far end."""
    if nodes < 1:
        raise NetworkError(f"{title}: a ladder needs a node")
    capacitances = [capacitance] * nodes
    capacitances[-1] += load
    return _network(title, [number - 1 for number in range(nodes)], [0.0] + [resistance] * (nodes - 1),
                    capacitances, source, source_resistance)


def tapered_ladder(title, nodes, resistance, capacitance, taper, source, source_resistance, load=0.0):
    """A ladder whose width changes geometrically by taper from the driver to the far end.

    Resistance goes as one over the width, and capacitance as half area and half fringe.
    """
    if nodes < 2:
        raise NetworkError(f"{title}: a tapered ladder needs two nodes")
    widths = taper ** (np.arange(nodes) / (nodes - 1))
    capacitances = list(capacitance * (0.5 * widths + 0.5))
    capacitances[-1] += load
    return _network(title, [number - 1 for number in range(nodes)], [0.0] + list(resistance / widths[1:]),
                    capacitances, source, source_resistance)


def random_tree(title, nodes, seed, resistance, capacitance, source, source_resistance, load=0.0, branching=0.3):
    """A tree grown one node at a time with unequal branches: each new node continues the last one, or
    with chance branching starts a branch at an earlier node. Sections are drawn log-uniform over a
    factor of ten around resistance and capacitance, and every leaf carries load."""
    if nodes < 1:
        raise NetworkError(f"{title}: a tree needs a node")
    generator = np.random.default_rng(seed)
    parents = [-1]
    for number in range(1, nodes):
        parents.append(int(generator.integers(0, number)) if generator.random() < branching else number - 1)
    spread = np.exp(generator.uniform(np.log(1 / math.sqrt(10)), np.log(math.sqrt(10)), (2, nodes)))
    capacitances = capacitance * spread[1]
    children = set(parents)
    for number in range(nodes):
        if number not in children:
            capacitances[number] += load
    return _network(title, parents, [0.0] + list(resistance * spread[0][1:]), list(capacitances), source,
                    source_resistance)


def branches(title, sections, source):
    """One node for each (resistance, capacitance) in sections, fed from the source through the
    resistance and grounded through the capacitance, so that the branches share nothing but the source."""
    if not sections:
        raise NetworkError(f"{title}: a network of branches needs a branch")
    if min(value for section in sections for value in section) <= 0:
        raise NetworkError(f"{title}: elements must be positive")
    nodes = [f"n{number}" for number in range(len(sections))]
    capacitors = [(number, None, capacitance) for number, (_, capacitance) in enumerate(sections)]
    return Network(title, nodes, [], capacitors, source,
                   [(number, resistance) for number, (resistance, _) in enumerate(sections)])


def add_loops(network, loops, seed, resistance):
    """The network with loops more resistors between distinct nodes drawn with seed, which makes it a
    general network rather than a tree. Each is drawn log-uniform over a factor of ten around resistance."""
    if len(network.nodes) < 3 and loops:
        raise NetworkError(f"{network.title}: a loop needs three nodes")
    generator = np.random.default_rng(seed + 1)
    joined = {frozenset((a, b)) for a, b, _ in network.resistors}
    resistors = list(network.resistors)
    for _ in range(loops):
        for _ in range(DRAWS):
            a, b = (int(node) for node in generator.choice(len(network.nodes), 2, replace=False))
            if frozenset((a, b)) not in joined:
                break
        else:
            raise NetworkError(f"{network.title}: no pair of nodes left to join in {DRAWS} draws")
        joined.add(frozenset((a, b)))
        spread = math.exp(generator.uniform(math.log(1 / math.sqrt(10)), math.log(math.sqrt(10))))
        resistors.append((a, b, resistance * spread))
    return Network(network.title, list(network.nodes), resistors, list(network.capacitors), network.source,
                   list(network.source_resistors))
