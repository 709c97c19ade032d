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
| 1, central | th22_x1, th23_x1, th34w2_x1, aoi222_x1 | drawn, characterised and modelled |
| 2, sequential | th22r_x1, th22s_x1, th33_x1, th24comp_x1 | drawn, characterised and modelled |
| 3, library | oai222_x1, nand5_x1, nor5_x1, th22_x2 | drawn, characterised and modelled |
| 4, second ring | the other gates of the 27-gate set, x2 drives | not planned |

th22_x1 is 8 sites wide, the narrowest width its columns allow. In the stage 1 sign-off run it passes drc, abutment,
lvs, pex, lef, original, logic, liberty, arcs, spec and rebuilt. The planted cut of its hold feedback, and the cuts of
its hold-NULL and hold-DATA networks alone, are each drawn and caught by its hysteresis row. Its output Y runs on
Metal2 for one stretch. The negotiated router found no route on poly and Metal1 in any of its twelve orders,
and the exact model is too large to decide that grid.

th23_x1 (13 sites), th34w2_x1 (16 sites) and aoi222_x1 (9 sites) pass drc, abutment, lvs, pex, lef, original, logic,
liberty, arcs and rebuilt in the same run, and the hold rows of th23_x1 and th34w2_x1 pass. A swap of th34w2_x1's
weighted input A with B, and of aoi222_x1's A1 with B1, are planted faults that the logic check catches. The stage's
routed block uses all four cells and passes the routed check (section 2.6). Each cell that uses Metal2 or misses its
aim is a row of `signoff/pending`. Each cell's report in `build/reports/NAME.json` lists every try and the nets that
use Metal2.

The stage 2 cells are given in the following table, with the widths of the library build and the narrowest tree of
sg13g2_stdcell x1 cells with a feedback wire from Y that makes the same function (the kit emulation). th22r_x1 inverts
RST inside the cell, and the inverted RST drives an NMOS at the foot of both its set stack and its hold-DATA path, so
reset never rests on a current ratio. th22s_x1 cuts its reset stack and its hold-NULL path with a PMOS driven by SET.

| cell | function | devices | width (sites) | Metal2 nets | kit emulation (sites) |
|---|---|---|---|---|---|
| th22r_x1 | C-element, NULL while RST is high | 16 | 11 | Y, hn, z | 14 |
| th22s_x1 | C-element, DATA while SET is high | 14 | 10 | Y, hp | 14 |
| th33_x1 | 3-input C-element | 16 | 10 | z | 17 |
| th24comp_x1 | completion of two dual-rail bits: DATA on (A + B)(C + D), NULL on all four low | 20 | 13 | Y, hp, n1, z | 19 |

In the sequential stage run the four pass drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec and
rebuilt, and the stage's routed block uses all eight cells and passes the routed check. The run ends `SIGNOFF PASS`.
Its spec check holds the hold row of every threshold gate and the override rows of th22r_x1 and th22s_x1 (section
2.3). A planted cut of th22r_x1 that moves its hold-DATA path off the inverted RST is drawn and measured, but no row
catches it, so it stands in `signoff/pending` with its figures.

The stage 3 cells are given in the following table, with the widths of the library build (`make`, 2026-12-24) and their
kit emulations. No cell of the kit's typical Liberty has one of these functions, by its cell names: its widest NAND is
nand4_1, its widest NOR nor4_1 and nor4_2, its only OR-AND-invert cell o21ai_1, and it has no C-element (its nearest
stateful cells are the dlhq, dlhr and dllr latches and sighold). Each emulation is the narrowest tree of sg13g2_stdcell
x1 cells that a search outside the project found for the same function over 29 single-output x1 kit cells, with widths
from the kit LEF; that search was not run again here, and the widths in the table add up from the kit LEF. nand5_x1 and
nor5_x1 are single-stage gates, since a two-stage gate is the emulation they must beat. Their sizing is in
`doc/sizing.md`.

| cell | function | devices | width (sites) | Metal2 nets | kit emulation (sites) |
|---|---|---|---|---|---|
| oai222_x1 | Y = !((A1 + A2)(B1 + B2)(C1 + C2)) | 12 | 10 | none | 17 (three nor2_1, o21ai_1) |
| nand5_x1 | Y = !(A B C D E) | 10 | 7 | none | 11 (nand4_1, and2_1) |
| nor5_x1 | Y = !(A + B + C + D + E) | 10 | 7 | none | 11 (nor4_1, or2_1) |
| th22_x2 | C-element, x2 drive | 14 | 9 | Y | 13 (two nand2_1, o21ai_1, Y fed back) |

