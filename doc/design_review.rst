..
   ==========================================================================
   design_review.rst
   Review findings and the checks that cover them
   ==========================================================================

====================
Jotile Design Review
====================

This table follows every finding on the Jotile plan to the test or signoff run that keeps it
fixed. A finding whose part does not exist yet is marked "not built yet", together with the part
that will cover it.

1. Findings of the Plan Review
==============================

The sixteen findings of the plan review are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With copy 0 writing A and D, one clock-buffer pulse flips the ring at 10 fC (ss).
     - high
     - Copy 0 writes A and copy 1 writes C, checked on a schematic pair table before layout.
     - tests/test_pair_table.py, seu_latch (spec row latch_single_hit, 0 flips in 40 hits a corner)
   * - R2
     - Simulation alone needs about 116 min on 2 cores, against a limit of 60 min.
     - high
     - A 60 min budget, one ngspice process per arc or search, and 1 pC single hits.
     - section 8, from the clean-clone .ci/run named there
   * - R3
     - The hardening sweep runs in make seu, in the spec rows and again in fault copies.
     - high
     - Signoff [[bench]] entries are the only full sweep, and fault copies run seu_latch alone.
     - seu/report.py writes seu/report.rst from the run's spec/values.csv and bench logs, and
       tests/test_report.py holds the logs to the row figures
   * - R4
     - Benches read build/extracted, so a planted layout fault simulates clean (0 flips).
     - high
     - Benches read $SIGNOFF_NETLIST and $SIGNOFF_HEADER.
     - faults latch_links_crossed_lvs, latch_links_crossed_hit (12 flips a corner) and
       one_clock_buffer_latch (6 flips a corner)
   * - R5
     - In a copied tree CMake rejects the cache or skips the patched source (clean GDS).
     - high
     - `make gds` reconfigures when the cache belongs to another source directory.
     - tests/test_fault_copy.py, Makefile gds target
   * - R6
     - Unused latch, kit tie cells, no taps and removed buffers fail check routed.
     - high
     - jt_tile holds every row cell, with jt_tap and jt_tie steps and dont_touch on buffers.
     - not built yet (jt_tile, final-master test)
   * - R7
     - Internal labels (MA..MD) of storage cells turn into LEF pins and the Liberty check fails.
     - medium
     - LEF pins come from the CDL ports.
     - core/src/lef.cpp, tests/test_readback.py with tests/cases/readback/jt_dicelatch_1.toml
       (eight pins, A to D and the buffer outputs under OBS)
   * - R8
     - Liberty is written into lib/, so [[rebuilt]] compares a file with itself.
     - medium
     - `make lib` writes build/lib and [[rebuilt]] compares it with lib/.
     - the [[rebuilt]] entry of every signoff run, which caught K3
   * - R9
     - A strike on an unresolved net name makes a floating node and reports 0 flips.
     - high
     - Every site is labelled, and a site not starting at a rail or swinging under 0.3 V fails.
     - spec rows latch_hit_sites and edge_hit_sites (0 at both corners), tests/test_hits.py
   * - R10
     - Mid-phase hits miss the capture edge, and a sense from the stored bit can aid the node.
     - medium
     - Hits across each clock edge with changing data, sensed from the node voltage.
     - spec rows edge_hit_errors and edge_split_outputs of seu_edges (H1, W0 to W2)
   * - R11
     - A search ended by step count can leave its range and put the range end into Liberty.
     - medium
     - Both ends are simulated first and the final interval is checked.
     - bisect_together in seu/pairs.py with tests/test_pairs.py, bracket_search in
       char/src/search.cpp with char/tests/test_char.cpp
   * - R12
     - The kit-only build merges the copies, so the 5 % area target compares unequal logic.
     - medium
     - Build A keeps both copies, with an extra single-rail row and the misses listed.
     - not built yet (synthesis comparison in block/)
   * - R13
     - Half-width ring sides leave 0.18 um of Activ in a one-site fill, under Act_b.
     - medium
     - jt_fill_1 draws each ring as a solid column.
     - side cost stated in cells/template.hpp, jt_fill_1 not built yet
   * - R14
     - Swapping SA with another slave node keeps the alternation and passes spacing.
     - low
     - The patch inserts SA next to MA.
     - fault sa_next_to_ma, caught by spec:node_spacing (D4)
   * - R15
     - OpenROAD 26Q2 refuses `-additional_sites` for 5.04 um beside 3.78 um (IFP-0054).
     - medium
     - Hybrid rows from JotileRows, with the refusal kept on record.
     - tests/test_sites.py, miss listed in signoff/pending
   * - R16
     - With 1:1 rows Jotile gets 57 % of the row area for about 93 % of the cell area.
     - low
     - Three JotileSite rows to one CoreSite row (ROWPATTERN in lef/jotile_site.lef).
     - tests/test_sites.py, and tests/test_row_junction.py for the junction with CoreSite rows

