<!-- =============================================================================
     results.md                    NCL circuits with and without the library
     ============================================================================= -->

# Synthesis study

Written by `make study` (`python3 -m cellchar.study`), which reads the sources in section 4. Edits are lost when the file is written again.

## 1. Area and worst arc

Each circuit is mapped by Yosys twice: with the library's cells, and into sg13g2_stdcell alone, each threshold gate as a kit network with its feedback wire (`studies/techmap_kit.v`). Area is Yosys `stat` over the library's and the kit's Liberty files. The worst arc is OpenSTA's longest path from an input port to an output port or to a cut input, with every input ramp at 0.1 ns and every output port loaded with 5 fF, and with the loops cut as section 3 states. The figures are given in the following table.

| circuit | mapping | cells | area (um2) | worst arc typ_1p20V_25C (ns) | worst arc slow_1p08V_125C (ns) |
|---|---|---|---|---|---|
| full_adder | library | 4 | 105.24 | 0.3815 | 0.5976 |
| full_adder | kit | 18 | 163.22 | 0.4897 | 0.7316 |
| register_ring | library | 12 | 186.88 | 0.6821 | 1.0703 |
| register_ring | kit | 28 | 232.24 | 1.2570 | 1.9378 |
| sigma_delta_mac | library | 25 | 488.07 | 1.3041 | 2.0522 |
| sigma_delta_mac | kit | 79 | 673.03 | 1.8277 | 2.7954 |

## 2. Library against kit

The ratios of the library mapping to the kit mapping are given in the following table. A circuit whose area ratio is 1 or more is a row of `signoff/pending`.

| circuit | area ratio | worst arc ratio typ_1p20V_25C | worst arc ratio slow_1p08V_125C | Icarus DATA results |
|---|---|---|---|---|
| full_adder | 0.645 | 0.779 | 0.817 | 48 in each of the generic, library and kit runs |
| register_ring | 0.805 | 0.543 | 0.552 | 24 in each of the generic, library and kit runs |
| sigma_delta_mac | 0.725 | 0.714 | 0.734 | 32 in each of the generic, library and kit runs |

Less area with the library: full_adder, register_ring, sigma_delta_mac. Not less: no circuit.

## 3. Worst paths

Loops are cut at every pin of a kit network that reads its own output, at the request input (B) of every register gate, and in the register ring at the data input (A) of register 0's gates, as in the routed block. The worst path of each mapping is listed below, pin by pin with the delay of each step.

full_adder, typ_1p20V_25C.

- library, 0.3815 ns from ci_t to s_f: u_co_t/Y (th23_x1) fall 0.1923 -> u_s_f/Y (th34w2_x1) fall 0.1892
- kit, 0.4897 ns from a_t to s_f: u_co_t.ab/Y (sg13g2_nor2_1) fall 0.0606 -> u_co_t.out/Y (sg13g2_o21ai_1) rise 0.1965 -> u_s_f.ay/Y (sg13g2_nor2_1) fall 0.0822 -> u_s_f.out/Y (sg13g2_o21ai_1) rise 0.1504

full_adder, slow_1p08V_125C.

- library, 0.5976 ns from ci_t to s_f: u_co_t/Y (th23_x1) fall 0.2952 -> u_s_f/Y (th34w2_x1) fall 0.3024
- kit, 0.7316 ns from a_t to s_f: u_co_t.ab/Y (sg13g2_nor2_1) fall 0.0812 -> u_co_t.out/Y (sg13g2_o21ai_1) rise 0.2881 -> u_s_f.ay/Y (sg13g2_nor2_1) fall 0.1357 -> u_s_f.out/Y (sg13g2_o21ai_1) rise 0.2266

register_ring, typ_1p20V_25C.

- library, 0.6821 ns from rst to r3_t: u_r0_t/Y (th22r_x1) rise 0.2192 -> u_r1_t/Y (th22r_x1) rise 0.1544 -> u_r2_t/Y (th22r_x1) rise 0.1544 -> u_r3_t/Y (th22r_x1) rise 0.1541
- kit, 1.2570 ns from rst to r3_t: u_r0_t.out/Y (sg13g2_nor3_1) rise 0.2587 -> u_r1_t.ab/Y (sg13g2_nor2_1) fall 0.0900 -> u_r1_t.out/Y (sg13g2_nor3_1) rise 0.2411 -> u_r2_t.ab/Y (sg13g2_nor2_1) fall 0.0900 -> u_r2_t.out/Y (sg13g2_nor3_1) rise 0.2411 -> u_r3_t.ab/Y (sg13g2_nor2_1) fall 0.0900 -> u_r3_t.out/Y (sg13g2_nor3_1) rise 0.2461

register_ring, slow_1p08V_125C.

- library, 1.0703 ns from rst to r3_t: u_r0_t/Y (th22r_x1) rise 0.3291 -> u_r1_t/Y (th22r_x1) rise 0.2472 -> u_r2_t/Y (th22r_x1) rise 0.2472 -> u_r3_t/Y (th22r_x1) rise 0.2467
- kit, 1.9378 ns from rst to r3_t: u_r0_t.out/Y (sg13g2_nor3_1) rise 0.3777 -> u_r1_t.ab/Y (sg13g2_nor2_1) fall 0.1498 -> u_r1_t.out/Y (sg13g2_nor3_1) rise 0.3679 -> u_r2_t.ab/Y (sg13g2_nor2_1) fall 0.1498 -> u_r2_t.out/Y (sg13g2_nor3_1) rise 0.3679 -> u_r3_t.ab/Y (sg13g2_nor2_1) fall 0.1498 -> u_r3_t.out/Y (sg13g2_nor3_1) rise 0.3750

