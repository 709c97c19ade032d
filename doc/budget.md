<!-- ==========================================================================
     budget.md                     measured times of synthesis, survey, blocks and CI
     ========================================================================== -->

# Budget

CI must end within 60 minutes on two cores. Each figure here is given with the command and run that produced it.
The characterisation and routed-block sections are written by `make bench`, pinned to two cores
(`taskset -c 0,1`). The synthesis, survey and CI figures come from the runs named in their tables, each pinned to two
cores, and are not written by `make bench`.

## 1. Synthesis

A cell must synthesise in under 20 s on one core, order search included. The figures below come from the synthesis
survey (`make survey`), whose table gives the time of each cell; the width, the Metal2 nets and every try are also in
`build/survey/NAME/reports/NAME.json`. The measured figures for th22_x1 are given in the following table.

| cell | width (sites) | Metal2 nets | synthesis time (s) | command and run |
|---|---|---|---|---|
| th22_x1, negotiated router alone | 8 (3.84 um) | Y, z | 13.58, 12.18 and 12.36 | `taskset -c 0,1 make cells`, three runs on 2026-12-22 at commit d5be522 |
| th22_x1, negotiated then exact, fixed straps | 8 (3.84 um) | Y, z | 381.01 | survey on two workers, one run on 2026-12-23 at commit 417d510 |
| th22_x1, routed contacts on the shared grid | 8 (3.84 um) | Y | 18.0 | `taskset -c 2,3 make survey JOBS=2`, one run on 2026-12-23 on the tree of this change |

Every cell of the survey now synthesises in under 20 s on two workers pinned to two cores. th22_x1 is the slowest at
18.0 s. Its twelve orders are each tried by the negotiated router, about 1.3 s a try, and the exact model is not built
for any of them because each would hold about 5 to 7 million pair terms, over its limit of 150,000. Y then routes
on Metal2 at the first order tried. mux2_x1 takes 12.0 s. The goal of 7 sites for th22_x1 cannot be met, because
every order spans 3.455 um of columns, more than the 3.36 um of 7 sites.

The four central cells, drawn by `taskset -c 4,5 make JOBS=2` in one run on 2026-12-23 on the tree of the change
that drew th23_x1, th34w2_x1 and aoi222_x1, are given in the following table. The kit emulation is the width of
the same function made of kit cells (for aoi222_x1, sg13g2_a221oi_1 with sg13g2_and2_1; the kit has no a222oi). It
was measured before these cells were drawn and was not run again here.

| cell | devices | width (sites) | Metal2 nets | synthesis time (s) | kit emulation (sites) |
|---|---|---|---|---|---|
| th22_x1 | 12 | 8 | Y | 17.4 | none |
| th23_x1 | 20 | 13 | B, hn, hp, n2 | 90.3 | 19 |
| th34w2_x1 | 26 | 16 | B, Y, hn, hp, n1, z | 93.4 | 26 |
| aoi222_x1 | 12 | 9 | Y | 3.3 | 13 |

th23_x1 and th34w2_x1 take about five times the 20 s line, because every width tries twelve orders on poly and Metal1
and four Metal2 rounds before every signal net is offered Metal2.

The change that releases Metal2 nets one at a time after a route also made the search faster without changing any try:
the router's search numbers the grid's nodes once a grid, and the clash check looks only at the partners of items in
use. Every try of the four reports, and the XOR of th23_x1's layout, came out the same as before. Each cell was built
alone on one core (`taskset -c 5` or `taskset -c 6 python -m cellsynth build`), in one run each on 2026-12-23 on the
tree of that change. The figures are given in the following table.

| cell | width (sites) | Metal2 nets | synthesis time (s) | before the change (s) |
|---|---|---|---|---|
| th22_x1 | 8 | Y | 12.5 | 19.0, in `make cells JOBS=6` on six cores |
| th23_x1 | 13 | hn, hp, n2 | 76.9 | 103.5, alone on one core, with the release tries |
| th34w2_x1 | 16 | B, Y, hn, hp, n1, z | 90.2 | 141.0, alone on one core, with the release tries |
| aoi222_x1 | 9 | Y | 2.5 | 4.0, in `make cells JOBS=6` on six cores |

A later change found the close pairs of each grid in strips along x with a band cut in y, again with the same tries.
At commit 99cea3f each cell, built alone on one core (`taskset -c 4` or `taskset -c 5 python -m cellsynth build`,
one run each on 2026-12-23), took 10.1 s (th22_x1), 65.6 s (th23_x1), 85.3 s (th34w2_x1) and 2.3 s (aoi222_x1).

