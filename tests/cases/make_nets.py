"""Writes tests/cases/nets.toml, the stage check's nets: CI's sample from one fixed seed and the
held-out nets after it from a second, so that the sample never changes when the held-out set grows.

Run from the repository's root: python tests/cases/make_nets.py
"""

import math
import random
from pathlib import Path

SEED = 30
HELD_OUT_SEED = 26
OUT = Path(__file__).with_name("nets.toml")
PER_DRIVER = 16
# per driver: zero-length nets, receiver-dominated nets, lines and trees
KINDS = ["zero"] * 2 + ["receivers"] * 3 + ["line"] * 6 + ["tree"] * 5

# the drivers that CI characterises afresh, their arcs and their largest characterised load in fF
DRIVERS = {
    "nand3_1": {"arcs": [("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")], "load": 293.0},
    "xor2_4": {"arcs": [(pin, sense) for pin in "AB" for sense in ("positive_unate", "negative_unate")],
               "load": 1758.0},
    "buf_8": {"arcs": [("A", "positive_unate")], "load": 5000.0},
}
RECEIVERS = {
    "nand3_1": ["A", "B", "C"], "a221oi_2": ["A1", "A2", "B1", "B2", "C1"], "mux2i_1": ["A0", "A1", "S"],
    "o2bb2a_1": ["A1_N", "A2_N", "B1", "B2"], "xor2_4": ["A", "B"], "buf_8": ["A"], "inv_1": ["A"],
    "nand2_1": ["A", "B"],
}
# the heaviest input pin of any receiver, in fF, which bounds a net's pin load from above
HEAVIEST_PIN = 9.0
LAYERS = {"li1": 200.0, "met1": 2000.0, "met2": 2000.0, "met3": 2000.0}
CAPACITANCE = {"li1": 0.094, "met1": 0.088, "met2": 0.081, "met3": 0.12}   # fF/um at twice minimum width, above
SLEWS = (12.0, 1200.0)      # ps, inside every driver's characterised slews
LOAD_SHARE = 0.8            # of the driver's largest characterised load that a net may put on it


def drawn_length(draw, layer, low=5.0):
    return round(math.exp(draw.uniform(math.log(low), math.log(LAYERS[layer]))))


def sinks(draw, fanout, ends):
    """fanout pins in groups of one receiver pin each, spread over the ends."""
    found, left = [], fanout
    while left:
        count = draw.randint(1, min(left, 4))
        cell = draw.choice(sorted(RECEIVERS))
        pin = draw.choice(RECEIVERS[cell])
        end = draw.choice(ends)
        found.append(f"{cell}:{pin}*{count}" + ("" if end == "trunk" else f"@{end}"))
        left -= count
    return found


def tree(draw, total, zero_branch):
    """A trunk and two or three branches of unequal lengths, leaving at the trunk's end or along it."""
    trunk = round(total * draw.uniform(0.2, 0.6))
    count = draw.choice((2, 3))
    shares = sorted(draw.uniform(0.1, 1.0) for _ in range(count))
    rest = total - trunk
    lengths = [round(rest * share / sum(shares)) for share in shares]
    lengths[-1] = rest - sum(lengths[:-1])
    if zero_branch:
        lengths = [0] + lengths[:-1] + [lengths[-1]]
        lengths[-1] = rest - sum(lengths[:-1])
    branches = []
    for index, length in enumerate(lengths):
        name = "abcd"[index]
        if zero_branch and index == 0:
            branches.append(f"{name}={length}um")
        elif draw.random() < 0.5 and trunk > 2:
            branches.append(f"{name}={length}um@{draw.randint(1, trunk - 1)}um")
        else:
            branches.append(f"{name}={length}um")
    return trunk, branches


def net(draw, name, driver, kind, zero_branch):
    pin, sense = draw.choice(DRIVERS[driver]["arcs"])
    slew = round(math.exp(draw.uniform(math.log(SLEWS[0]), math.log(SLEWS[1]))), 1)
    entry = {"name": name, "driver": driver, "pin": pin, "sense": sense, "input_slew": f"{slew}ps"}
    while True:
        if kind == "zero":
            layer, total, fanout = draw.choice(sorted(LAYERS)), 0, draw.randint(1, 16)
        elif kind == "receivers":
            layer, total, fanout = draw.choice(("li1", "met1")), draw.randint(3, 40), draw.randint(6, 16)
        else:
            layer = draw.choice(sorted(LAYERS))
            total, fanout = drawn_length(draw, layer, 20.0), draw.randint(1, 16)
        load = CAPACITANCE[layer] * total + HEAVIEST_PIN * fanout
        if load <= LOAD_SHARE * DRIVERS[driver]["load"]:
            break
    entry.update({"layer": layer, "length": f"{total}um"})
    ends = ["trunk"]
    if kind == "tree":
        trunk, branches = tree(draw, total, zero_branch)
        entry.update({"trunk": f"{trunk}um", "branches": branches})
        ends = [text.split("=")[0] for text in branches]
        if zero_branch:
            # the zero-length branch must carry a pin, which must sit at the trunk's end
            fanout = max(fanout, 2)
    entry["fanout"] = sinks(draw, fanout, ends)
    if zero_branch and not any(text.endswith("@a") for text in entry["fanout"]):
        entry["fanout"][0] = entry["fanout"][0].split("@")[0] + "@a"
    return entry


