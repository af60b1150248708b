# kuwirecalc

kuwirecalc estimates the delay and slew of one stage before anyone routes: a driver cell, a wire of
known length on a named layer of the technology LEF, and the pins that the wire feeds. Every figure
that it publishes is proved against ngspice, against OpenSTA and against the kit's own timing tables.
The kit is sky130A with the sky130_fd_sc_hd cells.

The first part built is the cell characterisation. Each cell is simulated in ngspice on the kit's
SPICE netlist, and its delay and slew tables and pin capacitance are written as Liberty that
OpenSTA and Yosys read. The parts that are not built yet are listed, each with its reason, in
`signoff/pending`.

## Setting up and running

Two commands set everything up on a fresh machine with the kit installed under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make lib` | creates the virtual environment, characterises nand3_1 and buf_8 at tt_025C_1v80 and writes their Liberty |
| `make test` | creates the virtual environment and runs the tests (pytest) |

`make lib` writes the cell fragments to `lib/plain/tt_025C_1v80/` and assembles
`build/lib/plain/tt_025C_1v80.lib`. It prints the number of transients per CPU second and the number of
times each work unit loaded the device models, which must be one. `make assemble` builds the library
from the committed fragments alone, and `make rebuilt` characterises the fixed sample afresh into
`build/rebuilt/`.

The tools that the project needs are ngspice with its shared library libngspice, Python 3.11, the kit,
and `signoff`.

## Sign-off

The project's sign-off is the `signoff` command. `make signoff` assembles the library, rebuilds the
fixed sample and runs `signoff run signoff/hd_plain.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, and no release
is cut while that list holds a row. `.ci/run` runs the tests and the sign-off, prints the pending list,
and fails if a row of it is an accuracy check.

## Layout

| path | holds |
|---|---|
| `kuwirecalc/` | the package |
| `decks/` | SPICE deck templates, with `{NAME}` fields that the package fills |
| `lib/KIND/CORNER/` | the committed Liberty: a header and one fragment per cell |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table |
| `reports/` | short reports of what was measured, each naming the command that made it |
| `tests/` | tests, with inputs that we wrote in `tests/cases/` |
