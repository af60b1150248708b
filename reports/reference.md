# Our tables against the kit's

This report compares the delay and slew tables of our two libraries at tt_025C_1v80 with the kit's
shipped tables of the same cells. The kit's tables are never used to build ours, so the comparison
tells how far our netlists, device models and method lie from those behind the kit.

## Method

Sign-off's reference check reads each entry of our `cell_rise`, `cell_fall`, `rise_transition` and
`fall_transition` tables, takes the kit's table of the same cell and arc at the same slew and load,
and gives the relative error |ours - kit| / kit. Its gate is the median over all entries of a
library, which must be at most 25% for the plain netlists and 10% for the extracted ones. The
signed error below is (ours - kit) / kit, so a negative figure means that our table is faster.
Sign-off's comparison file names an arc by its pins only, so the rows of xor2_4's arcs and of the
select of mux2i_1 hold the positive and the negative unate arc together.

`make reference-report` runs `signoff run signoff/hd_plain.toml --only reference` and the same for
`signoff/hd_extracted.toml`, and then `kuwirecalc reference-report`, which writes the part of this
report between the generated markers from sign-off's comparison file and figures. It stops if its
own median of the file differs from sign-off's figure by more than 0.01 percentage points. The same
command divides our delay slope by the kit's between the kit's last two loads at its middle slew.
At the largest loads the delay grows as the output resistance times the load, so that ratio tells
how strongly each output drives compared with the kit's tables.

## Results

The figures below come from `make reference-report` on the libraries that `make assemble` builds
from the committed fragments. The medians are sign-off's, and each cell's median is the one in the
generated part at the end of this report.

| kind | entries | median | bound | cell furthest from the kit |
|---|---|---|---|---|
| plain | 13668 | 11.11% | 25% | xor2_4, 24.2% |
| extracted | 13668 | 7.29% | 10% | xor2_4, 13.6% |

Every cell stays in both libraries, because both medians lie within their bounds.

## Causes of the largest errors

The errors are not spread evenly. Three effects account for the largest of them, and each was
looked at as follows.

**Slow ramps into small loads.** The worst entry of every plain cell, and of five of the eight
extracted cells, lies at the smallest load and one of the three slowest input slews. There the
output switches while the input is still moving and the delay is near zero or negative, so that a
small difference in time is a large share. At 1.288 ns and
0.5 fF our plain inv_1 falls 62.86 ps before its input reaches 50%, where the kit's table gives
31.75 ps after it. The input's full ramp is 1.288 / 0.6 = 2.147 ns long, so it moves 0.838 V/ns, and
the two figures put the input at 0.847 V and 0.927 V when the output crosses 50%. Our inverter
therefore switches about 80 mV lower than the kit's, which a weaker pull-up gives.

**Weaker pull-ups on the smallest cells.** The drive tables in the generated part show the rising
outputs of inv_1, nand2_1 and nand3_1 with delay slopes 1.05 to 1.31 times the kit's at the largest
loads, while their falling outputs stay between 0.96 and 1.10. The ratios are the same for both
netlist kinds, because a capacitance-only extraction adds no resistance to the output's path. We
did not find what sets the difference. The devices of both netlists are the kit's own, so the device
models or the conditions under which the kit's tables were made are the likely causes.

**Resistance in the large cells.** xor2_4 and buf_8 drive more strongly than the kit's tables
(slope ratios 0.80 to 0.90), and xor2_4 is the cell furthest from the kit in both kinds. To test
whether the kit's tables come from a netlist with resistance, both cells were extracted once more by
Magic with resistance (`extract do resistance`, `ext2sim`, `extresist tolerance 10` and
`ext2spice extresist on`, which gave 402 resistors in xor2_4 and 216 in buf_8), and our arc deck was
run on the plain, the capacitance-only and the resistive netlist at the kit's fourth slew
(0.1225 ns for xor2_4, 0.2236 ns for buf_8) and at its first, second last and last loads. This was a
one-off run of `kuwirecalc.cells.characterise` with the resistive netlist put in place of the extracted
one, and it is not a target of the project. The error of each delay against the kit's table is
below, over the 24 points of xor2_4's four arcs and the 6 points of buf_8.

