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
0.5 ps. Where characterisation keeps the output edges for the current-source driver, which is the
plain kind, the step is a 50th of that slew, and a hundredth for a221oi_2, because the driver
differentiates the edges. At the first load of each slew only the input ramp is known, so the step there is held to
5 ps and to a 25th of the faster output slew at the first load of the next faster slew. The hold
after each edge follows the next smaller load at the same slew: its settling after the ramp with a
margin of a quarter, and no less than four of its slower output slews, grown in proportion to the
load. A hold that proves short is doubled and the transient is run again.

Until this rule, one transient ramped the input up and then down, and its second edge started from
whatever the hold had left on the cell's internal nodes. On a221oi_2's A1 arc at a 1.29 ns input
into its first load, the rise slew of that second edge moved from 158.7 ps after a hold of 1 ns to
153.5 ps after 16 ns and 151.2 ps after 64 ns, while the same edge from its own DC operating point
does not depend on the hold (`tests/test_units.py`).

## Step rule

The step rule was chosen by its error on the whole grid of every cell in both kinds, against the tables
that the rule replaced, which were made with a largest step of a hundredth of the output slew. Those
tables made their second edge after a hold, so only the edge that the input's rise makes was run the
same way before and after, from the DC operating point, and the comparison takes that edge's delay and
slew tables alone. `kuwirecalc drift --rising-input --committed OLD --fresh lib/KIND/tt_025C_1v80`
gave the worst entry of each cell as a share of the rebuilt tolerance of 1% or 0.5 ps, where OLD holds
the fragments of the commit before the regeneration.

| cell | entries a kind | plain, worst share | extracted, worst share | where, plain |
|---|---|---|---|---|
| nand3_1 | 1092 | 0.33 | 0.23 | C->Y fall_transition, slew 7, load 1 |
| a221oi_2 | 2380 | 0.87 | 0.83 | C1->Y cell_fall, slew 14, load 2 |
| mux2i_1 | 1352 | 0.35 | 0.32 | S->Y fall_transition, slew 7, load 1 |
| o2bb2a_1 | 504 | 1.15 | 0.64 | B1->X rise_transition, slew 6, load 1 |
| xor2_4 | 1344 | 0.75 | 0.42 | B->X rise_transition, slew 7, load 1 |
| buf_8 | 392 | 1.11 | 0.75 | A->X rise_transition, slew 6, load 1 |
| inv_1 | 432 | 0.26 | 0.18 | A->Y fall_transition, slew 7, load 1 |
| nand2_1 | 720 | 0.27 | 0.20 | A->Y fall_transition, slew 7, load 1 |

Three entries of the 8216 of the plain kind and none of the extracted kind lie past the tolerance,
all at a cell's first load, where the old rule held the step to 5 ps against output slews of 20 ps and less.
To tell which side was off, `kuwirecalc drift --reference 3` simulated each cell's three worst entries
of each kind again with steps sixteen times finer. Against that reference the old figure was off by up
to 1.17 of the tolerance (o2bb2a_1 B1->X rise_transition, slew 6, load 1) and the new one by up to 0.91
(a221oi_2 C1->Y cell_fall at the 1.5 ns slew, where the delay is near zero and the 0.5 ps floor
applies). Every one of the 48 entries that were simulated again lies within the tolerance of the new
rule. A share of a 25th is four times the old step, and the worst entry of the new rule is already at
0.91 of the tolerance, so no coarser share was tried.

The tables hold at a 25th, but the current-source driver does not, because it takes the cell's current
from the slope of the kept edges. With the plain kind at a 25th, current-source playback of all eight
cells (`kuwirecalc playback --model current`) missed 19 of 3060 gated figures, up to -11.9% in delay
on a221oi_2's A1->Y fall at a 154 ps input into 200 um of li1 and +33% in slew on mux2i_1's S->Y
fall, and the stage check put xor2_4's A->X fall on net n25 5.4% early. With xor2_4's edges kept at a
hundredth, the same stage came out at 107.3 ps against ngspice's 107.9 ps, as it did with the edges
of the old rule. The comparison above was made with both kinds at a 25th.

Those edges were resampled by straight lines between ngspice's points, whose slope jumps at every
point. A kept edge is now resampled on a cubic spline through the points, which holds the slope of a
logistic edge printed at a 25th of its 20% to 80% time to 0.01% of its peak, against 1.9% for the
straight lines (`tests/test_characterise.py`). With the spline, current-source playback of all eight
cells missed 9 of the 2992 gated figures at a 25th and 1 at a 50th. That one was a221oi_2's C1->Y
fall into 200 um of li1 at a 154 ps input, 5.05% early. At a 50th the worst share of the bound of
every other arc and edge moved by less than 0.1 from the run at a hundredth, except a221oi_2's A1->Y
and A2->Y falls (0.79 to 0.95 and 1.10 to 1.38). So the plain kind keeps its edges at a 50th, and
a221oi_2, whose stacked pull-down is the most sensitive to the step, at a hundredth (`FINER_KEPT` in
`kuwirecalc/cells/characterise.py`). The extracted kind, which keeps no edges, takes a 25th. The
plain tables at a 50th lay within 0.18 of the rebuilt tolerance of the tables at a hundredth, at
a221oi_2's C1->Y cell_fall (`kuwirecalc drift`).

