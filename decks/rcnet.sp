* kuwirecalc RC network deck: {NETWORK}, driven by {DRIVE}
* The network starts discharged (uic), as kuwirecalc's solver assumes. Each .meas gives a node's
* delay from the source's 50% time, or its 20% to 80% slew; nothing else is printed.
* Fields in capitals are filled by kuwirecalc.rc.rcnet. The print step FIRST is a millionth of the span,
* because ngspice takes its first step from it, and a coarser first step steps over the fast rise of
* the nodes next to the source.

.option reltol=1e-6 trtol=1

{ELEMENTS}

.tran {FIRST} {SPAN} 0 {STEP} uic

{MEASURES}
.end
