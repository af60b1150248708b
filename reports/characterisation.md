# Characterisation of the cells

This report covers the eight cells of the library at tt_025C_1v80, on the kit's plain SPICE netlists
and on our Magic extraction of the kit's layout. Every figure below comes from the commands named
with it, run on this project's own ngspice sessions.

## Method

Each arc and side state of a cell at one corner with one netlist kind is one work unit, and each
unit is one ngspice session that loads the device models once. Every grid point takes two
transients, one for the switching input's rise and one for its fall, and each starts from the DC
operating point before its edge. The side pins sit at the levels that make the arc sensitive, every
such side state is simulated at every grid point, and each table entry is the slowest side state's.
xor2_4's arcs and the select of mux2i_1 are split by side state into a positive and a negative
unate arc each. Thresholds, the slew derate and the units are read from the kit's Liberty header of
the same corner.

| cell | arcs | side states |
|---|---|---|
| nand3_1 | 3 | 3 |
| a221oi_2 | 5 | 21 |
| mux2i_1 | 4 | 6 |
| o2bb2a_1 | 4 | 12 |
| xor2_4 | 4 | 4 |
| buf_8 | 1 | 1 |
| inv_1 | 1 | 1 |
| nand2_1 | 2 | 2 |

The side levels are deck parameters, which ngspice applies only at a `reset`, so a unit resets once
when it sets its side state. Between its transients only the load capacitors and the switching
input's PWL change, and they are altered in place. The largest step, which is also the print step,
is a 25th of the faster output slew at the next smaller load of the same input slew, and at least
0.5 ps. At the first load of each slew only the input ramp is known, so the step there is held to
5 ps and to a 25th of the faster output slew at the first load of the next faster slew. The hold
after each edge follows the next smaller load at the same slew: its settling after the ramp with a
margin of a quarter, and no less than four of its slower output slews, grown in proportion to the
load. A hold that proves short is doubled and the transient is run again.

Until this rule, one transient ramped the input up and then down, and its second edge started from
whatever the hold had left on the cell's internal nodes. On a221oi_2's A1 arc at a 1.29 ns input
into its first load, the rise slew of that second edge moved from 158.7 ps after a hold of 1 ns to
153.5 ps after 16 ns and 151.2 ps after 64 ns, while the same edge from its own DC operating point
does not depend on the hold (`tests/test_units.py`).

## Netlists

The plain netlist is the kit's subcircuit as its SPICE file gives it. The extracted netlist is
written by `tcl/extract_cell.tcl`, which has Magic extract the kit's layout in the `ngspice()` style
with coupling and substrate capacitance, `ext2spice cthresh 0` and no resistance. Before an extracted
netlist is characterised, its transistors are compared with those of the plain netlist, grouped by
model, gate, channel nets, bulk and length with their widths summed. All eight cells agree group for
group (`kuwirecalc netlists --kind extracted`), because the kit's SPICE carries Magic's names for the
internal nets.

## Grids

The grid of each cell starts from the kit's index for that cell. `kuwirecalc refine CELL`
simulates the centre of every grid cell and the midpoint of every grid edge on the plain netlist,
and splits each interval where bilinear interpolation misses half of the bound of 5% or 2 ps. The
half is our own margin, because sign-off picks its own points between grid values. Both netlist
kinds use the grids in `kuwirecalc/cells/grids.py` that this gives.

