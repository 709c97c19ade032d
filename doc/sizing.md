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

## 2. Stage 2 cells

The stage 2 cells keep th22_x1's output inverter (NMOS 0.74 um, PMOS 1.12 um) and its 0.30 um hold devices. Their
set and reset stacks were sized for equal rise and fall delay at 1.2 V with 50 ps edges into 10 fF, on the schematic
netlist with typical models at 25 C. Each cell has a bench of its own (`cd benches && ngspice -b CELL_balance.cir`),
and the last row of each table below is that bench on the drawn netlist. The other rows were run on 2026-12-23 by the
same deck on copies of the netlist with the stack widths changed. Where a stack would need a PMOS wider than 1.24 um,
the widest that the row takes, the set NMOS was narrowed instead.

### 2.1 th33_x1

Both stacks are three high. A, B and C switch together. The runs are given in the following table.

| set NMOS (um) | reset PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 0.52 | 1.20 | 186.7 | 173.6 |
| 0.74 | 1.20 | 153.5 | 179.6 |
| 0.68 | 1.24 | 161.3 | 175.3 |
| 0.60 | 1.24 | 172.8 | 173.2 |

### 2.2 th24comp_x1

The reset stack is four high and the set network is two pairs in series. The slowest set path has one device of each
pair on, so A and C switch with B and D held low. With all four inputs switching, both devices of each pair pull, and
the rise is faster than the table gives. The runs are given in the following table.

| set NMOS (um) | reset PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 0.74 | 1.24 | 118.9 | 201.4 |
| 0.30 | 1.24 | 184.1 | 182.5 |
| 0.40 | 1.24 | 159.1 | 186.9 |
| 0.52 | 1.24 | 139.4 | 192.1 |

The fall is set by the reset stack, which is already at the widest PMOS. Set devices of 0.30 um balance the two
edges, but the synthesiser found no route for that netlist at 13 to 15 sites (120 tries, 251 s), nor with set
devices of 0.40 um (282 s), nor with the two pairs of the set network swapped at 13 sites (it routed at 14). The drawn
cell therefore has 0.52 um set devices, which route at 13 sites, and its rise is about 50 ps faster than its fall.
This miss stands in `signoff/pending` as `blueprint:sizing:th24comp_x1`.
Each of these builds was one run on one core on 2026-12-23.

### 2.3 th22r_x1

The inverted reset rn stands at the foot of the set stack, so the set stack is three high (A, B, rn). The same rn
device also cuts the hold-DATA path, which joins the set stack at its foot, so reset never meets a hold device that
is still on. A PMOS on rn pulls z high during reset. It is 0.52 um, and the reset inverter is NMOS 0.30 um and PMOS
0.46 um, because reset is not on the wavefront's path. The runs are given in the following table, and the bench also
gives 182.7 ps from RST rising to Y falling with A and B at DATA.

| set NMOS (um) | reset PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 0.52 | 1.02 | 176.4 | 139.0 |
| 0.96 | 1.02 | 127.9 | 146.4 |
| 0.74 | 0.96 | 144.1 | 146.9 |
| 0.74 | 1.02 | 145.0 | 142.7 |

### 2.4 th22s_x1

A PMOS on SET heads the reset stack, so the reset stack is three high (A, B, SET). The same device also cuts the
hold-NULL path, which joins the reset stack at its head. An NMOS of 0.52 um on SET pulls z low. The runs are given in
the following table, and the bench also gives 111.6 ps from SET rising to Y rising with A and B at NULL.

| set NMOS (um) | reset PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 0.52 | 1.24 | 143.1 | 169.5 |
| 0.30 | 1.24 | 193.9 | 164.6 |
| 0.40 | 1.20 | 164.6 | 169.4 |
| 0.40 | 1.24 | 165.4 | 166.9 |

These are schematic figures without parasitics. The stage 2 cells are not characterised yet.