| netlist | xor2_4 | buf_8 |
|---|---|---|
| plain | -37.4% to -16.5% | -17.4% to -12.5% |
| extracted, capacitance only | -19.5% to -8.1% | -13.3% to -2.0% |
| extracted with resistance | -1.5% to +5.9% | -0.1% to +5.6% |

With resistance both cells come within 6% of the kit at every point, so the kit's tables of these
cells were most likely made on netlists with resistance. The specification asks for an extraction
without resistance, so the extracted library keeps it, and its median stays within its bound.

<!-- generated by `make reference-report` (kuwirecalc reference-report): begin -->

### Plain netlists

The median error over all 13668 entries is 11.1% (sign-off's figure: 11.11%), with a signed median of -9.5%.

| cell | entries | median | signed median | worst | where |
|---|---|---|---|---|---|
| a221oi_2 | 3640 | 7.8% | -7.1% | -1400.0% | C1-Y cell_fall at 12 0: -28.08 ps against -1.872 ps |
| buf_8 | 784 | 14.8% | -14.8% | -273.4% | A-X cell_rise at 13 0: -28.03 ps against 16.17 ps |
| inv_1 | 768 | 11.0% | -3.2% | -298.0% | A-Y cell_fall at 11 0: -62.86 ps against 31.75 ps |
| mux2i_1 | 2080 | 7.4% | -6.2% | -58.3% | A1-Y cell_fall at 12 0: 47.97 ps against 115 ps |
| nand2_1 | 1248 | 6.7% | +0.9% | -182.5% | A-Y cell_fall at 11 0: -27.41 ps against 33.21 ps |
| nand3_1 | 2028 | 7.8% | -4.0% | -91.3% | A-Y cell_fall at 12 0: 6.968 ps against 80.5 ps |
| o2bb2a_1 | 1008 | 18.2% | -18.2% | -51.7% | A2_N-X cell_fall at 8 0: 147.2 ps against 305.1 ps |
| xor2_4 | 2112 | 24.2% | -24.2% | -64.4% | B-X cell_fall at 11 0: 27.85 ps against 78.29 ps |

Median (signed median) of each table of each arc:

| cell | arc | entries | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| a221oi_2 | A1-Y | 728 | 16.6% (-16.6%) | 4.7% (+0.2%) | 14.6% (-14.6%) | 2.8% (+1.4%) |
| a221oi_2 | A2-Y | 728 | 13.4% (-13.4%) | 6.0% (-6.0%) | 12.0% (-12.0%) | 2.5% (-2.0%) |
| a221oi_2 | B1-Y | 728 | 16.0% (-16.0%) | 6.6% (+2.4%) | 16.6% (-16.6%) | 5.4% (-4.4%) |
| a221oi_2 | B2-Y | 728 | 10.2% (-10.2%) | 6.3% (-2.3%) | 11.9% (-11.9%) | 6.9% (-6.0%) |
| a221oi_2 | C1-Y | 728 | 2.7% (-2.5%) | 7.2% (-5.3%) | 11.6% (-11.6%) | 3.3% (-3.3%) |
| buf_8 | A-X | 784 | 15.2% (-15.2%) | 9.4% (-9.4%) | 15.5% (-15.5%) | 17.1% (-17.1%) |
| inv_1 | A-Y | 768 | 20.6% (+20.6%) | 13.2% (-13.2%) | 9.0% (+4.6%) | 6.2% (-6.2%) |
| mux2i_1 | A0-Y | 520 | 4.2% (+0.4%) | 9.2% (-9.2%) | 5.8% (+5.7%) | 6.4% (-1.8%) |
| mux2i_1 | A1-Y | 520 | 4.8% (-4.8%) | 13.1% (-13.1%) | 2.9% (+2.4%) | 8.3% (-4.4%) |
| mux2i_1 | S-Y | 1040 | 8.0% (-8.0%) | 9.5% (-9.5%) | 5.2% (-4.3%) | 10.7% (-10.7%) |
| nand2_1 | A-Y | 624 | 10.2% (+10.1%) | 5.4% (-3.8%) | 8.6% (+1.9%) | 4.3% (-1.4%) |
| nand2_1 | B-Y | 624 | 10.1% (+10.1%) | 6.3% (-6.3%) | 7.7% (+2.2%) | 4.5% (-1.8%) |
| nand3_1 | A-Y | 676 | 6.8% (+1.4%) | 7.9% (-5.7%) | 9.2% (-5.6%) | 7.7% (-3.7%) |
| nand3_1 | B-Y | 676 | 5.3% (-5.3%) | 8.0% (-5.7%) | 7.9% (-7.9%) | 7.7% (-4.1%) |
| nand3_1 | C-Y | 676 | 6.4% (+3.2%) | 10.1% (-10.1%) | 10.8% (-2.8%) | 7.7% (-6.0%) |
| o2bb2a_1 | A1_N-X | 252 | 20.1% (-20.1%) | 32.4% (-32.4%) | 10.1% (-1.4%) | 21.5% (-21.5%) |
| o2bb2a_1 | A2_N-X | 252 | 23.2% (-23.2%) | 34.2% (-34.2%) | 10.0% (-1.2%) | 21.7% (-21.7%) |
| o2bb2a_1 | B1-X | 252 | 19.8% (-19.8%) | 15.8% (-15.8%) | 10.0% (-1.3%) | 19.1% (-19.1%) |
| o2bb2a_1 | B2-X | 252 | 18.8% (-18.8%) | 16.0% (-16.0%) | 9.7% (-0.3%) | 16.3% (-16.3%) |
| xor2_4 | A-X | 1056 | 24.2% (-24.2%) | 23.7% (-23.7%) | 26.4% (-26.4%) | 24.5% (-24.5%) |
| xor2_4 | B-X | 1056 | 25.0% (-25.0%) | 20.7% (-20.7%) | 26.2% (-26.2%) | 24.5% (-24.5%) |

Our delay slope over the kit's between the kit's last two loads, at its middle slew (plain netlists):

| cell | arc | sense | slew | loads | cell_rise | cell_fall |
|---|---|---|---|---|---|---|
| a221oi_2 | A1-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 0.963 | 1.093 |
| a221oi_2 | A2-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 1.016 | 1.093 |
| a221oi_2 | B1-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 0.934 | 1.132 |
| a221oi_2 | B2-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 1.016 | 1.128 |
| a221oi_2 | C1-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 1.017 | 1.056 |
| buf_8 | A-X | positive | 0.223607 | 1.07722 to 5 | 0.865 | 0.873 |
| inv_1 | A-Y | negative | 0.122474 | 0.0678883 to 0.181284 | 1.313 | 0.962 |
| mux2i_1 | A0-Y | negative | 0.122474 | 0.0302337 to 0.0686745 | 1.080 | 0.957 |
| mux2i_1 | A1-Y | negative | 0.122474 | 0.0302337 to 0.0686745 | 1.029 | 0.937 |
| mux2i_1 | S-Y | negative | 0.122474 | 0.0302337 to 0.0686745 | 1.080 | 0.937 |
| mux2i_1 | S-Y | positive | 0.122474 | 0.0302337 to 0.0686745 | 1.030 | 0.956 |
| nand2_1 | A-Y | negative | 0.122474 | 0.0632852 to 0.166636 | 1.212 | 1.063 |
| nand2_1 | B-Y | negative | 0.122474 | 0.0632852 to 0.166636 | 1.211 | 1.052 |
| nand3_1 | A-Y | negative | 0.122474 | 0.0568433 to 0.146494 | 1.132 | 1.082 |
| nand3_1 | B-Y | negative | 0.122474 | 0.0568433 to 0.146494 | 1.054 | 1.098 |
| nand3_1 | C-Y | negative | 0.122474 | 0.0568433 to 0.146494 | 1.171 | 1.098 |
| o2bb2a_1 | A1_N-X | negative | 0.122474 | 0.0600815 to 0.156565 | 1.108 | 0.950 |
| o2bb2a_1 | A2_N-X | negative | 0.122474 | 0.0600815 to 0.156565 | 1.111 | 0.950 |
| o2bb2a_1 | B1-X | positive | 0.122474 | 0.0600815 to 0.156565 | 1.108 | 0.950 |
| o2bb2a_1 | B2-X | positive | 0.122474 | 0.0600815 to 0.156565 | 1.111 | 0.950 |
| xor2_4 | A-X | negative | 0.122474 | 0.0796918 to 0.219736 | 0.827 | 0.832 |
| xor2_4 | A-X | positive | 0.122474 | 0.0796918 to 0.219736 | 0.801 | 0.880 |
| xor2_4 | B-X | negative | 0.122474 | 0.0796918 to 0.219736 | 0.801 | 0.832 |
| xor2_4 | B-X | positive | 0.122474 | 0.0796918 to 0.219736 | 0.829 | 0.879 |

### Extracted netlists

The median error over all 13668 entries is 7.3% (sign-off's figure: 7.29%), with a signed median of +3.6%.

| cell | entries | median | signed median | worst | where |
|---|---|---|---|---|---|
| a221oi_2 | 3640 | 5.4% | +3.3% | +347.9% | C1-Y cell_fall at 12 0: 4.641 ps against -1.872 ps |
| buf_8 | 784 | 7.2% | -4.8% | +189.5% | A-X cell_rise at 13 0: 46.8 ps against 16.17 ps |
| inv_1 | 768 | 9.5% | +6.1% | -170.6% | A-Y cell_fall at 11 0: -22.4 ps against 31.75 ps |
| mux2i_1 | 2080 | 6.0% | +4.1% | +54.5% | A1-Y rise_transition at 4 0: 110 ps against 71.2 ps |
| nand2_1 | 1248 | 8.8% | +8.7% | -43.5% | A-Y cell_fall at 11 0: 18.77 ps against 33.21 ps |
| nand3_1 | 2028 | 9.0% | +9.0% | +28.4% | B-Y cell_fall at 11 0: 108.8 ps against 84.71 ps |
| o2bb2a_1 | 1008 | 4.5% | +3.2% | +12.8% | B1-X fall_transition at 0 0: 44.74 ps against 39.65 ps |
| xor2_4 | 2112 | 13.6% | -13.6% | -26.2% | A-X cell_fall at 0 0: 32.23 ps against 43.66 ps |

Median (signed median) of each table of each arc:

| cell | arc | entries | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| a221oi_2 | A1-Y | 728 | 3.5% (-3.5%) | 10.2% (+10.2%) | 5.4% (-5.4%) | 12.3% (+12.3%) |
| a221oi_2 | A2-Y | 728 | 1.1% (+1.1%) | 7.1% (+7.1%) | 0.7% (-0.5%) | 9.2% (+9.2%) |
| a221oi_2 | B1-Y | 728 | 5.4% (-5.4%) | 13.0% (+13.0%) | 7.8% (-7.8%) | 6.0% (+6.0%) |
| a221oi_2 | B2-Y | 728 | 1.7% (+1.7%) | 9.9% (+9.9%) | 0.9% (-0.8%) | 3.6% (+3.6%) |
| a221oi_2 | C1-Y | 728 | 5.3% (+5.3%) | 7.7% (+7.7%) | 0.8% (+0.1%) | 5.0% (+5.0%) |
| buf_8 | A-X | 784 | 9.9% (-3.3%) | 2.2% (-2.0%) | 13.3% (-13.3%) | 6.9% (-6.9%) |
| inv_1 | A-Y | 768 | 26.3% (+26.3%) | 3.7% (-3.7%) | 14.3% (+14.3%) | 3.5% (+0.8%) |
| mux2i_1 | A0-Y | 520 | 8.2% (+8.2%) | 3.6% (-3.6%) | 13.0% (+13.0%) | 9.2% (+9.2%) |
| mux2i_1 | A1-Y | 520 | 4.2% (+4.2%) | 3.7% (-3.7%) | 17.6% (+17.6%) | 6.4% (+3.2%) |
| mux2i_1 | S-Y | 1040 | 7.4% (+4.8%) | 6.2% (-1.4%) | 5.9% (+5.9%) | 4.0% (-4.0%) |
| nand2_1 | A-Y | 624 | 17.8% (+17.8%) | 6.2% (+6.1%) | 11.0% (+11.0%) | 7.2% (+7.2%) |
| nand2_1 | B-Y | 624 | 17.5% (+17.5%) | 3.6% (+3.4%) | 12.6% (+12.6%) | 6.3% (+6.3%) |
| nand3_1 | A-Y | 676 | 11.6% (+11.6%) | 9.2% (+9.2%) | 7.1% (+7.1%) | 10.1% (+10.1%) |
| nand3_1 | B-Y | 676 | 5.5% (+5.5%) | 9.8% (+9.8%) | 5.5% (+5.5%) | 9.2% (+9.2%) |
| nand3_1 | C-Y | 676 | 14.0% (+14.0%) | 5.3% (+5.3%) | 11.5% (+11.5%) | 9.2% (+9.2%) |
| o2bb2a_1 | A1_N-X | 252 | 2.2% (+2.2%) | 2.6% (-2.6%) | 9.2% (+9.2%) | 4.4% (-4.4%) |
| o2bb2a_1 | A2_N-X | 252 | 1.7% (+1.7%) | 2.7% (-2.7%) | 9.4% (+9.4%) | 4.3% (-4.3%) |
| o2bb2a_1 | B1-X | 252 | 2.9% (-0.5%) | 6.0% (+6.0%) | 9.1% (+9.1%) | 5.2% (+1.9%) |
| o2bb2a_1 | B2-X | 252 | 3.7% (+3.7%) | 5.2% (+5.2%) | 9.9% (+9.9%) | 4.9% (+3.0%) |
| xor2_4 | A-X | 1056 | 12.6% (-12.6%) | 9.5% (-9.5%) | 18.3% (-18.3%) | 13.4% (-13.4%) |
| xor2_4 | B-X | 1056 | 13.0% (-13.0%) | 7.6% (-7.6%) | 17.7% (-17.7%) | 12.9% (-12.9%) |

Our delay slope over the kit's between the kit's last two loads, at its middle slew (extracted netlists):

| cell | arc | sense | slew | loads | cell_rise | cell_fall |
|---|---|---|---|---|---|---|
| a221oi_2 | A1-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 0.963 | 1.103 |
| a221oi_2 | A2-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 1.017 | 1.104 |
| a221oi_2 | B1-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 0.934 | 1.134 |
| a221oi_2 | B2-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 1.017 | 1.131 |
| a221oi_2 | C1-Y | negative | 0.122474 | 0.0400175 to 0.0961403 | 1.017 | 1.056 |
| buf_8 | A-X | positive | 0.223607 | 1.07722 to 5 | 0.866 | 0.873 |
| inv_1 | A-Y | negative | 0.122474 | 0.0678883 to 0.181284 | 1.313 | 0.961 |
| mux2i_1 | A0-Y | negative | 0.122474 | 0.0302337 to 0.0686745 | 1.081 | 0.957 |
| mux2i_1 | A1-Y | negative | 0.122474 | 0.0302337 to 0.0686745 | 1.029 | 0.939 |
| mux2i_1 | S-Y | negative | 0.122474 | 0.0302337 to 0.0686745 | 1.081 | 0.939 |
| mux2i_1 | S-Y | positive | 0.122474 | 0.0302337 to 0.0686745 | 1.031 | 0.957 |
| nand2_1 | A-Y | negative | 0.122474 | 0.0632852 to 0.166636 | 1.212 | 1.063 |
| nand2_1 | B-Y | negative | 0.122474 | 0.0632852 to 0.166636 | 1.211 | 1.051 |
| nand3_1 | A-Y | negative | 0.122474 | 0.0568433 to 0.146494 | 1.132 | 1.082 |
| nand3_1 | B-Y | negative | 0.122474 | 0.0568433 to 0.146494 | 1.053 | 1.098 |
| nand3_1 | C-Y | negative | 0.122474 | 0.0568433 to 0.146494 | 1.171 | 1.098 |
| o2bb2a_1 | A1_N-X | negative | 0.122474 | 0.0600815 to 0.156565 | 1.109 | 0.951 |
| o2bb2a_1 | A2_N-X | negative | 0.122474 | 0.0600815 to 0.156565 | 1.111 | 0.952 |
| o2bb2a_1 | B1-X | positive | 0.122474 | 0.0600815 to 0.156565 | 1.108 | 0.960 |
| o2bb2a_1 | B2-X | positive | 0.122474 | 0.0600815 to 0.156565 | 1.111 | 0.959 |
| xor2_4 | A-X | negative | 0.122474 | 0.0796918 to 0.219736 | 0.827 | 0.834 |
| xor2_4 | A-X | positive | 0.122474 | 0.0796918 to 0.219736 | 0.802 | 0.894 |
| xor2_4 | B-X | negative | 0.122474 | 0.0796918 to 0.219736 | 0.801 | 0.833 |
| xor2_4 | B-X | positive | 0.122474 | 0.0796918 to 0.219736 | 0.829 | 0.894 |

<!-- generated by `make reference-report`: end -->
