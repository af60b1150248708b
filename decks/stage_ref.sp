* kuwirecalc stage reference deck: {NETS} at {CORNER}
* Transistor-level stages for the stage check. Each net has two copies, one for each output edge of
* its driver, and each copy has its own input source and the side levels of that edge. A copy is the
* kit's driver cell, the net's segmented wire from Magic's reference figures, and the real receiver
* cells at its ends, whose outputs carry the fixed load of the receiver runs. Every figure is taken
* with .meas. The print step, which ngspice also takes as its largest step, is a 25th of the fastest
* sink slew of the deck, and the transient stops twice the slowest expected settling after the input
* ramp. The kit's netlist gives its sizes in units that scale=1e-6 reads as um.
* Fields in capitals are filled by kuwirecalc.stage.stage_check.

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

{STAGES}

{MEASURES}

.tran {STEP} {STOP}
.end
