Design review record
====================

This record keeps each finding of the design review of the architecture with its fix and the test or run that covers it, and each case of the second review of the plan with its outcome. The characterisation of the eight cells at tt_025C_1v80 on the kit's plain netlists and on our Magic extraction of the kit's layout, the comparison of the extracted devices with the plain netlist, the Liberty writer, Yosys's mapping onto each library, sign-off of both libraries with ``signoff run``, the planted buf_8 netlist and xor2_4 driver faults, the layer RC reader ``lef.py``, Magic's reference wires, the transient solver with the Elmore, D2M and pi model figures, the Thevenin driver and the current-source driver with their playback in ngspice, the two effective-capacitance loops, the receiver model of every input pin with its check against real receiver cells, the stage calculator with its check against transistor-level stages on CI's sample and on held-out nets driven by every arc of the eight cells, the three layer RC faults, the SPEF of every test net with OpenSTA's delay calculators as a peer, the timed paths with their SDF, and the wire-load models are built. A finding or case whose part is not built names the row of ``signoff/pending`` that stands for it until the part and its test exist.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 7 23 18

   * - no.
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The three layer RC faults cannot fail the stage check.
     - The reference wire was built from the same ``lef.py`` figures, so dropping the edge capacitance took 20 um of met1 from 1.69 fF to 0.07 fF in the estimate and in the reference alike. nand3_1 into one pin moved about 15% on both sides.
     - high
     - Reference wires come from Magic's extraction of drawn wires, committed per micrometre in ``tests/cases/wire_rc_magic.csv``. No reference deck reads ``lef.py``.
     - ``make wires`` writes ``tests/cases/wire_rc_magic.csv`` from Magic and OpenROAD, and a test checks that ``kuwirecalc.tech.wires`` never imports ``lef.py``. The three layer RC ``[[fault]]`` entries of ``hd_plain.toml`` each run ``make stage-check`` on one net of CI's sample whose wire shows the fault, n44 (22 um of li1), n37 (1005 um of met3) and n33 (350 um of met1), and must name that net's miss.
   * - 2
     - The buf_8 netlist fault cannot fail in the extracted configuration.
     - ``hd_extracted.toml`` simulates the netlist that the patched ``netlists.py`` wrote, so the Liberty and the new simulation agree.
     - medium
     - The fault is registered in ``hd_plain.toml`` only, and the reference decks include the kit's SPICE file directly.
     - The first ``[[fault]]`` entry of ``hd_plain.toml``, which patches ``netlists.py``, characterises buf_8 again and must fail sign-off's arcs item for buf_8's A to X fall delay. The second entry plants the same patch and runs ``make netlists KIND=extracted CELLS=buf_8``, which must stop because buf_8's extracted devices differ from the damaged plain netlist.
   * - 3
     - The driver fit has three unknowns and two targets.
     - Three fits of buf_8 that all give 141.7 ps and 85.1 ps on a 46 fF lumped load give far-end slews of 96 to 109 ps on 500 um of met1 into four nand3_1 pins. On 300 um of li1 their delays spread from 521 to 671 ps.
     - high
     - Rd is taken from the load slope of the measured delay (Dartu, Menezes and Pileggi) and must be positive. Then t0 and dt follow from the delay and slew. Case 1 of the second review shows that the factor 1/ln 2 leaves no valid ramp, so Rd is ln 2 times the slope (finding 13).
     - ``tests/test_driver.py`` holds Rd to a slope worked out by hand on a table whose corners all differ, off the grid, in the last interval and past both ends. The driver on three resistive pi loads per arc against the cell is measured in ``reports/driver.md`` (``make driver-report``).
   * - 4
     - Interpolating fitted parameters over a 4 by 4 grid misses by 5% to 40%.
     - buf_8 fitted at 1, 6, 35 and 200 fF is 5% to 10% off in delay and up to 37% off in slew at 83.7 fF, and 24% to 34% off at 512 fF past the last load.
     - high
     - The driver model is the measured delay and slew on the refined grid, interpolated as Liberty does, with the Thevenin parameters solved at the query load. The loads reach twice the largest net capacitance.
     - ``make playback`` runs every arc at slews and loads between grid points, in the last interval of both axes and at twice the last load, against the kit's netlist, and CI runs it on nand3_1 and xor2_4. Its first run missed by up to 9.4% at twice the last load of five cells at slow input slews, so each grid's loads now double past the kit's last until the straight extension of the last interval holds at twice the last load (``kuwirecalc refine CELL --extend-only``). a221oi_2's four added loads were then characterised in both kinds. ``tests/test_driver.py`` holds the slope off the grid and past the last load.
   * - 5
     - The Ceff match point is wrong for falling outputs.
     - Matching at 80% of VDD on a falling buf_8 output gives a Ceff of 14.9 to 26.8 fF instead of about 42 fF, and two of three fits take more than 30 iterations.
     - medium
     - The match point is the end of the slew window taken as a share of the swing, for both edges.
     - ``tests/test_ceff.py`` runs both loops on a falling edge whose tables are the rising edge's and gets the same Ceff, and holds each loop's result to the fixed point of a second integration. The stage check holds the falling edges to transistor-level stages, on the 48 nets of CI's sample in ``tests/cases/nets.toml`` (``make stage-check``) and on its held-out nets, which every arc of the eight cells drives (``make stage``).
   * - 6
     - Full-swing pin capacitance puts the stage 13.6% off with a perfect driver.
     - nand3_1 driving 0.85 fF of wire and four nand3_1 inputs takes 103.3 ps in ngspice, 117.4 ps with a lumped 9.07 fF of Liberty pin capacitance and 104.1 ps with the effective capacitance up to 50%.
     - high
     - A receiver model gives the effective capacitance up to the delay threshold and over the slew window, per pin, edge and input slew. Liberty keeps the full-swing figures.
     - ``tests/test_receiver.py`` holds one receiver's charge up to 50% to a hand integration of its input current. ``kuwirecalc receivers`` holds the receiver model to real receiver cells on the nets of ``tests/cases/receiver_nets.toml`` (CI runs its sample, ``make receivers`` the whole set, ``reports/receiver.md``). Eight far slews of the whole set miss and are pending as ``plan:receiver:far_slew``. The stage check holds the receiver-dominated nets of ``tests/cases/nets.toml`` to transistor-level stages (``make stage-check``).
   * - 7
     - A zero-length wire divides zero by zero.
     - At zero length y2 and y3 are 0, so the pi model and D2M are 0/0 and the Ceff loop runs 30 iterations on NaN.
     - medium
     - A wire or branch of zero length is a lumped load with Ceff equal to the pin sum and 0 iterations. Zero-wire stage delays are compared with the kit's tables by the median.
     - Zero-length cases in the unit tests and in ``tests/cases/nets.toml``, and the zero-wire median check. The moments part is built: a network whose whole capacitance sits on the driver node gives a lumped pi model with R and C2 of zero, and a unit test of ``moments.py`` checks it. A zero-length wire with its pins is a lumped load with 0 iterations in ``tests/test_ceff.py``. The stage check runs the zero-length nets of ``tests/cases/nets.toml``, and ``make stage-zero`` holds the zero-wire stage to the kit's tables by the median.
   * - 8
     - The wire-load check fails past the last fanout.
     - In the 200 um block the half-perimeters at fanouts 19 and 20 give a slope of 1.9 um, so OpenSTA's linear extension is 5.7% long at fanout 40 and 14% long at 60. The two-point slope varies by a factor of 3 over seeds.
     - medium
     - Common random numbers, ``fanout_length`` up to 32 and a least-squares ``slope`` over fanouts 17 to 32. OpenSTA is held to our written model at and past the table, and the distance of the extension from the placement statistics is reported.
     - The wire-load check at fanouts 1 to 32, 40 and 64. Pending as ``plan:wireload``.
   * - 9
     - OpenSTA's default print cannot show 0.1%.
     - ``report_net`` prints pF with two decimals, and even six digits leave a step of 0.11% on a 0.456 fF wire.
     - medium
     - ``set_cmd_units -capacitance fF`` with six digits.
     - The wire-load check itself. Pending as ``plan:wireload``.
   * - 10
     - The hand check of the mean half-perimeter needs a stated tolerance.
     - For the 800 um block 2a/3 gives 533.3 um and the draw gives 542.0 um. The 1.6% between them comes from the site grid and a sampling error of about 1.1%.
     - medium
     - The hand check uses the exact mean on the site grid and a bound of three standard errors.
     - The wire-load hand check test. Pending as ``plan:wireload``.
   * - 11
     - The extracted library sits at the kit median bound.
     - C-only medians per arc of 10, 5, 5, 14 and 14% pool to a median near 10%, and a missed median fails CI because it cannot be pending.
     - medium
     - All eight cells are measured at all three corners before a library is committed. If the median misses, the cells furthest from the kit are left out and listed with their errors, and the cause is studied while the bound stays.
     - Sign-off's reference check of ``hd_extracted.toml``, which gives a median of 7.35% over all eight cells at tt_025C_1v80 (``make reference-report``, ``reports/reference.md``). The ss and ff corners of both kinds are pending as ``hd_extracted:liberty:ss_100C_1v60/present``, ``hd_extracted:liberty:ff_n40C_1v95/present`` and the two rows of ``hd_plain``.
   * - 12
     - Playback allowed the whole 5% leaves nothing for the wire and the receivers.
     - A driver error of 5% plus any wire or receiver error exceeds the stage bound.
     - medium
     - The design budget gives playback 2%, and the gate stays at the specification's 5% or 2 ps.
     - ``reports/driver.md`` prints each arc's worst playback error as a share of the bound and of the 2% budget (``make driver-report``).

   * - 13
     - Rd equal to the delay slope leaves no ramp.
     - With Rd equal to the slope the table slew is shorter than Rd C ln 4 on 10 of 88 probe points, so the fit fails.
     - high
     - Rd is ln 2 times the local slope, and a point with no ramp of zero or more length is an error.
     - ``tests/test_driver.py`` fits a point whose table slew is 0.1% short of a step through Rd, which fails and names the cell, arc, edge, slew and load, and one 0.1% longer, which leaves a short ramp. Thevenin playback on lumped loads (``make playback``).
   * - 14
     - One Thevenin source misses far-end slews on resistive wires.
     - With the whole wire solved exactly the Thevenin driver kept 88 of 88 far delays but 69 of 88 far slews, up to 12.4% off on buf_8 met1 2000 um falls.
     - high
     - The published figures come from a current-source driver, and the Thevenin and Ceff figures are reported beside them.
     - ``reports/driver.md`` sets the Thevenin driver's far-end errors on three resistive pi loads beside the current source's on the same loads and slews (``make driver-report``). The stage check on the nets of ``tests/cases/nets.toml`` (``make stage-report``, ``reports/stage.md``) gives the Thevenin and Ceff errors beside the published ones, and the worst and median errors of each arc class beside those of Elmore and D2M on the wire's own delay.
   * - 15
     - One Ceff cannot serve delay and slew.
     - On resistive wires the Ceff matched at the end of the slew window is 1.05 to 1.85 times the one matched at 50%.
     - medium
     - Two Ceff loops, matched at the delay threshold and at the end of the slew window.
     - ``tests/test_ceff.py`` runs both loops on a pi load, rising and falling, and finds the slew loop's Ceff above the delay loop's. ``kuwirecalc stage`` prints both loops with their iteration counts.
   * - 16
     - A current source from clamped-output runs misses slow edges of two-stage cells.
     - buf_8 A to X falling into 10.8 fF at a 1.775 ns input slew gives 43.9 ps against 56.6 ps, because the clamp hides the output's coupling back into the internal node.
     - high
     - The current is sampled from the unclamped transients of characterisation, with C(V) from AC runs and interpolation as a ratio to I_dc(V).
     - ``make playback-current`` plays every arc's current source back against the kit's netlist at the last slew of the grid, at slews and loads between grid points, at twice the last load and on three pi loads. CI runs it on nand3_1 and xor2_4, and ``reports/driver.md`` gives each arc's worst figure. A source that misses is withheld from the stage and pending as ``plan:driver:current_source:withheld``.
   * - 17
     - Blending current tables across slew without alignment misses delay.
     - buf_8 falling into 10.8 fF, blended at 0.916 ns between tables at 0.63 and 1.2025 ns, is 46.2 ps early.
     - high
     - Each table is aligned at its own switching time, which is interpolated linearly in slew.
     - The same playback at slews between grid points, and the test in ``tests/test_current_source.py`` that blends two tables whose switching times differ, in both orders, into the one shape shifted to the interpolated time.
   * - 18
     - Receiver capacitances from straight ramps miss the far-end slew.
     - nand3_1 into 20 um of li1 and four nand3_1 inputs at 30 ps, falling, gives a far slew 14.3 ps short.
     - high
     - A receiver is a charge Q(v) per edge from edges shaped like a wire's far end, looked up by slew.
     - The receiver check of ``kuwirecalc receivers`` on ``tests/cases/receiver_nets.toml``, whose receivers are each pin's charge looked up at the slew of a first run with Liberty pin capacitances, and the hand check of one receiver's charge in ``tests/test_receiver.py``. The receiver check's eight misses are pending as ``plan:receiver:far_slew``, and the stage check on the nets of ``tests/cases/nets.toml`` runs in CI.
   * - 19
     - Clamped current tables do not fit CI or the corners.
     - They cost 24 to 132 CPU s per slew and arc, 80 CPU minutes for one CI sample arc per cell.
     - high
     - The current comes from the transients that characterisation runs anyway, with 11 to 15 CPU s of AC and DC runs per arc.
     - Characterisation keeps the trajectories of the transients that it runs anyway, and ``reports/driver.md`` gives the CPU seconds of the AC and DC sessions per arc. The CI time of ``.ci/run`` on two cores is pending as ``plan:ci:two_cores``.
   * - 20
     - The li1 reference at the low corner misses by construction.
     - nand3_1 at ff into 200 um of li1 moves by one bound between 9.2 ohm/sq of the min LEF and 10.5 ohm/sq of Magic's low-resistance style.
     - medium
     - A corner's reference wire takes its capacitance from Magic's nominal style and its resistance from the corner LEF through OpenROAD's reader. Magic's own corner styles are a finding outside the accuracy checks.
     - The min and max rows of ``tests/cases/wire_rc_magic.csv``, and the corner style findings in ``reports/layer_rc.md`` (``make layer-report``), which put Magic's li1 at the low corner 14.1% above the min file. The corner spot checks of the sweep are pending as ``plan:sweep``.
   * - 21
     - OpenSTA's two-pole calculator cannot serve as a peer.
     - dmp_ceff_two_pole gave zero wire delay on all 88 probe points in the installed OpenSTA.
     - medium
     - Each calculator runs in an OpenSTA session of its own, with the calculator set before the SPEF is read, so that no reduction of an earlier calculator or of ``report_net`` is left on the net. Two-pole is then compared like the others, and a calculator that gives zero wire delay on every net with a wire is reported as such and kept out of the comparison.
     - The peer section of ``reports/stage.md`` (``make peers``), where two-pole gave wire delay on every net of the 48-net sample, and ``tests/test_peers.py``, which runs every calculator on a one-section net.
   * - 22
     - The narrowed resistivity range gives the wrong advice for the slip that it targets.
     - met1 at 125 ohm/sq (4.37e-5 ohm m) is found, but a figure within 10 times its range was read as a wrong figure, so every metal's mohm/sq slip was advised as one.
     - medium
     - A figure within a factor of 2 of its range is a wrong figure, and one further out that a power of 1000 brings inside is a unit slip named by that unit. The range is 1.5e-8 to 1e-5 ohm m.
     - ``tests/test_lef.py``: the slip on every routing layer of the min, nom and max files is advised as mohm/sq, li1 of the max file is no finding, and the rdl figure of the revision on file stays a wrong figure.
   * - 23
     - Dropping ngspice's reset keeps the first side state.
     - ngspice applies ``alterparam`` only at a reset, so altering only the load and the switching source would leave every later side state at the first one's levels.
     - medium-high
     - One reset at each change of arc or side state, which a unit of one arc and side state makes once. Only the load and the switching PWL change in place between its points.
     - ``tests/test_units.py``: a session that changes side state and arc gives the same crossings as one with a reset before every transient and as one session per arc and side state, and its side states differ.
   * - 24
     - The import direction contradicts where receiver and output runs belong.
     - ``cells/liberty.py`` writes receiver capacitances and characterisation writes C(V) and I_dc(V), but the plan put those runs in ``stage/``, which ``cells/`` may not import.
     - medium
     - Every ngspice run of a cell is in ``cells/``, and ``stage/`` reads what they leave in ``build/``.
     - ``tests/test_layout.py``, which fails on any import against the flow's direction.
   * - 25
     - The sweep's five-load grid cannot meet the plan's own load spacing.
     - Five loads no more than 3 times apart span 81 times, while one driver's test nets span 147 to 320 times.
     - high
     - At least 7 loads no more than 3 times apart, denser small loads at the slowest slew, and every needed side state.
     - Not built yet. The sweep's load grid is to be covered by current-source playback at the sweep's reduced grid and by ngspice repeats of every fifth net at its worst and best condition. Pending as ``plan:sweep``.
   * - 26
     - The sweep moves the transistors with temperature but not the wires.
     - met1 is 16% more resistive at 80 C than at 30 C, which moves buf_8 into 2000 um of met1 by about 19 ps.
     - high
     - Each layer's sheet resistance is scaled with the kit's tc1 and tc2, and the reference wires give them to ngspice's resistor.
     - Not built yet. The temperature scaling is to be covered by the sweep's transistor-level repeats, the corner spot checks at 100 C and -40 C and a hand check of one scaled wire. Pending as ``plan:sweep:wire_temperature``.
   * - 27
     - A Newton count-out ends the stage instead of shortening the step.
     - buf_8 at a 1.5 ns input into 20 um of li1: a 250 ps step lands on the turn-on, the first update is 12.8 V off, and the iteration cycles between two points until its count.
     - high
     - A count-out is a rejected step cut by eight and counted toward the rejections in a row, updates are limited to the table's voltage range, and the source's first moving time is a breakpoint.
     - ``tests/test_mna.py``: a long step onto the turn-on is cut and converges, a count-out on a long step converges to the hand value, and a loop that never converges fails after its rejections and names the node.
   * - 28
     - The Woodbury correction breaks where a node has no linear capacitance.
     - A zero-length net lumps every pin on the driver node, whose elements are all nonlinear, and the usual form of the identity inverts a dQ/dv that is zero in a flat bin.
     - medium
     - Each nonlinear capacitance keeps its least value in the linear matrix, and the form that inverts no element conductance is used.
     - ``tests/test_mna.py``: a zero-length net and a receiver with a flat bin, each against a hand charge balance and the full refactorisation, and the Woodbury path against the full refactorisation on a 200-node tree.
   * - 29
     - A zero-length branch lumps its pins at the driver.
     - A 500 um met1 trunk with one pin on a zero-length branch at its end loses about 10 ps at that sink.
     - medium
     - A zero-length branch lumps its pins at the node where it leaves the trunk.
     - ``tests/test_stage.py``: a zero-length branch at the trunk's end, whose pins sit at the trunk's end with the hand Elmore delay.
   * - 30
     - The step rule cannot be set within one ngspice transient.
     - ngspice takes one largest step for a whole transient, so no setting follows each edge and grows through the holds.
     - medium
     - The largest step is a 25th of the faster output slew at the next smaller load, and the holds follow that load's settling and output slew. The plain kind, whose kept edges the current source differentiates, takes a 50th, and a221oi_2 a hundredth.
     - ``make lib`` on every cell and both kinds against the tables that the rule replaced, with the largest differences simulated again at sixteen times finer steps (``kuwirecalc drift --reference``), and current-source playback of all eight cells at a 25th and a 50th, in ``reports/characterisation.md``. ``tests/test_units.py`` holds the rule to an RC section's hand figures.
   * - 31
     - Splitting every arc by slew multiplies model loads.
     - After the faster step a nand3_1 arc's transients cost less than one model load, so nine sessions a kind would cost about 78 CPU s where three cost 23.
     - low
     - A unit of one arc and side state is split by slew only where its transients are estimated at more than twenty model loads.
     - ``tests/test_units.py`` splits a unit just past twenty loads and not at it. The per-step CPU table that ``.ci/run`` prints.

