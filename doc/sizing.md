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

## 3. Stage 3 cells

The stage 3 cells were sized at 1.2 V with 50 ps edges on the schematic netlist with typical models at 25 C, each
into 10 fF except th22_x2, which drives 20 fF. Each cell has a bench of its own (`cd benches && ngspice -b
CELL_balance.cir`) that switches the input of its slowest path, and the last row of each table below is that bench on
the drawn netlist. The other rows were run on 2026-12-24 by probe decks of the same stimulus on copies of the netlist
with the widths changed.

### 3.1 oai222_x1

oai222_x1 is the dual of aoi222_x1: three parallel NMOS pairs in series and three series PMOS pairs in parallel. C1,
at the foot of the NMOS stack, switches with A1 and B1 high and A2, B2 and C2 low. With the PMOS at 1.12 um, the runs
are given in the following table.

| NMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|
| 0.52 | 119.0 | 177.1 |
| 0.96 | 145.4 | 112.9 |
| 0.74 | 132.1 | 135.5 |

### 3.2 nand5_x1

nand5_x1 is a single-stage gate, because a two-stage gate is the kit emulation it must beat. Its NMOS stack is five
high at 0.96 um, the widest NMOS of the row. E, at the foot of the stack, switches with A to D high. The runs are
given in the following table.

| PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|
| 0.30 | 228.0 | 151.1 |
| 0.40 | 177.2 | 154.8 |
| 0.52 | 140.8 | 159.2 |
| 0.60 | 124.6 | 162.1 |
| 0.46 | 156.7 | 157.0 |

### 3.3 nor5_x1

nor5_x1 is a single-stage gate with a five-high PMOS stack. The stack is at 1.24 um, the widest PMOS of the row, and
the NMOS at 0.30 um, the narrowest straight-contact width, so its rise stays about twice its fall: a balanced sizing
would need a PMOS that the row cannot hold. Wider NMOS devices only load Y more while the PMOS stack sets the worst
delay, so the drawn sizing gives the least worst delay within the row. A, at the head of the stack, switches with B to
E low. The runs are given in the following table.

| PMOS (um) | NMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 1.00 | 0.30 | 286.7 | 116.3 |
| 1.12 | 0.30 | 266.2 | 121.4 |
| 1.24 | 0.40 | 257.7 | 99.1 |
| 1.24 | 0.30 | 249.7 | 126.6 |

### 3.4 th22_x2

th22_x2 keeps th22_x1's hold networks and doubles its output inverter as two fingers of th22_x1's (NMOS 2 x 0.74 um,
PMOS 2 x 1.12 um). Its set and reset stacks are widened only as far as the larger inverter's input needs. A and B
switch together into 20 fF. The runs are given in the following table.

| set NMOS (um) | reset PMOS (um) | Y rise (ps) | Y fall (ps) |
|---|---|---|---|
| 0.52 | 1.02 | 159.8 | 162.9 |
| 0.52 | 1.24 | 163.3 | 147.4 |
| 0.64 | 1.02 | 141.7 | 165.1 |
| 0.74 | 1.02 | 130.9 | 166.9 |
| 0.74 | 1.24 | 133.3 | 150.7 |
| 0.64 | 1.24 | 144.4 | 149.2 |

These are schematic figures without parasitics. The characterised delays after extraction are in the Liberty files.
