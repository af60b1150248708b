* kuwirecalc current-source playback deck: {CELL} at {CORNER}, the kit's SPICE netlist beside its current sources
* The switching input ramps from its lo level to its hi level at t1, and kuwirecalc sets t2 past the
* stop, so that each transient gives one output edge of the cell from the DC operating point before it.
* Each edge's current source is an XSPICE table2d model of I(t, v) that reads its table from a file
* at each reset, in parallel with the output's own capacitance C(v) as a charge table, and it drives
* its own copy of the cell's load. The table's first input is a clock node whose voltage is the time
* from the input's delay threshold of that edge. A table2d output sinks its current from the node,
* so gain=-1 makes it a source into the node. Its slopes come from the two neighbouring rows and
* columns (order=2), as its values do, so that Newton's iteration sees the surface that it evaluates.
* Before its input moves a source gives no current at any voltage, so a 1 Tohm resistor to the
* starting rail sets the node's operating point. It draws under 2 pA. A lumped load is c1 alone,
* with c2 at zero.
* Fields in capitals are filled by kuwirecalc.stage.current_playback; lower-case names are ngspice parameters.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{SPICE}"
.temp {TEMP}

.param vdd={VDD}
.param full=100p t1=1n t2=3n c1=10f r=1 c2=0 reference_rise=1n reference_fall=3n
{LEVELS}
{CHARGES}

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* inputs: a level of 0 or vdd on each side pin, a ramp up and down on the switching one
{SOURCES}

* the transistor-level cell into the load
xcell {PINS} {CELL}
c1_cell {OUTPUT} 0 {c1}
r_cell {OUTPUT} far_cell {r}
c2_cell far_cell 0 {c2}

* the clocks of the two tables
vclock_rise clock_rise 0 pwl(0 {-reference_rise} 1 {1-reference_rise})
vclock_fall clock_fall 0 pwl(0 {-reference_fall} 1 {1-reference_fall})

* current sources into copies of the load
a_rise clock_rise near_rise near_rise current_rise
.model current_rise table2d (file="{TABLE_RISE}" gain=-1 order=2)
c_own_rise near_rise 0 q='pwl(v(near_rise), {CHARGE_RISE})'
rhold_rise near_rise 0 1e12
c1_rise near_rise 0 {c1}
r_rise near_rise far_rise {r}
c2_rise far_rise 0 {c2}

a_fall clock_fall near_fall near_fall current_fall
.model current_fall table2d (file="{TABLE_FALL}" gain=-1 order=2)
c_own_fall near_fall 0 q='pwl(v(near_fall), {CHARGE_FALL})'
rhold_fall near_fall VPWR 1e12
c1_fall near_fall 0 {c1}
r_fall near_fall far_fall {r}
c2_fall far_fall 0 {c2}

.tran 1p 4n
.end