2. Cases from the Second Review
===============================

The paper's latch has separate signal buffers for each copy ("Development of SEU-robust,
radiation-tolerant and industry-compatible programmable logic components", section II.B), and the
cases below carry that separation up to the block and into the layout. They were found by reading
the plan, not by simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 20 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - One CFG_CLK net clocks both copies of the 31 configuration bits, so one hit on a shared
       clock buffer writes both. The user register's clock, set and reset do the same.
     - high
     - Separate ports and buffer trees per copy for both clocks, set and reset.
     - final-netlist check that no buffer drives both copies
     - not built yet (block, rtl), listed in signoff/pending
   * - C2
     - Setup found with aligned copies passes while skewed copies each write one node, which
       the interlock restores, so the old bit stays.
     - high
     - Characterise with skewed copies, with setup, clock-to-Q and recovery from both clocks.
     - char/src/characterise.cpp and signoff arcs. Skewed setup of D0 rising is 131.2 ps to G0
       against 176.3 ps aligned (typ_1p20V_25C, `make lib` at 0834515)
     - Met for jt_dicelatch_1. jt_dicedff_1 is characterised outside the CI (T5), and recovery
       and jt_dicedffrs_1 are not built yet.
   * - C3
     - Copy 0 and copy 1 buffer outputs (clock, data, set, reset) may sit side by side, so one
       strike writes A and C together.
     - high
     - Each copy 0 and copy 1 buffer output pair at least 3.0 um apart.
     - spec row buffer_spacing (11.25 um in jt_dicelatch_1, 38.06 um in jt_dicedff_1),
       tests/test_spacing.py, 1 pC hits on every buffer output in seu_latch and seu_dff
     - Met for jt_dicelatch_1. jt_dicedff_1 meets the spacing but a hit on CKB1 flips it (D6),
       and jt_dicedffrs_1 is not built yet.
   * - C4
     - The latch bench need not hit a closed latch whose input is opposite to its bit, so one
       clock buffer driving both access paths can pass.
     - medium
     - Hit every site of every storage cell in both phases, with the closed latch's input
       opposite to its bit.
     - seu_latch closed phase (0 flips at both corners), fault one_clock_buffer_latch caught by
       spec:latch_single_hit, seu_dff with CK low and CK high
     - Met for jt_dicelatch_1. jt_dicedff_1 flips once a corner (D6), so one_clock_buffer_dff
       is not counted as caught, and jt_dicedffrs_1 is not built yet.

3. Findings of the First Code Review
====================================

The first code review read the generators, tests and benches and planted changes in copies of the
tree. Its findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Half ring sides and source contacts put jt_inv_1 in four sites (9.68 um2, 1.78 times
       sg13g2_inv_1).
     - medium
     - Rail-tied sources butt the ring Activ of their rail and use its contacts, so jt_inv_1
       fits three sites (run recorded in cells/template.hpp).
     - signoff drc, abutment, lvs and pex, tests/test_row_junction.py, core/tests/test_checks.cpp,
       tests/faults/implant_near_gate.patch in tests/test_generator_errors.py
   * - F2
     - Pin A of jt_inv_1 spanned x 0.67 to 0.83 um and covered no Metal2 track for a Via1.
     - medium
     - Pin bars are centred on x = 0.48 k and widen once to the Via1 pad (0.21 x 0.29 um).
     - tests/test_readback.py (test_committed_lef_pins_reach_metal2_tracks, test_via1_landing)
   * - F3
     - SYMMETRY Y in the LEF passed every test, yet such cells cannot be placed in FS rows.
     - medium
     - The read-back compares SYMMETRY, SHAPE ABUTMENT and every pin rectangle.
     - tests/test_readback.py with tests/cases/readback/\*.toml
   * - F4
     - A bare call of bent_gates() in char/devices.py dropped the count unnoticed.
     - medium
     - A test sums the count over two cells in both orders.
     - tests/test_devices.py
   * - F5
     - With the kit's rise and fall measures swapped in the inverter bench, the delay rows
       passed at the slow corner.
     - low
     - The bench slews are held to the kit's rise_transition and fall_transition.
     - spec rows kit_inv_rise_slew_vs_liberty and kit_inv_fall_slew_vs_liberty, faults
       swapped_kit_edges_rise and swapped_kit_edges_fall
   * - F6
     - The tap bench was described as a rail check, the README rounded 6.2 % to 6 %, and the
       site test compared two of its own constants.
     - low
     - Comments say that LVS keeps the rails apart. The site test reads OpenROAD's row period.
     - signoff lvs, tests/test_sites.py

