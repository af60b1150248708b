# Characterisation of the first cells

This report covers sky130_fd_sc_hd__nand3_1 and sky130_fd_sc_hd__buf_8 at tt_025C_1v80 on the
kit's plain SPICE netlists. Every figure below comes from the commands named with it, run on this
project's own ngspice sessions.

## Method

Each cell is one work unit, and each unit is one ngspice session that loads the device models once.
A transient drives the switching input with a straight ramp up and then down, so that it gives one
rising and one falling output edge. The side pins sit at the levels that make the arc sensitive,
and each table entry is the slowest side state's. Thresholds, the slew derate and the units are
read from the kit's Liberty header of the same corner.

The print step is a hundredth of the output's transition time, between 0.5 ps and 5 ps. Against a
0.05 ps step at three slews by seven loads of the kit grid, it moved no delay or slew of nand3_1's A
arc or of buf_8 by more than 0.32 ps. The worst relative change was 1.9%, on a 15 ps slew.

## Grids

The grid of each cell starts from the kit's index for that cell. `kuwirecalc refine CELL`
simulates the centre of every grid cell and the midpoint of every grid edge, and splits each
interval where bilinear interpolation misses half of the bound of 5% or 2 ps. The half is our own
margin, because sign-off picks its own points between grid values. The grids in
`kuwirecalc/grids.py` are the result.

| cell | round | grid | worst midpoint, share of the bound | where |
|---|---|---|---|---|
| nand3_1 | 1 | 7 by 7 (the kit's) | 1.68 | A to Y cell_fall, 1.075 ns, 0.894 fF |
| nand3_1 | 2 | 11 by 11 | 0.72 | A to Y cell_fall, 1.288 ns, 0.894 fF |
| nand3_1 | 3 | 12 by 12 | 0.53 | A to Y cell_fall, 0.863 ns, 0.697 fF |
| nand3_1 | 4 | 13 by 13 | 0.42 | A to Y rise_transition, 1.5 ns, 101.7 fF |
| buf_8 | 1 | 7 by 7 (the kit's) | 4.18 | A to X cell_rise, 3.387 ns, 0.5 fF |
| buf_8 | 2 | 11 by 11 | 1.39 | A to X cell_rise, 5 ns, 20.58 fF |
| buf_8 | 3 | 13 by 13 | 0.57 | A to X cell_rise, 4.597 ns, 15.68 fF |
| buf_8 | 4 | 14 by 14 | 0.48 | A to X cell_rise, 0.916 ns, 4.433 fF |

The largest misses of the kit's own grids lie at slow input ramps and small loads, where the
output switches while the input is still moving.

## Cost

`make lib` on this machine gave the figures below. Each unit loaded the device models once, and no
transient had to be run again with a shorter step.

| cell | transients | CPU seconds |
|---|---|---|
| nand3_1 | 507 | 140.9 |
| buf_8 | 210 | 538.2 |

That is 1.06 transients per CPU second over both units. buf_8 costs more per transient because its
loads reach 5 pF, so its output takes tens of nanoseconds to settle.

## Sign-off

`signoff run signoff/hd_plain.toml` passes liberty, logic, arcs and rebuilt for both cells at
tt_025C_1v80 and ends with SIGNOFF OPEN, because the other six cells and the ss and ff corners stand
on `signoff/pending`. Its reference check gives a median error of 10.4% against the kit's tables
over 2812 entries, against the plain bound of 25%. The planted buf_8 pull-down fault is caught by
the arcs item of buf_8's A to X fall delay.

The table below splits sign-off's comparison file (`models/reference.tt_025C_1v80.csv` in its
output folder) by cell and table. A negative signed median means that our table is faster than
the kit's.

| cell | table | entries | median error | signed median | worst |
|---|---|---|---|---|---|
| nand3_1 | cell_rise | 507 | 6.4% | -0.3% | 30.3% |
| nand3_1 | cell_fall | 507 | 8.6% | -8.3% | 91.3% |
| nand3_1 | rise_transition | 507 | 9.8% | -5.8% | 38.6% |
| nand3_1 | fall_transition | 507 | 7.7% | -4.4% | 36.2% |
| buf_8 | cell_rise | 196 | 15.2% | -15.2% | 273.3% |
| buf_8 | cell_fall | 196 | 9.4% | -9.4% | 23.6% |
| buf_8 | rise_transition | 196 | 15.5% | -15.5% | 41.1% |
| buf_8 | fall_transition | 196 | 17.1% | -17.1% | 31.3% |

The plain netlists carry no wiring capacitance, so our buf_8 is faster than the kit in every table.
The worst entries lie where a delay is near zero, at slow input ramps and small loads, and a
small difference there is a large share.
