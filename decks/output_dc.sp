* kuwirecalc output current deck: {CELL} at {CORNER}, {KIND} netlist
* A source sweeps the output from below the low rail to above the high one while every input sits
* at its final level of one edge. The source's current is the static current that the cell drives
* into its output at each level.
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
vforce {OUTPUT} 0 dc 0

.dc vforce {LOW} {HIGH} {STEP}
.end
