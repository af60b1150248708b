# Figures of the second review of the plan

These are the figures behind cases 1 to 4 of the second review of the plan, whose outcomes the design
review record keeps in its table of cases. Each section names the run or script that made its figures,
and none of them was run again for this report.

## Driver slopes

Each cell was run in one batch ngspice session (`ngspice -b`) with the tt section of the combined device models, the kit's SPICE file, 25 C and 1.8 V. The input was one ramp of 20 ps from 20% to 80% (a full swing of 33.3 ps), B and C of nand3_1 were held at VDD, and the load was changed with `alterparam` and `reset`. Delays were measured at 50% and slews from 20% to 80% with `.meas`. The loads were 10, 20, 40, 80, 160 and 320 fF for nand3_1 and 10, 20, 40, 80, 160, 300, 600 and 1200 fF for buf_8. For each interval of loads, d is its delay slope and each ratio divides the measured slew S at its upper load C by the least slew of a ramp through one choice of Rd. The slopes below are those of the last interval, and the ratio columns give the range over all intervals, so over upper loads from 20 fF up.

| output edge | interval (fF) | delay slope d (ps/fF) | slew slope (ps/fF) | S / (2 d C), Rd = d / ln 2 | S / (d C ln 4), Rd = d | S / (2 d C (ln 2)²), Rd = d ln 2 |
|---|---|---|---|---|---|---|
| nand3_1 fall | 160 to 320 | 7.58 | 10.19 | 0.68 to 0.72 | 0.97 to 1.03 | 1.41 to 1.49 |
| nand3_1 rise | 160 to 320 | 7.26 | 10.49 | 0.72 to 0.75 | 1.04 to 1.08 | 1.49 to 1.55 |
| buf_8 rise | 600 to 1200 | 0.920 | 1.311 | 0.72 to 0.82 | 1.03 to 1.19 | 1.49 to 1.72 |
| buf_8 fall | 600 to 1200 | 0.401 | 0.528 | 0.66 to 0.78 | 0.96 to 1.13 | 1.38 to 1.63 |

The least slew of a ramp through R into C was taken from the closed-form response. It is RC ln 4 = 1.386 RC at dt = 0 and rises with dt (1.387 RC at 0.5 RC, 1.444 RC at RC, 1.721 RC at 2 RC). The kit's ratios are taken over its last two loads at 10 ps input slew (57 and 146 fF for nand3_1 fall, 1077 and 5000 fF for buf_8).

## Layer RC at the corners

A short Python script read `RESISTANCE RPERSQ`, `CAPACITANCE CPERSQDIST` and `EDGECAPACITANCE` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{min,nom,max}.tlef` and the `resist` and capacitance lines of Magic's `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`. It applied the formulas of the architecture, section Layer RC, with capacitance in the files' pF unit. li1 is taken at its minimum width of 0.17 um.

| layer and line | corner | RPERSQ (ohm/sq) | R (ohm/um) | C (aF/um) | RC of the line (ps) |
|---|---|---|---|---|---|
| met1, 0.14 um, 2000 um | min | 0.105 | 0.750 | 84.7 | 254.2 |
|  | nom | 0.125 | 0.893 | 84.7 | 302.7 |
|  | max | 0.145 | 1.036 | 84.7 | 351.1 |
| li1, 0.17 um, 200 um | min | 9.2 | 54.1 | 87.7 | 189.8 |
|  | nom | 12.8 | 75.3 | 87.7 | 264.1 |
|  | max | 17.0 | 100.0 | 87.7 | 350.7 |

Magic's styles give met1 0.105, 0.125 and 0.145 ohm/sq and li1 10.5, 12.8 and 17.0 ohm/sq (low resistance, nominal, high resistance). For met1 their area capacitance is 20.2, 25.78 and 35.7 aF/um² and their perimeter capacitance 34.41, 40.57 and 49.59 aF/um (low, nominal and high capacitance styles).

## Wire-load lengths

A numpy script with a fixed seed drew 33 pins per draw on the 0.46 um by 2.72 um site grid inside a 200 um square, 2000 draws, and used the first k + 1 pins for fanout k. It took the mean half-perimeter and the mean rectilinear minimum spanning tree (Manhattan distance, `scipy.sparse.csgraph.minimum_spanning_tree`). The rectilinear Steiner tree lies between two thirds of that tree and the tree itself. An iterated 1-Steiner tree on the Hanan grid of the first 200 draws gives a real tree, and so a tighter upper bound.

| fanout | half-perimeter (um) | spanning tree (um) | Steiner bounds (um) | 1-Steiner, 200 draws (um) |
|---|---|---|---|---|
| 1 | 132.8 | 132.8 | 88.6 to 132.8 | 132.8 (exact) |
| 3 | 240.3 | 280.2 | 186.8 to 280.2 | 250.9 |
| 8 | 320.7 | 488.5 | 325.7 to 488.5 | 437.5 |
| 16 | 356.6 | 694.1 | 462.8 to 694.1 | 620.5 |
| 32 | 377.9 | 976.3 | 650.9 to 976.3 | 873.7 |

## Kit table entries

A short Python script counted the values of the four table kinds per cell in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`. Every table is 7 by 7.

| cell | nand3_1 | a221oi_2 | mux2i_1 | o2bb2a_1 | xor2_4 | buf_8 | inv_1 | nand2_1 |
|---|---|---|---|---|---|---|---|---|
| entries | 588 | 980 | 784 | 784 | 784 | 196 | 196 | 392 |
