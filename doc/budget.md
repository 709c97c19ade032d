<!-- ==========================================================================
     budget.md                     measured synthesis and CI figures
     ========================================================================== -->

# Budget

CI must end within 60 minutes on two cores. Every figure here is measured by `make bench` pinned to two cores
(`taskset -c 0,1`) and given with the command that produced it.

## 1. Synthesis

A cell must synthesise in under 20 s, order search included. There is no `make bench` target for synthesis yet, so
the figures below come from `taskset -c 0,1 make cells`, which prints the width and the time of each cell; the width,
the Metal2 nets and every try are also in `build/reports/NAME.json`. The measured figures for th22_x1, before and
after the width search and the pins on any Metal1, are given in the following table.

| cell | width (sites) | Metal2 nets | order search (s) | synthesis time (s) | command and run |
|---|---|---|---|---|---|
| th22_x1, before | 8 (3.84 um) | Y, z | 0.04 to 0.08 | 13.58, 12.18 and 12.36 | `taskset -c 0,1 make cells`, three runs on 2026-12-22 at commit d5be522 |
| th22_x1, after | 8 (3.84 um) | Y, z | 0.05 | 104.28 | `taskset -c 0,1 make cells`, one run on 2026-12-22 at commit 9e49551 |
| th22_x1, exact router | 8 (3.84 um) | Y, z | 0.04 | 381.01 | survey on two workers (section 1.1), one run on 2026-12-23 at commit 417d510 |

The goal for th22_x1 was 8 sites or fewer, and it is met. The goal for the exact router was 7 sites on poly and Metal1
alone, and it is not met. Every one of the twelve orders of th22_x1 spans 3.455 um of columns, more than the 3.36 um
of 7 sites, so no router can reach 7 sites without a narrower placement. At 8 sites the exact model proved that orders
0 and 1 have no route on poly and Metal1, and none with Y alone on Metal2, so Y and z stay on Metal2.

The time is over the 20 s line. The negotiated router takes 24 passes on each of the twelve orders before the model
runs (100 s in all), and each of the four model runs takes 47 to 86 s (251 s in all). signoff/pending carries the row
blueprint:budget:synthesis-time.

### 1.1 Survey

`make survey` builds the 19 corpus gates and every library netlist. Its time on two cores, before and after the exact
router, is given in the following table; the time of each cell is in the Synthesis survey, section 2.

| router | netlists | workers | wall time (s) | command and run |
|---|---|---|---|---|
| negotiated alone | 20 | 2 | 254 | `taskset -c 0,1 make survey JOBS=2`, one run on 2026-12-22 at commit 1090195 |
| negotiated, then exact | 20 | 2 | 883 | `taskset -c 0,1 python -m cellsynth.survey ... --jobs 2`, one run on 2026-12-23 at commit 417d510 |

The second run gave the same arguments as `make survey` except the table and build paths, which were outside the tree.
The survey table calls the tree 417d510-dirty because the README and the design review were being edited during the
run; no code differed from the commit. mux2_x1 (565 s) and th22_x1 (381 s) take most of the time, and the exact model
ran 47 times. An earlier survey of an uncommitted tree on four workers, with a limit of 2000 conflicts, took about 22
minutes, and two undecided runs of mux2_x1 in it took 260 and 448 s, so the limit was lowered to 500. The survey at
f90b99b took 1109 s on two workers. It offered Metal2 after the crossing nets to the other signal nets in name order,
and the cap of 40 work units came after it.

## 2. Order search

The fewest-break covers of th22_x1 give 144 NMOS and PMOS order pairs, counted by `ranked_orders` in the ordering
module and asserted by the ordering unit tests; the design review's figure of 30,976 pairs counted the trails
differently. All 144 pairs are scored, and the twelve cheapest orders are offered to placement and routing.

## 3. Characterisation

The characteriser runs every grid point of an arc in one ngspice process and the arcs of a cell in parallel, two
at a time on the two cores of the budget. The budget line for stages 1 to 3 is 15 minutes for 86 arcs at both
corners. `make bench` times it with the characteriser pinned to two cores (`taskset -c 0,1`) and rewrites the
section below.

<!-- make bench: characterisation -->
The characterisation of the cells below was timed by `make bench` on 2 cores, at commit 8afc9b0, on 2026-12-22. The times are given in the following table.

| corner | cells | arcs | wall time (s) |
|---|---|---|---|
| typ_1p20V_25C | th22_x1 | 4 | 16.4 |
| slow_1p08V_125C | th22_x1 | 4 | 19.2 |

At 8.90 s an arc over both corners, the 86 arcs of stages 1 to 3 project to 12.8 min, within the 15-minute line. The projection scales the measured cells by their arc count alone, so cells with more side states or partial input sets than these may take longer an arc.
<!-- end of make bench -->
