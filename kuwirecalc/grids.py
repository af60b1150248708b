"""Characterisation grids of the cells, in the Liberty units of the kit (ns, pF).

Written by `kuwirecalc refine CELL`: each grid starts from the kit's own index values for
the cell, and holds the points that refinement added where bilinear interpolation between
grid points missed its target at a simulated midpoint.
"""

GRIDS = {
    'sky130_fd_sc_hd__buf_8': {
        'slews': [0.01, 0.0281727, 0.0793701, 0.1515, 0.223607, 0.4268, 0.629961, 1.202, 1.77477, 2.581, 3.387, 4.194, 4.597, 5.0],
        'loads': [0.0005, 0.00232079, 0.006546, 0.0107722, 0.01568, 0.02058, 0.03039, 0.05, 0.0955, 0.141, 0.232079, 0.6546, 1.07722, 5.0],
    },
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