The stage 2 cells, each built alone on one core (`taskset -c 5 python -m cellsynth build`, one run each on
2026-12-23 at commit 7beb160), are given in the following table. The kit emulation is the narrowest tree of
sg13g2_stdcell x1 cells with a feedback wire from Y that makes the same function; networks with shared internal nodes
were not searched. It was measured before these cells were drawn and was not run again here.

| cell | devices | width (sites) | Metal2 nets | synthesis time (s) | kit emulation (sites) |
|---|---|---|---|---|---|
| th22r_x1 | 16 | 11 | Y, hn, z | 40.6 | 14 (nor3_1, nor2_1, a21oi_1) |
| th22s_x1 | 14 | 10 | Y, hp | 37.9 | 14 (nand2_1, a21oi_1, o21ai_1) |
| th33_x1 | 16 | 10 | z | 21.6 | 17 (nor2_1, a21oi_1, a221oi_1) |
| th24comp_x1 | 20 | 13 | Y, hp, n1, z | 78.4 | 19 (a21oi_1, nor2_1, o21ai_1, nor3_1) |

Each is narrower than its kit emulation, by 3 to 7 sites. All four are over the 20 s line, th33_x1 by 1.6 s and
th24comp_x1 by nearly four times, and they stand in the row `blueprint:synthesis:time` of `signoff/pending`. In
`make JOBS=8` on eight cores (one run on 2026-12-23 at the same commit) they took 43.2, 36.2, 20.2 and 69.0 s.

The stage 3 cells are given in the following table, with their synthesis times from `make` in the CI run at commit
c86d303 (two workers on two cores, so each cell had a core to itself while it was built; another CI run shared the
machine at the time). The kit emulations come
from a search outside the project and were not run again here.

| cell | devices | width (sites) | Metal2 nets | synthesis time (s) | kit emulation (sites) |
|---|---|---|---|---|---|
| oai222_x1 | 12 | 10 | none | 8.9 | 17 (three nor2_1, o21ai_1) |
| nand5_x1 | 10 | 7 | none | 1.0 | 11 (nand4_1, and2_1) |
| nor5_x1 | 10 | 7 | none | 1.0 | 11 (nor4_1, or2_1) |
| th22_x2 | 14 | 9 | Y | 17.5 | 13 (two nand2_1, o21ai_1, Y fed back) |

Each is narrower than its kit emulation, by 4 to 7 sites, and each is under the 20 s line. oai222_x1 routes one site
over its narrowest 9 sites and th22_x2 puts Y on Metal2 without a proof; both are rows of `signoff/pending`.

The release tries took 20.8 s of th23_x1's time in a profiled run; th34w2_x1 spends six tries on them without
releasing a net. th23_x1 and th34w2_x1 stay three to four and a half times over the 20 s line, and this miss is a row of
`signoff/pending`. In the profiled th23_x1 run, building the 25 grids of its tries took 53 s of 121 s and the
negotiated router 63 s.

### 1.1 Survey

`make survey` builds the corpus gates, reads the library build's report of every library netlist, and runs signoff
drc, lvs and abutment on the corpus gates. Its time on two cores is given in the following table.

| router | netlists | workers | wall time (s) | command and run |
|---|---|---|---|---|
| negotiated alone | 20 | 2 | 254 | `taskset -c 0,1 make survey JOBS=2`, one run on 2026-12-22 at commit 1090195 |
| negotiated, then exact, fixed straps | 20 | 2 | 883 | `taskset -c 0,1 python -m cellsynth.survey ... --jobs 2`, one run on 2026-12-23 at commit 417d510 |
| routed contacts on the shared grid | 20 | 2 | 40 | `taskset -c 2,3 make survey JOBS=2`, one run on 2026-12-23 on the tree of the routing-grid change |
| the same, with signoff drc, lvs and abutment on 22 corpus gates | 23 | 2 | 64 | `time taskset -c 0,1 make survey JOBS=2`, one run on 2026-12-23 on the tree of commit 778948d |
| the same, with th23_x1, th34w2_x1 and aoi222_x1 in the library | 26 | 2 | 159 | `taskset -c 4,5 make survey JOBS=2`, one run on 2026-12-23 on the tree of the change that drew them: 135 s to build, 24 s to sign off |
| the library's reports read from the library build, not built again | 26 | 2 | 47 | `time taskset -c 4,5 make survey JOBS=2`, one run on 2026-12-23 on the tree of the Metal2 release change: 25 s for the corpus, 22 s to sign off |