4. Findings of the Latch Step
=============================

The schematic bench and the node-spacing trace found the faults in the table below while
jt_dicelatch_1 was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The first schematic wrote A and C through two 1.0 um PMOS in series against a 0.42 um
       ring NMOS, and A and C stopped near 0.27 V with both copies writing.
     - high
     - A and C hold through clocked devices (MPH0, MNH0, MPH1, MNH1 on GBB and GB) that let go
       while their own copy writes.
     - seu/pair_table.rst (shortest writing G pulse 121.9 ps at slow_1p08V_125C, 112.5 ps with
       the W0 stacks, no one-copy write), signoff logic
   * - L2
     - The C ring was placed from a width that counted a mid-strip diffusion, so C sat 3.62 um
       from D where 4.0 um was meant.
     - low
     - The offset counts the strip's items.
     - spacing bench (spec row node_spacing, 4.000 um)
   * - L3
     - The clocked inverter kept the data gate at the rail side, while the layout had room for
       its pads only at the node side.
     - low
     - The schematic puts the clock pair at the rails and the data pair at the node.
     - signoff lvs, which found the crossed stack

5. Findings of the Hardening Step
=================================

The benches on the extracted latch and the hand check on the kit's latch found the faults in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - At slow_1p08V_125C a 1 pC hit on A or C 300 ps before the falling edge, 300 ps after the
       data change, leaves the wrong bit (3 of 180 edge hits).
     - medium
     - Not fixed in this step. The write of B and D must settle sooner at the slow corner.
     - spec row edge_hit_errors, listed in signoff/pending
   * - H2
     - With 5 ps time steps, the integrated current of a 1 ps and 3 ps pulse into the kit
       latch's node came out 26 % above the set charge.
     - medium
     - Each run integrates the pulse again and fails beyond 1 %, with steps of 0.2 ps at most.
     - judge() in seu/hits.py, hit() in seu/qcrit_hand.py, tests/test_hits.py, spec row
       hit_charge_error (0.092 % at both corners)
   * - H3
     - The critical charge of sg13g2_dlhq_1's qint is 1.64 (stored 1) and 1.89 (stored 0) times
       C x (swing to the trip point), outside 30 %.
     - low
     - The charge is held to C x (swing at the critical charge) within 7 %, and the trip-point
       form stays a listed miss.
     - tests/test_qcrit_hand.py (strict xfail for the trip-point form), signoff/pending

6. Findings of the Characterisation Step
========================================

