.. ==============================================================================
.. design_review.rst                findings of the plan's design review
.. ==============================================================================

Design review
=============

This table holds every fault that the review of the library's plan showed with
a failing case, the change made to the plan, and the test or sign-off run that
covers it. Rows DR-1 to DR-13 come from the first review and rows R2-1 and R2-2
from a second review of the same plan. Rows RV-1 to RV-8 come from the review
of the routing plan (section 4.3 of the plan, with the exact router), given in
section 3. Section 4 holds the findings on the routing resources: rows G-2 to
G-4, R3-5 and R3-7 from the plan's third review, and rows RV4-1 to RV4-5 from a
reviewer who read only the statement of work and the changed plan. Section 5
holds row G-5 of the third review, on channel lengths and the survey's
sign-off, section 6 rows G-9 and R3-6, on the routed block and the
abstract, section 7 rows G-7 and G-8, on the hold bench and the energies,
section 8 rows G-6, R3-2 and R3-3, on the placement of the larger
central cells, section 9 rows R5-1 to R5-6, on the Metal2 release, and
section 10 rows R3-8, R3-9 and R4-4, on the stage blocks and the stage
runs' budget, section 11 rows R4-2 and R4-3, on the override pins of
the stage 2 models, and section 12 rows R4-1 and R5-4, on the register ring.

1. Severity
-----------

Each finding carries one of the severities in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - severity
     - meaning
   * - blocks
     - the library or CI cannot succeed until it is fixed
   * - wrong
     - a result of the library or its proof would be false
   * - rework
     - the fix becomes costly if it waits

2. Findings
-----------

