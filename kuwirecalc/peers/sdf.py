"""SDF (IEEE 1497, version 3.0) of a design's cell arcs and interconnects, from our stage solves."""

import math
from dataclasses import dataclass

TIMESCALES = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
DIGITS = 4                # decimals of a value in the time scale


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class Iopath:
    """One cell arc: the delay from the input's threshold to the output pin's, for each output edge;
    an edge that is not given is written as an empty value."""
    instance: str
    cell: str
    input: str
    output: str
    rise: object          # s or None
    fall: object


@dataclass(frozen=True)
class Interconnect:
    """The wire's delay from the driver's output pin to one sink pin, as instance/pin, for each edge."""
    source: str
    sink: str
    rise: object
    fall: object


def _value(value, scale, where):
    if value is None:
        return "()"
    if not math.isfinite(value):
        raise SdfError(f"{where}: delay {value!r} is not finite")
    text = f"{value / scale:.{DIGITS}f}"
    return f"({text}:{text}:{text})"


def text(design, iopaths, interconnects, timescale="1ps"):
    """The SDF of one design. Every interconnect sits in the top cell, and every arc in its instance's
    cell, one IOPATH for each arc with its rise and fall."""
    if timescale not in TIMESCALES:
        raise SdfError(f"time scale {timescale!r} is not one of {', '.join(TIMESCALES)}")
    scale = TIMESCALES[timescale]
    if not iopaths and not interconnects:
        raise SdfError(f"{design}: no delay to write")
    keys = [(entry.instance, entry.input, entry.output) for entry in iopaths]
    if len(set(keys)) != len(keys):
        raise SdfError(f"{design}: an arc is written twice")
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "kuwirecalc")',
             '  (PROGRAM "kuwirecalc paths")', '  (VERSION "1")', "  (DIVIDER /)", f"  (TIMESCALE {timescale})"]

    # the interconnects
    if interconnects:
        lines += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        for entry in interconnects:
            where = f"{entry.source} to {entry.sink}"
            lines.append(f"        (INTERCONNECT {entry.source} {entry.sink} {_value(entry.rise, scale, where)} "
                         f"{_value(entry.fall, scale, where)})")
        lines += ["      )", "    )", "  )"]

    # the cell arcs, one cell entry for each instance
    instances = {}
    for entry in iopaths:
        instances.setdefault((entry.instance, entry.cell), []).append(entry)
    for (instance, cell), entries in instances.items():
        lines += ["  (CELL", f'    (CELLTYPE "{cell}")', f"    (INSTANCE {instance})", "    (DELAY", "      (ABSOLUTE"]
        for entry in entries:
            where = f"{instance} {entry.input} to {entry.output}"
            lines.append(f"        (IOPATH {entry.input} {entry.output} {_value(entry.rise, scale, where)} "
                         f"{_value(entry.fall, scale, where)})")
        lines += ["      )", "    )", "  )"]
    return "\n".join(lines + [")", ""])
