# kuwirecalc

kuwirecalc estimates the delay and slew of one stage before anyone routes: a driver cell, a wire of
known length on a named layer of the technology LEF, and the pins that the wire feeds. Every figure
that it publishes is proved against ngspice, against OpenSTA and against the kit's own timing tables.
The kit is sky130A with the sky130_fd_sc_hd cells.

Six parts are built so far. The cell characterisation simulates each of the eight cells in ngspice,
on the kit's SPICE netlist and on our Magic extraction of the kit's layout, and writes their delay and
slew tables, pin capacitance and receiver capacitances as Liberty that OpenSTA and Yosys read. The
layer RC reads the technology LEF and turns a layer, width and length into resistance and
capacitance, and it reports every figure whose value or unit is implausible as a finding. The
transient solver gives the delay and slew at every node of an RC network, beside the Elmore and D2M
estimates and the network's pi model. Each arc has two driver models, a Thevenin source solved from
our own tables, whose effective capacitance on a pi load is iterated for delay and for slew, and a
current source sampled from characterisation's own waveforms, and ngspice plays both back against the
kit's netlist. The receiver model gives each input pin's charge against its voltage, and is held to
real receiver cells on nets that they dominate. The stage puts these together for one net and is
held to transistor-level stages in ngspice. The parts that are not built yet are listed, each with
its reason, in `signoff/pending`.

## A stage estimate

`make estimate` builds the plain library from the committed fragments and runs `kuwirecalc stage` on
its default net: nand3_1 driven on pin A by a 50 ps input, 500 um of met1 at minimum width, and four
nand3_1 A pins at the wire's end. The first use of a driver or receiver whose tables are not yet under
`build/` characterises it. The command prints the net, the two effective-capacitance loops of each
output edge, and a row for every sink and edge.

```
net: nand3_1 pin A at input slew 50.00ps, 500um of met1 at 0.14um as a line (446.4 ohm, 42.371fF), fanout nand3_1:A*4@trunk
net nand3_1 A->Y negative_unate rise: ceff for delay, matched at 50% of the swing
1: ceff=49.5277 fF, reldiff=0.02113
2: ceff=49.5094 fF, reldiff=0.0003686
3: ceff=49.5091 fF, reldiff=6.404e-06
Convergence criteria met
net nand3_1 A->Y negative_unate rise: ceff for slew, matched at 80% of the swing
1: ceff=50.1559 fF, reldiff=0.008717
2: ceff=50.1559 fF, reldiff=2.585e-07
Convergence criteria met
net nand3_1 A->Y negative_unate fall: ceff for delay, matched at 50% of the swing
1: ceff=49.4824 fF, reldiff=0.02203
2: ceff=49.4631 fF, reldiff=0.0003891
3: ceff=49.4628 fF, reldiff=6.84e-06
Convergence criteria met
net nand3_1 A->Y negative_unate fall: ceff for slew, matched at 80% of the swing
1: ceff=50.1687 fF, reldiff=0.008468
2: ceff=50.1687 fF, reldiff=1.33e-07
Convergence criteria met

arc                  edge  sink               delay     slew      thevenin delay  thevenin slew  elmore   d2m     ceff delay (iterations)  ceff slew (iterations)
A->Y negative_unate  rise  nand3_1:A*4@trunk  414.47ps  558.81ps  419.76ps        546.58ps       13.13ps  9.89ps  49.509fF (3)             50.156fF (2)
A->Y negative_unate  fall  nand3_1:A*4@trunk  408.44ps  541.83ps  423.22ps        535.36ps       13.13ps  9.89ps  49.463fF (3)             50.169fF (2)
```