The fourth run took 64 s of wall time against the survey line of 5 minutes: 39 s to build the 23 netlists and 24 s for
the sign-off run, in which drc took 11 s, lvs 7 s and abutment 24 s, partly side by side. Abutment laid 500 of the
1,254 side-by-side junctions, the most that signoff lays outside a release. The run before the last took 159 s, within
the same line, and th23_x1 and th34w2_x1 took most of it. The last run reads their reports from the library build
instead, which `make` has just written, and took 47 s.

### 1.2 CI

The whole of `.ci/run` on a fresh clone of main, with an empty HOME and pinned to two cores
(`taskset -c 0,1 bash .ci/run`), took the times given in the following table.

| commit | date | wall time | unit tests | what the run held |
|---|---|---|---|---|
| 9a0b5dd | 2026-12-23 | 47 min 15 s, on eight cores | 470 s | the exact model on every th22_x1 try |
| fd9cbcf | 2026-12-23 | 4 min 53 s | 80 s | the shared routing grid; faults check 67 s |
| 277d3c4 | 2026-12-23 | 5 min 0 s | 72 s | the survey's own sign-off run; faults check 61 s |
| f3dde63 | 2026-12-23 | 7 min 17 s | 75 s | the routed block of the central stage; faults check 63 s |
| d6bd450 | 2026-12-23 | 7 min 47 s | 84 s | the disturbed hold bench and three th22_x1 faults; faults check 118 s |
| d219883 | 2026-12-23 | 11 min 15 s | 91 s | th23_x1, th34w2_x1 and aoi222_x1 drawn, in the block and the survey; faults check 129 s |
| 66e652d | 2026-12-23 | 28 min 42 s | 93 s | all four cells characterised, six faults, the raised-spacing run; faults check 636 s |
| fc5615d | 2026-12-23 | 23 min 20 s | 86 s | Metal2 release, faster router search, survey reading the library's reports; faults check 447 s |
| 99cea3f | 2026-12-23 | 22 min 19 s | 89 s | close pairs found in strips, spread passive states, report digests; faults check 415 s |
| cc5563f | 2026-12-23 | 25 min 58 s | 93 s | stage 2 cells drawn, the sequential stage run on its own block; central faults check 406 s |
| 425b858 | 2026-12-23 | 30 min 13 s | 97 s | the same cells, with each stage's block and sign-off timed by `make check`; central faults check 479 s |
| cf0bb0b | 2026-12-23 | 26 min 57 s | 89 s | ports read by the netlist reader, stage list from `make stages`; blocks 130 and 123 s, sign-off 482 and 51 s |
| 4caa2bb | 2026-12-23 | 28 min 27 s | 130 s | all eight cells characterised on the 5 by 5 grid, override bench; blocks 156 and 118 s, sign-off 488 and 78 s |
| a603777 | 2026-12-24 | 28 min 26 s | 120 s | the register ring as the sequential block, with its generic, mapped and routed Icarus runs; blocks 116 and 122 s, sign-off 453 and 99 s; pinned to cores 2 and 3 while `make bench` ran on cores 0 and 1 |
| c3e50e6 | 2026-12-24 | 45 min 35 s | 176 s | the synthesis study (6 s), the width repair and its survey case, the alternating ring; blocks 135 and 198 s, sign-off 708 and 144 s; a second CI run shared the machine on cores 2 and 3 for the last 30 minutes |
| c86d303 | 2026-12-24 | 56 min 0 s | 254 s | the stage 3 cells and the library stage run on the ring with all twelve cells; blocks 160, 165 and 159 s, sign-off 709, 133 and 160 s; pinned to cores 2 and 3 while the run at c3e50e6 held cores 0 and 1 for its first 15 minutes |
| b5ee35a | 2026-12-24 | 42 min 45 s | 171 s | the same three stages, alone on the machine; blocks 124, 128 and 139 s, sign-off 503, 118 and 125 s |

The run at fc5615d took 23 min 20 s of the 60-minute limit: 9 min for `make` (synthesis, extraction and characterisation),
12 min for `make check` (unit tests, block and sign-off), and about 1 min each for the raised-spacing run and the
survey. Its faults check took 447 s, most of it rebuilding th34w2_x1 and all four cells for the weight-swap and
rule-spacing faults. The run at 99cea3f took 22 min 19 s, with the same split within a minute.