# Every arc of every cell of the specification drives the held-out nets, each arc the same kinds.
HELD_OUT_DRIVERS = {
    "nand3_1": {"arcs": [(pin, "negative_unate") for pin in "ABC"], "load": 293.0},
    "a221oi_2": {"arcs": [(pin, "negative_unate") for pin in ("A1", "A2", "B1", "B2", "C1")], "load": 1538.2},
    "mux2i_1": {"arcs": [("A0", "negative_unate"), ("A1", "negative_unate"), ("S", "positive_unate"),
                         ("S", "negative_unate")], "load": 549.4},
    "o2bb2a_1": {"arcs": [("A1_N", "negative_unate"), ("A2_N", "negative_unate"), ("B1", "positive_unate"),
                          ("B2", "positive_unate")], "load": 156.6},
    "xor2_4": {"arcs": [(pin, sense) for pin in "AB" for sense in ("positive_unate", "negative_unate")],
               "load": 1757.9},
    "buf_8": {"arcs": [("A", "positive_unate")], "load": 5000.0},
    "inv_1": {"arcs": [("A", "negative_unate")], "load": 725.1},
    "nand2_1": {"arcs": [(pin, "negative_unate") for pin in "AB"], "load": 666.5},
}
HELD_OUT_KINDS = ["zero", "receivers", "short", "long", "line", "tree", "tree"]
# The input slew grid of the library's tables in ps. buf_8 has its own, and a221oi_2's has one more
# point, 374.4 ps, which no held-out slew of a221oi_2 lies near.
GRID = (10.0, 23.1, 53.1, 87.8, 122.5, 202.4, 282.3, 466.5, 650.7, 862.9, 1075.0, 1288.0, 1500.0)
BUF_GRID = (10.0, 28.2, 79.4, 151.5, 223.6, 426.8, 630.0, 1202.0)
LONG = (200.0, 2000.0)      # um, the held-out long lines on a metal layer


def between_grid(draw, grid):
    """An input slew inside one interval of the grid, a fifth or more of the interval away from its points."""
    index = draw.randrange(len(grid) - 1)
    share = draw.uniform(0.2, 0.8)
    return round(math.exp(math.log(grid[index]) + share * math.log(grid[index + 1] / grid[index])), 1)


def held_out_net(draw, name, driver, arc, kind):
    pin, sense = arc
    slew = between_grid(draw, BUF_GRID if driver == "buf_8" else GRID)
    entry = {"name": name, "driver": driver, "pin": pin, "sense": sense, "input_slew": f"{slew}ps"}
    limit = LOAD_SHARE * HELD_OUT_DRIVERS[driver]["load"]
    while True:
        if kind == "zero":
            layer, total, fanout = draw.choice(sorted(LAYERS)), 0, draw.randint(1, 16)
        elif kind == "receivers":
            layer, total, fanout = draw.choice(("li1", "met1")), draw.randint(3, 40), draw.randint(8, 16)
        elif kind == "short":
            layer, total, fanout = "li1", drawn_length(draw, "li1", 20.0), draw.randint(1, 16)
        elif kind == "long":
            layer = draw.choice(("met1", "met2", "met3"))
            total = round(math.exp(draw.uniform(math.log(LONG[0]), math.log(LONG[1]))))
            fanout = draw.randint(1, 16)
        else:
            layer = draw.choice(sorted(LAYERS))
            total, fanout = drawn_length(draw, layer, 20.0), draw.randint(1, 16)
        if CAPACITANCE[layer] * total + HEAVIEST_PIN * fanout <= limit:
            break
    entry.update({"layer": layer, "length": f"{total}um"})
    ends = ["trunk"]
    if kind == "tree":
        trunk, branches = tree(draw, total, False)
        entry.update({"trunk": f"{trunk}um", "branches": branches})
        ends = [text.split("=")[0] for text in branches]
    entry["fanout"] = sinks(draw, fanout, ends)
    return entry


def value(item):
    if isinstance(item, list):
        return "[" + ", ".join(f'"{text}"' for text in item) + "]"
    return f'"{item}"'


def main():
    draw = random.Random(SEED)
    lines = ["# The stage check's first set of nets (kuwirecalc stage-check, make stage-check). Generated by",
             f"# tests/cases/make_nets.py from seed {SEED}; edit the generator, not this file.",
             "# Each net is a driver arc at an input slew, a wire on a layer of a length (a line with every sink at",
             "# its end, or a trunk and named branches, each at the trunk's end or at a place along it) and its",
             "# sinks as cell:pin*count@branch. Per driver there are two zero-length nets, three nets that the",
             "# receivers dominate, six lines and five trees, one of them with a zero-length branch at its trunk's end."]
    number = 0
    for driver in DRIVERS:
        kinds = list(KINDS)
        draw.shuffle(kinds)
        zero_done = False
        for kind in kinds:
            number += 1
            zero_branch = kind == "tree" and not zero_done
            zero_done |= zero_branch
            entry = net(draw, f"n{number:02d}", driver, kind, zero_branch)
            lines += ["", "[[net]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    sample = number

    # held-out nets, never part of CI's gate
    draw = random.Random(HELD_OUT_SEED)
    lines += ["", f"# The held-out nets (kuwirecalc stage-check --held-out, make stage), from seed {HELD_OUT_SEED}. Every arc of",
              f"# every cell drives {len(HELD_OUT_KINDS)} of them: a zero-length net, a net that its receivers dominate, a line of",
              "# li1, a long line of metal, a line on any layer and two trees. Each input slew lies between two",
              "# points of the driver's slew grid."]
    for driver, facts in HELD_OUT_DRIVERS.items():
        for arc in facts["arcs"]:
            kinds = list(HELD_OUT_KINDS)
            draw.shuffle(kinds)
            for kind in kinds:
                number += 1
                entry = held_out_net(draw, f"n{number:02d}", driver, arc, kind)
                lines += ["", "[[held_out]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {sample} nets of CI's sample and {number - sample} held-out nets to {OUT}")


if __name__ == "__main__":
    main()
