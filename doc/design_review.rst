..
   ==========================================================================
   design_review.rst
   Review findings and the checks that cover them
   ==========================================================================

====================
Jotile Design Review
====================

This table follows every finding on the Jotile plan to the test or signoff run that keeps
it fixed. A finding whose part does not exist yet is marked "not built yet", together with
the part that will cover it.

1. Findings of the Plan Review
==============================

The sixteen findings of the plan review are given below with their fixes and the checks
that cover them in this step.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With copy 0 writing A and D, one clock-buffer pulse flips the ring at 10 fC (ss).
     - high
     - Copy 0 writes A, copy 1 writes C. Schematic pair table before layout.
     - seu/pair_table.py (`make pair-table`), its output seu/pair_table.rst and
       tests/test_pair_table.py. On the schematic no single hit flips the latch at 1 pC, both
       copies write it and one copy alone never does, at both corners, so the series fallback
       is not drawn. On the extracted latch the seu_latch bench (seu/hits.py, spec row
       latch_single_hit) finds 0 flips in 40 hits a corner at both corners, and seu_pairs finds
       the same flipping pairs as the schematic (seu/report.rst, from the signoff run named there)
   * - R2
     - Simulation alone needs about 116 min on 2 cores, the limit is 60 min.
     - high
     - 60 min budget, one ngspice process per arc or search, 1 pC single hits.
     - section 7, from the clean-clone .ci/run named there
   * - R3
     - The hardening sweep runs in make seu, in the spec rows and again in fault copies.
     - high
     - Signoff [[bench]] entries are the only full sweep.
     - seu_latch, seu_pairs and seu_edges run only as signoff benches, and fault copies run
       seu_latch alone. seu/report.py writes seu/report.rst from the run's spec/values.csv and
       bench logs, and tests/test_report.py holds the logs to the row figures
   * - R4
     - Benches read build/extracted, so a planted layout fault simulates clean (0 flips).
     - high
     - Benches read $SIGNOFF_NETLIST and $SIGNOFF_HEADER.
     - faults latch_links_crossed_lvs (lvs) and latch_links_crossed_hit (12 flips at each
       corner on the faulted netlist), and one_clock_buffer_latch (6 flips at each corner), in
       the signoff run
   * - R5
     - In a copied tree CMake rejects the cache or skips the patched source (clean GDS).
     - high
     - `make gds` reconfigures when the cache belongs to another source directory.
     - tests/test_fault_copy.py, Makefile gds target
   * - R6
     - Unused latch, kit tie cells, no taps and removed buffers fail check routed.
     - high
     - jt_tile holds every row cell, jt_tap and jt_tie steps, dont_touch on buffers.
     - not built yet (jt_tile, final-master test)
   * - R7
     - Internal labels (MA..MD) of storage cells turn into LEF pins and the Liberty check fails.
     - medium
     - LEF pins come from the CDL ports.
     - core/src/lef.cpp, tests/test_readback.py with tests/cases/readback/jt_dicelatch_1.toml
       (eight pins, while A to D and the buffer outputs are labelled and go under OBS)
   * - R8
     - Liberty is written into lib/, so [[rebuilt]] compares a file with itself.
     - medium
     - Write to build/lib and compare with lib/.
     - `make lib` writes build/lib/jotile_*.lib, and the [[rebuilt]] entry holds
       lib/jotile_*.lib to it in every signoff run. It caught K3
   * - R9
     - A strike on an unresolved net name makes a floating node and reports 0 flips.
     - high
     - Every site labelled. A site not starting at a rail or swinging under 0.3 V fails.
     - seu/hits.py strikes only nets of the extracted netlist and counts a missing site, a
       start off a rail or a swing under 0.3 V in own rows latch_hit_sites and edge_hit_sites
       (0 at both corners). tests/test_hits.py covers each limit
   * - R10
     - Mid-phase hits miss the capture edge. A sense from the stored bit can aid the node.
     - medium
     - Hits across each clock edge with changing data. Sense from the node voltage.
     - seu_edges bench, timed from the data change since the write-window step, own rows
       edge_hit_errors and edge_split_outputs, listed in signoff/pending (findings H1, W0 to W2)
   * - R11
     - A search ended by step count can leave its range and put the range end into Liberty.
     - medium
     - Both ends simulated first, final interval checked, no flip at 1 pC gives 1000 fC.
     - bisect_together in seu/pairs.py and tests/test_pairs.py for the critical charge.
       bracket_search in char/src/search.cpp for setup, hold and pulse width, with the cases in
       char/tests/test_char.cpp (equal ends, one step short of the tolerance)
   * - R12
     - The kit-only build merges the copies, so the 5 % area target compares unequal logic.
     - medium
     - Build A keeps both copies. Extra single-rail row, misses listed.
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
     - fault sa_next_to_ma, caught by spec:node_spacing (finding D4)
   * - R15
     - OpenROAD 26Q2 refuses `-additional_sites` for 5.04 um beside 3.78 um (IFP-0054).
     - medium
     - Hybrid rows from JotileRows. The refusal stays on record.
     - tests/test_sites.py, miss listed in signoff/pending
   * - R16
     - With 1:1 rows Jotile gets 57 % of the row area for about 93 % of the cell area.
     - low
     - Three JotileSite rows to one CoreSite row.
     - ROWPATTERN in lef/jotile_site.lef, checked by tests/test_sites.py. The junction with
       CoreSite rows passes the kit deck in tests/test_row_junction.py.

