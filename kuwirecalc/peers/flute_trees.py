# OpenROAD runs this file as `openroad -python flute_trees.py PINS LENGTHS`; it must not import kuwirecalc,
# because OpenROAD's Python has none of the project's packages.

import json
import sys

from openroad import Design, Tech


def main(pins_path, lengths_path):
    job = json.load(open(pins_path))

    # Tech must stay referenced, because a Design whose Tech was collected crashes in its Steiner builder.
    tech = Tech()
    design = Design(tech)
    builder = design.getSteinerTreeBuilder()

    # every fanout of every draw, the driver first
    found = {}
    for block in job["blocks"]:
        draws = []
        for xs, ys in zip(block["xs"], block["ys"]):
            draws.append([builder.makeSteinerTree(xs[:fanout + 1], ys[:fanout + 1], 0, 0.0).length
                          for fanout in job["fanouts"]])
        found[block["name"]] = draws

    with open(lengths_path, "w") as out:
        json.dump({"version": 1, "lengths": found}, out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
