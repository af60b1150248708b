"""Characterisation grids of the cells, in the Liberty units of the kit (ns, pF).

Written by `kuwirecalc refine CELL`: each grid starts from the kit's own index values for
the cell, and holds the points that refinement added where bilinear interpolation between
grid points missed its target at a simulated midpoint.
"""

GRIDS = {
    'sky130_fd_sc_hd__nand3_1': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 0.8629, 1.075, 1.288, 1.5],
        'loads': [0.0005, 0.0006972, 0.0008943, 0.00128858, 0.002305, 0.00332088, 0.00594, 0.00855846, 0.01531, 0.0220565, 0.03945, 0.0568433, 0.146494],
    },
}


class GridError(Exception):
    pass


def grid(cell, thresholds):
    """Slews and loads of a cell in seconds and farads."""
    if cell not in GRIDS:
        raise GridError(f"no committed grid for {cell}; run `kuwirecalc refine {cell}` first")
    entry = GRIDS[cell]
    return ([value * thresholds.time_unit for value in entry["slews"]],
            [value * thresholds.capacitance_unit for value in entry["loads"]])