The findings are given in the following table. A row whose test or run does
not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The first th22_x1 needs Cnt.f for its contacted gate pitch, but the main
       KLayout deck never reads Cnt.f, Gat.c, Act.c, NW.c, NW.d, pSD.c, pSD.d or
       M1.c1. They exist only as numbers in the maximal deck, and the kit's JSON
       cannot replace them because some of its values differ from that deck.
     - blocks
     - The rule reader parses both decks, keeps the file and line of every
       value, compares rules found in both and stops on a disagreement or on a
       needed rule that neither defines.
     - rule reader unit tests (``tests/test_rules.py``), drc of the central
       cells in the stage 1 sign-off run
   * - DR-2
     - With Cnt.f raised by 0.1 um the contacted pitch grows to 0.71 um, while
       Magic keeps its built-in 0.19 um from gate to contact. Contacts at a
       shared junction then sit 0.04 um apart and break Cnt.b.
     - blocks
     - Every device draw call passes the rule table's spacing values, which
       replace Magic's own.
     - device unit tests (``tests/test_devices.py``); the raised-spacing
       run of ``make raised`` (Cnt.f raised by 0.1 um, the four central cells
       clean in drc, abutment and lvs, every one wider); the rule-spacing
       fault of the central stage run (Cnt.f lowered to 0.10 um, caught by
       drc)
   * - DR-3
     - In th22_x1 a wide set device shares a junction with a narrow hold device.
       Below 0.30 um Magic draws a dogbone whose contact lies further out, and
       the deck reports Gat.d, CntB.f or CntB.a at every pitch tried while both
       devices keep their contacts.
     - blocks
     - A shared junction keeps a single centred contact column, a change of
       width gets its own pitch from the rule table, and hold devices are at
       least 0.30 um wide. The plan's 0.54 um width-step pitch left the wider
       diffusion 0.205 um past its gate and the kit deck reported Act.c
       (0.23 um) at every step of th22_x1; the wider diffusion now ends Act.c
       past its gate, and the step pitch is Gat.a + Gat.d + Act.c (0.43 um),
       or the contacted pitch where the junction has a contact.
     - pitch unit tests (``tests/test_pitches.py``), junction pitch tests
       (``tests/test_layout.py``), drc of the four central cells in the
       stage 1 sign-off run and in the raised-spacing run
   * - DR-4
     - Views written straight into the committed folders make the committed and
       the built file the same file, and the ``rebuilt`` check stops.
     - blocks
     - Views are built into ``build/`` and copied into ``lef/``, ``lib/`` and
       ``verilog/`` by ``make views``.
     - ``rebuilt`` items of the stage 1 sign-off run, which compare ``lef/``,
       ``lib/`` and ``verilog/`` with ``build/``
   * - DR-5
     - Three stage runs under one configuration name share one report folder and
       one set of pending keys, so an open stage 2 item becomes an error of the
       stage 1 run and only the last report survives.
     - blocks
     - The configuration is named ``gates-$stage`` and pending rows are keyed
       to their stage.
     - stage 1 sign-off run (the stage 2 and stage 3 runs are not built yet)
   * - DR-6
     - A closed ring whose registers are all th22r_x1 stays NULL after reset and
       never carries a DATA wavefront.
     - wrong
     - th22s_x1, which resets to DATA, joins stage 2.
     - the register ring testbench, which counts DATA wavefronts: it fails
       on the ring case ``tests/cases/ring/ring_all_null.patch`` with "0
       DATA wavefronts passed r2" (``tests/test_ring.py``, section 12)
   * - DR-7
     - With the th22 hold feedback cut, one sizing loses only the DATA level and
       another only the NULL level, but a fault entry names a single row.
     - rework
     - Each cell has one figure, the worst hold error as a fraction of VDD, with
       a maximum of 0.1, and the fault names that row.
     - th22 feedback fault entry of the stage 1 run, caught by the row
       th22_x1_hold (schematic figure with the feedback cut: about 1.0 at both
       corners, against 5e-8 and 6e-7 for the drawn cell)
   * - DR-8
     - Two characterisation processes on two cores, each starting ngspice's
       default of two OpenMP threads, finished 3 of 7 points in 150 s, against
       6 s with one thread each.
     - blocks
     - The project's ``.spiceinit`` sets ``num_threads=1``.
     - thread tests (``tests/test_characterise.py``), which also require
       ``set num_threads=1`` in the sign-off configuration's ``[spice] init``,
       and ``make bench`` on two cores
   * - DR-9
     - Stages 1 to 3 need about 9,000 transients (86 arcs by 49 points by two
       corners plus the side states), about 19 min on two cores against a
       12 min budget line.
     - blocks
     - Each transient stops once the output is within 1 % of VDD of its
       rail and the supply current is under 1 uA, the line is set to 15 min
       from the measurement, and a 5 by 5 subset of the kit grid is the
       stated fallback.
     - ``make bench`` figures in the budget document, section 3, which
       projects the eight cells' cost per arc to the 86 arcs, and section 6,
       where the 7 by 7 grid projects over the line and the 5 by 5 subset
       is taken
   * - DR-10
     - The 22 remaining gates of the 27-gate set add about 170 arcs, about
       50 min of characterisation on two cores.
     - blocks (later)
     - The 60-minute budget covers stages 1 to 3, and stage 4 gets a budget
       and plan of its own before its first cell.
     - stage 4 plan (not written yet, due before its first cell)
   * - DR-11
     - Holding 74 partial input states for 1 ms at a 10 ns time step cost 21 s
       per state at the slow corner, more than the whole sign-off budget.
     - rework
     - The bench uses a maximum step of 1 us with PWL breakpoints at the input
       edges, at which a cut th22 still falls to about 0 V.
     - hysteresis bench setting (``benches/hysteresis_STAGE.sp``, one deck a
       stage) and the stage spec runs; the sequential deck with all seven
       threshold gates took 17.6 s for both corners in ``signoff sim`` on
       two cores; ``make bench`` does not time the bench
   * - DR-12
     - th22 has 30,976 NMOS and PMOS order pairs over its fewest-break covers
       (0.2 s), 5.8 million with one extra break per side (32 s) and 180
       million with two, and most threshold gates have more devices.
     - rework
     - Every order over the fewest-break covers is tried, covers with one extra
       break up to a fixed count, and seeded tries above that count.
     - ordering unit tests (144 pairs for th22_x1) and the search and
       synthesis times of th22_x1 in the budget document; the capped and
       seeded modes have unit tests, and no cell needs them yet
   * - DR-13
     - Yosys ``read_liberty`` without ``-lib`` stops on a statetable cell with
       "Missing function on output Y".
     - wrong
     - The study scripts read Liberty with ``-lib`` and map the threshold gates
       by techmap.
     - ``make study`` in CI (both Liberty files read with ``-lib``) and
       ``tests/test_study.py``, whose mapped full adder and kit networks run
       their testbenches in Icarus
   * - R2-1
     - When RST of th22r_x1 is asserted while the hold-DATA network conducts,
       reset wins only if the reset device outdrives the hold path, a ratio of
       PMOS to NMOS current that is least certain near 400 mV.
     - wrong
     - A device driven by inverted RST is placed in series with the hold-DATA
       path, so that network conducts only while the reset function is false.
       In ``cells/th22r_x1.spice`` the NMOS driven by the inverted RST (rn)
       stands at the foot of both the set stack and the hold-DATA path, and a
       PMOS driven by rn pulls z high, so reset never rests on a ratio.
     - the override bench (``benches/override.sp``) asserts RST from every
       input state with Y held at each level. In the gates-sequential run
       Y is within 10 % of NULL 0.30 ns after RST at the typical corner
       and 0.48 ns at the slow corner, and at 0.4 V and 25 C after 68 ns
       (typical) and 524 ns (slow), as section 7 of the Budget gives. The
       planted case ``tests/faults/th22r_reset_ratio.patch``, which moves
       the hold-DATA path off rn, is not caught, because reset still wins
       the ratio at every voltage measured; it stands in
       ``signoff/pending`` with its figures
   * - R2-2
     - Switching energy taken from a transient that stops at the output's last
       threshold leaves out charge that the supply still delivers while input,
       output and supply current settle, and no energy or leakage figure is
       checked against anything else.
     - wrong
     - Energy is measured on transients that run until input, output and supply
       current have settled, and energy and leakage each get one comparison
       with a hand calculation or a second simulation.
     - Runs stop only once the input ramp has ended, the output is within 1 %
       of its rail and the supply current is under 1 uA, and the load term is
       C VDD times the output's actual rise. ``tests/test_characterise.py``
       compares the four characterised events of a th22_x1 cycle with one
       settled cycle (18.53 fJ against 18.47 fJ) and a held state's leakage by
       ``.op`` with a settled transient

