<!-- ==========================================================================
     README.md                     blueprint-gates cell library
     ========================================================================== -->

# blueprint-gates

blueprint-gates is a standard-cell library of static NCL threshold gates and complex gates for rows of the IHP SG13G2
kit, with the Python synthesiser that draws every cell. Each cell is 3.78 um high and a whole number of 0.48 um CoreSite
sites wide, with VDD and VSS rails and pins on Metal1, so it abuts sg13g2_stdcell in the same rows. Every cell carries
its own substrate and well taps under its rails. The synthesiser reads a hand-written transistor netlist per cell and a
rule table parsed from the kit's DRC decks, orders the devices along Euler paths, draws them with Magic's device
generators and places and wires them with klayout.db.

## 1. Cells

The cells are built in stages, and a stage starts only when every cell of the stage before it passes sign-off. The
stages are given in the following table. Whatever is not built yet stands in `signoff/pending`.

| stage | cells | state |
|---|---|---|
| 1, central | th22_x1, th23_x1, th34w2_x1, aoi222_x1 | th22_x1 drawn, characterised and modelled, the others not drawn |
| 2, sequential | th22r_x1, th22s_x1, th33_x1, th24comp_x1 | not drawn |
| 3, library | oai222_x1, nand5_x1, nor5_x1, th22_x2 | not drawn |
| 4, second ring | the other gates of the 27-gate set, x2 drives | not planned |

th22_x1 is 8 sites wide, the narrowest width its columns allow. In the stage 1 sign-off run it passes drc, abutment,
lvs, pex, lef, original, logic, liberty, arcs, spec and rebuilt, and the planted cut of its hold feedback is caught by
its hysteresis row. Its routed block does not exist yet and stands in `signoff/pending`. Its routing uses Metal2 on
two nets, z and Y, as it did before pins could sit on any Metal1: the synthesiser tries all twelve orders on poly and
Metal1 alone first, none routes in 24 negotiation passes, and the second order then routes with Metal2 offered to the
nets that join both device rows. The router cannot yet show that no route exists on poly and Metal1, so th22_x1 is a
row of `signoff/pending` as well. Each cell's report in `build/reports/NAME.json` lists every try and the nets that use
Metal2.

## 2. Building and checking

Two commands are run from the repository root on a fresh machine:

    make          # builds, extracts and characterises the library into build/
    make check    # unit tests, then signoff run signoff/gates.toml -D stage=central

`make` draws each cell, extracts it with `signoff extract`, characterises the extracted netlist at both corners into
`build/lib/blueprint_gates_CORNER.lib` and writes the Verilog models into `build/verilog/`. `make views` copies the
LEF, Liberty and Verilog views into the committed folders `lef/`, `lib/` and `verilog/`, which sign-off compares with
a fresh build. `make bench` times the characterisation on two cores and writes the figure into `doc/budget.md`,
`make benches` writes the hysteresis bench from the cell function table, and `make survey` builds every corpus and
library netlist (section 2.2).

Sign-off needs the command `signoff` on the machine. Only a last line of `SIGNOFF PASS` means that the library is signed
off. `SIGNOFF OPEN` means that every failure is an open item of `signoff/pending`, so the check passes while the
library is not signed off. CI runs `.ci/run`, which creates `build/venv`, installs `requirements.txt` into it, runs
both commands and `make survey`, and prints the open items and the verdict last.

### 2.1 Synthesis

`python3 -m cellsynth build CELL ...` draws each cell from `cells/CELL.spice` into `build/gds`, `build/lef` and
`build/reports`. Two routers share one grid of lines through the gate and contact columns, a lattice at half the Metal1
track pitch, the rails and the gate contact windows. The negotiated router (`cellsynth/route.py`, 24 passes) is the
fast first try. The exact model (`cellsynth/exact.py`) writes the same problem for OR-Tools CP-SAT and decides it: a
route, a proof that the grid holds none, or undecided when the solver reaches its limit of 500 conflicts or 40 of its
deterministic work units. It runs on one worker with seed 1 and presolve off, so that a run is repeatable with the
pinned OR-Tools release. An undecided run is never read as "no route". The conflicts given in a report include those of
the solver's first pass before its search, which the limit does not count, so a count can exceed the limit. A route
from the model is then shortened net by net by the negotiated router's own path search.