In the library stage run the four pass drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec and
rebuilt, and the stage's routed block is the alternating register ring with every other cell hung on its signals.

Sign-off judges an override pin as an ordinary input. Its arcs to Y (RST rising to Y falling, and RST falling to Y
rising while A and B are DATA) are simulated against the Liberty, and the logic check drives it through every input
vector and state. The Liberty gives no recovery, removal or pulse-width check for it, because the gates have no clock,
so none of these is judged: the least RST or SET pulse that forces Y, and how close a data edge may come to the
release of the override, are not given anywhere.

## 2. Building and checking

Two commands are run from the repository root on a fresh machine:

    make          # builds, extracts and characterises the library into build/
    make check    # unit tests, the synthesis study, then for each stage its routed block and signoff run signoff/gates.toml -D stage=STAGE

`make` draws each cell of `CELLS` (the cells of all three stages), one process a cell and `JOBS` at a time. It then
extracts every cell with `signoff extract`, characterises the extracted netlists at both corners into
`build/lib/blueprint_gates_CORNER.lib` and writes the Verilog models into `build/verilog/`. A stage run must judge
exactly the cells of its own list, so `make` also writes each stage a copy of both libraries that holds those cells
alone (`build/lib/STAGE/`, by `python3 -m cellchar.liberty`), and the stage run reads that copy. `make views` copies the
LEF, Liberty and Verilog views into the committed folders `lef/`, `lib/` and `verilog/`, which sign-off compares with
a fresh build. `make bench` times the characterisation and the last stage's routed block (the register ring) on two cores and writes the figures into
`doc/budget.md`,
`make benches` writes the hold and override benches from the cell function table (section 2.3), and `make survey` builds every corpus
netlist and reads the library build's report of every library netlist (section 2.2).

Sign-off needs the command `signoff` on the machine. Only a last line of `SIGNOFF PASS` means that a stage run is
signed off. `SIGNOFF OPEN` means that every failure is an open item of `signoff/pending`, so the check passes while the
stage is not signed off. The library is released only when every stage run ends in `SIGNOFF PASS` and
`signoff/pending` holds no row; today it still lists the cells, circuits, views and faults not built yet. CI runs
`.ci/run`, which creates `build/venv`, installs `requirements.txt` into it, runs both commands, `make raised` and
`make survey`, and prints the open items, each stage run's verdict and the count of open items last. CI passes while
every stage run ends in `SIGNOFF PASS` or `SIGNOFF OPEN`.

### 2.1 Synthesis

`python3 -m cellsynth build CELL ...` draws each cell from `cells/CELL.spice` into `build/gds`, `build/lef` and
`build/reports`. Devices come from Magic's generators without contacts, and every Cont and Metal1 shape of a junction
is drawn by the router. Both routers read one grid (`cellsynth/grid.py`). Its lines stand at the gate and contact
centres, at the gate contact jog of (Cnt.a + 2 Cnt.d - Gat.a)/2 (0.085 um) on each side of them, at M1.e from the rails,
on the rails' centre lines and on a lattice at half the Metal1 track pitch. The items that a net may draw are given in
the following table.

| item | shapes | kept for a net where |
|---|---|---|
| wire | Metal1, poly or Metal2 between neighbouring nodes | it clears the fixed shapes; a Metal1 run along x keeps M1.e from a rail |
| gate contact | Cont, poly pad and Metal1 pad along x | the cut keeps Cnt.e from Activ and the pad Gat.d |
| Via1 | Via1 with Metal1 and Metal2 pads | Metal2 is offered to the net |
| diffusion contact | Cont and Metal1 pad along y, at a site of a contacted junction | the site belongs to the net |
| pin landing | Metal1 of V1.a with V1.c across and V1.c1 along, standing or lying, on a gate or contact line | it clears the fixed shapes |

Every Metal2 shape stays M2.b/2 from the side edges and half a rail plus M2.b from the top and bottom edges, so it
clears a neighbour's Metal2 and the pads that a block's power grid drops on the rails. A pin landing keeps the block's
Via1 and Metal2 pad on it clear of the cell's Via1 cuts and of other nets' Metal2. The grid lists once every pair of
items whose shapes come nearer than a space rule (M1.b, Gat.b, M2.b, Cnt.b, V1.b, and Cnt.f between poly and a
diffusion contact). Metal and poly pairs clash between different nets, and cut pairs clash whatever their nets.

Every junction is a terminal, reached through any of its contact sites, so each keeps at least one contact. Supply
junctions reach their rails through Metal1 that the router places. After routing, each contact column is filled
outward from the contacts in use wherever no other net and no cut is near, so columns are full wherever no wire must
pass.

