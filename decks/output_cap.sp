* kuwirecalc output capacitance deck: {CELL} at {CORNER}, {KIND} netlist
* A source holds the output at a level while every input sits at its final level of one edge. An
* AC run at each level gives the output node's capacitance from the imaginary part of the source's
* current, which the cell's own conductance leaves alone.
* Fields in capitals are filled by kuwirecalc.cells.output; lower-case names are ngspice parameters.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{NETLIST}"
.temp {TEMP}

.param vdd={VDD}
{LEVELS}

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* inputs at their final levels
{SOURCES}

xcell {PINS} {CELL}
vforce {OUTPUT} 0 dc 0 ac 1

.ac lin 1 {FREQUENCY} {FREQUENCY}
.end
