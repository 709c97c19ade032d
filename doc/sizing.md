<!-- ==========================================================================
     sizing.md                     device sizes of the drawn cells
     ========================================================================== -->

# Sizing

## 1. th22_x1

The output inverter of th22_x1 has the x1 widths of the kit's sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um). The hold
devices are 0.30 um, the straight-contact width that the rule table gives. The set and reset stacks were sized for
equal rise and fall delay at 1.2 V by `cd benches && ngspice -b th22_x1_balance.cir`, which drives A and B together
with 50 ps edges into a 10 fF load on the schematic netlist, typical models, 25 C. The runs of that bench on
2026-12-22 are given in the following table; the last row is the drawn cell.

| set NMOS (um) | reset PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 0.52 | 0.78 | 128.2 | 149.6 |
| 0.52 | 0.90 | 130.0 | 139.7 |
| 0.52 | 0.96 | 130.9 | 135.7 |
| 0.52 | 1.00 | 131.5 | 133.3 |
| 0.52 | 1.04 | 132.1 | 131.0 |
| 0.52 | 1.02 | 131.8 | 132.1 |

The set NMOS stays at 0.52 um, narrower than the inverter's 0.74 um: the set stack drives only the inverter's gate,
and a narrower stack leaves a wider channel between the device rows for the wires that cross the set columns. Set
devices of 0.74 um were not tried with the finished router. These are schematic figures
without parasitics; the characterised delays after extraction come with the Liberty file, which is not built yet.
