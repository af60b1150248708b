* kuwirecalc nonlinear solver check deck: {POINT}
* A current source, an XSPICE table2d model of I(t, v) read from a file, drives its output's own
* charge and a lumped or pi load, and a resistive load ends in receivers whose charge follows their
* voltage. kuwirecalc's solver reads the same table and charges, so both sides solve one circuit.
* A table2d output sinks its current from the node, so gain=-1 makes it a source into the node, and
* order=2 takes its slopes from the neighbouring rows and columns, as its values are.
* A 1 Tohm resistor to the starting rail sets the operating point before the source's current starts.
* Fields in capitals are filled by kuwirecalc.stage.solver_check.

.option reltol=1e-6 trtol=1

vrail rail 0 {START}
vclock clock 0 pwl(0 {CLOCK_START} 1 {CLOCK_END})
a_driver clock near near driver
.model driver table2d (file="{TABLE}" gain=-1 order=2)
c_own near 0 q='pwl(v(near), {CHARGE})'
rhold near rail 1e12
c1 near 0 {LOAD}
{WIRE}

.tran {FIRST} {SPAN} 0 {STEP}
.end
