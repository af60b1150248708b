* kuwirecalc receiver net deck: {NET} at {CORNER}
* One input ramp feeds three copies of the stage, each a transistor-level driver into the same
* segmented wire. The first copy ends in the real receiver cells. The other two end in the receiver
* model, a capacitor whose charge is an expression of its voltage: one copy carries the model of the
* far end's rising edge and the other that of its falling edge, so that no table is switched in time.
* Each model is a weighted sum of the pin's characterised charge tables, with wliberty weighting the
* Liberty pin capacitance instead, so that both runs of a net are made by alterparam alone. The real
* receivers have their own copy of the input, which the second run holds low, because their figures
* are taken from the first.
* Fields in capitals are filled by kuwirecalc.stage.receiver_nets; lower-case names are ngspice parameters.

.option scale=1e-6
.lib "{MODELS}" {PROCESS}
.include "{SPICE}"
.temp {TEMP}

.param vdd={VDD}
.param full=100p t1=100p t2=5n wliberty=1 t1_reference=100p t2_reference=5n
{WEIGHTS}

* supplies
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* the driver's input and every side level
vin in 0 pwl(0 0 {t1} 0 {t1+full} {vdd} {t2} {vdd} {t2+full} 0)
vin_reference in_reference 0 pwl(0 0 {t1_reference} 0 {t1_reference+full} {vdd} {t2_reference} {vdd} {t2_reference+full} 0)
vhigh high 0 {vdd}
vlow low 0 0

* the real receivers
{REFERENCE}

* the receiver model of the far end's rising edge
{RISE}

* the receiver model of the far end's falling edge
{FALL}

.tran 1p 10n
.end