3. Routing review
-----------------

A reviewer who had no part in the change read the statement of work, the plan's
routing section and the changed routing plan (two routers on one grid, an exact
CP-SAT model with a conflict limit, and Metal2 offered net by net after a proof)
and nothing else of the project. It ran a toy CP-SAT model of its own for RV-1.
The findings are given in the following table, with the state of each fix at
this change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-1
     - Proofs that two nets must cross take many conflicts. In the reviewer's
       toy model a crossing on one layer of 7 by 7 nodes was undecided at 2000
       conflicts, so a cell that needs Metal2 could stay undecided, never be
       offered Metal2 and fail.
     - blocks
     - The limit is 500 conflicts, set from measured needs, and 40 of the
       solver's deterministic work units, because the conflict count leaves
       out the solver's first pass. The crossing case of 9 by 9 lines in
       ``tests/cases/route`` is decided from a conflict limit of 106. The
       hardest proof of th22_x1 (Y on Metal2, order 0) took 325 conflicts and
       21.8 work units. Undecided runs are listed in the survey. No redundant
       cut constraints were added, so a larger crossing can still come back
       undecided. The planted th22_x1 fault with its hold gates tied to VSS and
       VDD is such a case: the model is undecided at 9 to 11 sites and the
       cell is not drawn. This part is open.
     - ``tests/test_exact.py`` (crossing case, limits just below its need),
       the undecided column of ``doc/survey.md``, the pending row
       gates-central:faults
   * - RV-2
     - With a clique radius read as "at most half the space", two wires of
       different nets exactly M1.b apart would fall in one clique, and a legal
       route at the Metal1 track pitch would be proved not to exist.
     - wrong
     - Cliques and conflicting pairs use strict inequalities on whole numbers
       (coordinates doubled, so halfway points stay whole).
     - ``tests/test_exact.py`` (two nets exactly M1.b apart route, 1 nm more
       does not; halfway points at and under the space)
   * - RV-3
     - The rails are 0.44 um wide, so M1.e (0.22 um beside Metal1 wider than
       0.30 um over a long run) applies next to them. A wire 0.21 um from a
       rail passes M1.b in the model and breaks M1.e in the kit's deck.
     - wrong
     - Open. Neither router models M1.e. A missing rule only makes the model
       more permissive, so a proof of no route stays sound, and a route that
       breaks M1.e fails the drc check of the sign-off run.
     - drc of each cell in the sign-off run
   * - RV-4
     - Minimum area and notch filling are done after routing, outside the
       model. A route that the finishing step refuses could be read as no
       route and open Metal2 without a proof.
     - wrong
     - A route refused for its least area is a failed try, never a proof, so
       it opens no Metal2 step. Minimum area is not in the model, so such a
       try moves the search on to the next order or width. This part is open.
     - ``tests/test_build.py`` (failed build leaves no layout),
       ``tests/test_exact.py`` (undecided build offers no Metal2)
   * - RV-5
     - With nets offered in a fixed order, a net offered early can end on
       Metal2 while a later one was the net that needed it, and the recorded
       proof says nothing about the early net.
     - wrong
     - After the crossing nets, the next net offered is the one with the
       most clashing moves in the last failed negotiation, and nets offered
       but left on Metal1 are not reported as Metal2 nets. No proof is run
       that withdrawing each Metal2 net alone has no route. This part is
       open.
     - the Metal2 column of ``doc/survey.md``
   * - RV-6
     - A proof on one order does not show that the width needs Metal2. Another
       order could route on poly and Metal1 where the negotiated router
       failed.
     - wrong
     - The model decides the best two orders that fit at each width, and the
       README states the bound. The other orders are tried by the negotiated
       router alone, so this part is open. Metal2 at a width is preferred to
       poly and Metal1 one site wider, as the width search table states.
     - the tries column of ``doc/survey.md``
   * - RV-7
     - A net on Metal2 could run over an input's pin landing, or put a Via1
       beside it, so the block router's Via1 on the pin would short or break
       V1.b.
     - blocks
     - Each landing keeps the block's Via1 (V1.b to every other cut) and its
       Metal2 pad (M2.b to other nets) clear, in both routers. The reserve is
       not drawn.
     - ``tests/test_route.py`` and ``tests/test_exact.py`` (landing reserve)
   * - RV-8
     - Another OR-Tools release may stop on another solution or turn a proof
       into undecided, so rebuilt views would differ from the committed ones.
     - blocks
     - OR-Tools is pinned in ``requirements.txt`` and its release is written
       in each cell report. One worker and a fixed seed give the same answer
       on every run of that release.
     - the rebuilt check of the sign-off run

