<!-- ==========================================================================
     budget.md                     measured synthesis and CI figures
     ========================================================================== -->

# Budget

CI must end within 60 minutes on two cores. Every figure here is measured by `make bench` pinned to two cores
(`taskset -c 0,1`) and given with the command that produced it.

## 1. Synthesis

A cell must synthesise in under 20 s, order search included. The measured figures are given in the following table.

| cell | width (sites) | synthesis time (s) | command |
|---|---|---|---|
| th22_x1 | not measured yet | not measured yet | not measured yet |
