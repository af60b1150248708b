"""Characterisation grids of the cells, in the Liberty units of the kit (ns, pF).

Written by `kuwirecalc refine CELL`: each grid starts from the kit's own index values for
the cell, and holds the points that refinement added where bilinear interpolation between
grid points missed its target at a simulated midpoint. Its loads then double past the last
until the straight extension of the last interval holds at twice the last load, which
`kuwirecalc refine CELL --extend-only` adds to a committed grid.
"""

GRIDS = {
    'sky130_fd_sc_hd__a221oi_2': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.3744, 0.4665, 0.650743, 0.8629, 1.075, 1.288, 1.5],
        'loads': [0.0005, 0.00120123, 0.002044, 0.0028859, 0.003898, 0.00491, 0.00693327, 0.0118, 0.0166569, 0.02834, 0.0400175, 0.06808, 0.0961403, 0.192281, 0.384562, 0.769124, 1.53825],
    },
    'sky130_fd_sc_hd__buf_8': {
        'slews': [0.01, 0.0281727, 0.0793701, 0.1515, 0.223607, 0.4268, 0.629961, 1.202, 1.77477, 2.581, 3.387, 4.194, 4.597, 5.0],
        'loads': [0.0005, 0.00232079, 0.006546, 0.0107722, 0.01568, 0.02058, 0.03039, 0.05, 0.0955, 0.141, 0.232079, 0.6546, 1.07722, 5.0],
    },
    'sky130_fd_sc_hd__inv_1': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 0.8629, 1.075, 1.5],
        'loads': [0.0005, 0.0009176, 0.00133517, 0.001893, 0.00245, 0.003008, 0.00356533, 0.005054, 0.006543, 0.00952062, 0.01747, 0.0254232, 0.04666, 0.0678883, 0.1246, 0.181284, 0.362568, 0.725136],
    },
    'sky130_fd_sc_hd__mux2i_1': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 0.8629, 1.075, 1.288, 1.5],
        'loads': [0.0005, 0.00113573, 0.001858, 0.00257976, 0.0058598, 0.009585, 0.0133103, 0.0302337, 0.04945, 0.0686745, 0.137349, 0.274698, 0.549396],
    },
    'sky130_fd_sc_hd__nand2_1': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 0.8629, 1.075, 1.5],
        'loads': [0.0005, 0.0009083, 0.00131655, 0.001854, 0.002392, 0.00346659, 0.006297, 0.00912787, 0.01658, 0.0240345, 0.04366, 0.0632852, 0.166636, 0.333272, 0.666544],
    },
    'sky130_fd_sc_hd__nand3_1': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 0.8629, 1.075, 1.288, 1.5],
        'loads': [0.0005, 0.0006972, 0.0008943, 0.00128858, 0.002305, 0.00332088, 0.00594, 0.00855846, 0.01531, 0.0220565, 0.03945, 0.0568433, 0.146494, 0.292988],
    },
    'sky130_fd_sc_hd__o2bb2a_1': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5],
        'loads': [0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565],
    },
    'sky130_fd_sc_hd__xor2_4': {
        'slews': [0.01, 0.0230506, 0.0531329, 0.0878, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 0.8629, 1.075, 1.5],
        'loads': [0.0005, 0.00137866, 0.00380143, 0.007142, 0.0104818, 0.01969, 0.0289018, 0.0543, 0.0796918, 0.1497, 0.219736, 0.439472, 0.878944, 1.75789],
    },
}

# CPU seconds of one transient over those of one model load (6.8 CPU s), per netlist kind and cell,
# from the unit results of `kuwirecalc characterise` on every cell at tt, two transients a point. The
# plain kind keeps its output edges for the current source and steps at a 50th of the output slew
# (a221oi_2 at a hundredth), and the extracted kind at a 25th. characterise.slew_groups splits a unit
# by input slew from these; a cell without a figure is never split.
COSTS = {
    'plain': {
        'sky130_fd_sc_hd__a221oi_2': 0.045,
        'sky130_fd_sc_hd__buf_8': 0.047,
        'sky130_fd_sc_hd__inv_1': 0.003,
        'sky130_fd_sc_hd__mux2i_1': 0.012,
        'sky130_fd_sc_hd__nand2_1': 0.003,
        'sky130_fd_sc_hd__nand3_1': 0.002,
        'sky130_fd_sc_hd__o2bb2a_1': 0.021,
        'sky130_fd_sc_hd__xor2_4': 0.051,
    },
    'extracted': {
        'sky130_fd_sc_hd__a221oi_2': 0.016,
        'sky130_fd_sc_hd__buf_8': 0.025,
        'sky130_fd_sc_hd__inv_1': 0.003,
        'sky130_fd_sc_hd__mux2i_1': 0.009,
        'sky130_fd_sc_hd__nand2_1': 0.003,
        'sky130_fd_sc_hd__nand3_1': 0.003,
        'sky130_fd_sc_hd__o2bb2a_1': 0.017,
        'sky130_fd_sc_hd__xor2_4': 0.032,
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