4. Routing resources
--------------------

The findings on the routing resources and the synthesis time are given in the
following table. The runs named in it are described in the Synthesis survey
and in the Budget, section 1.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G-2
     - The survey put Y of aoi21_x1 and ten more gates on Metal2 after a
       proof, while the kit draws the same functions on poly and Metal1 at
       the same width. Full contact columns with fixed straps, supply straps
       walling nets in and grid lines that missed the kit's 0.085 um gate
       contact jog made the proof true only for those resources.
     - blocks
     - Contact sites are items that the router chooses, at least one per
       junction, and columns are filled afterwards wherever no other net is
       near. Supply junctions reach their rails through routed Metal1. Lines
       stand at gate and contact centres and at the jog beside each. Every
       Metal1 and Metal2 piece is checked for its least area inside the
       negotiation, and a piece that cannot grow counts as a clash.
     - ``tests/test_build.py`` (aoi21_x1 at 5 sites with a supply contact
       left out), ``tests/test_grid.py`` (island at M1.d), the survey
   * - G-3
     - th22_x1 took 362 s on one core, the planted feedback-cut netlist was
       never drawn and CI took 48 min on eight cores.
     - blocks
     - One grid module lists every item and every pair of items nearer than a
       rule once, with NumPy, and both routers read it. A negotiated try
       stops once its clash count has not fallen for four passes. th22_x1
       now synthesises in 18 s and the fault cell is drawn. The exact model
       was not made compact: it is built only below 150,000 pair terms, which
       no library or corpus gate meets.
     - the survey, ``tests/test_route.py`` (stall count),
       ``tests/test_exact.py`` (size limit); the model's size is a pending row
   * - G-4
     - A Metal2 wire could run along the VDD rail's centre line 0.10 um past
       the cell edge, and aoi222_x1 failed abutment on M2.b.
     - wrong
     - Every Metal2 shape, a Via1 pad included, stays inside a frame M2.b/2
       from the side edges and half a rail plus M2.b from top and bottom.
     - ``tests/test_grid.py`` (margins 1 nm either side); the abutment item
       of the central stage run, where th22_x1 has Y on Metal2
   * - R3-5
     - A cell Metal2 strap 0.30 um from VDD comes within 0.155 um of the Metal2
       pad that the block's power grid drops on the rail.
     - wrong
     - The frame of G-4 keeps cell Metal2 0.43 um from the top and bottom
       edges.
     - ``tests/test_grid.py`` (margins); the routed check of the central
       stage run, whose block has 11 th22_x1 with Y on Metal2
   * - R3-7
     - Another net's Metal2 could cover the only Via1 landing of an input.
     - wrong
     - Each pin landing keeps the block's Via1 and Metal2 pad clear of other
       nets' Metal2 and of every Via1. Only one landing a pin is kept clear,
       not two as the plan asks, so this part is open.
     - ``tests/test_grid.py``; the second landing has no test yet
   * - RV4-1
     - A 0.16 um wire 0.18 um from a 0.44 um rail with a run of 1.3 um breaks
       M1.e (0.22 um).
     - wrong
     - The lines next to the rails stand at M1.e from them, and a Metal1 wire
       along x keeps M1.e from a rail. Pads and wires along y keep M1.b.
     - ``tests/test_grid.py`` (run along a rail)
   * - RV4-2
     - A jog of a third of the contacted half pitch is 0.11833 um with Cnt.f
       raised by 0.1 um, which is off the 5 nm grid.
     - wrong
     - The jog is (Cnt.a + 2 Cnt.d - Gat.a)/2, 0.085 um, which puts the poly
       pad flush with the gate edge and does not follow Cnt.f.
     - ``tests/test_grid.py`` (jog at the kit value and with Cnt.f raised)
   * - RV4-3
     - At the 0.31 um uncontacted pitch a gate pad fits only when jogged, and
       a jogged pad needs 0.48 um to the next gate on its side. In th33_x1
       with straight poly a pad lands 0.095 um from the next gate's poly.
     - wrong
     - None yet. The router refuses any gate contact that breaks Gat.b, so the
       fault shows as a route failure, not as a DRC error. Pitches that follow
       the pad choice belong to the placement model of th23_x1 and th34w2_x1.
     - none yet
   * - RV4-4
     - Magic draws full contact columns and Metal1 landings that clash at a
       shared junction, and a Cnt.a override widens Activ but not the cuts.
     - rework
     - Magic draws no gate contacts, and the synthesiser keeps only its
       contact positions; every Cont and Metal1 shape of a junction is drawn
       from the rule table by the router. The Cnt.a override is open.
     - the drc and lvs items of the central stage run
   * - RV4-5
     - The kit's DRC costs about 12 s a cell on one core to start, so a
       survey that runs it per cell does not fit its 5-minute line.
     - rework
     - The survey signs off all corpus gates in one run of signoff, so the
       deck starts once: drc took 11 s for 22 gates, and the whole survey
       64 s on two cores.
     - the survey's sign-off run; the Budget, section 1.1

