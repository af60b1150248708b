"""Cell logic from the Liberty function: arcs, their senses and side states."""

from dataclasses import dataclass, field
from itertools import product

from liberty.types import parse_boolean_function


class LogicError(Exception):
    pass


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.pin}->{self.output} {self.sense}"


def evaluate(function, levels):
    expression = parse_boolean_function(function) if isinstance(function, str) else function
    missing = {str(symbol) for symbol in expression.free_symbols} - set(levels)
    if missing:
        raise LogicError(f"function {function} names {', '.join(sorted(missing))}, which are not inputs")
    return bool(expression.subs({symbol: bool(levels[str(symbol)]) for symbol in expression.free_symbols}))


def arcs(inputs, functions):
    """Every timing arc: for each input and output, the side states that make the output follow
    the input, grouped by sense, as a positive and a negative unate arc where both occur."""
    found = []
    for output, function in functions.items():
        expression = parse_boolean_function(function)
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            by_sense = {"positive_unate": [], "negative_unate": []}
            for values in product((0, 1), repeat=len(others)):
                state = dict(zip(others, values))
                low = evaluate(expression, {**state, pin: 0})
                high = evaluate(expression, {**state, pin: 1})
                if low != high:
                    by_sense["positive_unate" if high else "negative_unate"].append(state)
            for sense, states in by_sense.items():
                if states:
                    found.append(Arc(pin, output, sense, states))
    return found