The run at cc5563f took 25 min 58 s: about 10 min for `make`, 14 min for `make check` with both stage runs, and
about 1 min each for the raised-spacing run and the survey. Its stage runs are given apart in section 5.

The run at 4caa2bb took 28 min 27 s: about 10 min for `make`, which now characterises all eight cells, 16 min for
`make check` with both stage runs, and about 1 min each for the raised-spacing run and the survey. Both stage runs
ended `SIGNOFF PASS`.

## 2. Order search

The fewest-break covers of th22_x1 give 144 NMOS and PMOS order pairs, counted by `ranked_orders` in the ordering
module and asserted by the ordering unit tests; the design review's figure of 30,976 pairs counted the trails
differently. All 144 pairs are scored, and the twelve cheapest orders are offered to placement and routing.

## 3. Characterisation

The characteriser runs every grid point of an arc in one ngspice process and the arcs of a cell in parallel, two
at a time on the two cores of the budget. By default it simulates 5 by 5 points of the kit's 7 by 7 index grid, chosen
in section 6, and the figures below are for that grid. The budget line for stages 1 to 3 is 15 minutes for 86 arcs at
both corners. `make bench` times it with the characteriser pinned to two cores (`taskset -c 0,1`) and rewrites the
section below. On the whole 7 by 7 grid the 30 arcs of the four central cells had taken 438.9 s at both corners
(`make bench` at commit a990a76-dirty), 14.63 s an arc, which projects the 86 arcs to 21.0 min.

<!-- make bench: characterisation -->
The characterisation of the cells below was timed by `make bench` on 2 cores, at commit a603777-dirty, on 2026-12-24, on the 5 by 5 grid (slews 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns, loads 0.001, 0.0234, 0.0648, 0.18, 0.3 pF) that the characteriser writes by default. The times are given in the following table.

| corner | cells | arcs | wall time (s) |
|---|---|---|---|
| typ_1p20V_25C | th22_x1, th23_x1, th34w2_x1, aoi222_x1, th22r_x1, th22s_x1, th33_x1, th24comp_x1 | 56 | 212.5 |
| slow_1p08V_125C | th22_x1, th23_x1, th34w2_x1, aoi222_x1, th22r_x1, th22s_x1, th33_x1, th24comp_x1 | 56 | 225.8 |

At 7.83 s an arc over both corners, the plan's 86 arcs of stages 1 to 3 project to 11.2 min, within the 15-minute line. The projection scales the measured cells by their arc count alone, so cells with more side states or partial input sets than these may take longer an arc.
<!-- end of make bench -->

## 4. Routed block

The routed block of each stage is timed by `make bench`, which rewrites the section below.

<!-- make bench: routed block -->
The routed block of the sequential stage was timed by `make --no-print-directory block PYTHON=build/venv/bin/python STAGE=sequential` on 2 cores, at commit a603777-dirty, on 2026-12-24: 141 s from the generator to the copied final database and GDS.

Three blocks at that time take 7.0 min, within the 8-minute line. With every other line of the plan's budget at its full value (51 min), CI for stages 1 to 3 projects to 58.0 min, within the 60-minute limit. The later blocks hold more cells than this one, so they may take longer.
<!-- end of make bench: routed block -->

## 5. Stage runs

Each stage has a sign-off run of its own in `make check`, after its routed block. The central stage run holds the
planted faults, and the sequential stage run holds none, so that the faults' cost does not grow with the library. The
sequential run repeats the logic and arcs checks of the central cells, because its cell list holds all eight cells so
that abutment pairs cells of both stages. Runs of `.ci/run` on a fresh clone, pinned to two cores, on 2026-12-23 and
2026-12-24, are given in the following table. At commits 425b858, 4caa2bb and a603777 `make check` printed each stage's
block and sign-off times, and the items are counted from each run's `report.json`. At commit cc5563f the log did not
time them, so the sign-off time is the longest of the checks' times in the run's `report.json` (signoff runs its checks
side by side), and the block time is from `make block` of each stage pinned to two other cores (`taskset -c 2,3`) during
that CI run.