5. Survey sign-off and channel length
-------------------------------------

The finding on pitches for longer channels and on the survey's sign-off is
given in the following table. The runs named in it are described in the
Synthesis survey.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G-5
     - An OAI21 netlist at 0.15 um channel length was drawn at the pitch of
       0.13 um gates, and the kit's DRC found Cnt.f errors in it, while the
       survey's cells never passed through DRC. Before this change the
       synthesiser drew oai21_l150_x1 with 12 Cnt.f errors and aoi21_lmix_x1
       with 5, in one signoff drc run on the tree before the change.
     - wrong
     - Every pitch and edge margin is worked for the longer gate beside its
       junction, and the gate contact jog for each gate's own length. A device
       under Gat.a or a straight contact's width, over its half of the row,
       or off the 5 nm grid is refused by name before anything is drawn. The
       survey runs signoff drc, lvs and abutment on every corpus gate from a
       configuration of its own, and its table has a column for each.
     - ``tests/test_pitches.py`` (0.53 um at 0.15 um),
       ``tests/test_devices_placed.py``, ``tests/test_survey.py`` (report
       reading); the survey, where oai21_l150_x1, aoi21_lmix_x1 and
       nand3_taper_x1 are clean in drc, lvs and abutment

6. Routed block and abstract
----------------------------

The findings on the routed block and on the LEF abstract are given in the
following table. The run named in it is the routed check of the central stage
run, on the block that ``make block STAGE=central`` builds.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G-9
     - A probe block of 28 instances with 13 th22_x1 stopped in global
       routing with DRT-0073 (no access point for Y) on all 13, because the
       LEF wrote the Y strap on Metal2 and the drain bar on Metal1 under OBS.
       The run also needed the per-corner Liberty lists, a fixed die area
       (PDN-0185 on the TopMetal1 straps) and loop breaking for NCL loops.
     - blocks
     - Each PIN holds every Metal1, Via1 and Metal2 shape joined to its
       label through Via1, and only internal nets go under OBS; pins carry
       their antenna gate and diffusion areas. ``block/generate.py`` writes
       the stage's block from its cell list with the Liberty in
       ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, a core of at least
       60 um a side, and set_disable_timing on the B-to-Y arc of each
       pipeline stage. ``make check`` builds the block before the stage
       run. A first try at a 30 um core failed PDN-0185 on TopMetal1 and
       one at 56 um on TopMetal2.
     - the routed check of the central stage run (th22_x1 used as now
       drawn, LVS of 186 devices, KLayout DRC clean);
       ``tests/test_lef.py``, ``tests/test_block.py``
   * - R3-6
     - The abstract wrote Metal1 and Metal2 but no Via1, so a block router
       could place its own Via1 0.11 um from a cell Via1.
     - wrong
     - Via1 cuts go into PIN and OBS with the metal of their nets.
     - ``tests/test_lef.py`` (net through two Via1)

7. Hold bench and energies
--------------------------