| cell | round | grid | worst midpoint, share of the bound | where |
|---|---|---|---|---|
| nand3_1 | 1 | 7 by 7 (the kit's) | 1.68 | A to Y cell_fall, 1.075 ns, 0.894 fF |
| nand3_1 | 2 | 11 by 11 | 0.72 | A to Y cell_fall, 1.288 ns, 0.894 fF |
| nand3_1 | 3 | 12 by 12 | 0.53 | A to Y cell_fall, 0.863 ns, 0.697 fF |
| nand3_1 | 4 | 13 by 13 | 0.42 | A to Y rise_transition, 1.5 ns, 101.7 fF |
| a221oi_2 | 1 | 7 by 7 (the kit's) | 2.19 | C1 to Y cell_fall, 1.075 ns, 4.91 fF |
| a221oi_2 | 2 | 11 by 11 | 0.83 | C1 to Y cell_fall, 0.863 ns, 2.044 fF |
| a221oi_2 | 3 | 14 by 13 | 0.37 | C1 to Y cell_fall, 1.394 ns, 9.367 fF |
| mux2i_1 | 1 | 7 by 7 (the kit's) | 1.27 | A0 to Y cell_fall, 1.075 ns, 0.5 fF |
| mux2i_1 | 2 | 11 by 8 | 0.60 | A0 to Y cell_fall, 0.863 ns, 21.77 fF |
| mux2i_1 | 3 | 13 by 10 | 0.46 | A1 to Y cell_fall, 1.394 ns, 21.77 fF |
| o2bb2a_1 | 1 | 7 by 7 (the kit's) | 0.86 | B2 to X cell_rise, 1.075 ns, 0.902 fF |
| o2bb2a_1 | 2 | 9 by 7 | 0.41 | B2 to X fall_transition, 0.374 ns, 1.303 fF |
| xor2_4 | 1 | 7 by 7 (the kit's) | 1.55 | B to X cell_fall, 1.075 ns, 0.5 fF |
| xor2_4 | 2 | 11 by 10 | 0.55 | B to X cell_fall, 0.863 ns, 7.142 fF |
| xor2_4 | 3 | 12 by 11 | 0.38 | B to X cell_fall, 0.374 ns, 41.6 fF |
| buf_8 | 1 | 7 by 7 (the kit's) | 4.18 | A to X cell_rise, 3.387 ns, 0.5 fF |
| buf_8 | 2 | 11 by 11 | 1.39 | A to X cell_rise, 5 ns, 20.58 fF |
| buf_8 | 3 | 13 by 13 | 0.57 | A to X cell_rise, 4.597 ns, 15.68 fF |
| buf_8 | 4 | 14 by 14 | 0.48 | A to X cell_rise, 0.916 ns, 4.433 fF |
| inv_1 | 1 | 7 by 7 (the kit's) | 3.29 | A to Y cell_fall, 1.075 ns, 2.45 fF |
| inv_1 | 2 | 10 by 13 | 1.00 | A to Y cell_fall, 0.863 ns, 1.893 fF |
| inv_1 | 3 | 12 by 16 | 0.48 | A to Y cell_fall, 1.288 ns, 13.5 fF |
| nand2_1 | 1 | 7 by 7 (the kit's) | 1.98 | B to Y cell_fall, 1.075 ns, 0.908 fF |
| nand2_1 | 2 | 10 by 12 | 0.73 | A to Y cell_fall, 1.288 ns, 1.854 fF |
| nand2_1 | 3 | 12 by 13 | 0.49 | A to Y cell_fall, 1.5 ns, 115 fF |

The largest misses of the kit's own grids lie at slow input ramps and small loads, where the
output switches while the input is still moving.

Past the kit's last load, `kuwirecalc refine CELL --extend-only` doubles the last load until the
straight extension of the last interval holds within half the bound at twice the last load, in every
table at every grid slew. Liberty readers and our driver model extend a table past its last load
along that interval, and the driver playback runs at twice the last load. At the kit's own last
loads the extension missed in six of the eight cells, always at the 1.5 ns input slew, because a
slow input still shapes the output there. Each round simulates the loads from the one before the
kit's last up to the probe in one session per group of slews. The midpoints of the added intervals
were not simulated. Interpolation there is checked by sign-off's arcs check, which picks its own
points between grid values, and by the driver playback 60% of the way into the last interval.
a221oi_2's four added loads were characterised later than the other cells' loads, because its 21
side states on them took about an hour and a half of one session per netlist kind.

| cell | kit's last load (pF) | loads added (pF) | worst extension at each round, share of the bound | where, at the 1.5 ns slew |
|---|---|---|---|---|
| nand3_1 | 0.146 | 0.293 | 1.38, 0.24 | A to Y fall_transition |
| a221oi_2 | 0.0961 | 0.192, 0.385, 0.769, 1.54 | 2.20, 2.75, 1.71, 1.12, 0.11 | C1 to Y cell_fall, then fall_transition |
| mux2i_1 | 0.0687 | 0.137, 0.275, 0.549 | 1.86, 1.50, 0.84, 0.19 | A0 to Y cell_fall, then A1 to Y fall_transition |
| o2bb2a_1 | 0.157 | none | 0.23 | B1 to X fall_transition |
| xor2_4 | 0.220 | 0.439, 0.879, 1.76 | 2.01, 1.67, 1.14, 0.16 | B to X cell_fall, then fall_transition |
| buf_8 | 5.0 | none | 0.04 (at 5 ns) | A to X fall_transition |
| inv_1 | 0.181 | 0.363, 0.725 | 1.50, 1.22, 0.15 | A to Y fall_transition |
| nand2_1 | 0.167 | 0.333, 0.667 | 1.61, 0.53, 0.01 | A to Y fall_transition, then B to Y cell_fall |

## Cost

Each unit below was run by `make -j2 lib CELLS="..."`, which runs `kuwirecalc characterise` for both
kinds side by side, while the load extensions of other cells shared the eight cores. The CPU seconds
carry the noise of that load. buf_8, whose grid did not change, ran the same 210 transients in
220.5 CPU s in an earlier and quieter run and in 577.5 CPU s here, so these figures are about 2.6
times what a quiet machine gives. Each unit loaded the device models once, and no transient had to
be run again with a shorter step. a221oi_2's row is from a later `make -j2 lib CELLS=a221oi_2` on its
extended grid, while the receiver runs and checks shared the same cores.

| cell | transients | plain, CPU seconds | extracted, CPU seconds |
|---|---|---|---|
| nand3_1 | 546 | 164.9 | 168.2 |
| a221oi_2 | 4998 | 5574.3 | 6335.0 |
| mux2i_1 | 1014 | 578.2 | 669.8 |
| o2bb2a_1 | 756 | 661.8 | 750.7 |
| xor2_4 | 672 | 1957.1 | 2032.4 |
| buf_8 | 210 | 577.5 | 537.0 |
| inv_1 | 216 | 51.9 | 50.2 |
| nand2_1 | 360 | 86.7 | 90.4 |

The cost of a transient grows with the number of devices and with the settling time of the largest
load. xor2_4 has 40 transistors and loads up to 1.76 pF, and buf_8's loads reach 5 pF, so their
outputs take tens of nanoseconds to settle. a221oi_2 costs most, because each of its 21 side states
covers every point of its grid.

## Sign-off

`signoff run signoff/hd_plain.toml` and `signoff run signoff/hd_extracted.toml` pass liberty, logic
and arcs for all eight cells at tt_025C_1v80. Both end with SIGNOFF OPEN, because the ss and ff
corners stand on `signoff/pending`. The medians of the reference check against the kit's tables, and
their split by cell and arc, are in `reports/reference.md`. The planted buf_8 pull-down fault is
caught by the arcs item of buf_8's A to X fall delay, and by the comparison of the extracted devices
with the damaged plain netlist.
