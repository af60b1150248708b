* kuwirecalc timed path reference deck: {PATH} at {CORNER}
* One timed path at transistor level, in two copies, one for each edge at the primary input. Each
* copy is the chain of the kit's driver cells with their side pins at the arc's side state, each
* stage's segmented wire from Magic's reference figures, and the real side receivers and path end,
* whose outputs carry the fixed load of the receiver runs. The arrival at every stage's on-path sink
* is taken with .meas from the primary input's delay threshold, and the last is the path end's. The
* print step, which ngspice also takes as its largest step, is a 25th of the fastest slew that the
* tables expect, and the transient stops twice the chain's expected settling after the input ramp.
* The kit's netlist gives its sizes in units that scale=1e-6 reads as um.
* Fields in capitals are filled by kuwirecalc.stage.paths.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{SPICE}"
.temp {TEMP}

* supplies and side levels
vpwr VPWR 0 {VDD}
vpb VPB 0 {VDD}
vgnd VGND 0 0
vnb VNB 0 0
vhigh high 0 {VDD}
vlow low 0 0

{COPIES}

{MEASURES}

.tran {STEP} {STOP}
.end