Cases of the second review
--------------------------

The second review of the plan raised five cases. Each was settled by the shortest run or computation that shows it, and the figures behind cases 1 to 4 are in the report Figures of the second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 40 12 20

   * - no.
     - case
     - run and figures
     - outcome
     - carried by
   * - 1
     - Rd taken as the delay slope over ln 2 leaves no valid ramp at larger loads (the architecture, section Driver model).
     - A step through Rd into C gives the least 20% to 80% slew that any ramp through Rd can give, Rd C ln 4, which is 2 d C for a delay slope d. The ngspice runs under Driver slopes put the measured slew of nand3_1 and buf_8 below that on all four edges at every load from 20 fF up, so no dt of zero or more exists, and the case holds at small loads too. The slew slope is 1.31 to 1.44 times the delay slope at large loads rather than about 1.2 as the case states, and the kit's own tables give 1.35 to 1.43. With Rd equal to the slope both falling edges still miss from 40 fF, while Rd equal to ln 2 times the slope leaves room at every point. Only playback on resistive pi loads can show whether that Rd splits the wire delay correctly.
     - fixed: Rd is ln 2 times the slope, every lumped point of the playback found a ramp, and the resistive pi loads are measured
     - ``tests/test_driver.py``, ``make playback`` and ``reports/driver.md``
   * - 2
     - Reference wires are nominal only, while the ss and ff estimates use the max and min RC.
     - The three technology LEF files differ in ``RPERSQ`` only, so the RC of a 2000 um met1 line at 0.14 um lies 16% either side of the nominal reference, and that of li1 28% below and 33% above it (table under Layer RC at the corners). Magic's nominal style matches the nom file. Its corner styles do not match the LEF corners, because their li1 low resistance differs from the min file and they change the capacitance as well. The case holds, and a corner reference wire cannot simply take one of Magic's corner styles. ``tests/cases/wire_rc_magic.csv`` now holds a row per layer, width and RC corner, with Magic's nominal capacitance and the corner's resistance as OpenROAD reads it, and a test holds those resistances to ``lef.py``'s within rounding.
     - fixed for the reference wires; the stage's reference deck takes the nominal rows, and decks at the other corners are not built yet
     - ``decks/stage_ref.sp`` and ``make stage-check``; the corners as ``plan:sweep``
   * - 3
     - Wire-load lengths use the half-perimeter, less than half of the real wire at high fanout.
     - In the 200 um block the mean half-perimeter falls from 0.94 of an iterated 1-Steiner tree over the same 200 draws at fanout 3 to 0.57 at fanout 16 and 0.43 at fanout 32 (table under Wire-load lengths), so "less than half" holds only at the top of the table. From fanout 8 up even the lower Steiner bound exceeds the half-perimeter. Pins on the four corners of a square of side a give a half-perimeter of 2a and a Steiner tree of 3a.
     - not built yet
     - ``plan:wireload:steiner``
   * - 4
     - A wrongly extracted cell passes every check on the extracted library.
     - The kit's tt_025C_1v80 library holds 4704 ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` entries for the eight cells, and 98 of them (2.1%) are buf_8's fall entries. If every one of them were wrong by any amount, the pooled median would move only from the 50th to about the 51st percentile of the other entries. The arcs check simulates the same extracted netlist, so neither check can see the fault.
     - fixed: ``netlists.compare`` holds each extracted netlist to the plain one by model, gate, channel nets, bulk, length and total width before any extracted cell is characterised, and all eight cells agree
     - ``tests/test_netlists.py`` and the second buf_8 ``[[fault]]`` entry of ``hd_plain.toml``
   * - 5
     - The plan lets a missed accuracy bound be doubled for a class of arcs.
     - The architecture, section Accuracy, allows a wider bound of up to twice the specification's for a class of arcs. The project drops that paragraph. Every class is held to 5% or 2 ps, and an arc that misses is left out of the library and listed with its measured error. This record keeps that decision, and the project's signoff configurations use no ``wider`` key.
     - fixed
     - Sign-off's arcs check in ``hd_plain.toml`` and ``hd_extracted.toml``
