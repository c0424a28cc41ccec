# orcanary

orcanary is a standard-cell library for SKY130 and a Python package that tiles its cells into a timing-monitor
macro. Each macro row launches an edge into a line of delay inverters. Every tap of the line feeds an
error-detecting flop, and the count of flagged taps reads out slack at the typical and slow corners and under
mismatch.

The cells sit on a 3.33 um row template of our own (site `orcanary_unit`, 0.48 um wide), described in
doc/template.rst. Each cell has a SPICE schematic written as source, a Verilog model and a layout generator under
cells/<family>/. The generators draw with klayout.db, and the LEF view is written from the drawn layout. Liberty
comes from our own characteriser, which runs ngspice on the netlist that `signoff extract` writes
(doc/characterisation.rst), and the Verilog models in verilog/ take their `specify` delays from it.

## Set-up and use

Two commands do all the set-up on a fresh machine, from a clone of this repository:

| command | what it does |
|---|---|
| `make margin` | the weekly reading: makes a Python venv in .venv, builds every cell from source, places and extracts the 8x4 monitor macro, then reads every row at tt and ss at the timing budget's period and bisects one tap's flip period over 24 mismatch samples at tt (doc/monitor.rst, Weekly reading). It prints the reading and writes build/margin/report.csv, build/margin/flagged.png and build/margin/spread.png |
| `make check` | builds everything (`make`, `make block`, `make compare` and `make monitor`), runs the tests (pytest), `signoff run signoff/orcanary.toml` and `signoff run signoff/monitor.toml`, and fails when any fails |

`make` alone builds every cell from source: GDS (build/gds), Magic views (build/mag), LEF (build/lef), extracted
netlists (build/extracted), characterisation (build/char), Liberty (build/lib), Verilog models (build/verilog),
errff_1's window datasheet and the monitor's timing budget (build/datasheets).
`orcanary margin --help` lists the reading's options: one row (`--row`), another period (`--period`), more samples
(`--samples`), mismatch at ss as well (`--mismatch-corners tt ss`), and the tap and edge to bisect. In a clean clone
on 8 cores `make margin` took 20 minutes and 108.5 CPU minutes, nearly all of it the mismatch samples
(doc/monitor.rst, Weekly reading); it was not run on 2 cores.
`make block` places and routes one monitor row with OpenROAD-flow-scripts on a platform assembled from the built
views (doc/block.rst). Its work folder is build/block, and nothing is written under $FLOW_HOME.
`make budget` runs `orcanary monitor budget`, which sets the monitor row's untapped offset and clock period from a
row transient at every corner of signoff/monitor.toml (tt, ss, ss_cold and ff), with the wires of the extracted
macro that flow/design/row.toml carries. `make monitor` places the 8x4 monitor macro with CP-SAT (`orcanary monitor build --taps 8 --rows 4`), every instance in
either row of its pair, writes its GDS, Magic cell, schematic and LEF (lef/monitor/), and checks its wires with z3
(`orcanary monitor check`); signoff reads it with `orcanary monitor reading` (doc/monitor.rst). Other sizes take
`--taps` and `--rows` (8x8 and 32x2 build and pass the wiring check in about a minute; only the 8-tap row has a
timing budget), and `--max-width` bounds the width in um. `orcanary monitor wires` prints the extracted macro's
line wires as flow/design/row.toml carries them for the budget.
`orcanary study mismatch` runs the mismatch study of doc/mismatch.rst at one corner, which signoff also runs as its
`mismatch` bench. `make compare` simulates every central cell beside its nearest sky130_fd_sc_hd cell at tt and ss and writes
build/compare/compare.rst (`orcanary compare` alone writes doc/compare.rst). `make views` copies the rebuilt LEF,
Liberty, Verilog, datasheets and comparison over the committed copies in lef/, lib/, verilog/ and doc/ after a cell
changes. `orcanary characterise CELL --corners tt` characterises one cell while working on it.
CI runs `bash .ci/run`, which installs what is missing, runs `make check` and prints signoff/pending last. CI does
not run `make margin`, whose samples take about 100 CPU minutes; its tests do run (tests/test_margin.py and
tests/test_margin_hand.py).

## Tools

The project needs these on the machine: Magic, netgen, KLayout, ngspice, Yosys, OpenROAD and OpenSTA,
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT/sky130A`, and the sign-off command
`signoff`. Python 3.11 or newer with venv and ssl is
needed for the package, which takes numpy, klayout, ortools (the macro's placer) and z3-solver (its wiring check)
from PyPI, matplotlib for the weekly reading's plots, and pytest for its tests.

## Sign-off

`signoff run signoff/orcanary.toml` judges what `make` and `make block` have built, and `signoff run
signoff/monitor.toml` the monitor macro that `make monitor` has built: DRC, abutment, LVS, extraction,
LEF, Liberty, logic and arcs against ngspice, the routed block, the committed views, goals and the project's own
benches. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list,
signoff/pending, which names every figure, cell, row and fault not met or not built yet. No release is cut while
that list holds a row.
