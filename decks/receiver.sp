* kuwirecalc receiver deck: {CELL} at {CORNER}, {KIND} netlist
* Each input's source drives its own series resistance into a small shunt capacitance, so that the
* pin's edges have the rounded shape of a wire's far end. A zero-volt source between the shunt and the
* pin carries the current that the pin draws. The side pins sit at their levels, and the measured pin's
* source and resistance are altered in place for each edge to one ramp, up or down, from its own start.
* Fields in capitals are filled by kuwirecalc.cells.receiver; lower-case names are ngspice parameters.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{NETLIST}"
.temp {TEMP}

.param vdd={VDD}
.param ramp=2p t1=20p t2=2n cshunt=1f cout=5f
{LEVELS}

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* inputs: a level of 0 or vdd on each side pin, a rounded edge up and down on the measured one
{SOURCES}

xcell {PINS} {CELL}
{LOADS}

.tran 1p 4n
.end