The findings on the hysteresis bench and on the per-edge energies are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G-7
     - With only th22_x1's hold-NULL PMOS cut, z stayed high on leakage for
       1 ms and the hold error was 4e-5, so a cell missing that network
       passed its row.
     - wrong
     - In each held state the bench draws 8 nA from z while it is held high
       and drives 8 nA into it while it is held low, about ten times
       th22_x1's worst leakage at the slow corner (810.8 pW at 1.08 V in its
       slow Liberty, 0.75 nA). The source reaches z by the instance's
       flattened node name. On the schematic at both corners the intact
       cell's hold error was 6.1e-7 or less, and each single cut gave 1.0.
       The current is now set for each cell from the committed slow
       Liberty, ten times its worst state leakage rounded up to 0.1 nA:
       7.6 nA for th22_x1, 10.3 nA for th23_x1 and 12.5 nA for th34w2_x1,
       where the one 8 nA current had been under eight times the leakage of
       the larger two.
     - the faults check of the central stage run, with the feedback cut and
       the cuts of the hold-NULL and the hold-DATA network alone, each a
       ``[[fault]]`` judged by the hysteresis row; ``tests/test_hysteresis.py``
   * - G-8
     - A Liberty with rise and fall internal energy swapped passed sign-off,
       which sums them, and the project's cycle test; an input's passive
       energy with its sign reversed passed too.
     - wrong
     - A second simulation of its own, with ngspice's .meas and the load's
       charge taken from a 0 V source, gives Y's rise and fall energy on an
       A edge at the middle grid point and A's passive energy on both edges,
       typical corner, extracted netlist. Each must agree in sign and within
       10 % (arcs) or 25 % (passive). It gave 6.09 and 11.27 fJ against the
       Liberty's 5.92 and 11.42 fJ, and -1.738 and 1.860 fJ against -1.740
       and 1.919 fJ.
     - ``tests/test_energy.py``, with a swapped Liberty and a reversed sign
       on either edge, both caught

8. Placement of the larger central cells
----------------------------------------

The findings on the placement of th23_x1, th34w2_x1 and aoi222_x1 are given
in the following table. The runs named in it are the central stage run and
the synthesis survey, both on the tree of the change that drew the three
cells.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G-6
     - th23_x1 and th34w2_x1 failed after 826 s and 1,111 s, because their
       fewest-break covers exceed the 20,000-pair ranking limit and the order
       search fell back to one seeded order; aoi222_x1's best order was
       dropped for one extra break; a shared order cannot join gates across
       the channel as the kit's a22oi_1 does.
     - blocks
     - In part. Where the covers are too many, 400 pairs are drawn with the
       fixed seed and the twelve best distinct orders are tried, never one.
       After the Metal2 rounds, a last step at each width offers Metal2 to
       every signal net. A pin landing keeps a Metal2 strip clear 0.48 um
       along y on each side; without it the block stopped on DRT-0073 at
       th23_x1's C. All three cells are drawn: th23_x1 at 13 sites,
       th34w2_x1 at 16 and aoi222_x1 at 9, each with Metal2. Rows ordered
       separately, jogged poly joins and the CP-SAT placement model are not
       built; they are rows of ``signoff/pending``.
     - the central stage run (drc, abutment, lvs, pex, lef, original and
       the routed block, all four cells); ``tests/test_order.py`` (a fixed
       count of distinct orders for th34w2_x1)
   * - R3-2
     - The routing-demand estimate is unchanged under mirroring or under
       permuting the inputs of parallel devices, so a fixed list of best
       placements could hold one structure many times.
     - rework
     - Not made, with a measured reason. Counting a mirror image or a
       permutation of parallel inputs once cost aoi22_x1 its route on poly
       and Metal1 in a survey run: its orders 0 and 1 are mirror images,
       and only order 1 routes, because the negotiated router breaks ties
       by item order and is not symmetric. Orders therefore stay apart by
       each column's gate and devices. Gate contacts are not ranked ahead of
       crossings. Both are open in ``signoff/pending``.
     - ``tests/test_order.py`` (th22_x1's list starts with the aligned
       order and holds no order twice)
   * - R3-3
     - A diffusion break with contacts on both sides needs 1.02 um gate to
       gate with rectangular Activ; the 0.77 um of the changed plan would
       short.
     - wrong
     - The break pitch comes from the rule table, 1.02 um with contacts on
       both sides, and follows Cnt.f.
     - ``tests/test_pitches.py`` (1.02 um, and 1.22 um with Cnt.f raised by
       0.1 um)

9. Metal2 release and the survey's library reports
--------------------------------------------------

