* kuwirecalc playback deck: {CELL} at {CORNER}, the kit's SPICE netlist beside its Thevenin drivers
* The switching input ramps from its lo level to its hi level at t1, and kuwirecalc sets t2 past the
* stop, so that each transient gives one output edge of the cell from the DC operating point before it.
* Each Thevenin source ramps once, from the rail where its output edge starts, and drives its own
* copy of the cell's load through rd. A pi load has two drivers per edge, one solved at the effective
* capacitance for delay and one at that for slew. A lumped load is c1 alone, with c2 at zero.
* Fields in capitals are filled by kuwirecalc.stage.playback; lower-case names are ngspice parameters.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{SPICE}"
.temp {TEMP}

.param vdd={VDD}
.param full=100p t1=1n t2=3n c1=10f r=1 c2=0
.param rd_rise_delay=1k start_rise_delay=1n ramp_rise_delay=10p
.param rd_rise_slew=1k start_rise_slew=1n ramp_rise_slew=10p
.param rd_fall_delay=1k start_fall_delay=1n ramp_fall_delay=10p
.param rd_fall_slew=1k start_fall_slew=1n ramp_fall_slew=10p
{LEVELS}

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

* Thevenin drivers into copies of the load
vth_rise_delay th_rise_delay 0 pwl(0 0 {start_rise_delay} 0 {start_rise_delay+ramp_rise_delay} {vdd})
rd_rise_delay th_rise_delay near_rise_delay {rd_rise_delay}
c1_rise_delay near_rise_delay 0 {c1}
r_rise_delay near_rise_delay far_rise_delay {r}
c2_rise_delay far_rise_delay 0 {c2}

vth_rise_slew th_rise_slew 0 pwl(0 0 {start_rise_slew} 0 {start_rise_slew+ramp_rise_slew} {vdd})
rd_rise_slew th_rise_slew near_rise_slew {rd_rise_slew}
c1_rise_slew near_rise_slew 0 {c1}
r_rise_slew near_rise_slew far_rise_slew {r}
c2_rise_slew far_rise_slew 0 {c2}

vth_fall_delay th_fall_delay 0 pwl(0 {vdd} {start_fall_delay} {vdd} {start_fall_delay+ramp_fall_delay} 0)
rd_fall_delay th_fall_delay near_fall_delay {rd_fall_delay}
c1_fall_delay near_fall_delay 0 {c1}
r_fall_delay near_fall_delay far_fall_delay {r}
c2_fall_delay far_fall_delay 0 {c2}

vth_fall_slew th_fall_slew 0 pwl(0 {vdd} {start_fall_slew} {vdd} {start_fall_slew+ramp_fall_slew} 0)
rd_fall_slew th_fall_slew near_fall_slew {rd_fall_slew}
c1_fall_slew near_fall_slew 0 {c1}
r_fall_slew near_fall_slew far_fall_slew {r}
c2_fall_slew far_fall_slew 0 {c2}

.tran 1p 4n
.end