2. Cases from the Second Review
===============================

The paper's latch has separate signal buffers for each copy ("Development of SEU-robust,
radiation-tolerant and industry-compatible programmable logic components", section II.B).
The cases in the table below carry that separation up to the block and into the layout.
They were found by reading the plan, and none of them has been simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - One CFG_CLK net clocks both copies of the 31 configuration bits, so one hit on a shared
       clock buffer writes both. The user register's clock, set and reset pairs do the same.
     - high
     - Separate ports and buffer trees per copy of both clocks, set and reset.
     - final-netlist check that no buffer drives both copies
     - not built yet (block, rtl), listed in signoff/pending
   * - C2
     - Setup found only with aligned copies passes while skewed copies each write one node,
       which the interlock restores, so the old bit stays.
     - high
     - Characterise with skewed copies. Setup from each D pin to both clocks, clock-to-Q and
       recovery from both clocks.
     - setup job of char/src/characterise.cpp. At typ_1p20V_25C and 0.0186 ns slews the
       skewed setup of D0 rising is 131.2 ps to G0 and 18.5 ps to G1, against 176.3 ps with
       the copies together. The skewed copies store at the aligned setup at every further
       grid point except 7 (typ) and 8 (slow) of the 15 for D0 falling to G0, 6 and 6 for D0
       falling to G1, and 1 at slow for D1 rising to G1, where the skewed setup is searched
       and the larger written (build/lib/jotile_*.txt of `make lib` at commit 0834515). For
       jt_dicedff_1 at typ_1p20V_25C the skewed setup of D0 rising is 112.4 ps to CK0 and
       22.2 ps to CK1, against 198.9 ps aligned, and the skewed copies store at the aligned
       setup at every further point except 3 of the 15 for D1 falling to CK0 (make lib with
       the register at commit cc17736). Signoff arcs passes the written setups of the latch
       with the copies together
     - met for jt_dicelatch_1; jt_dicedff_1 is characterised outside the CI (T5); recovery
       and jt_dicedffrs_1 are not built yet
   * - C3
     - Copy 0 and copy 1 buffer outputs (clock, data, set, reset) may sit side by side, and
       one strike on both writes A and C together.
     - high
     - Each copy 0 and copy 1 buffer output pair at least 3.0 um apart.
     - seu/spacing.py minimum (own spec row buffer_spacing, 11.25 um in jt_dicelatch_1 and
       38.06 um in jt_dicedff_1), tests/test_spacing.py, 1 pC hits on every buffer output in
       seu_latch and seu_dff
     - met for jt_dicelatch_1; jt_dicedff_1 meets the spacing, but a hit on CKB1 flips it
       (D6); jt_dicedffrs_1 is not built yet
   * - C4
     - The latch bench need not hit a closed latch whose input is opposite to its stored bit,
       so one clock buffer driving both access paths can pass.
     - medium
     - Hit every site of every storage cell in both phases with the closed latch's input
       opposite to its bit.
     - seu_latch closed phase (0 flips at both corners), fault one_clock_buffer_latch caught
       by spec:latch_single_hit, in the signoff run named in seu/report.rst. seu_dff hits the
       register with CK low and CK high, the data opposite while the holding latch is closed
     - met for jt_dicelatch_1; jt_dicedff_1 flips once at each corner (D6), so its fault
       one_clock_buffer_dff is not counted as caught yet; jt_dicedffrs_1 is not built yet

3. Findings of the First Code Review
====================================