| commit | stage run | cells | checks run | items | faults | sign-off (s) | block (s) | verdict |
|---|---|---|---|---|---|---|---|---|
| cc5563f | gates-central | 4 | 13 | 351 | 6 | 406 | 162 | SIGNOFF PASS |
| cc5563f | gates-sequential | 8 | 12 | 409 | 0 | 44 | 152 | SIGNOFF OPEN |
| 425b858 | gates-central | 4 | 13 | 351 | 6 | 532 | 200 | SIGNOFF PASS |
| 425b858 | gates-sequential | 8 | 12 | 409 | 0 | 58 | 147 | SIGNOFF OPEN |
| 4caa2bb | gates-central | 4 | 13 | 499 | 6 | 488 | 156 | SIGNOFF PASS |
| 4caa2bb | gates-sequential | 8 | 12 | 866 | 0 | 78 | 118 | SIGNOFF PASS |
| a603777 | gates-central | 4 | 13 | 499 | 6 | 453 | 116 | SIGNOFF PASS |
| a603777 | gates-sequential | 8 | 12 | 866 | 0 | 99 | 122 | SIGNOFF PASS |
| c3e50e6 | gates-central | 4 | 14 | 501 | 6 | 708 | 135 | SIGNOFF PASS |
| c3e50e6 | gates-sequential | 8 | 13 | 868 | 0 | 144 | 198 | SIGNOFF PASS |
| c86d303 | gates-central | 4 | 14 | 509 | 6 | 709 | 160 | SIGNOFF PASS |
| c86d303 | gates-sequential | 8 | 13 | 876 | 0 | 133 | 165 | SIGNOFF PASS |
| c86d303 | gates-library | 12 | 13 | 1535 | 0 | 160 | 159 | SIGNOFF PASS |
| b5ee35a | gates-central | 4 | 14 | 509 | 6 | 503 | 124 | SIGNOFF PASS |
| b5ee35a | gates-sequential | 8 | 13 | 876 | 0 | 118 | 128 | SIGNOFF PASS |
| b5ee35a | gates-library | 12 | 13 | 1535 | 0 | 125 | 139 | SIGNOFF PASS |

Lock and goals were not applicable in the central runs, and lock, goals and faults in the sequential runs. Lock
compares the project with the locked limits beside it, which a fresh clone in another folder does not have; in the
working tree's runs it passed. The plan's line for the sign-off runs of stages 1 to 3 is 20 minutes, and the two runs
took 7.5 and 9.8 minutes, the central faults 6.8 and 8.0 of them. In the central runs the checks other than faults
ended within 52 s. In the sequential runs the logic and arcs checks of the eight cells took about 36 and 44 s, and
the stage 2 cells' logic, liberty, arcs and hold items are open because those cells are not characterised yet; their
rows stand in `signoff/pending`. The two blocks took 5.2 and 5.8 minutes against the 8-minute line for three blocks.
The two runs built and checked the same cells and took 26 and 30 minutes in all, so a run's figures vary by up to a
fifth on this machine.

At commit 4caa2bb all eight cells are characterised, and both stage runs ended `SIGNOFF PASS`. The sequential run
took 78 s, in which arcs took 77.6 s and logic 62.3 s side by side for the eight cells, and its spec check (hold rows of
seven threshold gates and the two override rows) 41 s. The two sign-off runs took 9.4 minutes against the 20-minute
line, the central faults 7.2 of them, and the two blocks 4.6 minutes.

At commit a603777 the sequential block is the register ring, mapped by Yosys, with the six cells that it does not use
hung on its signals: 36 generated instances, 57 after the flow's port buffers. Its `make block` took 122 s, the
ring's generic, mapped and routed Icarus runs and the Yosys mapping included, and the routed check of its sign-off run
37 s. That CI run was pinned to cores 2 and 3 while `make bench` ran on cores 0 and 1 of the same machine.

The CI run at commit b5ee35a holds all three stages and ran alone on the machine. It took 42 min 45 s of the
60-minute limit: 17 min for `make`, of which characterisation took 433.8 s at the typical corner and 386.6 s at the
slow one for 92 arcs (13.7 minutes against the 15-minute line), 2 min 51 s for the unit tests, 6 s for the synthesis
study, 19 min for the three blocks and sign-off runs, and about 2 min each for the raised-spacing run and the survey.
The three sign-off runs took 12.4 minutes against the 14-minute line, the central faults 438.0 s of them. The library
stage run repeats the logic and arcs checks of all twelve cells, which took 100.4 and 124.5 s side by side within its
125 s. The library block holds 52 generated instances, 81 after the flow's port buffers, and its routed ring passed 24
DATA wavefronts (12 DATA 0 and 12 DATA 1) through register 2, as the generic and mapped rings did. The run at c86d303
built and checked the same stages in 56 min 0 s while another CI run shared the machine for its first 15 minutes, so a
run's figures on this machine move by a quarter or more with the load beside it.

