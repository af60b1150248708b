# Thin entry points; the work is in the kuwirecalc package.
PYTHON := .venv/bin/python
# run from the tree, so that a copy of the project runs its own sources
KUWIRECALC := $(PYTHON) -m kuwirecalc
CORNER := tt_025C_1v80
KINDS := plain extracted
KIND := plain
CELLS := nand3_1 a221oi_2 mux2i_1 o2bb2a_1 xor2_4 buf_8 inv_1 nand2_1
SAMPLE := nand3_1 xor2_4
# The plain kind also rebuilds buf_8, so that the stage's sample has a two-stage driver.
SAMPLE_plain := $(SAMPLE) buf_8
SAMPLE_extracted := $(SAMPLE)
# ARCS="A->X" narrows playback to those arcs of each cell, in both senses
ARCS :=
ARC_OPTIONS = $(foreach arc,$(ARCS),--arc '$(arc)')
# NET="n01 n19" narrows the stage check to those nets of tests/cases/nets.toml
NET :=
NET_OPTIONS = $(foreach net,$(NET),--net $(net))
# --lumped narrows current-source playback to its lumped loads
LOADS :=
LIBRARIES := $(foreach kind,$(KINDS),build/lib/$(kind)/$(CORNER).lib)
export TMPDIR ?= /tmp

.PHONY: venv lib receivers-lib assemble rebuilt netlists map reference-report wires layer-report solver-report solver-equal-accuracy solver-nonlinear solver-nonlinear-report solver-speed playback playback-current driver-report receiver-tables receivers receivers-sample estimate stage-check stage stage-report stage-zero stage-zero-report peers peers-check paths paths-sample paths-report wireload wireload-check test test-spice test-other signoff clean

venv: .venv/installed
.venv/installed: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# characterise the cells of each kind into the committed fragments, then assemble
lib: $(addprefix lib-,$(KINDS))
lib-%: venv
	$(KUWIRECALC) characterise --corner $(CORNER) --kind $* --out lib/$*/$(CORNER) $(CELLS)
	$(KUWIRECALC) assemble lib/$*/$(CORNER) build/lib/$*/$(CORNER).lib

# the receiver tables of each kind put into the committed fragments, leaving their arcs as they are
receivers-lib: $(addprefix receivers-lib-,$(KINDS))
receivers-lib-%: venv
	$(KUWIRECALC) characterise --receivers-only --corner $(CORNER) --kind $* --out lib/$*/$(CORNER) $(CELLS)

# the libraries that tools read, from the committed fragments alone
assemble: $(addprefix assemble-,$(KINDS))
assemble-%: venv
	$(KUWIRECALC) assemble lib/$*/$(CORNER) build/lib/$*/$(CORNER).lib

# the fixed sample characterised afresh, for sign-off's [[rebuilt]]
rebuilt: $(addprefix rebuilt-,$(KINDS))
rebuilt-%: venv
	$(KUWIRECALC) characterise --corner $(CORNER) --kind $* --out build/rebuilt/$*/$(CORNER) $(SAMPLE_$*)

# the cell netlists of one kind, which the extracted sign-off simulates
netlists: venv
	$(KUWIRECALC) netlists --kind $(KIND) $(CELLS)

# the small design mapped by Yosys onto each library
map: venv
	$(KUWIRECALC) map $(LIBRARIES)

# our tables against the kit's, from sign-off's reference check of each kind
reference-report: assemble
	signoff run signoff/hd_plain.toml --only reference
	signoff run signoff/hd_extracted.toml --only reference
	$(KUWIRECALC) reference-report --corner $(CORNER) --kinds $(KINDS) --out reports/reference.md

# Magic's reference wires, with corner resistance through OpenROAD's LEF reader, never through lef.py
wires: venv
	$(KUWIRECALC) wires --out tests/cases/wire_rc_magic.csv

# the layer RC report from the kit's LEFs, the revision on file, Magic's wires and the platform's figures
layer-report: venv
	$(KUWIRECALC) layer-report --out reports/layer_rc.md

# our transient solver, Elmore and D2M against ngspice on the fixed set of RC networks
solver-report: venv
	$(KUWIRECALC) rc-check --report reports/solver.md

# our solver's CPU time beside ngspice's at the largest step that matches its accuracy, on tree_2000 and
# a tree of 20000 nodes, and that section of reports/solver.md; a benchmark, which gates nothing
solver-equal-accuracy: venv
	$(PYTHON) -m kuwirecalc.rc.rcnet --report reports/solver.md

# our solver against ngspice with the current source and receivers on the playback loads of the first
# arc of CI's sample cells, from the trajectories and receiver tables that `make rebuilt` leaves in build/
solver-nonlinear: assemble-plain
	$(KUWIRECALC) nonlinear-check --sample --corner $(CORNER) --library build/lib/plain/$(CORNER).lib $(SAMPLE)

# the same on every arc of the sample cells, and its section of reports/solver.md
solver-nonlinear-report: assemble-plain
	$(KUWIRECALC) nonlinear-check --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/solver.md $(SAMPLE)