sigma_delta_mac, typ_1p20V_25C.

- library, 1.3041 ns from rst to u_a_f/B: u_x_t/Y (th22r_x1) fall 0.2133 -> _2_/X (sg13g2_or2_1) fall 0.1157 -> u_p_f/Y (th23_x1) fall 0.1831 -> u_add.u_co_f/Y (th23_x1) fall 0.1631 -> u_add.u_s_t/Y (th34w2_x1) fall 0.1819 -> u_s_t/Y (th22r_x1) fall 0.1380 -> u_done_out/Y (th24comp_x1) fall 0.1842 -> _0_/Y (sg13g2_inv_1) rise 0.1248 -> u_a_f/B (th22r_x1) rise 0.0000
- kit, 1.8277 ns from x_t to u_a_f.ab/B: u_x_t.ab/Y (sg13g2_nor2_1) fall 0.0598 -> u_x_t.out/Y (sg13g2_nor3_1) rise 0.2155 -> _2_/X (sg13g2_or2_1) rise 0.1505 -> u_p_f.cy/Y (sg13g2_nor2_1) fall 0.0402 -> u_p_f.out/Y (sg13g2_o21ai_1) rise 0.1916 -> u_add.u_co_f.ab/Y (sg13g2_nor2_1) fall 0.0850 -> u_add.u_co_f.out/Y (sg13g2_o21ai_1) rise 0.2152 -> u_add.u_s_t.ay/Y (sg13g2_nor2_1) fall 0.0844 -> u_add.u_s_t.out/Y (sg13g2_o21ai_1) rise 0.1622 -> u_s_t.ab/Y (sg13g2_nor2_1) fall 0.0751 -> u_s_t.out/Y (sg13g2_nor3_1) rise 0.1780 -> u_done_out.ab/Y (sg13g2_nor2_1) fall 0.0669 -> u_done_out.out/Y (sg13g2_a21oi_1) rise 0.1134 -> _0_/Y (sg13g2_inv_1) fall 0.1899 -> u_a_f.ab/B (sg13g2_nor2_1) fall 0.0000

sigma_delta_mac, slow_1p08V_125C.

- library, 2.0522 ns from rst to u_a_f/B: u_x_t/Y (th22r_x1) fall 0.3191 -> _2_/X (sg13g2_or2_1) fall 0.1858 -> u_p_f/Y (th23_x1) fall 0.2911 -> u_add.u_co_f/Y (th23_x1) fall 0.2600 -> u_add.u_s_t/Y (th34w2_x1) fall 0.2899 -> u_s_t/Y (th22r_x1) fall 0.2207 -> u_done_out/Y (th24comp_x1) fall 0.2932 -> _0_/Y (sg13g2_inv_1) rise 0.1924 -> u_a_f/B (th22r_x1) rise 0.0000
- kit, 2.7954 ns from x_t to u_a_f.ab/B: u_x_t.ab/Y (sg13g2_nor2_1) fall 0.0802 -> u_x_t.out/Y (sg13g2_nor3_1) rise 0.3196 -> _2_/X (sg13g2_or2_1) rise 0.2446 -> u_p_f.cy/Y (sg13g2_nor2_1) fall 0.0655 -> u_p_f.out/Y (sg13g2_o21ai_1) rise 0.2812 -> u_add.u_co_f.ab/Y (sg13g2_nor2_1) fall 0.1397 -> u_add.u_co_f.out/Y (sg13g2_o21ai_1) rise 0.3179 -> u_add.u_s_t.ay/Y (sg13g2_nor2_1) fall 0.1395 -> u_add.u_s_t.out/Y (sg13g2_o21ai_1) rise 0.2398 -> u_s_t.ab/Y (sg13g2_nor2_1) fall 0.1193 -> u_s_t.out/Y (sg13g2_nor3_1) rise 0.2733 -> u_done_out.ab/Y (sg13g2_nor2_1) fall 0.1099 -> u_done_out.out/Y (sg13g2_a21oi_1) rise 0.1740 -> _0_/Y (sg13g2_inv_1) fall 0.2910 -> u_a_f.ab/B (sg13g2_nor2_1) fall 0.0000

## 4. Sources

The sources of this table and their SHA-256 digests (first 12 digits) are given in the following table.

| file | digest |
|---|---|
| `circuits/full_adder.v` | 4e7ba43d57f1 |
| `circuits/full_adder_tb.v` | cbb746f81666 |
| `circuits/register_ring.v` | eace0efcdf50 |
| `circuits/register_ring_tb.v` | 5df2f6d39266 |
| `circuits/sigma_delta_mac.v` | ee4e36f80669 |
| `circuits/sigma_delta_mac_tb.v` | d7a9dd352d96 |
| `circuits/ncl_generic.v` | 921b189ec5d1 |
| `studies/techmap_cells.v` | c9d2326d1c12 |
| `studies/techmap_kit.v` | 2f3e68093f92 |
| `blueprint_gates_typ_1p20V_25C.lib` | 6f2f8ef28d86 |
| `blueprint_gates_slow_1p08V_125C.lib` | 62753509ce59 |