Signoff's liberty, arcs and rebuilt checks and the hand checks found the faults in the table below
while jotile-char was written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - Leakage read from the last 0.75 ns of a 3 ns hold gave 15.3 nW for jt_dicelatch_1
       (D0&D1&!G0&!G1&!Q0, typ_1p20V_25C), against 0.65 nW at the operating point.
     - medium
     - Each state is held 1 us with steps of at most 5 ns, and the last quarter is averaged.
     - leakage items of signoff arcs, tests/test_char_hand.py (jt_inv_1 within 0.1 %)
   * - K2
     - With ngspice's default truncation error, the falling slew of jt_inv_1 at 96.6 ps and
       1 fF read 33.1 ps at slow_1p08V_125C, against 29.7 ps in signoff.
     - medium
     - Delay and slew tables run with trtol=0.15, as signoff does. Searches keep the default,
       which moved the crossing by 0.24 ps at most.
     - delay and slew items of signoff arcs
   * - K3
     - Side states whose delays nearly tie were merged in the order their jobs ended, so the
       energy tables of jt_mux2_1 changed by up to 5 % between runs.
     - low
     - Side states are merged in a fixed order.
     - signoff rebuilt, and three runs of jt_mux2_1 that gave equal files
   * - K4
     - At clock slews of 0.516 ns and more, the shortest pulse a ramp can make already writes
       the latch (6 of the 8 searches a corner).
     - low
     - The width is written as 1.02 times the ramp and counted in the report of `make lib`.
     - pulse items of signoff arcs at the first slew, build/lib/jotile_*.txt
   * - K5
     - The internal energy of jt_inv_1 at 0.0186 ns and 0.0234 pF is 2.29 times C V2 of the
       output's wiring and junctions alone.
     - low
     - The own capacitance counts the coupling and gate overlap to the input twice, because the
       input swings the other way, which gives 0.889 times C V2 of 3.17 fF.
     - tests/test_char_hand.py and char/hand_check.py
   * - K6
     - In jt_mux2_1 the Metal2 runs of S and SB cross the A0 and S pin tracks, so a Via1 on
       those pins has a short Metal2 stub only.
     - low
     - Not fixed in this step. A0 has 143 and S 235 Via1 positions clear of other nets' metal.
     - tests/pin_access.py, tests/test_pin_access.py, routed block not built yet

7. Findings of the Write-Window Step
====================================