The GDS writer merges each net's shapes layer by layer and fills the gaps inside one net that are narrower than the
layer's space rule. A jog between two wires of one net, a stub between two vias or a trimmed end can still leave a part
of the merged Metal1 or Metal2 narrower than M1.a or M2.a, measured as the kit's deck measures width (Euclidean),
although every wire is drawn at full width. Each such part is filled out to the rule with the bounding box of its two
edges, grown across them on the 5 nm grid, for up to four rounds. A fill that would leave the net's own extent or come
within the space rule of another net refuses the try, with the cell, layer, net, rule and place, as a clash would, and a
cell whose tries are all refused writes no view. `th22r_gateswap_x1` of the survey corpus (th22r_x1 with the gates of
XMN7 and XMN8 moved) once came out with two M2.a errors at such a jog and passes drc, lvs and
abutment in the survey's sign-off run.

The negotiated router (`cellsynth/route.py`) prices each item by its length, the other nets it would clash with and a
history that grows on items that keep clashing (PathFinder). A try ends at the first pass with no clash and no Metal1
or Metal2 piece under its least area after growing, or after 24 passes, or once the count of clashing items has not
fallen for 4 passes. A piece under M1.d or M2.d that cannot grow counts as a clash. The exact model
(`cellsynth/exact.py`) writes the same grid for OR-Tools CP-SAT: one Boolean per net and item, a constraint for every
pair and net, and one flow per net. It runs on one worker with seed 1 and presolve off, and stops at 500 conflicts or
10 deterministic work units. Because the model grows with pairs times nets, it is built only where it holds at most
150,000 pair terms. Every corpus and library gate is over that limit (inv_x1 about 393,000, th22_x1 about 6.8
million), so today the model decides only the hand-made cases of the unit tests and is undecided on every cell.

The width search is given in the following table. It stops at the first try that routes.

| step | width | router | Metal2 offered to | orders |
|---|---|---|---|---|
| 1 | narrowest that any order's columns allow | negotiated | no net | every order that fits, best first |
| 2 | the same | exact | no net | every order that fits |
| 3 | the same | negotiated, then exact | one more net in each of up to four rounds | the best two that fit |
| 4 | the same | negotiated | every signal net at once | every order that fits |
| 5 | one site wider, then again up to 2 extra sites | as steps 1 to 4 | as steps 1 to 4 | as steps 1 to 4 |

Step 3 offers first the crossing nets, which have a contacted junction in both rows. After them, the next net is the
one with the most clashing items in the order's last failed negotiation, then any other signal net, by name where they
tie. Each net on Metal2 carries the finding that sent it there. That is either "no route on grid G ... proved in K
conflicts" from the exact model, or "not found in N passes" from the negotiated router with the reason the model did
not decide. A net that step 4 puts on Metal2 says so, and the tries of the report give the findings of step 3.
`--metal2 none` leaves out steps 3 and 4, and `--conflicts N` sets the model's limit.

A route of steps 3 and 4 with two or more Metal2 nets is then released: by name, each Metal2 net is offered poly
and Metal1 alone while the others keep Metal2, and the first such try that routes is kept. This goes on, up to eight
tries in all, until no net can be taken back or one is left. Each net left on Metal2 then carries "not found in N
passes on poly and Metal1 with Metal2 kept for ..." from its own failed try. In the run of the current tree, th23_x1
went from four Metal2 nets to three this way (B came back), while th34w2_x1 and mux2_x1 kept all of theirs.

The orders come from the Euler trail covers of the two rows. Where the fewest-break covers pair up to at most 20,000
pairs, every pair is aligned. Otherwise 400 pairs are drawn with seed 1, each row following the other's gates in turn.
Either way the twelve best orders that differ in some column's gate or devices are tried. Mirror images and
permutations of the inputs of parallel devices stay apart, because the router is not symmetric: aoi22_x1 routes on
poly and Metal1 in the mirror image of an order that does not. Every pin landing keeps the block's Via1 and Metal2 pad clear of other nets. It also keeps a
strip of Metal2 one wire wide clear for 0.48 um along y on each side, so a block router can lengthen the pad to M2.d
or drop a Via2 on it.

### 2.2 Synthesis survey

`make survey` builds every netlist named in `tests/cases/corpus/corpus.txt` (22 ordinary gates written as test inputs,
never library cells, among them gates at 0.15 and 0.18 um channel length and a tapered NMOS stack, and one threshold-gate
variant whose layout once broke M2.a), one process and one
folder under `build/survey/` for each, on `JOBS` workers. For every netlist in `cells/` it reads the report that the
library build wrote (`--built build`), so `make` must have built the library first; a missing, garbled or foreign
report stops the survey with its file. It then runs `signoff run
signoff/survey.toml --only drc,lvs,abutment` on the corpus gates. That configuration is the survey's own: it includes
the locked limits and lists every corpus gate with its ports, and the survey writes it from the corpus list. Library
cells are signed off in their stage runs.

