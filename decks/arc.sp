* kuwirecalc arc deck: {CELL} at {CORNER}, {KIND} netlist
* The switching input rises at t1 and falls at t2, so one transient gives both output edges.
* Fields in capitals are filled by kuwirecalc.cells.characterise; lower-case names are ngspice parameters.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{NETLIST}"
.temp {TEMP}

.param vdd={VDD}
.param slew=100p full=166.667p t1=20p t2=2n cload=10f
{LEVELS}

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* inputs: a level of 0 or vdd on each side pin, a ramp up and down on the switching one
{SOURCES}

xcell {PINS} {CELL}
{LOADS}

.tran 1p 4n
.end