The model's constraints are given in the following table. Every value comes from the rule table.

| part | constraint |
|---|---|
| wire, Cont, Via1 | usable by a net only where all its shapes clear the fixed shapes for that net (Gat.b, Gat.d, M1.b, Cnt.b, Cnt.e, Cnt.f, the cell edge) |
| Metal1, GatPoly, Metal2 | shapes of different nets nearer than M1.b, Gat.b or M2.b are never both used |
| Cont, Via1 | two cuts nearer than Cnt.b or V1.b are never both used, whatever their nets |
| pin | one landing per input and output for a Via1 with V1.c across and V1.c1 along, standing or lying, on any Metal1 node; other nets keep M1.b from it, and the block's Via1 and its Metal2 pad on it keep V1.b and M2.b from the cell's own Via1 and other nets' Metal2 |
| connection | one flow per net from its first terminal to every other terminal and to its landing |

The width search is given in the following table. It stops at the first try that routes and whose Metal1 and Metal2
pieces all meet their least area; a route refused for its least area is a failed try, never a proof.

| step | width | router | Metal2 offered to | orders |
|---|---|---|---|---|
| 1 | narrowest that any order's columns allow | negotiated | no net | every order that fits, best first |
| 2 | the same | exact | no net | the best two that fit |
| 3 | the same | negotiated, then exact | one more net in each of up to four rounds | each order that step 2 proved to have no route |
| 4 | one site wider, then again up to 2 extra sites | as steps 1 to 3 | as steps 1 to 3 | as steps 1 to 3 |

Step 3 offers first the crossing nets, which have a contacted junction in both rows. After them, the next net is the
one with the most clashing moves in the order's last failed negotiation, then any other signal net, by name where they
tie. A net is offered Metal2 only after the exact model proved that the set before it has no route at that order and
width. Each round first tries the negotiated router on every order still in step 3, then the model on each. An
undecided step ends step 3 for that order, and step 3 ends after four rounds. The report lists every try with its
router, result and conflicts, and names each net on Metal2 with the proof that sent it there. `--metal2 none` leaves
out step 3, and `--conflicts N` sets the model's limit.

A pin is any Metal1 of an input or output net with room for its landing. The router may land it on a wire or contact
pad that the net already has. The whole Metal1 piece that holds it is the LEF pin, and it must meet M1.d like every
other piece. Gate contacts of neighbouring columns reach Metal1 on their own: the router places each contact on poly
anywhere on its grid, so two contacts are staggered in height or jogged sideways on poly where they would clash.

### 2.2 Synthesis survey

`make survey` builds every netlist named in `tests/cases/corpus/corpus.txt` (19 ordinary gates written as test inputs,
never library cells) and every netlist in `cells/`, one process and one folder under `build/survey/` for each, on
`JOBS` workers. It rewrites `doc/survey.md`, whose table gives each cell's width, its Metal2 nets with the proofs that
sent them there and every try the exact model left undecided. It fails when the table differs from the committed one in
any column but time, when a cell that misses the aim of its narrowest width on poly and Metal1 alone has no
`blueprint:survey:CELL` row in `signoff/pending`, or when such a row names a cell that meets it. A corpus list entry
without its netlist, a netlist not in the list and a garbled netlist each stop the survey with the file and line.

### 2.3 Characterisation