The first review of the code read the generators, tests and benches and planted changes in
copies of the tree. Its findings are given in the table below.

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
     - Rail-tied sources butt the ring Activ of their rail and reach it through the ring's
       contacts. jt_inv_1 fits three sites. The run that decided it is recorded in
       cells/template.hpp.
     - signoff drc, abutment, lvs and pex, tests/test_row_junction.py, the butted-junction
       cases of check_edge_enclosure and check_butted_separation in
       core/tests/test_checks.cpp, tests/faults/implant_near_gate.patch (own pSD_i) in
       tests/test_generator_errors.py
   * - F2
     - Pin A of jt_inv_1 spanned x 0.67 to 0.83 um and covered no Metal2 track, so no Via1
       could land on a track.
     - medium
     - Pin bars are centred on x = 0.48 k and widen once to the Via1 pad (0.21 x 0.29 um).
     - test_committed_lef_pins_reach_metal2_tracks and test_via1_landing in
       tests/test_readback.py
   * - F3
     - SYMMETRY Y in the LEF passed every test, yet such cells cannot be placed in FS rows.
     - medium
     - The read-back compares SYMMETRY, SHAPE ABUTMENT and every pin rectangle.
     - tests/test_readback.py with tests/cases/readback/*.toml
   * - F4
     - A bare call of bent_gates() in char/devices.py dropped the count unnoticed.
     - medium
     - A test sums the count over two cells in both orders.
     - tests/test_devices.py
   * - F5
     - With the kit's rise and fall measures swapped in the inverter bench, the delay rows
       passed at the slow corner.
     - low
     - The bench's slews are held to the kit's rise_transition and fall_transition.
     - spec rows kit_inv_rise_slew_vs_liberty and kit_inv_fall_slew_vs_liberty, faults
       swapped_kit_edges_rise and swapped_kit_edges_fall in signoff
   * - F6
     - The tap bench was described as a rail check, the README rounded 6.2 % to 6 %, and the
       site test compared two of its own constants.
     - low
     - Comments say that LVS keeps the rails apart. The site test reads the row period from
       OpenROAD's rows.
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
       ring NMOS. Both copies together could not write a 1 at either corner, even with a 2 ns
       G pulse, and A and C stopped near 0.27 V.
     - high
     - A and C hold through clocked devices (MPH0, MNH0, MPH1, MNH1 on GBB and GB), which let
       go while their own copy writes. The one-node write rule stands, and a copy that writes
       alone is still undone by the other three nodes.
     - seu/pair_table.rst (shortest writing G pulse 121.9 ps at slow_1p08V_125C, no one-copy
       write), signoff logic on the extracted latch at both corners
   * - L2
     - The C ring was placed from a width that counted a mid-strip diffusion, so C sat 3.62 um
       from D where 4.0 um was meant.
     - low
     - The offset counts the strip's items.
     - spacing bench (spec row node_spacing, 4.000 um)
   * - L3
     - The clocked inverter's series pair kept the data gate at the rail side, while the
       layout had room for its pads only at the node side. LVS found the crossed stack.
     - low
     - The schematic puts the clock pair at the rails and the data pair at the node.
     - signoff lvs

5. Findings of the Hardening Step
=================================

The benches on the extracted latch and the hand check on the kit's latch found the faults in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - At slow_1p08V_125C a 1 pC hit on A or C 300 ps before the falling edge, and 300 ps after
       the data change, leaves the wrong bit (3 of 180 edge hits). A probe of the A case shows B
       and D still near 0.5 V at the hit, and the ring resolving to the wrong bit 7 ns later.
     - medium
     - Not fixed in this step. The write of B and D must settle sooner at the slow corner.
     - own row edge_hit_errors, listed in signoff/pending
   * - H2
     - With 5 ps time steps, the integrated current of a 1 ps and 3 ps pulse into the kit
       latch's node came out 26 % above the set charge.
     - medium
     - Each run integrates the pulse's current again and fails beyond 1 %. The short-pulse
       runs take steps of at most 0.2 ps.
     - judge() in seu/hits.py and hit() in seu/qcrit_hand.py, tests/test_hits.py, own row
       hit_charge_error (0.092 % at both corners)
   * - H3
     - The critical charge of sg13g2_dlhq_1's qint under a 1 ps and 3 ps pulse is 1.64 (stored
       1) and 1.89 (stored 0) times C x (swing to the trip point), outside 30 %. The node must
       swing 1.05 to 1.14 V before the loop takes over, because the restoring devices keep
       pulling while qint_b moves.
     - low
     - The charge is held to C x (swing at the critical charge) instead, within 7 %, which
       still catches a factor of 2 or a wrong sense. The trip-point form stays as a listed miss.
     - tests/test_qcrit_hand.py (strict xfail for the trip-point form), signoff/pending

6. Findings of the Characterisation Step
========================================

Signoff's liberty, arcs and rebuilt checks and the hand checks found the faults in the table
below while jotile-char was written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - Leakage read from the last 0.75 ns of a 3 ns hold gave 15.3 nW for jt_dicelatch_1 in
       the state D0&D1&!G0&!G1&!Q0 at typ_1p20V_25C, against 0.65 nW at the operating point.
       Internal nodes that only leakage charges were still settling.
     - medium
     - Each state is held 1 us with steps of at most 5 ns, and the last quarter is averaged.
     - leakage items of signoff arcs at both corners, and tests/test_char_hand.py, where
       jt_inv_1 agrees with an operating point of the same netlist to 0.1 %
   * - K2
     - With ngspice's default truncation error, the falling slew of jt_inv_1 at 96.6 ps and
       1 fF read 33.1 ps at slow_1p08V_125C, against 29.7 ps in signoff (11 %).
     - medium
     - Delay and slew tables run with trtol=0.15, the setting of signoff's own runs. Searches
       run at the default, where the crossing moved by 0.24 ps at most.
     - delay and slew items of signoff arcs
   * - K3
     - Side states whose delays nearly tie were merged in the order their jobs ended, so the
       energy tables of jt_mux2_1 changed by up to 5 % from one run to the next.
     - low
     - Side states are merged in a fixed order.
     - signoff rebuilt, and three runs of jt_mux2_1 that gave equal files
   * - K4
     - A straight ramp cannot make a pulse shorter than itself. At clock slews of 0.516 ns and
       more, the shortest pulse that can be drawn already writes the latch (6 of the 8
       searches of each corner).
     - low
     - The least pulse width is then written as 1.02 times the ramp, and the report of `make
       lib` counts these points. Signoff checks the first slew, where the search runs.
     - pulse items of signoff arcs, build/lib/jotile_*.txt
   * - K5
     - The internal energy of jt_inv_1 at 0.0186 ns and 0.0234 pF is 2.29 times C V2 of the
       output's wiring and junctions alone.
     - low
     - The own capacitance counts the coupling and gate overlap to the input twice, because
       the input swings the other way. The energy is then 0.889 times C V2 of 3.17 fF.
     - tests/test_char_hand.py and char/hand_check.py
   * - K6
     - In jt_mux2_1 the Metal2 runs of S and SB cross the A0 and S pin tracks, so a router
       that lands a Via1 on those pins has a short Metal2 stub only.
     - low
     - Not fixed in this step. A0 has 143 and S 235 Via1 positions clear of other nets'
       metal (tests/pin_access.py), so both pins can be reached. The routed block will show
       whether the router uses them.
     - tests/test_pin_access.py; routed block not built yet

7. Findings of the Write-Window Step
====================================

The edge grid (seu/edges.py), the pair bench over node midpoints (seu/pairs.py), a schematic
study of the write-back variants with the same grid, and the copies check found the faults in the
table below. The study ran the grid functions on ngspice copies of candidate CDL files with the
setup set to 50 ps (typ_1p20V_25C) and 100 ps (slow_1p08V_125C). Every figure of an extracted
latch comes from the whole `signoff run` at commit 8da9255 (seu/report.rst).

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
       the old bit or neither bit in 399 of 2044 hits at typ_1p20V_25C and 552 of 1792 at
       slow_1p08V_125C, with errors up to the 1.0 ns lead. 100 fC on A or C was enough up to
       leads of 0.6 ns.
     - high
     - B and D are written as well, through stacks of four devices gated by D0, D1 and both
       copies' clocks (PMOS 1.38 um, NMOS 0.74 um, clocked devices next to the node). Open:
       240 and 569 errors remain (W1).
     - seu_edges (spec row edge_hit_errors, listed in signoff/pending)
   * - W1
     - A node hit pushed past its rail overdrives the ring device that it gates. At
       slow_1p08V_125C with a 0.6 ns lead, A held at -0.75 V keeps MPB on, B's NMOS stack
       leaves B near 0.6 V at the edge, and the cell ends at neither bit 2 ns later. Releasing
       the ring pull-downs of B and D (two 0.42 um paths, each through a GB0 or GB1 device)
       lets B and D float while the copies disagree, so the model of disagreeing copies missed
       14 of 16 cases on the CDL. On the schematic the released forms also kept 20 to 90
       errors at leads of 0.3 ns and more (22 to 92 at slow, against 20 for stacks alone).
     - high
     - Open. The release was dropped for the copies rule, and the clock buffers were widened
       to 0.74 / 1.12 um for the added stack gates. A write-back that wins against an
       overdriven ring device without floating B and D is not found yet.
     - seu_edges, tests/test_copies.py on the extracted latch (0 misses), signoff/pending
   * - W2
     - Q0 and Q1 are buffered from B and D. A hit that holds B or D past the read time (edge
       plus clock-to-Q plus 200 ps) parts the outputs at every lead, 756 hits at typ and 677
       at slow. Outputs from C-elements of B and D cut the count by 2 to 2.5 times on the
       schematic, but not to zero.
     - high
     - Open. Nodes are pushed toward their old value in the grid, and node hits count as
       splits, as the plan requires.
     - seu_edges (spec row edge_split_outputs, listed in signoff/pending)
   * - W3
     - Stack and keeper midpoints conduct to their node. On a study schematic (0.94 um NMOS stacks), PB3 alone
       flipped the cell at 714 fC (stored 0, typ), which a node-only pair bench cannot see.
     - high
     - The midpoints belong to their node in seu/spacing.py (traced across gates from the
       GDS) and are sites of seu_pairs, 238 cases a stored bit. On the extracted latch no
       single site flips at 1 pC, and the least pair is B and C (16.3 fC typ, 10.7 fC slow).
       B's and D's stacks sit on their own gate columns, 4.0 um and more from every other
       node's diffusion.
     - spacing (node_spacing 4.000 um), seu_pairs (pair_qcrit), tests/test_spacing.py
   * - W4
     - Set and reset that write only A and C would leave B and D at the data value.
     - medium
     - Listed for jt_dicedffrs_1, which is not built yet.
     - not built yet (signoff/pending)
   * - W5
     - The grid is 1792 hits (typ) and 1288 (slow) for the latch, and pairs are 476 cases a
       corner with the midpoints. Runs stop 2 ns after the edge and hold up to 32 copies of
       the cell a deck, but the three latch benches still take 1148 s of bench time with two
       workers each (edges 373 + 280 s, 144 + 104 transient runs; pairs 242 + 216 s, 40 + 40
       runs; latch 19 + 18 s, 44 + 44 runs) on the 8-core machine, and the spec group takes
       1216 s in CI on 2 cores. A 20 ps step would be cheaper, but the pulse
       charge then read 1.3 % high on the latch of ea6db65.
     - medium
     - Open against 600 s on 2 cores. Copies in one deck were checked against one copy a
       deck (tests/test_edge_copies.py).
     - signoff/pending (project:budget:latch_benches)

The study's variants at slow_1p08V_125C, counted as errors at leads of 0.3 ns and more, were 20
for stacks alone (PMOS 1.38 um, NMOS 0.94 um), 22 for the released form of the first layout
(NMOS 0.74 um), 67 with 0.84 um release paths and 92 with 0.84 um paths and 0.94 um NMOS stacks.
The drawn cell (stacks alone with 0.74 um NMOS and wider clock buffers) was not run in the study.
Its pair table (seu/pair_table.rst) gives the shortest writing G pulse at slow_1p08V_125C as
112.5 ps against 121.9 ps before, no write by one copy alone, and no single-node flip.

9. Findings of the Register Step
================================

jt_dicedff_1 is two revised latches in series, the master open while CK0 and CK1 are low and the
slave open while both are high. Each copy has one two-stage clock chain (CKB0 and CKBB0, CKB1
and CKBB1), which serves the master and the slave of that copy, so no buffer drives both copies.
The slave's A is written from MB and its C from MD, and the slave's B and D stacks are gated by
MA and MC, so the master needs no output buffers. Both choices save eight devices against two
latches side by side, and the register holds 88. The nodes lie along the cell in the order MA SC
MB SD MC SA MD SB. Sixteen nets cross the cell, so eight of them run on Metal3, as the paper's
0.13 um register uses three metal levels ("Development of SEU-robust, radiation-tolerant and
industry-compatible programmable logic components", Table 1). The figures below come from
`signoff run signoff/jotile.toml` at commit 6198500, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The register takes 220.15 um2 (43.68 um wide), 4.49 times sg13g2_dfrbpq_1 (48.99 um2,
       32 devices) and 0.948 times two latches (232.24 um2), against the aim of 108 um2. The
       latch's 4.0 um node distance is filled by its own gate columns, not by empty space, so
       the interleave has little to fill. At the kit cell's 1.53 um2 a device, 88 devices
       would already take 135 um2. The paper's register takes 14.5 x 3.6 um (52.2 um2) in its
       0.13 um process.
     - medium
     - Open, listed in signoff/pending with its value.
     - signoff figure jt_dicedff_1.area_um2
   * - D2
     - Sixteen nets cross the register, and one Metal2 layer over four landing rows does not
       hold them.
     - low
     - Eight nets run on Metal3 through Via2. The core checks Via2 and Metal3 with the kit's
       Vn and Mn values and the deck's M3.c1, and the LEF lists both layers as obstructions.
     - signoff drc (kit deck), core/tests/test_checks.cpp, tests/test_rule_table.py, signoff
       lef
   * - D3
     - A hit on MA pulls on the ring devices of MB and MD, which write SA and SC of both slave
       copies while the slave is open. The same holds for MC.
     - high
     - No change. With CK high and the slave open, 1 pC on MA or MC flips no bit at either
       corner.
     - seu_dff (spec row dff_single_hit)
   * - D4
     - SA inserted next to MA (fault sa_next_to_ma) makes SA and SC neighbours at 1.24 um and
       MC and MD at 1.24 um, while the register still passes LVS.
     - medium
     - Nodes of one latch are traced from the GDS and judged against 3.0 um. The drawn order
       gives 4.755 um at the least (MA and MB, MC and MD), and 38.06 um between the copies'
       buffer outputs (CKB0 and CKB1, CKBB0 and CKBB1).
     - spacing bench (spec rows node_spacing and buffer_spacing), fault sa_next_to_ma caught
       by spec:node_spacing
   * - D5
     - A router's Via1 on a pin needs its Metal2 pad clear of the cell's own Metal2. In the
       first register layout the CKBB0 run passed over CK0 and left 3 via positions, and the
       CK1 landing sat 20 nm from the CKB1 run. The check on every cell then found G0, G1, Q0
       and Q1 of jt_dicelatch_1 with no via position at all, because its ten Metal2 runs lie
       0.41 um apart across those pin bars.
     - high
     - CKBB0 moved to Metal3 and the CK1 landing to y = 2.94 um, which gives CK0 156 and CK1
       78 positions. Q1 of the register keeps 4 positions on the landing rows. The latch's
       four pins are open.
     - tests/pin_access.py and tests/test_pin_access.py, latch pins listed in
       tests/cases/pin_access/misses.toml and signoff/pending
   * - D6
     - A 1 pC hit on CKB1 with a stored 0 and CK high holds CKB1 past its rail for about
       0.9 ns. That opens copy 1's master write while the data is opposite, MB, MC and MD
       sit between the rails for about 2.5 ns, and Q1 is wrong 3 ns after the hit. This is
       1 flip at each corner.
     - high
     - Open. The fault one_clock_buffer_dff (12 flips at each corner on a patched copy) is
       counted as caught only once the clean register passes.
     - seu_dff (spec row dff_single_hit), signoff/pending
   * - D7
     - With CK low the open master takes about 0.55 ns at typ_1p20V_25C, and longer at
       slow_1p08V_125C, to follow a data change, so a hit soon after CK falls strikes a master
       that is still moving.
     - medium
     - seu_dff strikes 1.3 ns after CK falls.
     - seu_dff, tests/test_hits.py
   * - D8
     - The register's pair and edge benches take 1290 s and about 1000 s at typ_1p20V_25C on
       two workers, and more at slow_1p08V_125C. Hit 0.3 ns after the clock edge, as in the
       latch, the pairs found a register that was still settling, with single sites flipping
       from about 38 fC. At slow_1p08V_125C the flip is read 2 ns after the hit, while a 1 pC
       hit on MA still leaves MA at 0.62 V then and back at the rail by 3 ns.
     - medium
     - The pairs strike once the register has settled. Both benches are rows of seu/pairs.py
       and seu/edges.py but stay out of the signoff run until they fit its time. Their sites
       are cut to 16 a latch (nodes, keeper and write midpoints, stack midpoints next to a
       node), and the edge grid takes a fixed setup of 400 ps and clock-to-Q of 650 ps.
     - signoff/pending (project:bench:dff_pairs, project:bench:dff_edges)

With copies that disagree, the register keeps its bit. The 20 cases of tests/cases/copies_dff/
(40 transient runs) agree with verilog/jt_dicedff_1.v on the extracted register at both corners
(seu/copies.py, tests/test_copies.py).

10. Findings of the Register Characterisation Step
==================================================

jt_dicedff_1 is characterised by the latch's benches with a register's edges (Kind::Register in
char/src/cells.cpp). The faults in the table below were found while those benches were added.
Their figures come from `make lib` with the register in CHAR_CELLS at commit cc17736, run with
two workers while other benches shared the machine. The register is then left out of
CHAR_CELLS, so the committed Liberty and the CI hold the other four cells only (T5).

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
       the closed slave at 1 (Q1 at 1.2 V), so a bench that starts there may see no output
       edge.
     - high
     - Every register bench starts with the clocks low and loads the slave with a quick rising
       edge, 0.5 ns ahead of the latch's own sequence.
     - the searches of `make lib`, which fail on a crossing that never comes, and signoff arcs
       at both corners
   * - T2
     - With every search begun over its whole range, the register alone took 1101 transient
       runs and 1068 s at typ_1p20V_25C on two workers, 324 and 348 of them in the two setup
       jobs.
     - medium
     - Searches after the first grid point start from a guess made of their neighbours and
       step out from it (guided_search in char/src/search.cpp), and the loading edges are
       quick at every clock slew. The register's setup jobs then took 298 and 315 runs, and
       `make lib` of all five cells took 2383 runs and 1384 s at typ_1p20V_25C and 2425 runs
       and 1280 s at slow_1p08V_125C. With the hold bench of T4 the register alone takes 1015
       runs and 942 s at typ_1p20V_25C on two workers, and 1020 runs at slow_1p08V_125C.
     - tests of char/tests/test_char.cpp, signoff/pending (project:budget:register_lib)
   * - T3
     - The leakage of jotile-char, read after each state is held 1 us, is 0.96 to 1.31 times
       that of an operating point with the storage nodes set by nodeset at typ_1p20V_25C
       (0.95 to 1.03 at slow_1p08V_125C). Stack midpoints that only leakage charges are still
       settling.
     - low
     - Not fixed. char/dff_check.py holds the two within the 0.9 to 1.1 of char/hand_check.py,
       which the typical corner misses. Signoff arcs passed the three states it checks.
     - char/dff_check.py (listed miss in signoff/pending)
   * - T4
     - The hold bench loaded the slave with the bit that the edge must keep, so a master that
       the late data had half written still read as held. Signoff starts from the other bit,
       and at slow_1p08V_125C the falling-data holds of D0 and D1 at data slews of 0.516 and
       1.263 ns failed 21 to 28 ps above the table.
     - high
     - A register's hold bench loads the slave with the late data's bit, moves the data to
       the kept bit, and judges the hold like a setup, by the push-out of the output's delay
       from the last clock edge.
     - hold items of signoff arcs at both corners
   * - T5
     - With the register in CHAR_CELLS, `make lib` takes about 23 minutes a corner on two
       workers, and the arcs check adds 98 items. The CI on two cores would then pass 60
       minutes.
     - high
     - Open. The register stays out of CHAR_CELLS and the committed Liberty until its
       characterisation is cheaper, and its Liberty items stand in signoff/pending with
       the figures of the run above.
     - signoff/pending (jotile:liberty:jt_dicedff_1/*, jotile:arcs:jt_dicedff_1/*,
       project:budget:register_lib)

The figures that signoff judges only in part were simulated again by char/dff_check.py, with
plain decks on the extracted register. Each pulse width must write at 1.05 times its stated
value and fail at half of it, because a stated width lies within 6 ps of one that fails. The
capture energy is twice the rise_power or fall_power of Q0 from CK0 at 0.0186 ns and 1 fF,
since each output carries half of a capture. The results are given in the following table.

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

8. CI Time
==========

The whole of .ci/run must end within 60 minutes on 2 cores, and 30 minutes is the aim. The times
below were taken on a clean clone of commit 38867e2 with the runs bound to two cores of an
otherwise idle machine (taskset -c 0,1), with jt_inv_1, jt_tap, jt_dicelatch_1, jt_mux2_1 and
jt_dicedff_1 as the cells and the register left out of the Liberty. The signoff groups overlap,
so their times do not add up to the whole, and each bench's time includes its share of the two
cores.

.. list-table::
   :header-rows: 1
   :widths: 30 15 40

   * - step
     - time (s)
     - contents
   * - pytest in make unit
     - 263
     - 739 tests and 3 listed misses
   * - make lib
     - 780
     - jotile-char at typ_1p20V_25C (400 s, 1400 transient runs) and slow_1p08V_125C (380 s,
       1433 runs), two workers each
   * - signoff arcs and logic groups
     - 935
     - every committed Liberty cell at both corners (194 arcs items), and the logic of every
       cell, the register with the default 6 ns a step because it has no Liberty
   * - signoff spec group
     - 2094
     - every bench, with seu_edges (1159 s and 965 s), seu_pairs (685 s and 611 s), seu_latch
       (44 s and 49 s) and seu_dff (108 s and 99 s) at typ_1p20V_25C and slow_1p08V_125C
   * - signoff faults group
     - 466
     - eight faults, seven caught; one_clock_buffer_dff waits for dff_single_hit
   * - .ci/run
     - 3688
     - make test, as timed by .ci/run after the package install

The run is 88 s over the 60 minutes and far over the 30-minute aim, and it stands in
signoff/pending (project:budget:ci).

9. Findings of the Register Step
================================

jt_dicedff_1 is two revised latches in series, the master open while CK0 and CK1 are low and the
slave open while both are high. Each copy has one two-stage clock chain (CKB0 and CKBB0, CKB1
and CKBB1), which serves the master and the slave of that copy, so no buffer drives both copies.
The slave's A is written from MB and its C from MD, and the slave's B and D stacks are gated by
MA and MC, so the master needs no output buffers. Both choices save eight devices against two
latches side by side, and the register holds 88. The nodes lie along the cell in the order MA SC
MB SD MC SA MD SB. Sixteen nets cross the cell, so eight of them run on Metal3, as the paper's
0.13 um register uses three metal levels ("Development of SEU-robust, radiation-tolerant and
industry-compatible programmable logic components", Table 1). The figures below come from
`signoff run signoff/jotile.toml` at commit 6198500, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The register takes 220.15 um2 (43.68 um wide), 4.49 times sg13g2_dfrbpq_1 (48.99 um2,
       32 devices) and 0.948 times two latches (232.24 um2), against the aim of 108 um2. The
       latch's 4.0 um node distance is filled by its own gate columns, not by empty space, so
       the interleave has little to fill. At the kit cell's 1.53 um2 a device, 88 devices
       would already take 135 um2. The paper's register takes 14.5 x 3.6 um (52.2 um2) in its
       0.13 um process.
     - medium
     - Open, listed in signoff/pending with its value.
     - signoff figure jt_dicedff_1.area_um2
   * - D2
     - Sixteen nets cross the register, and one Metal2 layer over four landing rows does not
       hold them.
     - low
     - Eight nets run on Metal3 through Via2. The core checks Via2 and Metal3 with the kit's
       Vn and Mn values and the deck's M3.c1, and the LEF lists both layers as obstructions.
     - signoff drc (kit deck), core/tests/test_checks.cpp, tests/test_rule_table.py, signoff
       lef
   * - D3
     - A hit on MA pulls on the ring devices of MB and MD, which write SA and SC of both slave
       copies while the slave is open. The same holds for MC.
     - high
     - No change. With CK high and the slave open, 1 pC on MA or MC flips no bit at either
       corner.
     - seu_dff (spec row dff_single_hit)
   * - D4
     - SA inserted next to MA (fault sa_next_to_ma) makes SA and SC neighbours at 1.24 um and
       MC and MD at 1.24 um, while the register still passes LVS.
     - medium
     - Nodes of one latch are traced from the GDS and judged against 3.0 um. The drawn order
       gives 4.755 um at the least (MA and MB, MC and MD), and 38.06 um between the copies'
       buffer outputs (CKB0 and CKB1, CKBB0 and CKBB1).
     - spacing bench (spec rows node_spacing and buffer_spacing), fault sa_next_to_ma caught
       by spec:node_spacing
   * - D5
     - A router's Via1 on a pin needs its Metal2 pad clear of the cell's own Metal2. In the
       first register layout the CKBB0 run passed over CK0 and left 3 via positions, and the
       CK1 landing sat 20 nm from the CKB1 run. The check on every cell then found G0, G1, Q0
       and Q1 of jt_dicelatch_1 with no via position at all, because its ten Metal2 runs lie
       0.41 um apart across those pin bars.
     - high
     - CKBB0 moved to Metal3 and the CK1 landing to y = 2.94 um, which gives CK0 156 and CK1
       78 positions. Q1 of the register keeps 4 positions on the landing rows. The latch's
       four pins are open.
     - tests/pin_access.py and tests/test_pin_access.py, latch pins listed in
       tests/cases/pin_access/misses.toml and signoff/pending
   * - D6
     - A 1 pC hit on CKB1 with a stored 0 and CK high holds CKB1 past its rail for about
       0.9 ns. That opens copy 1's master write while the data is opposite, MB, MC and MD
       sit between the rails for about 2.5 ns, and Q1 is wrong 3 ns after the hit. This is
       1 flip at each corner.
     - high
     - Open. The fault one_clock_buffer_dff (12 flips at each corner on a patched copy) is
       counted as caught only once the clean register passes.
     - seu_dff (spec row dff_single_hit), signoff/pending
   * - D7
     - With CK low the open master takes about 0.55 ns at typ_1p20V_25C, and longer at
       slow_1p08V_125C, to follow a data change, so a hit soon after CK falls strikes a master
       that is still moving.
     - medium
     - seu_dff strikes 1.3 ns after CK falls.
     - seu_dff, tests/test_hits.py
   * - D8
     - The register's pair and edge benches take 1290 s and about 1000 s at typ_1p20V_25C on
       two workers, and more at slow_1p08V_125C. Hit 0.3 ns after the clock edge, as in the
       latch, the pairs found a register that was still settling, with single sites flipping
       from about 38 fC. At slow_1p08V_125C the flip is read 2 ns after the hit, while a 1 pC
       hit on MA still leaves MA at 0.62 V then and back at the rail by 3 ns.
     - medium
     - The pairs strike once the register has settled. Both benches are rows of seu/pairs.py
       and seu/edges.py but stay out of the signoff run until they fit its time. Their sites
       are cut to 16 a latch (nodes, keeper and write midpoints, stack midpoints next to a
       node), and the edge grid takes a fixed setup of 400 ps and clock-to-Q of 650 ps.
     - signoff/pending (project:bench:dff_pairs, project:bench:dff_edges)

With copies that disagree, the register keeps its bit. The 20 cases of tests/cases/copies_dff/
(40 transient runs) agree with verilog/jt_dicedff_1.v on the extracted register at both corners
(seu/copies.py, tests/test_copies.py).

10. Findings of the Register Characterisation Step
==================================================

jt_dicedff_1 is characterised by the latch's benches with a register's edges (Kind::Register in
char/src/cells.cpp). The faults in the table below were found while those benches were added.
Their figures come from `make lib` with the register in CHAR_CELLS at commit cc17736, run with
two workers while other benches shared the machine. The register is then left out of
CHAR_CELLS, so the committed Liberty and the CI hold the other four cells only (T5).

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
       the closed slave at 1 (Q1 at 1.2 V), so a bench that starts there may see no output
       edge.
     - high
     - Every register bench starts with the clocks low and loads the slave with a quick rising
       edge, 0.5 ns ahead of the latch's own sequence.
     - the searches of `make lib`, which fail on a crossing that never comes, and signoff arcs
       at both corners
   * - T2
     - With every search begun over its whole range, the register alone took 1101 transient
       runs and 1068 s at typ_1p20V_25C on two workers, 324 and 348 of them in the two setup
       jobs.
     - medium
     - Searches after the first grid point start from a guess made of their neighbours and
       step out from it (guided_search in char/src/search.cpp), and the loading edges are
       quick at every clock slew. The register's setup jobs then took 298 and 315 runs, and
       `make lib` of all five cells took 2383 runs and 1384 s at typ_1p20V_25C and 2425 runs
       and 1280 s at slow_1p08V_125C. With the hold bench of T4 the register alone takes 1015
       runs and 942 s at typ_1p20V_25C on two workers, and 1020 runs at slow_1p08V_125C.
     - tests of char/tests/test_char.cpp, signoff/pending (project:budget:register_lib)
   * - T3
     - The leakage of jotile-char, read after each state is held 1 us, is 0.96 to 1.31 times
       that of an operating point with the storage nodes set by nodeset at typ_1p20V_25C
       (0.95 to 1.03 at slow_1p08V_125C). Stack midpoints that only leakage charges are still
       settling.
     - low
     - Not fixed. char/dff_check.py holds the two within the 0.9 to 1.1 of char/hand_check.py,
       which the typical corner misses. Signoff arcs passed the three states it checks.
     - char/dff_check.py (listed miss in signoff/pending)
   * - T4
     - The hold bench loaded the slave with the bit that the edge must keep, so a master that
       the late data had half written still read as held. Signoff starts from the other bit,
       and at slow_1p08V_125C the falling-data holds of D0 and D1 at data slews of 0.516 and
       1.263 ns failed 21 to 28 ps above the table.
     - high
     - A register's hold bench loads the slave with the late data's bit, moves the data to
       the kept bit, and judges the hold like a setup, by the push-out of the output's delay
       from the last clock edge.
     - hold items of signoff arcs at both corners
   * - T5
     - With the register in CHAR_CELLS, `make lib` takes about 23 minutes a corner on two
       workers, and the arcs check adds 98 items. The CI on two cores would then pass 60
       minutes.
     - high
     - Open. The register stays out of CHAR_CELLS and the committed Liberty until its
       characterisation is cheaper, and its Liberty items stand in signoff/pending with
       the figures of the run above.
     - signoff/pending (jotile:liberty:jt_dicedff_1/*, jotile:arcs:jt_dicedff_1/*,
       project:budget:register_lib)

The figures that signoff judges only in part were simulated again by char/dff_check.py, with
plain decks on the extracted register. Each pulse width must write at 1.05 times its stated
value and fail at half of it, because a stated width lies within 6 ps of one that fails. The
capture energy is twice the rise_power or fall_power of Q0 from CK0 at 0.0186 ns and 1 fF,
since each output carries half of a capture. The results are given in the following table.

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

8. CI Time
==========

The whole of .ci/run must end within 60 minutes on 2 cores. The times below were taken on a
clean clone of commit 6c9428d with the runs bound to two cores (taskset -c 0,1), with
jt_inv_1, jt_tap, jt_dicelatch_1 and jt_mux2_1 as the cells. The signoff groups overlap, so
their times do not add up to the whole. The row figures equal those of the run at 8da9255.

.. list-table::
   :header-rows: 1
   :widths: 30 15 40

   * - step
     - time (s)
     - contents
   * - pytest in make unit
     - 116
     - 641 tests and 2 listed misses
   * - make lib
     - 563
     - jotile-char at typ_1p20V_25C (282 s, 1811 transient runs) and slow_1p08V_125C (281 s,
       1809 runs), two workers each
   * - signoff arcs group
     - 1116
     - every cell at both corners, 194 items, while the spec group runs
   * - signoff spec group
     - 1216
     - every bench, with seu_edges (715 s and 597 s), seu_pairs (440 s and 417 s) and seu_latch
       (28 s and 26 s) at typ_1p20V_25C and slow_1p08V_125C
   * - signoff faults group
     - 132
     - six faults, all caught
   * - .ci/run
     - 2073
     - make test, as timed by .ci/run after the package install