Section 4.3 of the plan was changed twice: a route with two or more Metal2
nets is released net by net, and the survey reads the library build's report
of each library cell instead of building it again. One reviewer, given only
the statement of work and the changed section, worked cases through it. Its
findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R5-1
     - Nets a, b and c on Metal2, where releasing a routes but then neither
       b nor c comes back, while releasing b and then c would leave a
       alone. Releasing by name keeps two nets where one would do.
     - wrong
     - Not mended. The release is greedy by name within eight tries. Each
       finding names the nets that kept Metal2 in the failed try, and each
       try routes every net again. The case is a listed miss and a row of
       ``signoff/pending``.
     - ``tests/test_build.py`` (the release tests, and the greedy case as
       an expected failure)
   * - R5-2
     - With the tries spent, nets that were never offered poly and Metal1
       again would carry a finding as if they had been.
     - misleading
     - None needed. A net that is not tried keeps the finding that sent it
       to Metal2, which names the round or step that did.
     - ``tests/test_build.py`` (release stops at its count of tries)
   * - R5-3
     - A finding reads as a fact about the cell, while it holds for one
       width and one order.
     - misleading
     - None needed. Each try in the report and the survey table gives its
       width in sites and its order. Poly and Metal1 alone were tried one
       site wider on part of the orders: th34w2_x1 at 17 sites (orders 0 to
       3) and th23_x1 at 14 sites (orders 0 to 4) found no route either.
     - the survey table; the tries of each report
   * - R5-4
     - A report left by an earlier ``make cells`` passes the survey after
       a netlist, rule table or template is edited.
     - wrong
     - Each report keeps the SHA-256 of the netlist, the rule table and the
       row template it was built from. The survey compares them with its
       own inputs and stops with the file's name on a mismatch. A build
       deletes the old report first, so a crash leaves none. The
       synthesiser's own source is not in the digest; CI builds every
       report afresh.
     - ``tests/test_survey.py`` (stale netlist, rules and template, and a
       report with no digests)
   * - R5-5
     - A library cell whose build crashed before writing a report would
       have no survey row.
     - wrong
     - None needed. The list comes from the library's netlists, and a
       missing report stops the survey.
     - ``tests/test_survey.py`` (missing report)
   * - R5-6
     - The survey's drc, lvs and abutment columns could show library
       results that the survey never checked.
     - misleading
     - None needed. Library rows read "stage run" in those columns, and
       the table says that library cells are signed off in their stage
       runs.
     - the central stage run; the survey table

10. Stage blocks and stage runs
-------------------------------

Rows R3-8 and R3-9 of the plan's third review are built in the block
generator, and row R4-4 of its fourth review in the stage configurations and
the Makefile. They are given in the following table. The runs named are the
stage runs of ``make check``: gates-central on the central block and
gates-sequential on the block with the stage 2 cells hung on it.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R3-8
     - A die sized from the instance count fitted to the probe's mix
       overfills a stage-3 block rich in five- and six-input cells, and
       placement stops past PLACE_DENSITY.
     - rework
     - The core side is the summed LEF area of the block's instances over a
       utilisation of 0.25, rounded up to whole rows, and never under the
       60 um that the TopMetal1 and TopMetal2 straps need.
     - ``tests/test_block.py`` (core side never under its least and growing
       with area); the routed check of the gates-central and
       gates-sequential runs
   * - R3-9
     - GPL_TIMING_DRIVEN defaults to 1, so global placement removes the
       pipeline's sg13g2_buf_1 instances and the routed netlist is not the
       one the plan describes; no check fails.
     - rework
     - The block's ``config.mk`` sets GPL_TIMING_DRIVEN to 0, and
       ``make block`` runs ``block/kept.py``, which stops the block unless
       every generated instance is in the flow's ``6_final.v`` under its
       name and with its cell.
     - ``tests/test_block.py`` (an inverter removed, an inverter swapped for
       another cell, a missing and a garbled final netlist); ``make block``
       of both stages, where all 34 and all 50 generated instances were kept
   * - R4-4
     - At measured rates stages 1 to 3 project to about 66 minutes on two
       cores: the rule-spacing fault's ``make cells`` rebuilds every listed
       cell, the raised run grows with the library, and a later stage
       re-checks the earlier cells.
     - rework
     - The rule-spacing fault builds ``make cells-central`` and
       ``make raised`` builds the central cells only. The central cells'
       faults run in the central stage alone; the sequential stage has no
       faults table. ``doc/budget.md`` gives each stage run's time, checks
       and faults apart. The 5 by 5 subset of the characterisation grid
       (points 1, 2, 4, 6 and 7 of each axis) is taken with the stage 2
       characterisation, because the 7 by 7 projection is over its line;
       the budget document gives the comparison in section 6.
     - ``taskset -c 0,1 bash .ci/run`` on a fresh clone, with the per-stage
       figures in ``doc/budget.md``: with stages 1 to 3 at commit b5ee35a
       it took 42 min 45 s, characterisation 13.7 and the sign-off runs
       12.4 minutes