## 6. Characterisation grid

The kit's Liberty files index every table on 7 input slews and 7 output loads. The characteriser keeps 5 points of
each axis (both ends, the middle and one point between on either side) and so simulates 25 points an arc instead of
49, unless `--full-grid` is given. The plan's budget takes such a subset once the whole grid projects over the
15-minute line, and the subset is judged on th22r_x1, which has data arcs and reset arcs. `make bench` characterises
th22r_x1 on both grids at both corners, compares the two Liberty files and rewrites the section below.

<!-- make bench: characterisation grid -->
th22r_x1 (6 arcs) was characterised by `make bench` on 2 cores at both corners, once on each grid, at commit a603777-dirty, on 2026-12-24. The times are given in the following table.

| grid | slews (ns) | loads (pF) | typ_1p20V_25C (s) | slow_1p08V_125C (s) | s an arc |
|---|---|---|---|---|---|
| 7 by 7 | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 | 28.7 | 28.8 | 9.59 |
| 5 by 5 | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 | 20.2 | 18.0 | 6.38 |

The 5 by 5 grid took 67 % of the time of the 7 by 7 grid, for 25 of its 49 points. The plan's 86 arcs are projected in the following table at the time an arc of th22r_x1 alone, and at that of the 56 arcs of section 3, measured on the 5 by 5 grid and scaled by th22r_x1's ratio for the 7 by 7 grid.

| projected from | 7 by 7 (min) | 5 by 5 (min) |
|---|---|---|
| th22r_x1, 6 arcs | 13.7 | 9.1 |
| section 3, 56 arcs | 16.9 | 11.2 |

At the middle point of the kit's grid (0.3294 ns, 0.0648 pF) the two runs gave the figures in the following table, delay and transition in ns and energy in fJ. The last column is the largest of the three differences, relative to the 7 by 7 run.

| corner | arc | delay 7 by 7 | delay 5 by 5 | transition 7 by 7 | transition 5 by 5 | energy 7 by 7 | energy 5 by 5 | largest difference (%) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y fall | 0.3566 | 0.3566 | 0.2123 | 0.2123 | 12.249 | 12.249 | 0.00 |
| typ_1p20V_25C | A to Y rise | 0.3826 | 0.3826 | 0.2804 | 0.2804 | 7.774 | 7.774 | 0.00 |
| typ_1p20V_25C | B to Y fall | 0.3439 | 0.3439 | 0.2121 | 0.2121 | 13.058 | 13.058 | 0.00 |
| typ_1p20V_25C | B to Y rise | 0.3820 | 0.3820 | 0.2803 | 0.2803 | 6.854 | 6.854 | 0.00 |
| typ_1p20V_25C | RST to Y fall | 0.4139 | 0.4139 | 0.2147 | 0.2147 | 14.580 | 14.580 | 0.00 |
| typ_1p20V_25C | RST to Y rise | 0.4375 | 0.4375 | 0.2796 | 0.2796 | 13.954 | 13.954 | 0.00 |
| slow_1p08V_125C | A to Y fall | 0.5321 | 0.5321 | 0.3492 | 0.3492 | 9.815 | 9.815 | 0.00 |
| slow_1p08V_125C | A to Y rise | 0.5658 | 0.5658 | 0.4333 | 0.4333 | 6.369 | 6.369 | 0.00 |
| slow_1p08V_125C | B to Y fall | 0.5223 | 0.5223 | 0.3492 | 0.3492 | 10.459 | 10.459 | 0.00 |
| slow_1p08V_125C | B to Y rise | 0.5696 | 0.5696 | 0.4333 | 0.4333 | 5.650 | 5.650 | 0.00 |
| slow_1p08V_125C | RST to Y fall | 0.6328 | 0.6328 | 0.3551 | 0.3551 | 11.523 | 11.523 | 0.00 |
| slow_1p08V_125C | RST to Y rise | 0.6604 | 0.6604 | 0.4333 | 0.4333 | 10.698 | 10.698 | 0.00 |