The edge grid (seu/edges.py), the pair bench over node midpoints (seu/pairs.py), a schematic
study of write-back variants and the copies check found the faults in the table below. Every
figure of an extracted latch comes from the whole `signoff run` at commit 8da9255 (seu/report.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W0
     - On the latch of ea6db65 (A and C written alone), hits timed from the data change left
       the old bit or neither in 399 of 2044 hits at typ_1p20V_25C and 552 of 1792 at slow.
     - high
     - B and D are written as well, through stacks of four devices gated by D0, D1 and both
       copies' clocks. Open, with 240 and 569 errors left (W1).
     - seu_edges (spec row edge_hit_errors, listed in signoff/pending)
   * - W1
     - A node hit pushed past its rail overdrives the ring device it gates. At slow_1p08V_125C
       and a 0.6 ns lead, A held at -0.75 V keeps MPB on and the cell ends at neither bit.
     - high
     - Open. Releasing the ring pull-downs of B and D lets them float while the copies disagree
       (14 of 16 cases missed on the CDL), so the release was dropped.
     - seu_edges, tests/test_copies.py on the extracted latch (0 misses), signoff/pending
   * - W2
     - Q0 and Q1 are buffered from B and D, so a hit that holds B or D past the read time parts
       the outputs (756 hits at typ, 677 at slow).
     - high
     - Open. C-element outputs cut the count only 2 to 2.5 times on the schematic, and node
       hits count as splits.
     - seu_edges (spec row edge_split_outputs, listed in signoff/pending)
   * - W3
     - Stack and keeper midpoints conduct to their node. On a study schematic PB3 alone flipped
       the cell at 714 fC (stored 0, typ), which a node-only pair bench cannot see.
     - high
     - Midpoints belong to their node in seu/spacing.py and are sites of seu_pairs, whose least
       pair is B and C (16.3 fC typ, 10.7 fC slow).
     - spacing (node_spacing 4.000 um), seu_pairs (pair_qcrit), tests/test_spacing.py
   * - W4
     - Set and reset that write only A and C would leave B and D at the data value.
     - medium
     - Listed for jt_dicedffrs_1.
     - not built yet (signoff/pending)
   * - W5
     - The three latch benches take 1148 s on two workers each on the 8-core machine, and the
       spec group 1216 s in CI on 2 cores.
     - medium
     - Open against 600 s on 2 cores. Copies in one deck are checked against one.
     - tests/test_edge_copies.py, signoff/pending (project:budget:latch_benches)

8. CI Time
==========

The times below were taken on a clean clone of commit 38867e2 bound to two cores of an idle
machine (taskset -c 0,1), and the signoff groups overlap, so they do not add up to the whole.
README section 4 sets them beside the clean-clone run of e368b20 (3014 s), and section 11 gives
the findings of the budget step.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - step
     - time (s)
     - contents
   * - pytest in make unit
     - 263
     - 739 tests and 3 listed misses
   * - make lib
     - 780
     - typ_1p20V_25C 400 s (1400 runs), slow_1p08V_125C 380 s (1433 runs), register left out
   * - signoff arcs and logic groups
     - 935
     - 194 arcs items of the committed Liberty and the logic of every cell
   * - signoff spec group
     - 2094
     - seu_edges 1159 s and 965 s, seu_pairs 685 s and 611 s, seu_latch 44 s and 49 s, seu_dff
       108 s and 99 s
   * - signoff faults group
     - 466
     - eight faults, seven caught, one_clock_buffer_dff waits for dff_single_hit
   * - .ci/run
     - 3688
     - 88 s over the 60-minute limit, listed in signoff/pending (project:budget:ci)

9. Findings of the Register Step
================================

jt_dicedff_1 is two revised latches in series with one two-stage clock chain a copy (CKB0 and
CKBB0, CKB1 and CKBB1). It holds 88 devices, and eight of the sixteen nets that cross it run on
Metal3, as the paper's 0.13 um register uses three metal levels ("Development of SEU-robust,
radiation-tolerant and industry-compatible programmable logic components", Table 1). The figures
come from `signoff run signoff/jotile.toml` at commit 6198500 unless a row names another run, and
the 20 cases of tests/cases/copies_dff/ agree with verilog/jt_dicedff_1.v (tests/test_copies.py).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The register takes 220.15 um2 (43.68 um wide), 4.49 times sg13g2_dfrbpq_1 and 0.948
       times two latches, against the aim of 108 um2.
     - medium
     - Open. The latch's 4.0 um node distance is filled by its own gate columns, so the
       interleave has little to fill.
     - signoff figure jt_dicedff_1.area_um2, listed in signoff/pending
   * - D2
     - Sixteen nets cross the register, and one Metal2 layer over four landing rows does not
       hold them.
     - low
     - Eight nets run on Metal3 through Via2, and the LEF lists both layers as obstructions.
     - signoff drc (kit deck), core/tests/test_checks.cpp, tests/test_rule_table.py, signoff lef
   * - D3
     - A hit on MA or MC pulls on the ring devices of MB and MD, which write SA and SC of both
       slave copies while the slave is open.
     - high
     - No change, because 1 pC on MA or MC with CK high flips no bit at either corner.
     - seu_dff (spec row dff_single_hit)
   * - D4
     - SA inserted next to MA (fault sa_next_to_ma) puts SA and SC 1.24 um apart, while the
       register still passes LVS.
     - medium
     - Nodes of one latch are traced from the GDS and judged against 3.0 um. The drawn order
       gives 4.755 um at the least.
     - spec rows node_spacing and buffer_spacing, sa_next_to_ma caught by spec:node_spacing
   * - D5
     - The CKBB0 run left CK0 3 Via1 positions and the CK1 landing sat 20 nm from CKB1. G0, G1,
       Q0 and Q1 of jt_dicelatch_1 have none (ten Metal2 runs 0.41 um apart).
     - high
     - CKBB0 moved to Metal3 and the CK1 landing to y = 2.94 um (CK0 156, CK1 78 positions).
       The latch's four pins are open.
     - tests/pin_access.py, tests/test_pin_access.py, tests/cases/pin_access/misses.toml,
       signoff/pending
   * - D6
     - A 1 pC hit on CKB1 with a stored 0 and CK high opens copy 1's master write, and Q1 is
       wrong 3 ns after the hit (1 flip at each corner).
     - high
     - Open. The fault one_clock_buffer_dff (12 flips a corner) counts as caught only once the
       clean register passes.
     - seu_dff (spec row dff_single_hit), signoff/pending
   * - D7
     - With CK low the open master takes about 0.55 ns at typ_1p20V_25C to follow a data
       change, so an early hit strikes a master that is still moving.
     - medium
     - seu_dff strikes 1.3 ns after CK falls.
     - seu_dff, tests/test_hits.py
   * - D8
     - The pair and edge benches take 1290 s and about 1000 s at typ_1p20V_25C on two workers,
       and pairs hit 0.3 ns after the edge flipped single sites from about 38 fC.
     - medium
     - Pairs strike once the register has settled, and sites are cut to 16 a latch. Both
       benches stay out of signoff until they fit its time.
     - signoff/pending (project:bench:dff_pairs, project:bench:dff_edges)
   * - D9
     - OpenROAD's pin_access finds no access point for any signal pin of jt_dicelatch_1 or for
       Q1 of jt_dicedff_1; tests/pin_access.py passes D0, D1 and Q1.
     - high
     - Open, pins not redrawn.
     - signoff/pending (project:check:router_pin_access, jotile:routed)

10. Findings of the Register Characterisation Step
==================================================

jt_dicedff_1 is characterised by the latch's benches with a register's edges (Kind::Register in
char/src/cells.cpp). The figures come from `make lib` with the register in CHAR_CELLS at commit
cc17736 on two workers, and the register was then left out of CHAR_CELLS (T5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With the clocks low and D0 = D1 = 0, the operating point of the first setup bench left
       the closed slave at 1 (Q1 at 1.2 V), so the bench could see no output edge.
     - high
     - Every register bench starts with the clocks low and loads the slave with a quick rising
       edge 0.5 ns ahead of the latch's sequence.
     - searches of `make lib`, which fail on a missing crossing, and signoff arcs
   * - T2
     - Searches begun over their whole range took 1101 transient runs and 1068 s for the
       register alone at typ_1p20V_25C.
     - medium
     - Searches start from their neighbours (guided_search in char/src/search.cpp). With T4 the
       register takes 1015 runs and 942 s.
     - char/tests/test_char.cpp, signoff/pending (project:budget:register_lib)
   * - T3
     - The Liberty leakage is 0.96 to 1.31 times an operating point with the storage nodes set
       by nodeset at typ_1p20V_25C, because stack midpoints are still settling.
     - low
     - Not fixed. Signoff arcs passed the three states it checks.
     - char/dff_check.py against 0.9 to 1.1 (listed miss in signoff/pending), table below
   * - T4
     - The hold bench loaded the slave with the kept bit, and at slow_1p08V_125C the
       falling-data holds of D0 and D1 failed signoff by 21 to 28 ps.
     - high
     - The slave is loaded with the late data's bit, and the hold is judged by the push-out of
       the output delay from the last clock edge.
     - hold items of signoff arcs at both corners
   * - T5
     - With the register in CHAR_CELLS, `make lib` takes about 23 minutes a corner on two
       workers, so the CI on two cores would pass 60 minutes.
     - high
     - Open. The register stays out of CHAR_CELLS and the committed Liberty until its
       characterisation is cheaper.
     - signoff/pending (jotile:liberty:jt_dicedff_1/*, jotile:arcs:jt_dicedff_1/*,
       project:budget:register_lib)

The figures that signoff judges only in part were simulated again by char/dff_check.py with plain
decks on the extracted register, and the results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - leakage, Liberty over operating point, 8 states
     - 0.961 to 1.306
     - 0.949 to 1.026
   * - high pulse, 1.05 x and 0.5 x the Liberty width
     - 308.9 ps writes, half does not
     - 511.9 ps writes, half does not
   * - low pulse, 1.05 x and 0.5 x the Liberty width
     - 367.5 ps writes, half does not
     - 593.9 ps writes, half does not
   * - capture energy, Liberty over transient, Q rise / fall
     - 0.999 / 0.996
     - 0.923 / 0.897

11. Findings of the Budget Step
===============================

The budget findings are given in the table below with their fixes and the checks that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B2
     - The step budgets add up to exactly 60 minutes with no margin, and the Liberty line is
       already over with four cells (780 s). With the register it took 2664 s, and the
       five-cell library with every bench in would take about 180 minutes, past the 120-minute
       limit of a CI run.
     - high
     - a budget table for five and for thirteen cells (architecture section 14); the
       register's Liberty and benches go back into CI only after a clean-clone run on 2 cores
       shows the whole within 60 minutes
     - the step times that .ci/run prints, and signoff/pending rows project:budget:*
   * - P1
     - Every run set its values with alterparam and reset, which parse the deck and the model
       library again. Parsing took 0.23 s of a 1.0 s setup run of jt_dicedff_1 (one copy) and
       3.5 s of an 11.5 s edge-grid run of jt_dicelatch_1 (14 copies and the six libraries of
       the signoff header).
     - high
     - Each session parses its deck once. The characteriser alters each pin's pwl and each
       load in place, and the benches alter every source that depends on a run parameter
       (seu/alter.py). A deck with any other dependent line keeps alterparam and reset.
     - Second simulation over the whole grid, old setting against new. For the four committed
       cells at both corners (char/lib_compare.py) every delay, transition and constraint
       agrees within 0.6 ps, and only 2 of 665 passive rise_power values per corner (D0 of
       the closed latch at 0.0186 ns, 0.008 pJ) differ by more than 1 % (1.6 % and 1.3 %).
       jt_dicedff_1 at typ_1p20V_25C passes lib_compare. seu/report.rst from the clean-clone
       run of dccca10 holds the same verdicts, tallies and critical charges as the one of
       38867e2, and only the bench times differ.
       CPU time of the register at typ_1p20V_25C fell from 1687 s to 1279 s.
       tests/test_alter.py and tests/test_hits.py
   * - P2
     - A coarser time step in the edge grid changes verdicts. At typ_1p20V_25C, lead 0.3 ns and
       offset 0, a 1 pC hit on D leaves A at 1.079 V (5 ps limit), 1.080 V (10 ps) and 1.082 V
       (20 ps) 2 ns after the edge, against a rail band that begins at 1.080 V, so the hit is an
       error at 5 and 10 ps and none at 20 ps.
     - medium
     - Not changed. The 10 ps limit stays, because no step can give every verdict of such a
       grid equal. A 50 ps limit would save about 31 % of the run time.
     - seu/edges.py grid_job on the extracted latch with limits of 5, 10, 20, 50 and 100 ps
       (28 hits), run in this step outside the repository
   * - P3
     - The delay benches run with trtol=0.15, so a clock-to-Q run of jt_dicedff_1 takes 1985
       time points. With trtol=1, make lib of the four cells saved 25 s a corner.
     - low
     - Not changed, because 214 (typ_1p20V_25C) and 221 (slow_1p08V_125C) values left their
       bar, transitions up to 4.6 ps (1.9 %) apart.
     - char/lib_compare.py on both Liberty files, run in this step
   * - P4
     - The priming write of a register bench (the slave loaded by a quick clock pulse, then the
       master opened again) takes 133 of the 296 time points of a setup run of jt_dicedff_1.
     - medium
     - Open. Setup and hold runs that start from the stored state, the slave set by nodeset,
       took 265 in place of 406 time points a run and 37 % less time, but 53 of the 256
       constraints of jt_dicedff_1 at typ_1p20V_25C moved past 2 ps or 1 %, by up to 6.25 ps
       (one search step), because the stack midpoints then start from the operating point.
       The change was taken back.
     - char/lib_compare.py on the register's Liberty with and without nodeset, run in this
       step, and signoff/pending (project:budget:register_lib)
   * - P5
     - make lib ran one corner after the other, so a core waited on each corner's last long
       job, and pytest held one core alone for about 260 s.
     - medium
     - Both corners of make lib run side by side, beside pytest, in make test.
     - the step times that .ci/run prints (README section 4)
   * - P6
     - With the register's Liberty setup (198.9 ps at typ_1p20V_25C), its edge grid holds 144
       runs of 22 register copies a corner and took 2345 s on two cores. Its pair bench took
       1039 s (typ_1p20V_25C) and 1362 s (slow_1p08V_125C), and `make lib` of all five cells
       took 1712 s, so the register would put the CI far past 60 minutes.
     - high
     - Open. The register stays out of CHAR_CELLS and of the pair and edge benches.
     - signoff/pending (project:budget:register_lib, project:bench:dff_edges,
       project:bench:dff_pairs), runs of 5ff3831 on two cores named there
   * - P7
     - A pair-bench session mostly parses a deck of up to 32 copies for one screening run, so
       its set-up is 9.1 s of its 29.4 s a run.
     - low
     - Open. One session a latch and bit could serve every screening chunk if each copy carried
       a pulse source on every site.
     - README section 4, from the clean-clone run of e368b20
   * - P8
     - The bench decks run ngspice's default solver, not KLU with the characteriser's options.
       With the default solver, matrix factor and solve took 0.12 s of the 1.90 s transient of
       an edge-grid run of jt_dicelatch_1 (0.09 s with KLU), so KLU would save under 2 %.
     - low
     - Not changed, because a solver change can move a verdict of the edge grid (P2) and the
       most it could save is small.
     - ngspice rusage of one edge-grid run of the latch with each solver (50 ps step limit, no
       pulse), run in this step