The characteriser (`python3 -m cellchar.characterise --corner CORNER CELL ...`) simulates the netlist that
`signoff extract` writes with the kit's corner models, one ngspice process per arc and the arcs in parallel. The
corners come from `signoff/gates.limits.toml`, and the index grid and thresholds from the kit's Liberty file of the same
corner (7 by 7, 50 % delay, 20 to 80 % slew). The input is a straight ramp. Each arc starts from NULL for a rising
output and from DATA for a falling one, and where several side states let the input move the output, all are
simulated at the middle grid point and the slowest is taken for the table. A transient ends once the input ramp is
over, the output is within 1 % of its rail and the supply current is under 1 uA. Internal energy is the supply energy
less leakage and less C VDD times the output's rise. Leakage is the static power of every source, input drivers
included, at each input vector and each output level that the vector can hold. Pin capacitance is the input charge
over the swing on edges that leave the output alone.

### 2.4 Verilog models

The Verilog model of each cell is written from a Liberty file by

    python3 -m cellchar.verilog --lib build/lib/blueprint_gates_typ_1p20V_25C.lib --out build/verilog

which writes `CELL.v` for every cell of `cells/functions.toml` that the Liberty file holds, or for the cells named after
the options. The ports are those of the cell's `.subckt` line without VDD and VSS, in the same order, and carry no power
pins, as in the kit's own models. A threshold gate is a sequential UDP that goes to 1 on its set inputs, to 0 on its
reset inputs and holds otherwise. An ordinary gate is built from Verilog gate primitives. Each input has one path to
the output with the delays of the middle grid point of its `cell_rise` and `cell_fall` tables (row and column 3 of a
7x7 table). Icarus applies these delays only when it is run with `-gspecify`.

## 3. Machine

The machine must provide the tools in the following table on its PATH, and the kit under `$PDK_ROOT/ihp-sg13g2`. The
Python packages come from `requirements.txt`; networkx and the klayout module, which the statement of work names, are both served by PyPI and pinned there.

| tool | version on the build machine | used for |
|---|---|---|
| Python | 3.11 | synthesiser, characteriser and tests |
| GNU Make | 4.4 | build targets |
| signoff | 1.6c | sign-off |
| Magic | 8.3.629 | device generators, and extraction and LVS inside sign-off |
| KLayout | 0.30.8 | the kit's DRC decks inside sign-off |
| Netgen | 1.5.321 | LVS inside sign-off |
| ngspice | 45 | characterisation and benches |
| OpenROAD, with its flow scripts at `$FLOW_HOME` | 26Q2 | routed blocks, once they exist |
| Icarus Verilog | 13.0 | unit tests of the Verilog models, and testbenches once they exist |
| Yosys, OpenSTA | 0.69, 3.1.0 | synthesis study, once it exists |

## 4. Repository

The folders are given in the following table.

| folder | contents |
|---|---|
| `cells/` | hand-written transistor netlists, which are also the LVS schematics, and the function table `functions.toml` |
| `cellsynth/` | rule reader, row template, ordering, devices, placement, routing, LEF writer and the synthesis survey |
| `cellchar/` | cell function table reader, characteriser, Liberty writer and reader, Verilog model writer, hysteresis bench writer and budget timer (the datasheet writer is not written yet) |
| `tech/` | generated rule table and row template |
| `lef/`, `lib/`, `verilog/` | committed views, compared with a fresh build at sign-off |
| `benches/` | ngspice benches and their `.spiceinit` (one thread, kit models) |
| `circuits/`, `studies/` | NCL circuits, testbenches and the synthesis study |
| `block/` | routed block configuration |
| `signoff/` | sign-off configuration, stage files and the pending list |
| `tests/` | unit tests, with own inputs in `cases/` (the survey corpus in `cases/corpus/`), outside files in `fixtures/` and planted faults in `faults/` |
| `doc/` | design review, budget, synthesis survey and datasheets |
| `.ci/` | CI script |

Generated layouts, extracted netlists, waveforms and routed results stay in `build/` and are never committed.