Each delay and transition table of the 5 by 5 run was interpolated at the 24 points of the kit's grid that the subset drops, linear in slew and in load as OpenSTA interpolates, and compared with the value simulated there in the 7 by 7 run. A difference under 2 ps counts as agreement. The worst relative error of each corner and kind of table is given in the following table.

| corner | tables | points compared | points over 2 ps | worst error (%) | arc | table | slew (ns) | load (pF) | 7 by 7 (ns) | interpolated (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | delay | 144 | 88 | 6.8 | A to Y rise | cell_rise | 0.6408 | 0.001 | 0.2390 | 0.2227 |
| typ_1p20V_25C | transition | 144 | 13 | 2.3 | A to Y rise | rise_transition | 2.5074 | 0.039 | 0.2040 | 0.2088 |
| slow_1p08V_125C | delay | 144 | 59 | 5.9 | A to Y rise | cell_rise | 0.6408 | 0.001 | 0.3470 | 0.3265 |
| slow_1p08V_125C | transition | 144 | 12 | 2.1 | A to Y rise | rise_transition | 2.5074 | 0.039 | 0.2998 | 0.3062 |

The 7 by 7 grid projects to 16.9 min, over the 15-minute line, so the plan's rule takes the 5 by 5 subset, which projects to 11.2 min, within the line. The characteriser writes the subset by default. Between its points the 5 by 5 tables of th22r_x1 are off from simulation by up to 6.8 % (cell_rise of A to Y rise at typ_1p20V_25C, slew 0.6408 ns, load 0.001 pF, 16.3 ps). The choice is made on the 56 arcs of section 3 and not on th22r_x1 alone, because th22r_x1 simulates 1.33 side states an arc against 3.12 for those arcs.
<!-- end of make bench: characterisation grid -->

## 7. Override bench at 0.4 V

The override bench (`benches/override.sp`) is a spec row of the sequential stage at both sign-off corners. The same
deck was run once more at 0.4 V and 25 C at the typical and the slow corner, as context for the thesis's operating
point, with `signoff sim signoff/gates.toml override -D stage=sequential --corner CORNER --at vdd=0.4 --at temp=25`
on the extracted netlists, on 2026-12-23 on the tree of the change that added the bench (parent commit 8ffc0a6). The
sign-off corners were run the same way without `--at`. The figures are given in the following table. The error is the
worst distance of Y from the forced level 1 ns after the override pin crosses half of VDD, as a fraction of VDD, and
the settling time is the worst time until Y stays within 10 % of VDD of that level.

| cell | corner | VDD (V) | temperature (C) | error (of VDD) | settling time (ns) |
|---|---|---|---|---|---|
| th22r_x1 | typical | 1.2 | 25 | 7.6e-5 | 0.298 |
| th22r_x1 | slow | 1.08 | 125 | 1.5e-4 | 0.475 |
| th22r_x1 | typical | 0.4 | 25 | 1.0007 | 67.9 |
| th22r_x1 | slow | 0.4 | 25 | 1.0025 | 524.3 |
| th22s_x1 | typical | 1.2 | 25 | 1.9e-4 | 0.239 |
| th22s_x1 | slow | 1.08 | 125 | 9.2e-4 | 0.372 |
| th22s_x1 | typical | 0.4 | 25 | 0.9999 | 38.8 |
| th22s_x1 | slow | 0.4 | 25 | 0.9946 | 292.8 |

At 0.4 V both cells reset and set from every input state and held level, but Y has not begun to move 1 ns after the
edge, so the figure at the stated time is about 1. It exceeds 1 slightly because the override edge couples into Y
before Y moves. The 1 ns of the spec row holds at the sign-off corners only.

The planted case `tests/faults/th22r_reset_ratio.patch` moves the hold-DATA path of th22r_x1 off the inverted RST. It
was applied to a clone, th22r_x1 was drawn and extracted there, and the same four runs gave the figures in the
following table. Reset wins the ratio at every voltage measured, so no row catches the case.

| corner | VDD (V) | temperature (C) | error (of VDD) | settling time (ns) | as drawn (ns) |
|---|---|---|---|---|---|
| typical | 1.2 | 25 | 6.6e-4 | 0.491 | 0.298 |
| slow | 1.08 | 125 | 1.07e-3 | 0.659 | 0.475 |
| typical | 0.4 | 25 | 1.0012 | 74.7 | 67.9 |
| slow | 0.4 | 25 | 1.0031 | 569.1 | 524.3 |