# our solver's CPU time beside ngspice's on the same points and on a stage net of 100 sections with four
# receivers, also at transistor level, all in one run, and the speed section of reports/solver.md; a
# benchmark, which gates nothing
solver-speed: assemble-plain
	$(PYTHON) -m kuwirecalc.stage.solver_check --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/solver.md $(SAMPLE)

# the Thevenin driver of each cell's arcs against the kit's netlist in ngspice on lumped loads, the gated part
playback: assemble-plain
	$(KUWIRECALC) playback --lumped $(ARC_OPTIONS) --corner $(CORNER) --library build/lib/plain/$(CORNER).lib $(CELLS)

# the current source of each cell's arcs against the kit's netlist on lumped and resistive loads, from
# the trajectories and output runs that characterisation left in build/drivers
playback-current: assemble-plain
	$(KUWIRECALC) playback --model current $(LOADS) $(ARC_OPTIONS) --corner $(CORNER) --library build/lib/plain/$(CORNER).lib $(CELLS)

# both drivers of every cell on lumped and resistive loads, and reports/driver.md; the current source
# needs the trajectories of `make lib KINDS=plain`
driver-report: assemble-plain
	$(KUWIRECALC) playback --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/driver.md
	$(KUWIRECALC) playback --model current --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/driver.md

# the charge tables of every input pin under build/receivers, which are never committed
receiver-tables: venv
	$(KUWIRECALC) receiver-tables --corner $(CORNER) $(CELLS)

# the receiver model against real receivers on CI's fixed sample, whose tables `make rebuilt` measures
receivers-sample: assemble-plain
	$(KUWIRECALC) receivers --sample --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# the whole set of receiver nets, and reports/receiver.md
receivers: assemble-plain receiver-tables
	$(KUWIRECALC) receivers --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/receiver.md

# the README's main command: a stage estimate on the default net of `kuwirecalc stage`, characterising its
# driver and receivers on their first use
estimate: assemble-plain
	$(KUWIRECALC) stage --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# every sink of CI's sample of tests/cases/nets.toml against transistor-level stages in ngspice; fails on a miss
stage-check: assemble-plain
	$(KUWIRECALC) stage-check $(NET_OPTIONS) --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# every sink of CI's sample and the held-out nets, and the errors and histograms of each arc class in
# build/reports; fails on a miss of a published arc
stage: assemble-plain
	$(KUWIRECALC) stage-check --held-out --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# the same, and reports/stage.md with its histograms
stage-report: assemble-plain
	$(KUWIRECALC) stage-check --held-out --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/stage.md

# the zero-wire stage of the stage check's drivers against the kit's tables; fails on a median over its bound
stage-zero: assemble-plain
	$(KUWIRECALC) stage-zero --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# the same on all eight cells, and its section of reports/stage.md; needs the trajectories of
# `make lib KINDS=plain`
stage-zero-report: assemble-plain
	$(KUWIRECALC) stage-zero --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/stage.md $(CELLS)

# OpenSTA's delay calculators on our SPEF and Liberty of the stage check's nets, against the references
# that `make stage-check` leaves in build/stage_check, and its section of reports/stage.md; fails on an
# OpenSTA warning, an unread report or a net capacitance off the tree's
peers: assemble-plain
	$(KUWIRECALC) peers $(NET) --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/stage.md

# the same without writing the report, as CI runs it after the stage check
peers-check: assemble-plain
	$(KUWIRECALC) peers $(NET) --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# every timed path of tests/cases/paths.toml, stage by stage with the published current-source stage,
# against the whole path at transistor level, OpenSTA's arrivals on our SDF against our sums, and OpenSTA's
# calculators on our SPEF beside them; fails on a path end outside 10% or an arrival off our sum
paths: assemble-plain
	$(KUWIRECALC) paths --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# the same on CI's sample of paths, whose drivers are the cells whose current sources CI rebuilds
paths-sample: assemble-plain
	$(KUWIRECALC) paths --sample --corner $(CORNER) --library build/lib/plain/$(CORNER).lib

# the whole set, and reports/paths.md
paths-report: assemble-plain
	$(KUWIRECALC) paths --corner $(CORNER) --library build/lib/plain/$(CORNER).lib --report reports/paths.md

# the wire-load models of tt, ss and ff from the site grid and the layer RC, the tt sample in lib/wireload,
# reports/wireload.md and its figure in build/reports; fails on an OpenSTA warning or a net capacitance off ours
wireload: assemble-plain
	$(KUWIRECALC) wireload --library build/lib/plain/$(CORNER).lib --sample lib/wireload --report reports/wireload.md

# the same files and OpenSTA's check as CI runs them, with the tt file held to the committed sample
wireload-check: assemble-plain
	$(KUWIRECALC) wireload --library build/lib/plain/$(CORNER).lib --check-sample lib/wireload

# the tests that run ngspice beside the rest, because they take about half of the time
test: venv
	$(MAKE) --no-print-directory -j2 --output-sync=target test-spice test-other
test-spice test-other: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "$(if $(filter test-spice,$@),,not )spice"

signoff: assemble rebuilt
	$(MAKE) netlists KIND=extracted
	signoff run signoff/hd_plain.toml
	signoff run signoff/hd_extracted.toml

clean:
	rm -rf build