11. Override pins in the stage 2 models
---------------------------------------

Rows R4-2 and R4-3 of the plan's fourth review concern the override pins of
th22r_x1 (RST) and th22s_x1 (SET). Both are built in the model writers and the
characteriser, and are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R4-2
     - The UDP writer gives th22r_x1 one row per 0/1 vector, so with RST
       high and A or B at X, as every register's inputs are at time zero
       under reset, no row matches and Y stays X. The sign-off logic check
       and a 0/1 UDP test both pass such a model.
     - blocks
     - The override pin takes one row with every other input at ``?``
       (``? ? 1 : ? : 0`` for th22r_x1, ``? ? 1 : ? : 1`` for th22s_x1), and
       the vectors with the override active are left out of the table.
     - ``tests/test_verilog.py``: in Icarus, th22r_x1 gives 0 and th22s_x1
       gives 1 with the override high and A and B at X, and Y stays X with
       the override low; the table matches the function table on every
       0/1 vector and state
   * - R4-3
     - The arc finder, the passive states and the hold bench take DATA to
       mean every input high. For th22r_x1 that vector has RST high, which
       gives NULL, so A and B falling and RST rising are never found, the
       Liberty has no ``cell_fall`` for them, and the Verilog writer stops
       ``make``.
     - blocks
     - The function table names the override pin and its inactive level,
       and every origin of the arc finder, the passive states and both
       bench generators holds it inactive (``Cell.origin``). The override
       pin's own arcs start from both held levels.
     - ``tests/test_function.py``: th22r_x1 has A and B falling and RST
       rising with each of its three side states, th22s_x1 SET rising with
       its three, and the same table without the override names loses the
       falling arcs; the gates-sequential run's logic, liberty and arcs
       checks of both cells

12. Register ring
-----------------

Row R4-1 of the plan's fourth review concerns the reset state of the
four-stage register ring, the sequential stage's routed block, and row R5-4
of its fifth review the ring's inversion. They are given in the following
table with the ring's other test cases.

.. list-table::
   :header-rows: 1
   :widths: 8 37 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R4-1
     - A closed ring of four registers reset D N D N deadlocks at reset
       release: each register's input opposes its request, so nothing
       moves. A DATA register of two th22s_x1 gates would also put both
       rails at DATA.
     - blocks
     - One register resets to DATA 0 (th22s_x1 on its false rail, th22r_x1
       on its true rail) and three to NULL, as ``circuits/register_ring.v``
       is written.
     - ``tests/test_ring.py``: the ring case
       ``tests/cases/ring/ring_dndn.patch`` fails the ring testbench with
       "stall: no register changed from 20.000 to 1020.000 ns, the ring
       holds D0 N D0 N"; the ring as written passes 24 DATA wavefronts
       through r2 in 24 handshakes of r0, generic, mapped and routed
   * - R5-4
     - With the inversion only in a later stage, the sequential stage's
       block keeps a ring that carries its reset value alone while a shared
       testbench expects each wavefront to alternate, so one of the two
       stages fails its value check.
     - blocks
     - ``circuits/register_ring.v`` closes through a dual-rail inversion
       (register 3's rails crossed into register 0) and is the one ring of
       every stage that uses it; the testbench takes each register's
       wavefronts to alternate from the reset value.
     - ``tests/test_ring.py``: the generic ring passes 12 DATA 0 and 12
       DATA 1 wavefronts through r2; ``ring_inversion_left_out.patch``
       fails with "r0 carries D0 at 24.000 ns where D1 is due" and
       ``ring_inversion_twice.patch`` (register 2's rails swapped as well)
       with "r2 carries D1 at 22.000 ns where D0 is due"; the mapped and
       routed rings of the CI run count the generic run's numbers
   * - ring case
     - A ring whose register 1 completion reads its false rail alone never
       asks register 0 for NULL after a DATA 1. While the ring carried DATA
       0 alone, no true rail took DATA and the bench passed it.
     - wrong
     - The alternating ring puts DATA 1 on every true rail, and on a stall
       the bench names each register held at DATA while the one after it
       holds DATA.
     - ``tests/test_ring.py``:
       ``tests/cases/ring/ring_completion_false_rail.patch`` fails with "r0
       has held D1 since 26.000 ns although r1 holds D1, so the request of
       r1 does not ask for NULL"
