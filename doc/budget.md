<!-- ==========================================================================
     budget.md                     measured synthesis and CI figures
     ========================================================================== -->

# Budget

CI must end within 60 minutes on two cores. Every figure here is measured by `make bench` pinned to two cores
(`taskset -c 0,1`) and given with the command that produced it.

## 1. Synthesis

A cell must synthesise in under 20 s, order search included. There is no `make bench` target yet, so the figures
below come from `taskset -c 0,1 make cells`, which prints the width and the time of each cell; the width is also in
`build/reports/NAME.json`. The measured figures are given in the following table.

| cell | width (sites) | order search (s) | synthesis time (s) | command and run |
|---|---|---|---|---|
| th22_x1 | 8 (3.84 um) | 0.04 to 0.08 | 13.58, 12.18 and 12.36 | `taskset -c 0,1 make cells`, three runs on 2026-12-22 at commit d5be522 |

The goal for th22_x1 is 8 sites or fewer, and it is met. The time varies because the first order tried for th22_x1
fails after 24 negotiation passes and the second one routes; the synthesiser records both in the cell's report.

## 2. Order search

The fewest-break covers of th22_x1 give 144 NMOS and PMOS order pairs, counted by `ranked_orders` in the ordering
module and asserted by the ordering unit tests; the design review's figure of 30,976 pairs counted the trails
differently. All 144 pairs are scored, and the twelve cheapest orders are offered to placement and routing.