The survey rewrites `doc/survey.md`, whose table gives each cell's width, its drc, lvs and abutment results, its
Metal2 nets with the findings that sent them there, and every try the exact model left undecided. It fails in any of
the following cases:

- the table differs from the committed one in any column but time;
- the configuration differs from the committed one;
- signoff ends with a verdict other than PARTIAL, or its report is missing or unreadable;
- the report lacks a section, or it lacks a drc or lvs item for a corpus gate;
- a cell that misses the aim of its narrowest width on poly and Metal1 alone has no `blueprint:survey:CELL` row in
  `signoff/pending`, or such a row names a cell that meets the aim;
- a failing sign-off item has no `survey:CHECK:ITEM` row (signoff's own key, `*` allowed in ITEM), or such a row names
  no failing item.

A corpus list entry without its netlist, a netlist not in the list and a garbled netlist each stop the survey with
the file and line.

Before anything is drawn, the synthesiser refuses every device that the rule table cannot place, and names the device
and the reason. A length must be at least Gat.a and lie on the 5 nm grid. A width must be at least Cnt.a + 2 Cnt.c
(0.30 um) and lie on the grid. An NMOS must be at most 0.96 um wide and a PMOS at most 1.24 um, so that each keeps
NW.c, NW.d, pSD.c and pSD.d in its half of the row. Each pitch is worked for the longer of the two gates beside its
junction, so a contacted junction between two 0.15 um gates takes 0.53 um.

### 2.3 Characterisation

The characteriser (`python3 -m cellchar.characterise --corner CORNER CELL ...`) simulates the netlist that
`signoff extract` writes with the kit's corner models, one ngspice process per arc and the arcs in parallel. The
corners come from `signoff/gates.limits.toml`, and the thresholds from the kit's Liberty file of the same corner
(50 % delay, 20 to 80 % slew). The index grid is points 1, 2, 4, 6 and 7 of each axis of the kit's 7 by 7 grid, which
keeps both ends and the middle (input slew 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns, load 0.001, 0.0234, 0.0648,
0.18 and 0.3 pF). It was taken because the 7 by 7 grid projects the characterisation of stages 1 to 3 over its line,
and its cost in interpolation error is given in section 6 of the Budget. `--full-grid` gives the kit's whole grid.
The input is a straight ramp. Each arc starts from NULL for a rising output and from DATA for a falling one, with an
override pin at its inactive level in both, and an override pin's own arcs start from both held levels. Where several side states let the input move the output, all are
simulated at the middle grid point and the slowest is taken for the table (`tests/test_side_states.py` checks that
choice for th23_x1 with a second simulation). An ordinary gate starts each run in its side state, so its output is
settled before the edge. Passive energy is the mean over four side states of each pin and edge in which the edge
moves no output, spread evenly from the first to the last in enumeration order; aoi222_x1 has 23 such states for each,
which would take thousands of runs. Taking the spread in place of the first four moved the pin capacitances of th34w2_x1
and aoi222_x1 by up to 10 % at the typical corner (`make`, one run on 2026-12-23). A transient ends once the input ramp is
over, the output is within 1 % of its rail and the supply current is under 1 uA. Internal energy is the supply energy
less leakage and less C VDD times the output's rise. Leakage is the static power of every source, input drivers
included, at each input vector and each output level that the vector can hold. Pin capacitance is the input charge
over the swing on edges that leave the output alone.

`tests/test_energy.py` checks the energies edge by edge with a second simulation of its own. It runs the middle grid
point at the typical corner on the extracted netlists and measures with ngspice's `.meas`, entering the side state
that the characterisation record gives for each arc. The load's charge comes from a 0 V source in series with the
load. It covers Y's rise and fall energy on an A edge of th22_x1 and A's passive energy on both edges, Y falling on
RST of th22r_x1, Y rising on SET of th22s_x1 and Y rising on A of th24comp_x1. Each must agree with the Liberty in
sign and within 6 % for the arcs or 25 % for the passive energies. The arc tolerance is that tight so that a swap of
th22r_x1's RST energies, which are only 4.3 % apart, is caught. Its Y-falling energy lies 4.4 % under the second
simulation, because a run stops once the supply current is under 1 uA and a tail of about 10 nA still flows for
tens of nanoseconds after. `tests/test_side_states.py` checks the side state taken for th22r_x1 RST rising,
th22s_x1 SET rising and th24comp_x1 A rising in the same way. Both tests need `build/extracted/`, so they run after
`make`.

The hysteresis bench (`make benches`) holds each threshold gate in every partial input set for 1 ms, with an override
pin held inactive. A stage run simulates only the cells of its own configuration, so each stage has its own deck
(`benches/hysteresis_STAGE.sp`) with the threshold gates of its cell list. In each held
state it draws a current from the internal node while the node is held high, and drives it into the node while it is
held low. The current is set for each cell: ten times the cell's worst state leakage in the committed slow Liberty,
rounded up to 0.1 nA. That gives th22_x1 7.6 nA (810.8 pW at 1.08 V, 0.75 nA), th23_x1 10.3 nA, th34w2_x1 12.5 nA,
th22r_x1 9.9 nA, th22s_x1 10.9 nA, th33_x1 10.6 nA and th24comp_x1 12.4 nA. A cell whose node is held only by
leakage therefore loses its state. A missing slow Liberty, a cell missing from it, a leakage unit other than 1pW and a
garbled leakage value each stop the generator.

The override bench (`benches/override.sp`, written by `python3 -m cellchar.override deck`) takes th22r_x1 and
th22s_x1 from NULL or DATA into every input state with the override pin inactive, once for each level that Y can hold
there, and then asserts and releases the override pin. Each phase lasts 2 us, every input edge takes 100 ps and Y
drives 20 fF. The deck writes each cell's override pin, Y and VDD to a file, and signoff's post step
(`python3 -m cellchar.override measure`) prints the worst distance of Y from the forced level 1 ns after the override
pin crosses half of VDD, as a fraction of VDD. That figure is a spec row with a maximum of 0.1 at both corners. It also
prints the worst time until Y stays within 10 % of VDD of the forced level, which the 0.4 V runs in section 7 of the
Budget use. A trace without a column, a garbled line, a count of override edges other than the cases, and a case whose
Y was not at its held level before the edge each fail the post step.

### 2.4 Verilog models

The Verilog model of each cell is written from a Liberty file by

    python3 -m cellchar.verilog --lib build/lib/blueprint_gates_typ_1p20V_25C.lib --out build/verilog

which writes `CELL.v` for every cell of `cells/functions.toml` that the Liberty file holds, or for the cells named after
the options. The ports are those of the cell's `.subckt` line without VDD and VSS, in the same order, and carry no power
pins, as in the kit's own models. A threshold gate is a sequential UDP that goes to 1 on its set inputs, to 0 on its
reset inputs and holds otherwise. An ordinary gate is built from Verilog gate primitives. Each input has one path to
the output with the delays of the middle grid point of its `cell_rise` and `cell_fall` tables (row and column 3 of a
5 by 5 table, the kit's middle point). Icarus applies these delays only when it is run with `-gspecify`. The UDP tables and the hysteresis
bench's held input sets are both written from `cells/functions.toml`, and `tests/test_function_table.py` checks that
they hold the same sets for every threshold gate. A cell with a reset or set pin names it as `override` with its
`inactive` level, and every held state and origin keeps that pin inactive. Its UDP gives the override pin one row with
every other input at `?` (`? ? 1 : ? : 0` for th22r_x1), so the forced level holds while the data inputs are still X,
as they are at time zero under reset. Reading the table checks each cell's
ports against the `.subckt` line of its netlist, and a missing port, a garbled operator or an override that does not
force its level stops with the file and line.

### 2.5 Rule spacing, lowered and raised

Rule values reach the layout only through `tech/sg13g2_rules.json`. Two runs check that path. The first is a planted
fault of the central stage run, which lowers Cnt.f from 0.11 to 0.10 um and rebuilds the four central cells
(`make cells-central`); the drc check must fail on them. The second is `make raised`, which CI runs after `make
check`. It builds the central cells alone, so that its cost does not grow with the library, into `build/raised/`
from a copy of the table with Cnt.f raised by 0.1 um. It then runs `signoff run signoff/raised.toml --only
drc,abutment,lvs` and judges the result with `python3 -m cellsynth.raised judge`. Every
cell must be clean in all three checks and no narrower than its normal build, and at least one cell must be wider. A
missing report section or GDS fails the run.

### 2.6 Routed block

`make block STAGE=STAGE` runs `block/generate.py`, which writes the Verilog, SDC and ORFS `config.mk` of the stage's
block from the cell list of `signoff/stage-STAGE.toml` into `build/block/STAGE/`. It then runs
OpenROAD-flow-scripts on the ihp-sg13g2 platform. `block/kept.py` stops the block unless every generated instance is
in the flow's `6_final.v` under its name and with its cell, and the block then copies `6_final.odb` and `6_final.gds`
to `build/block/STAGE/DESIGN.odb` and `.gds`, which the stage's `[routed]` table names. The routed check of the stage
run judges that block. The two blocks are given in the following table.

| stage | design | block |
|---|---|---|
| central | `block_central` | a Muller pipeline of six th22_x1 with a completion tree of five more, gated by a kit sg13g2_nand2_1 and fed back through sg13g2_inv_1, with sg13g2_buf_1 on its outputs |
| sequential | `ring_sequential` | the register ring of section 2.7 as Yosys maps it (8 register gates and 4 sg13g2_nor2_1), with the ring's ports |
| library | `ring_library` | the same ring, with the stage 3 cells hung beside the stage 1 and 2 cells that the ring does not use |

Every cell of the stage's list that the pipeline or the ring does not use is hung twice on its signals, and each output
goes through a sg13g2_buf_1 to a port; the sequential block holds 36 generated instances and every one of the eight
cells, and the library block 52 and every one of the twelve. An override pin (RST, SET) is driven from a block port of
the same name in lower case, which for RST is the ring's reset, and never from a data signal. The features of the block
are given in the following list.

- The cells' LEF and GDS go in through ADDITIONAL_LEFS and ADDITIONAL_GDS. Their Liberty goes in through
  ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, because the platform builds its Liberty lists from those.
- A listed cell that the library's Liberty does not hold yet goes into `stubs.lib` in the block's folder. That file
  gives area and pins only, with no timing, power or function, so the block's timing through such a cell is not
  analysed.
- The core side is the larger of two values. The first is the square root of the cell area over a utilisation of 0.25.
  The second is 60 um, the least side at which the platform's TopMetal1 and TopMetal2 straps fit (PDN-0185).
- Only sg13g2_fill_1 and sg13g2_fill_2 fill the rows. The kit ships no tap cell, and the platform's tap step only cuts
  the rows; every cell of this library carries its own substrate and well taps under its rails, and so does every kit
  cell.
- GPL_TIMING_DRIVEN is off, OR_SEED is 1, and NUM_CORES is `nproc`.
- The SDC times the ports on a virtual clock and breaks every loop at a stated arc: in the pipeline at the B-to-Y arc
  of each stage's C-element, and in the ring at the request input B of every register gate and the data input A of
  register 0's two gates. The generator stops when a loop of nets is left unbroken.

The LEF writer puts every Metal1, Via1 and Metal2 shape joined to a pin's label into that PIN, and only internal
nets under OBS. A pin whose nets reach a gate carries ANTENNAGATEAREA, and one whose nets reach diffusion carries
ANTENNADIFFAREA, both measured in the layout.

### 2.7 Register ring

`circuits/register_ring.v` is a four-stage NCL ring of one dual-rail bit, written with the generic gates of
`circuits/ncl_generic.v`. Each rail of a register is a resettable TH22 gate whose A input takes a rail of the register
before and whose B input takes the request from the register after. The ring closes through a dual-rail inversion: the
rails of register 3 are crossed into register 0, so the bit alternates between DATA 0 and DATA 1 on each lap and every
rail of every register carries DATA. The same ring is the routed block of the sequential and library stages. A
register's completion is the NOR of its rails (the inverted TH12 of the reference thesis, Chapter 4, section 4.1.2),
high while the register holds NULL. Reset puts register 0 at DATA 0 (th22s on its false rail, th22r on its true rail)
and registers 1 to 3 at NULL. A closed ring of NULL registers never carries a wavefront, and a ring reset D N D N
deadlocks, since each register's input then opposes its request.

`python3 -m cellchar.generic` writes `circuits/ncl_generic.v`, one behavioural module for each gate of
`cells/functions.toml` (th22r_x1 gives `th22r`), with the table's set and reset functions and a hold between them, and
the Yosys techmap `studies/techmap_cells.v` that turns each into the library cell of its name; `make generic` writes
both again, and a test compares them with the committed files. A threshold gate's generic module has a delay of 1 ns.

`make ring` runs the testbench `circuits/register_ring_tb.v` in Icarus on the generic ring, maps the ring with Yosys
(`python3 -m cellchar.circuits map`: the techmap for the generic gates, the library's Liberty read with `read_liberty
-lib`, and abc with the kit's typical Liberty for the NORs) and runs the same bench on the mapped netlist. `make block`
for the sequential and library stages runs it a third time on the flow's routed `6_final.v`. A mapped or routed run
reads the cells' Verilog models from `build/verilog/` and the kit's modules for its cells, with `-gspecify`. Icarus 13
refuses the specify blocks of some kit cells (an `ifnone` with an edge), so only the kit modules that the netlist uses
are copied, unchanged, into the run's folder, and a used module that Icarus refuses still fails the run.

The bench resets the ring for 20 ns, releases reset and counts the DATA wavefronts that reach register 2 until register
0 has asked for DATA 24 times. A correct ring passes one wavefront for each request: register 2 takes its k-th DATA only
after register 0's k-th, and register 1 can return to NULL, which raises register 0's request, only after register 2's
k-th, so the count at the end is 24 whatever the delays. Each run must count the generic run's number. The bench fails,
naming the register and the time, on a rail unknown after reset, both rails of a register at DATA, a register that takes
DATA without passing NULL or while its request asks for NULL (or returns to NULL while its request asks for DATA), a
wavefront whose value is not due (each register's wavefronts alternate, the first after reset carrying the reset value,
with register 0's reset DATA as its first), 1000 ns without a register change (a stall, for which it also names every
register held at DATA while the one after it holds DATA) and 1536 register changes before the count. It also fails when
either value never reaches register 2, and its PASS line gives the count of each value (12 DATA 0 and 12 DATA 1). The
runs of the ring are given in the following table (`make ring` and `make block STAGE=sequential` inside `make check` of
the CI run at commit c3e50e6).

| netlist | cells | DATA wavefronts at r2 |
|---|---|---|
| generic | generic gates of 1 ns, NOR as an assignment | 24 (12 DATA 0, 12 DATA 1) |
| mapped by Yosys | 1 th22s_x1, 7 th22r_x1, 4 sg13g2_nor2_1; models at the typical corner | 24 (12 DATA 0, 12 DATA 1) |
| routed by ORFS | the mapped ring, the hung cells and the flow's port buffers, 57 instances | 24 (12 DATA 0, 12 DATA 1) |

The test cases of `tests/cases/ring/` are patches to a copy of the ring: every register reset to NULL fails with "0 DATA
wavefronts passed r2", D N D N fails with a stall, the inversion left out fails on the value D0 at r0's second
wavefront, the inversion made twice (register 2's rails swapped as well) fails on the value D1 at r2, and register 1's
completion reading its false rail alone fails with a stall that names register 0 held at D1 while register 1 holds
D1.

The bench does not judge the ring's speed: the cells' models take the delays of their specify blocks (the middle points
of the typical Liberty tables), the kit's models give every path a delay of 0, and the routed run takes no delay from
the routed wiring, so it checks the routed netlist's cells and connections only.

### 2.8 Synthesis study

The study maps three NCL circuits twice with Yosys, once with the library's cells and once into sg13g2_stdcell alone,
runs each circuit's Icarus DATA/NULL testbench on the generic circuit and on both mapped netlists, and compares area and
worst arc. `make study` runs it inside `make check` and writes `studies/results.md`, which holds the figures. The
circuits are given in the following table.

| circuit | file | generic gates | testbench cycles |
|---|---|---|---|
| dual-rail full adder | `circuits/full_adder.v` | 2 th23 (carry rails), 2 th34w2 (sum rails, the opposite carry rail weighted) | every value of a, b and ci in all six input orders: 48 |
| register ring | `circuits/register_ring.v` (section 2.7) | 1 th22s, 7 th22r, 4 NOR completions | 24 handshakes of register 0 |
| one-bit sigma-delta multiply-accumulate slice | `circuits/sigma_delta_mac.v` | input register of 8 th22r, product (th22, th23 and an OR), a full adder, output register of 4 th22r, completion by th24comp and th22 | every value of x, c, a and ci in two input orders: 32 |

The slice follows the reference thesis (Chapter 4, section 4.1.2, and Appendix B): a data bit x is multiplied by a
coefficient bit c, and the product is added to a partial sum bit a and a carry ci of the accumulation tree. The thesis's
dual-rail AND has a false rail DATA on x_f c_f, x_f c_t and x_t c_f, for which the library has no single gate, so the
slice makes it a TH23 of x_f, c_f and the OR of both true rails.

The adder and slice testbenches apply each input value from NULL one input at a time, 10 ns apart, and take the inputs
back to NULL in the same order. Each fails, naming the input values, the order and the time, on an unknown output, an
output with both rails DATA, a wrong DATA rail, outputs that are complete before the last input is DATA or all NULL
before the last input is NULL (a circuit that is not input-complete), and a stall of 100 ns (200 ns in the slice, which
also waits for its ko handshake). The order matters: a carry gate that holds nothing returns to NULL early in some
orders only.

Without the library, each threshold gate becomes a network of x1 kit cells that computes its set and hold equation with
the feedback wire from Y kept (`studies/techmap_kit.v`), and every other gate goes to abc with the kit's typical
Liberty. The networks are given in the following table. A test simulates each network from both held levels through
every input vector against the function table.

| gate | kit cells | width (sites) |
|---|---|---|
| th22 | nand2_1, o21ai_1, nand2_1 | 13 |
| th23 | two nor2_1, a22oi_1, o21ai_1 | 19 |
| th34w2 | nor3_1, nor2_1, and3_1, a21oi_1, o21ai_1 | 26 |
| th33 | a221oi_1, a21oi_1, nor2_1 | 17 |
| th24comp | nor2_1, o21ai_1, nor3_1, a21oi_1 | 19 |
| th22r | nor2_1, a21oi_1, nor3_1 | 14 |
| th22s | a21oi_1, o21ai_1, nand2_1 | 14 |

A mapped run uses the cells' models from `build/verilog/` and the kit's modules. The kit's specify delays are all 0, and
a closed ring of such cells never lets simulated time advance, so in the study each kit path takes the worst middle-grid
delay of its arc in the kit's typical Liberty (the kit gives one arc a timing group for each side state), the rule of
the library's own models. Each mapped run must count the generic run's number of DATA results.

Area is Yosys `stat` over the library's and the kit's Liberty files, after a check that every mapped cell is in one of
them. The worst arc is OpenSTA's longest path (`report_checks -unconstrained`), which ends at an output port or a cut
input, at each corner of `signoff/gates.limits.toml`, with every input ramp at 0.1 ns and every output port loaded with
5 fF. Every loop is cut with `set_disable_timing`: at each pin of a kit network that reads its own output, at the
request input B of every register gate, and in the ring at the data input A of register 0's gates. A loop left after the
cuts, an OpenSTA warning and a report without exactly one path stop the study. `tests/test_study.py` compares the full
adder's area with a hand sum of its cells' Liberty areas, and the worst arc of a lone th22_x1 with the entry of its
Liberty table at the same slew and load.

Every circuit takes less area with the library, so no circuit is a row of `signoff/pending`; a circuit that did not
would need a `blueprint:study:area:CIRCUIT` row, and the study fails while a miss and the rows disagree. It also fails
when `studies/results.md` differs from the table of its run. A worst arc that is slower with the library is marked in
the table's path section. The study does not judge throughput or energy, and the mapped runs check function alone.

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
| OpenROAD, with its flow scripts at `$FLOW_HOME` | 26Q2 | the routed block of `make block` |
| Icarus Verilog | 13.0 | unit tests of the Verilog models and generic gates, and the testbenches of the register ring and the study's circuits |
| Yosys, OpenSTA | 0.69, 3.1.0 | the mappings and area of the synthesis study, its worst arcs (`sta`), and the routed block's synthesis and timing inside ORFS |
| patch | 2.8 | the planted faults and the ring's test cases, applied to copies |

## 4. Repository

The folders are given in the following table.

| folder | contents |
|---|---|
| `cells/` | hand-written transistor netlists, which are also the LVS schematics, and the function table `functions.toml` |
| `cellsynth/` | rule reader, row template, ordering, devices, placement, routing, LEF writer and the synthesis survey |
| `cellchar/` | cell function table reader, characteriser, Liberty writer and reader, Verilog model writer, hold and override bench writers, generic gate writer, circuit mapper and runner, synthesis study, and budget timer (the datasheet writer is not written yet) |
| `tech/` | generated rule table and row template |
| `lef/`, `lib/`, `verilog/` | committed views, compared with a fresh build at sign-off |
| `benches/` | ngspice benches and their `.spiceinit` (one thread, kit models) |
| `circuits/` | NCL circuits, their Icarus testbenches and the generic gates |
| `studies/` | the techmaps of the generic gates into library cells and into kit networks, and the study's results |
| `block/` | generator of each stage's routed block (Verilog, SDC and ORFS configuration) |
| `signoff/` | sign-off configuration, each stage's file and cell list (`stage-STAGE.toml`, `cells-STAGE.toml`) and the pending list |
| `tests/` | unit tests, with own inputs in `cases/` (the survey corpus in `cases/corpus/`), outside files in `fixtures/` and planted faults in `faults/` |
| `doc/` | design review, budget, synthesis survey and datasheets |
| `.ci/` | CI script |

Generated layouts, extracted netlists, waveforms and routed results stay in `build/` and are never committed.