The delay and slew columns are the published figures (see [Stage](#stage)). The Thevenin columns drive
the same tree with the Thevenin driver at the two effective capacitances, and the Elmore and D2M
columns are the wire's own delays from the driver's output to the sink.

## Setting up and running

Two commands set everything up on a fresh machine with the kit installed under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make estimate` | creates the virtual environment, builds the plain library from the committed fragments and estimates the default stage, characterising its driver and receivers on their first use |
| `make test` | creates the virtual environment and runs the tests (pytest) |

`make lib` characterises the eight cells at tt_025C_1v80 on both netlist kinds and writes
their Liberty. It writes the cell fragments to `lib/KIND/tt_025C_1v80/` and assembles
`build/lib/KIND/tt_025C_1v80.lib` for the kinds `plain` and `extracted`. It prints a line as each work
unit ends, then the number of transients per CPU second and the number of times each unit loaded the
device models, which must be one. `make assemble` builds both libraries from the committed fragments
alone, and `make rebuilt` characterises the fixed sample afresh into `build/rebuilt/`. The sample is
nand3_1 and xor2_4 in both kinds and buf_8 in the plain kind. `KINDS=plain` narrows these targets to
one kind, and `CELLS="inv_1 nand2_1"` narrows `make lib` to those cells.

## Cells and netlists

The library holds the six cells of the specification, nand3_1, a221oi_2, mux2i_1, o2bb2a_1, xor2_4
and buf_8, and also inv_1 and nand2_1, because Yosys's ABC cannot map a design without an inverter
and a two-input gate. Every arc is characterised under each side state that makes it sensitive, and
its tables hold the slowest one. xor2_4's arcs and the select of mux2i_1 get a positive and a negative
unate arc each, as in the kit. Each cell's grid starts from the kit's index and gains points where
interpolation missed at a simulated midpoint (`kuwirecalc refine CELL`). Its loads then double past
the kit's last until the straight extension of the last interval holds at twice the last load, as
Liberty readers and our driver model extend a table.

Each arc and side state of a cell is a work unit of its own, in one ngspice session that loads the
device models once. The pool runs as many units at once as the cores that the process may use, so a
CPU mask narrows it. Between the points of a unit only the load capacitors and the switching input's
PWL change, and they are altered in place with no `reset`, because the side levels never change
within a unit. A unit whose transients are estimated to cost more than twenty model loads is split
into groups of input slews, by each cell's cost of a transient in `COSTS` of
`kuwirecalc/cells/grids.py`. The tables, the slowest side state and the kept trajectories are then
assembled from the units, and a point that two units claim is an error. Each grid point takes a
transient for each input edge, from the DC operating point before it. The largest step of a
transient is a 25th of the faster output slew at the next smaller load, or a 50th in the plain
kind, whose output edges are kept for the current-source driver (a hundredth for a221oi_2), and the
hold after each edge follows the settling and the output slew of that load.
`reports/characterisation.md` gives the error of these rules against the tables that they replaced
and what they save.

| kind | netlist | written by |
|---|---|---|
| plain | the kit's SPICE subcircuit | `kuwirecalc netlists --kind plain` |
| extracted | Magic's extraction of the kit's layout with coupling and substrate capacitance and no resistance (`tcl/extract_cell.tcl`) | `kuwirecalc netlists --kind extracted` |

Both go to `build/netlists/KIND/CELL.spice`. Before an extracted netlist is used, its transistors are
compared with those of the plain netlist by model, gate, channel nets, bulk, length and total width,
and any difference is an error that names the devices.

`make map` has Yosys map `tests/cases/map_small.v` with `abc -liberty` onto each library, and then
proves the mapped netlist equal to the design with the cells read from their Liberty functions. A
library that ABC cannot map with fails. In our runs ABC also stopped, with "ABC failed with status
B", on a library without inv_1 and on one without buf_8, so neither may be left out of a library.
`make reference-report` writes `reports/reference.md`, which compares our tables with the kit's per
cell and arc from sign-off's reference check.

## Layer RC

`kuwirecalc layers` prints the resistance and capacitance per micrometre of each routing layer, with
R/um = RPERSQ / w and C/um = CPERSQDIST w + 2 EDGECAPACITANCE, and the findings of the file.

| option | meaning | default |
|---|---|---|
| `--lef FILE` | the technology LEF to read | the kit's file of `--rc` |
| `--rc min\|nom\|max` | the kit's RC corner | nom |
| `--layer NAME` | one routing layer | every routing layer |
| `--width UM` | the wire width, with `--layer` | the layer's WIDTH |
| `--length UM` | a wire length, to print its whole R and C | none |

`make layer-report` writes `reports/layer_rc.md`, which holds the table for the min, nom and max
files, every finding, the comparison with Magic and the OpenROAD platform's figures as a peer.
`make wires` extracts the reference wires in Magic into `tests/cases/wire_rc_magic.csv`. Those
figures never pass through our LEF reader, and the transistor-level references build their wires
from that file.

## Transient solver

`kuwirecalc rc DECK` reads the R, C and V lines of a SPICE deck and prints the delay and slew at
every node by our own solver, by Elmore and by D2M, with the driving-point moments and the pi model
of O'Brien and Savarino. Delay runs from the source's 50% time to the node's, and slew from 20% to
80% of the swing. The deck may hold one voltage source, which must reach the network through
resistors, and capacitors to ground or between nodes. The network starts discharged, as ngspice's
transient with `uic` does, so a `.tran` line in the deck must carry `uic`.
`tests/cases/rc_tree.sp` is a small example.

The solver is proved against ngspice on a fixed set of 41 generated networks of 2 to 2000 nodes,
each under a step and ramps of 20 ps and 200 ps. One of them is a stiff pair, 1 ohm into 1 aF beside
100 kohm into 1 pF, which runs under the ramps alone. Every delay and slew must lie within 1% or
0.2 ps of ngspice's, whichever is larger, and a test holds the set to that bound in `make test`.
`make solver-report` runs the same set and writes `reports/solver.md` with the errors of all three
methods and the run times of our solver and of ngspice. `make solver-equal-accuracy` is a benchmark
and no gate. It times our solver beside ngspice at several largest steps on tree_2000 and on a tree
of 20000 nodes, finds the coarsest step at which ngspice is as accurate as we are, and writes that
section of `reports/solver.md`.

The solver also takes nonlinear elements between a node and ground: a current into the node with
its slope in voltage, and a stored charge with its capacitance. The current source of an arc gives
such an element at the driver node, from the same table that ngspice reads in playback, and a
receiver's charge table gives one at each sink. A falling edge is solved from the other rail, with
each element turned over, because the solver starts every network discharged.

With nonlinear elements the linear network is still factored once per step size. Newton's iteration
runs on the nonlinear nodes alone, through a correction of that factorisation by the Woodbury
identity, so an iteration costs a solve as large as the number of those nodes. Each nonlinear node
keeps its least capacitance over the swing in the linear matrix, so a zero-length net, whose only
node is nonlinear, still solves. An element may give the voltages where its slope changes, and an
update that stays between the same ones is taken as exact. A step whose iteration has not settled
after 40 iterations is rejected and cut by eight, like a step over its error, and each guess is held
within the element's table. A run fails only after 50 rejections in a row, and then names the node
and time. The first step after a breakpoint is a quarter of the time scale that follows it (an
element's table spacing, the source's next segment or the time to the next element corner), and it
is checked against two half steps. Only where none of those is known, as after a source's step into
the network at time zero, is it a small share of the span. The local truncation tolerance of a
nonlinear run is 1e-5 of the swing per step. That value was chosen from the bound, and
`reports/solver.md` gives its gap to a run a hundred times tighter and to ngspice.

Every process that solves pins numpy's BLAS to one thread, because the process pool gives the
parallelism and OpenBLAS threads only cost CPU on these small solves. `make solver-speed` is a
benchmark and no gate. It solves the nonlinear check's points and a stage net of 100 sections with
four receivers by our solver and by ngspice in one run, the stage net also at transistor level. It
prints each ratio and writes the speed section of `reports/solver.md`.

`make solver-nonlinear-report` solves every point of the current-source playback of nand3_1 and
xor2_4 twice, by our solver and by ngspice on the same table, charges and wire, with four nand3_1 A
pins at the far end of each pi (`decks/solver_nonlinear.sp`), and adds its table and run times to
`reports/solver.md`. Every delay and slew at both ends must agree within 1% or 0.2 ps, or the command
fails. CI runs `make solver-nonlinear`, the same check on the first arc of each of the two cells, after
`make rebuilt`, whose trajectories and receiver tables it reads.

## Driver model

The driver of an arc and output edge is a ramp from one rail to the other behind a resistance Rd. It
is solved at each input slew and load from the arc's own delay and slew tables of our plain library,
interpolated as Liberty does. Rd is ln 2 times the local slope of delay against load, and the ramp's
start t0 and length dt then give the table's delay and slew. A point where no ramp of zero or more
length fits is an error. On a pi load the effective capacitance is iterated twice, matched at the
delay threshold for delay and at the end of the slew window for slew, and each loop prints its
iterations and stops when successive values differ by less than 1e-4.

`make playback` runs `kuwirecalc playback --lumped` on the cells of `CELLS`. It puts the kit's SPICE
netlist and the driver, a PWL source behind Rd, into the same loads in one ngspice session per cell,
at slews and loads between grid points, in the last interval of both axes and at twice the last load.
Every delay and slew on those lumped loads must lie within 5% or 2 ps of the cell's slowest side
state, or the command fails and names the arc. `make driver-report` runs every cell without
`--lumped`, so that the same driver also drives three resistive pi loads per arc, which are measured
and reported but not gated, and writes `reports/driver.md`.

The stage's published figures come from a current source, because one Rd cannot follow a CMOS
output into a resistive wire. Characterisation of the plain kind keeps the output waveform of each
transient of an arc's slowest side state under `build/drivers/`, which is never committed, and measures the output's
own capacitance C(V) by AC runs (`decks/output_cap.sp`) and its static current I_dc(V) by a DC sweep
(`decks/output_dc.sp`), both with the inputs at their final levels. Along each load trajectory the
cell's current is (C_load + C(V)) dV/dt. Between trajectories it is interpolated as its ratio to
I_dc(V), and between characterised slews the tables are aligned at their switching times before they
are blended. A slew outside the grid is an error. Both models are reached through the one lookup of
an arc's driver data in `stage/driver.py`.

`make playback-current` plays the current source back beside the kit's netlist on the cells of
`CELLS`, as an XSPICE `table2d` model of I(t, v) beside a capacitor whose charge follows C(v)
(`decks/playback_current.sp`). Its loads are the Thevenin driver's lumped loads, the last slew of the
grid and the three pi loads, and every delay and slew at both ends of the wire must lie within 5% or
2 ps of the cell in the same side state. A source that misses is withheld: it is named in
`WITHHELD` of `stage/driver.py`, the lookup refuses it to a stage, playback still measures it without
gating it, and it stands on `signoff/pending` with its measured error. The written cases of
`tests/cases/current_source.toml` are measured and printed, and gate nothing. CI runs it on nand3_1 and xor2_4 after `make rebuilt`, and
`make driver-report` adds its section to `reports/driver.md` after a full `make lib KINDS=plain`.

## Receiver model

Every input pin is characterised as a receiver in one ngspice session per cell (`decks/receiver.sp`).
The pin is driven through eight series resistances into a 1 fF shunt, so that its edges have the
rounded shape of a wire's far end and their slews reach from below the first slew of the cell's grid
to past twice its last. The other inputs sit at the side state of the pin's slowest arc, and the
cell's output carries a fixed 5 fF. The charge that the pin draws is tabulated against its own
voltage in 25 mV bins, per edge and slew, under `build/receivers/`, which is never committed. A
stage looks a receiver up by the slew of its edge, linearly between the two nearest characterised
edges, and a slew outside them is an error that names the pin.

The same runs give Liberty's `receiver_capacitance1_rise`, `receiver_capacitance1_fall`,
`receiver_capacitance2_rise` and `receiver_capacitance2_fall` of every input pin, at the slews of the
cell's grid. `kuwirecalc characterise` measures the receivers with the arcs, and `make receivers-lib`
puts them into the committed fragments without characterising the arcs again.

| command | does |
|---|---|
| `make receiver-tables` | measures the tables of every input pin into `build/receivers/` |
| `make receivers-sample` | runs CI's fixed sample of `tests/cases/receiver_nets.toml` and fails on a miss |
| `make receivers` | measures the tables, runs the whole set and writes `reports/receiver.md` |

`kuwirecalc receivers` holds the receiver model to real receiver cells on nets where the receivers
dominate the load. The driver and the wire are the same on both sides, and the model's receivers are
capacitors whose charge is an expression of their voltage. Every far-end delay and slew must lie
within 5% or 2 ps of the real receivers. A `[[case]]` of that file is reported and not gated.

## Stage

`kuwirecalc stage` gives the delay and slew at every sink of one net. The wire takes the technology
LEF's layer RC at the layer's minimum width, or at `--width`, and is either a line with every sink at
its end or a trunk with named branches. Each piece of it is cut into pi sections of at most one
fortieth of the whole wire and never longer than 10 um. A zero-length wire is the driver's output node
alone. A zero-length branch ends on the node where it leaves the trunk, so that its pins still sit
behind the trunk. An unknown layer, a negative length and branches that do not add up to the wire's
length are errors.

For every arc from the driver's pin and for each output edge, the published figures come from the
arc's current source on the whole tree in our solver. The tree is solved first with each sink's
Liberty pin capacitance, which gives the sink's slew, and then with each receiver's charge looked up
at that slew. Each solve spans ten Elmore delays of the loaded wire past the source table's last real
time column, because a span taken from its far column once made a 1 ns first step. Delay runs from the
input's delay threshold to the sink's, and slew is the sink's own. An arc whose current source is
withheld (`WITHHELD` in `stage/driver.py`) or whose stage missed the stage check (`LEFT_OUT` in
`stage/stage.py`) gets no published figure, and the table names the reason.

| option | meaning | default |
|---|---|---|
| `--driver CELL` | the driver cell | nand3_1 |
| `--pin PIN` | its switching input | A |
| `--sense SENSE` | the arc's sense, where the pin has two arcs | every arc of the pin |
| `--slew TIME` | the input slew | 50ps |
| `--layer NAME` | the routing layer | met1 |
| `--width LENGTH` | the wire width | the layer's minimum width |
| `--length LENGTH` | the whole wire length | 500um |
| `--trunk LENGTH` | a tree's trunk | none, so the wire is a line |
| `--branch NAME=LENGTH[@PLACE]` | a branch that leaves the trunk at PLACE from the driver, or at the trunk's end; repeatable | none |
| `--fanout CELL:PIN*COUNT@BRANCH ...` | the sinks, at the trunk's end unless a branch is named | nand3_1:A*4 |

Every quantity is written with its unit, as in `50ps`, `0.05ns`, `500um` or `0.5mm`, and a bare number
is an error. A tree is given as, for example, `kuwirecalc stage --driver xor2_4 --pin B --sense
negative_unate --slew 120ps --layer met2 --length 800um --trunk 300um --branch a=350um --branch
b=150um@100um --fanout nand3_1:A*2@a inv_1:A@b`.

### Stage check

The stage is held to transistor-level stages in ngspice on the nets of `tests/cases/nets.toml`, which
`tests/cases/make_nets.py` draws in two sets, each from its own fixed seed. CI's sample, the 48
`[[net]]` tables, comes first and never changes when the other set grows. Sixteen of its nets are
driven by each of nand3_1, xor2_4 and buf_8, at lengths, fanouts and input slews that no grid point
used, on li1, met1, met2 and met3, and each driver has zero-length nets, nets that its receivers
dominate, lines and trees with unequal branches. The held-out nets, the 168 `[[held_out]]` tables, are
driven by every arc of all eight cells, seven nets to an arc: a zero-length net, a net that 8 to 16
receiver pins dominate, a line of li1 up to 200 um, a line of metal from 200 um to 2000 um, a line on
any layer and two trees with unequal branches, with 1 to 16 receiver pins and an input slew between
two points of the driver's slew grid. The reader refuses any other table, a name used twice and a
`held_out` that is not an array of tables.

The reference deck (`decks/stage_ref.sp`) includes the kit's SPICE file for the driver and the real
receivers, loads each receiver's output as the receiver runs did, and builds the same sections from
Magic's reference wires in `tests/cases/wire_rc_magic.csv`, never from `lef.py`. It measures with
`.meas` at a print step of a 25th of the deck's fastest sink slew and no less than 0.5 ps, at every
sink and at the driver's output. Every sink's delay and slew must lie within 5% or 2 ps of it. An arc
that misses on either set is left out of the published figures and listed on `signoff/pending` with
its measured error, and the check still measures it without gating it.

The zero-wire check drives a lumped load at every input slew and load of the kit's own tables by the
current source of every arc of the same three drivers, and the median delay error against the kit
must be at most 25%. The report's run takes every arc of all eight cells, from the trajectories of
`make lib KINDS=plain`.

| command | does |
|---|---|
| `make estimate` | the stage on the default net of `kuwirecalc stage` |
| `make stage-check` | runs CI's sample and fails on a miss of a published arc; `NET="n33 n44"` runs those nets alone, from either set |
| `make stage` | runs both sets, fails on a miss of a published arc, and writes the errors and histograms of each arc class under `build/reports/` |
| `make stage-report` | does the same and writes `reports/stage.md` with `reports/stage_histograms.png` |
| `make stage-zero` | runs the zero-wire check and fails on a median over its bound |
| `make stage-zero-report` | runs the zero-wire check on all eight cells and adds its section to `reports/stage.md` |
| `make peers-check` | runs OpenSTA on the 48 nets against the stage check's references and fails on a warning, an unread report or a net capacitance off the tree's |
| `make peers` | the same, and adds its section to `reports/stage.md` |

`reports/stage.md` holds the check's table, the worst figure of each driver arc, the Thevenin and
Ceff errors beside the published ones, the worst and median errors of each arc class beside those of
Elmore and D2M on the wire's own delay, the histograms of each class (`reports/stage_histograms.png`),
the cost of our stages beside the ngspice run of the same nets, and the zero-wire medians. An arc is
non-unate when its pin has arcs of both senses, and is otherwise inverting or buffering by its sense.

Eight arcs and edges are left out so far, each because its slew missed on one or two nets, and each
stands on `signoff/pending`. They are nand3_1 B->Y fall (n10), a221oi_2 A2->Y fall (n78 and n80),
mux2i_1 A1->Y fall (n118) and S->Y positive_unate fall (n119), xor2_4 A->X negative_unate fall (n171)
and B->X positive_unate fall (n180), inv_1 A->Y rise (n200) and nand2_1 B->Y rise (n211). The
held-out net n110, mux2i_1 into 1304 um of met1 with ten receiver pins, cannot be estimated, because
the slew at one of its mux2i_1 receivers, 4834 ps, lies past the 4444 ps of that pin's receiver
tables. It stays in the set, `make stage` fails on it, and it stands on `signoff/pending` as well.

OpenSTA is run on the same nets as a peer by `kuwirecalc peers [NETS]`. Each net is written as a
SPEF from the RC tree that our stage solves and as a Verilog netlist of the stage, and
`tcl/sta_dcalc.tcl` reads them with our plain Liberty into OpenSTA, one session for each of
dmp_ceff_elmore, arnoldi, dmp_ceff_two_pole and prima. The command reads the ngspice references that
`make stage-check` left in `build/stage_check` rather than running ngspice again, and it stops if a
deck there is not the one that the present nets plan. Any OpenSTA warning fails the run, and so does a
wire capacitance in `report_net` more than 0.1% off the tree's total. The errors at the sinks are
reported per arc class beside ours and are not gated. On the 48 nets it took 55 s and 103 CPU s on two
cores, most of it our own stages, which it solves again for the comparison.

The two gates cost the following in the runs that wrote `reports/stage.md`, on five cores while other
work ran on the machine's other three, with every driver's and receiver's tables already under
`build/`. A fresh build first characterises the drivers and receivers that it lacks. Their cost in
CI, on two cores, is in the CI table below.

The checks cost the following in the runs that wrote `reports/stage.md` and in one run of
`make stage-check` on the same build, with every driver's and receiver's tables already under
`build/` and other work on the machine's other cores. A fresh build first characterises the drivers
and receivers that it lacks. Their cost in CI, on two cores, is in the CI table below.

| command | cores | wall (s) | our stages (CPU s) | ngspice (CPU s) |
|---|---|---|---|---|
| `make stage-check` | 3 | 291 | 67.7 | 653.9 |
| `make stage-report` | 3 | 1513 | 321.7 | 2820.0 |
| `make stage-zero` | 5 | 46 | 85 | none |

### Wire-load models

Before placement a net has only its fanout, so `kuwirecalc wireload` writes wire-load models from
placement statistics. For each fanout from 1 to 32, pins are drawn on the unithd site grid inside
square blocks named `glue` (50 um), `datapath` (200 um) and `subsystem` (800 um), and OpenROAD's FLUTE
gives each draw's Steiner tree in one `openroad -python` process. Each corner's file
`build/lib/wireload/CORNER.lib` (tt, ss and ff, from the nom, max and min technology LEF) holds the
tree lengths under the block's name, the half-perimeter lengths under the name with
`_half_perimeter` appended, and a `wire_load_selection` by block area. The tt file is committed in
`lib/wireload/`. `tcl/sta_wireload.tcl` sets each model in OpenSTA, whose net capacitance must equal
ours, wire plus pins, within 0.1% at fanouts 1 to 64, with no warning in its log.
`reports/wireload.md` gives the lengths and how far Liberty's linear extension lies from the drawn
lengths past fanout 32.

| command | does |
|---|---|
| `make wireload` | writes the three files, the tt sample, `reports/wireload.md` and its figure, and runs OpenSTA's check |
| `make wireload-check` | writes the three files, runs OpenSTA's check and fails unless the tt file is the committed sample |

### Timed paths

A stage estimate is used inside a path, so `kuwirecalc paths` times whole paths. The six paths of
`tests/cases/paths.toml` chain four to eight driver cells through wires on li1 and met1 to met3, each
from its own primary input to a receiver pin at its end, with side receivers on the nets as real cell
pins. `tests/cases/paths.v` is the design's netlist, written from the paths file by
`kuwirecalc paths --write-verilog`, and a run fails unless the committed netlist is the one that it
writes. Every side input of a cell on a path is tied to its arc's slowest side state, in the netlist
and in the reference deck alike, because the current sources were sampled in that state. Each path is
timed stage by stage from the primary input's ramp with the published current-source stage, each
stage's input slew being the previous stage's slew at its on-path sink, and the whole path runs at
transistor level in ngspice (`decks/path_ref.sp`) for both edges. Every path end must lie within 10%
of ngspice's arrival. An edge whose chain uses an arc that the stage does not publish stays in the set
and is listed as not computed, with the arc named. `peers/sdf.py` writes the design's SDF from the
same solves, and `tcl/sta_paths.tcl` has OpenSTA read it with our Liberty. Its arrival at every
on-path sink must equal our sum within 0.01 ps for each stage up to the pin, and its log must hold no
warning. OpenSTA's dmp_ceff_elmore and arnoldi on our SPEF of the same nets are reported beside it.
`reports/paths.md` gives every path end's figures, each stage's delay and the CPU time of each part.

| command | does |
|---|---|
| `make paths` | runs every path and both OpenSTA checks, and fails on a path end outside 10% or an arrival off our sum |
| `make paths-sample` | the same on the two paths marked as CI's sample, whose drivers are nand3_1, xor2_4 and buf_8 |
| `make paths-report` | the same as `make paths`, and writes `reports/paths.md` |

## Tools

The tools that the project needs are ngspice with its shared library libngspice, Magic, OpenROAD,
Yosys, Python 3.11, the kit under `$PDK_ROOT`, the OpenROAD flow's platforms under `$FLOW_HOME`, and
`signoff`.

## Sign-off

The project's sign-off is the `signoff` command. `make signoff` assembles both libraries, rebuilds the
fixed sample, writes the extracted netlists and runs `signoff run signoff/hd_plain.toml` and
`signoff run signoff/hd_extracted.toml`. The extracted configuration names our extracted netlists,
so sign-off simulates what we characterised. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, and no release is
cut while that list holds a row. Sign-off's faults check plants each patch of `tests/faults/` in a
copy and runs only what must catch it: buf_8 alone is characterised again, xor2_4's A->X arcs alone
are played back (`ARCS="A->X"`), each layer-RC fault runs the stage check on the one net that shows
it (`NET=n44`), and the solver and threshold faults run the tests that pin them.

## CI

`.ci/run` installs the Debian packages that it uses where they are missing, runs the steps below in
order, prints the pending list and fails if a row of it is an accuracy check. At its end it prints
each step's wall time and the CPU time of the step's processes. The figures below are from a run on a
clean clone pinned to two cores (`taskset -c 0,1`) while the machine's other six cores were mostly idle.

The run was of commit 290a2e1, and it passed in 25.1 minutes.

| step | command | wall (min) | CPU (s) |
|---|---|---|---|
| venv and tests | `make test` | 2.1 | 210.3 |
| assemble and mapping | `make assemble map` | 0.0 | 2.9 |
| Thevenin playback of the sample | `make playback CELLS="nand3_1 xor2_4"` | 1.0 | 106.6 |
| fixed sample afresh | `make -j2 rebuilt` | 7.6 | 832.3 |
| current-source playback of the sample | `make playback-current CELLS="nand3_1 xor2_4"` | 2.5 | 282.1 |
| nonlinear solver check | `make solver-nonlinear` | 0.2 | 23.3 |
| receiver sample | `make receivers-sample` | 1.1 | 125.5 |
| stage check | `make stage-check` | 4.4 | 487.0 |
| OpenSTA peer | `make peers-check` | 0.7 | 81.4 |
| timed paths of the sample | `make paths-sample` | 0.7 | 77.7 |
| zero-wire stage | `make stage-zero` | 0.4 | 45.1 |
| wire-load models | `make wireload-check` | 0.2 | 10.3 |
| extracted netlists | `make netlists KIND=extracted` | 0.0 | 3.1 |
| sign-off of the plain library, with its nine faults | `signoff run signoff/hd_plain.toml` | 4.0 | 444.4 |
| sign-off of the extracted library | `signoff run signoff/hd_extracted.toml` | 0.1 | 13.6 |
| whole run | `.ci/run` | 25.1 | 2745.6 |

The stage check's time includes the receiver runs of the five cells that the rebuilt sample lacks.
The same run took 47.6 minutes at commit 249289f, with fewer steps and four faults. Four changes made
the difference. The plain kind keeps its edges at a 50th of the output slew and not a hundredth, the
receiver runs take one edge a transient at a 50th of its time, the stage check's references step at
a 25th of the sink slews that the tables expect, and playback runs a unit per input pin.

## Layout

| path | holds |
|---|---|
| `kuwirecalc/tech/` | the technology LEF reader, the layer RC report and Magic's reference wires |
| `kuwirecalc/rc/` | RC networks, our transient solver, moments and the pi model |
| `kuwirecalc/cells/` | cell netlists, characterisation, output and receiver runs in ngspice, Liberty, mapping and the kit comparison |
| `kuwirecalc/stage/` | the Thevenin driver and current source, the receiver model, the effective capacitance, the wire trees, both playbacks, the receiver check, the nonlinear solver check, the stage, the stage check and the timed paths |
| `kuwirecalc/peers/` | the SPEF and Verilog netlist of each test net, the SDF of the timed paths with OpenSTA's arrivals on it, OpenSTA's delay calculators as a peer, and the wire-load models with their Steiner trees from OpenROAD |
| `kuwirecalc/` | the command line and the modules that every part uses (`kit`, `ngspice`, `tools`, `pending`) |
| `decks/` | SPICE deck templates, with `{NAME}` fields that the package fills |
| `lib/KIND/CORNER/` | the committed Liberty: a header and one fragment per cell |
| `lib/wireload/` | the committed sample of the wire-load models at tt |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table |
| `reports/` | short reports of what was measured, each naming the command that made it |
| `tcl/` | Tcl for Magic, OpenROAD and OpenSTA |
| `tests/` | tests, with inputs that we wrote in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |

The parts of the package follow the flow in the order of the table. A part imports only from the parts
before it and from the top-level modules, only the command line imports `peers/`, and
`tests/test_layout.py` fails on any import against that direction.