The edge that the input's fall makes moved further, by up to 7.9% (a221oi_2 A1->Y cell_rise at the
first slew and load), because it now starts from the DC operating point rather than from what the hold
left. Sign-off simulates each edge from its own start. On a221oi_2, xor2_4 and mux2i_1,
`signoff run --only arcs` on a library of the old tables and on one of the new gave errors whose
median fell from 0.058 to 0.032 of the bound of 5% or 2 ps and whose largest fell from 1.29 to 0.30 of
it, over the same 114 items. The old tables had put a221oi_2's A2->Y rise delay at a 558.6 ps input
into 0.85 fF at 317.6 ps, against 332.2 ps in sign-off's ngspice and 331.5 ps in the new table.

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

The committed plain fragments were written by `make lib-plain` (`kuwirecalc characterise --kind
plain` on all eight cells) pinned to six cores while other work ran on the machine's other two, and
the extracted fragments by `kuwirecalc characterise --kind extracted` on six or eight cores that
other work shared (load averages of 12 to 19). The plain kind keeps its output edges and steps at a
50th of the output slew, a221oi_2 at a hundredth, and the extracted kind at a 25th. Each unit loaded
the device models once, and no transient had to be run again with a shorter step. The receiver runs
are not counted here.

| cell | transients a kind | plain units | plain, CPU s | longest plain unit, CPU s | extracted, CPU s |
|---|---|---|---|---|---|
| nand3_1 | 1092 | 3 | 57.3 | 19.8 | 40.8 |
| a221oi_2 | 9996 | 42 | 2634.2 | 73.8 | 1259.1 |
| mux2i_1 | 2028 | 6 | 157.2 | 29.2 | 164.3 |
| o2bb2a_1 | 1512 | 12 | 235.5 | 22.3 | 258.9 |
| xor2_4 | 1344 | 4 | 400.2 | 123.3 | 323.0 |
| buf_8 | 392 | 1 | 98.2 | 98.2 | 74.6 |
| inv_1 | 432 | 1 | 12.2 | 12.2 | 14.1 |
| nand2_1 | 720 | 2 | 24.6 | 12.6 | 29.5 |

At a hundredth the plain kind had cost 84.4 CPU s for nand3_1, 853.3 for xor2_4 and 233.6 for buf_8,
the three cells that CI rebuilds, so the 50th takes about half of that.

A unit is split by input slew where its transients are estimated at more than twenty model loads
(`COSTS` in `kuwirecalc/cells/grids.py`, from these runs at 6.8 CPU s a load). That splits each arc
and side state of a221oi_2 into two groups in the plain kind and none in the extracted kind. Split and
whole units gave the same tables: at a hundredth, when xor2_4 and buf_8 were split too, both cells
characterised again with the split lay within 0.07 of the rebuilt tolerance of the committed
fragments (`kuwirecalc drift`).

The speed was measured on nand3_1, xor2_4 and buf_8 in the plain kind, which CI rebuilds, by
`kuwirecalc characterise --kind plain nand3_1 xor2_4 buf_8` run twice side by side on the code before
this change and twice side by side on the code after it, before the split. Both pairs ran on a shared
machine under heavy load at different times, so the ratios are indicative to about a quarter. Before
the change a grid point was one transient of two edges, and after it a point is two transients of one
edge each.

| cell | grid points | before, CPU s (two runs) | after, CPU s (two runs) | points per CPU s, before and after | transients per CPU s, before and after |
|---|---|---|---|---|---|
| nand3_1 | 546 | 94.3, 93.0 | 91.7, 91.1 | 5.8, 6.0 | 5.8, 11.9 |
| xor2_4 | 672 | 968.2, 960.2 | 928.3, 927.5 | 0.70, 0.72 | 0.70, 1.45 |
| buf_8 | 196 | 307.0, 307.1 | 246.5, 249.8 | 0.64, 0.79 | 0.68, 1.58 |

The plain kind cost about what it did, because the savings of the shorter holds and of no reset paid
for the second transient of each point at the hundredth that the current source then kept. Before
the change buf_8 ran 210 transients for its 196 points, because 14 holds proved short. The extracted
kind at a 25th costs about a third of the plain kind, xor2_4 323 CPU s against 853. The change of
wall time is larger than that of CPU time, because a cell is no longer one core's work: before it,
xor2_4's grid was one unit of about 16 minutes of one core in each kind, and after it the longest
unit of the cell is about 4 minutes in the plain kind and under 2 in the extracted kind.

## Sign-off

`signoff run signoff/hd_plain.toml` and `signoff run signoff/hd_extracted.toml` pass liberty, logic
and arcs for all eight cells at tt_025C_1v80. Both end with SIGNOFF OPEN, because the ss and ff
corners stand on `signoff/pending`. The medians of the reference check against the kit's tables, and
their split by cell and arc, are in `reports/reference.md`. The planted buf_8 pull-down fault is
caught by the arcs item of buf_8's A to X fall delay, and by the comparison of the extracted devices
with the damaged plain netlist.
