# Jotile

Jotile is a library of radiation-tolerant custom cells for IHP SG13G2. It serves the logic block of
a configurable logic tile for a tracker read-out group, following "Development of SEU-robust,
radiation-tolerant and industry-compatible programmable logic components" (sections II and IV.A).
Each cell is drawn by a C++ generator on a guard-ringed template 5.04 um high, and comes with a
CDL schematic, LEF and a Verilog model.

## 1. Cells

The cells built so far are listed in the following table, with the kit's inverter for
comparison. Areas are signoff's CELL.area_um2 figures, and the fanout-of-four delays come from
the inv_compare bench on the extracted netlists at typ_1p20V_25C, both from `signoff run
signoff/jotile.toml`. Every other cell of the plan stands in signoff/pending.

| cell            | function                          | width (um) | area (um2) | FO4 delay (ps) |
|-----------------|-----------------------------------|-----------:|-----------:|---------------:|
| jt_inv_1        | inverter, X1                      |       1.44 |      7.258 |           70.3 |
| jt_tap          | substrate and well tap            |       0.48 |      2.419 |                |
| jt_dicelatch_1  | 2x-redundant DICE latch           |      23.04 |     116.12 |                |
| jt_mux2_1       | transmission-gate 2:1 mux, X1     |       4.80 |      24.19 |                |
| jt_dicedff_1    | 2x-redundant DICE register        |      43.68 |     220.15 |                |
| sg13g2_inv_1    | kit inverter                      |       1.44 |      5.443 |           64.1 |
| sg13g2_dlhq_1   | kit latch, one copy, no DICE      |            |      30.84 |                |
| sg13g2_mux2_1   | kit mux, clocked inverters        |            |      18.14 |                |
| sg13g2_dfrbpq_1 | kit register with reset, one copy |            |      48.99 |                |

The inverter's fanout-of-four delay is 1.097 times the kit's at typ_1p20V_25C and 1.099 times at
slow_1p08V_125C (stretch row inv_1_fo4_vs_kit). Its input bar is longer than the kit's, because
the ringed template puts the PMOS above a middle tap strip and the gate is joined in Metal1. The
bar adds 0.18 fF of wiring capacitance on A, 0.14 fF of it between A and Y (signoff extract,
against sg13g2_inv_1). The bench's own delays for sg13g2_inv_1 differ from the kit's Liberty by
0.25 % to 6.2 % at the same slew and load (rows kit_inv_rise_vs_liberty and
kit_inv_fall_vs_liberty).

Each cell is 5.04 um high and carries its own share of the guard rings. One ring side takes
0.36 um from the cell edge to the device Activ, 0.255 um more than a ringless cell needs
(cells/template.hpp). A rail-tied source may butt the ring Activ of its own rail and is then
reached through the ring's contacts, which saves its contact column. With both sources butted,
jt_inv_1 takes three sites, 1.33 times the area of sg13g2_inv_1.

Every signal pin is a vertical Metal1 bar centred on a Metal2 track (x = 0.48 k um) and widens
once to the Metal1 pad of a Via1 (0.21 x 0.29 um). OpenROAD's pin access finds no access point
for any signal pin of jt_dicelatch_1 or for Q1 of jt_dicedff_1, so these cells cannot be routed
as drawn (signoff/pending).

jt_dicelatch_1 holds its bit in the four interlocked nodes A, B, C and D of a DICE. Copy 0 (D0,
G0, an input inverter, a two-stage clock buffer and a clocked inverter) writes A alone, and copy
1 writes C alone. A and C hold through clocked devices that let go while their own copy writes.
B and D are written as well, through stacks of four devices that need both clocks and both data
inputs, so one copy alone still never writes. Q0 is buffered from B and Q1 from D. The nodes lie
along the cell in the order A B D C, with their drain diffusions, stack and keeper midpoints
included, 4.0 um apart at the least, so the latch takes 3.8 times the area of sg13g2_dlhq_1. It uses Metal2 for the ring links that pass another node's drain strap, and the
cell's generator says where. seu/pair_table.rst gives the schematic's pair table and write
margin (`make pair-table`), and the legal inputs are D0 = D1 and G0 = G1.

jt_dicedff_1 is the register of the configuration shift register and the user register. It
captures on the rising edge of CK0 and CK1 and holds its bit in a master (MA, MB, MC, MD), open
while both clocks are low, and a slave (SA, SB, SC, SD), open while both are high, each a latch
of the kind above. Each copy's clock chain serves its master and its slave, and the slave is
written straight from the master's nodes, so the register holds 88 devices against 104 in two
latches. Along the cell the nodes alternate between master and slave in the order MA SC MB SD MC
SA MD SB, which keeps nodes of one latch 4.755 um apart at the least and the copies' buffer
outputs 38.06 um apart (spacing bench). Eight of the sixteen nets that cross the cell run on
Metal3. The register takes 4.49 times the area of sg13g2_dfrbpq_1 and 0.948 times two latches,
against an aim of 108 um2 that is listed in signoff/pending (doc/design_review.rst D1). The paper's
0.13 um register takes 52.2 um2 with 2.4 um between memory nodes. The legal inputs are D0 = D1
and CK0 = CK1, and with copies that disagree the register keeps its bit
(verilog/jt_dicedff_1.v, seu/copies.py).

The register is hit by seu_dff in both clock phases, on every node and buffer output, with the
data opposite while the holding latch is closed. One site flips it at each corner, a hit on CKB1
with a stored 0 and CK high, which opens copy 1's master write (doc/design_review.rst D6). The
characteriser gives the register a Liberty at both corners with CK0 to Q0 of 530 ps (rise) at
typ_1p20V_25C against 260 ps for sg13g2_dfrbpq_1. With the register in, `make lib` takes 1712 s
on two cores, and its edge grid alone takes 2345 s at typ_1p20V_25C, so the register stays out of
the committed Liberty and of the pair and edge benches until the CI fits (section 4). Both misses
are listed in signoff/pending.

jt_mux2_1 is the multiplexer of the LUT tree (X = S ? A1 : A0). Each data input drives an
inverter, a transmission gate pair passes one of them to the node N, and an output inverter
restores the level and the sense. The select inverter drives the gates of the pair. Every
transistor is 0.74 um (NMOS) or 1.12 um (PMOS) wide, as in sg13g2_inv_1. The cell takes ten
sites, 1.33 times the area of sg13g2_mux2_1, because both gates of the pair lie between drain
straps and their pads need a widened N diffusion. S, SB and N use Metal2, and the generator
says where. The output inverter sits two gates from the pair to keep N's wiring short, which
weighs heavily on the delay through a chain of these cells.

The hardening benches strike the netlist that signoff extracts, with a 1 pC double-exponential
pulse (10 ps and 200 ps) on every ring node and every buffer output, in both clock phases and at
both stored values. No single hit flips the latch at either corner. Two sites of different nodes
hit together (the stack and keeper midpoints included) flip it from 16.3 fC (typ_1p20V_25C) and
10.7 fC (slow_1p08V_125C), against the stretch goal of 50 fC. Hits timed from a data change,
with the clocks closing from the Liberty setup time to 1.0 ns later, still leave the old bit or
neither bit (240 of 1792 hits at typ_1p20V_25C, 569 of 1288 at slow_1p08V_125C) and part Q0 from
Q1 at the read time (756 and 677). Both figures are listed as misses in signoff/pending. seu/report.rst gives every result and names the run (`make seu-report` after
a whole signoff run). With copies that disagree, the latch keeps its bit (verilog/jt_dicelatch_1.v
and seu/copies.py).

## 2. Timing and Power Views

Liberty for typ_1p20V_25C and slow_1p08V_125C is written by jotile-char (char/), a C++
characteriser that runs ngspice on the netlists of `signoff extract`, one process a table and one
thread a process. A process parses its deck once and changes each run's inputs and loads with
ngspice's alter command, and the hardening benches do the same (seu/alter.py). It uses the kit's grids (7 x 7 input slew and load, 4 x 4 constraint slews),
thresholds (50 % delay, 20 to 80 % slew) and units (ns, pF, pJ, pW). `make lib` writes
build/lib, and lib/ holds the committed copies, which signoff's rebuilt check holds to a fresh
run. Each delay is that of the slowest side state, pin capacitance is charge over swing, leakage
comes from states held 1 us, and energy is what the supply delivers less leakage and the load's
CV2. The following table gives the main figures at an input slew of 0.0966 ns and a load of
0.0234 pF, from char/compare.rst (`make kit-compare`), where the same kit cells run through the
same benches as well.

| arc                             | typ (ps) | kit typ (ps) | slow (ps) | kit slow (ps) |
|---------------------------------|---------:|-------------:|----------:|--------------:|
| jt_inv_1 A to Y, rise / fall    | 116 / 103 |   127 / 118 | 161 / 145 |     172 / 162 |
| jt_mux2_1 A0 to X, rise / fall  | 175 / 179 |   183 / 204 | 260 / 268 |     269 / 302 |
| jt_dicelatch_1 D0 to Q0         | 359 / 382 |   277 / 246 | 565 / 598 |     417 / 373 |
| jt_dicelatch_1 G0 to Q0         | 381 / 464 |   251 / 252 | 598 / 732 |     377 / 385 |
| jt_dicedff_1 CK0 to Q0          | 530 / 517 |   260 / 247 | 840 / 821 |     388 / 375 |

The kit figures are those of the kit's Liberty for sg13g2_inv_1, sg13g2_mux2_1,
sg13g2_dlhq_1 and sg13g2_dfrbpq_1. The latch and register rows are read from the committed
Liberty, while char/compare.rst was made before the latch's stacks were added. Run through the
same benches on their extracted netlists, these kit cells come
within 0.87 to 1.05 times the kit's own delays at this point, and their setup times within 16 ps
of its own. The latch has arcs from each data and each clock pin to both outputs, and setup
and hold from each data pin to each clock pin, so that a late clock copy shows in timing. Its
setup is searched with the copies together and, for every pair of pins, with that clock falling
300 ps before the other. Where the skewed copies store the bit at the aligned setup, the aligned
setup is written, and elsewhere the larger of the two. The Verilog specify blocks are written from
the committed typical Liberty by char/specify.py (`make specify`).

The register has rising_edge arcs from each clock pin to both outputs and no arc from its data.
Setup and hold are given from each data pin to each clock pin, searched as for the latch with that
clock rising 300 ps before the other. Setup and hold both end where the output's delay from the
last clock edge is pushed out by 10 %, and the hold bench starts with the late data's bit in the
slave, so that the edge must write the bit it keeps.
The operating point can leave the closed slave at either bit, so every register bench starts with
the clocks low and loads the slave with one quick rising edge before its own sequence. The least
pulse width is given for the high phase (slave open) and the low phase (master open). The
following table gives the register's constraints at 0.0186 ns on both pins, against the kit's
Liberty for sg13g2_dfrbpq_1.

| figure (ps)                         | typ         | kit typ     | slow        | kit slow    |
|-------------------------------------|------------:|------------:|------------:|------------:|
| setup D0 to CK0, rise / fall        | 199 / 176   | 112 / 112   | 327 / 289   | 191 / 178   |
| hold D0 to CK0, rise / fall         | -10 / -30   | -59 / -34   | 0 / -30     | -98 / -49   |
| least pulse width, high / low       | 309 / 367   | 93 / 131    | 512 / 594   | 144 / 214   |

## 3. Commands

Two commands do all the set-up they need.

| command     | does                                                                          |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds the generators, GDS, LEF, extracted netlists and Liberty under build/  |
| `make test` | installs pytest if missing, runs ctest, then pytest beside `make lib`, then `signoff run signoff/jotile.toml` whole, and prints signoff/pending |

Other targets are `gds`, `extract`, `lib`, `specify`, `kit-compare`, `pair-table` and
`seu-report`. `make` needs cmake, g++ and the Boost headers, and the
kit in `$PDK_ROOT`.

## 4. CI Time

`.ci/run` prints the wall time of each step as `step: NAME SECONDS s`, signoff prints each
check's time, and `char/ci_profile.py` turns a saved log, the characteriser reports
(build/lib/jotile_CORNER.txt) and the benches' session records (profile.txt under
build/signoff/jotile/spec) into the tables below. Both runs are clean clones bound to two cores
(taskset -c 0,1) with an empty HOME. The earlier run is that of commit 38867e2, and the later
one that of commit e368b20. The five cells are built, and jt_dicedff_1 is left out of the
Liberty and out of the pair and edge benches in both.

| step                               | 38867e2 (s) | e368b20 (s) | budget, five cells (s) |
|------------------------------------|------------:|------------:|-----------------------:|
| package install, build, extraction |             |          80 |                    120 |
| ctest and pytest                   |         263 |         744 |                    180 |
| make lib, both corners             |         780 |         718 |                    420 |
| signoff logic                      |         935 |         879 |                        |
| signoff arcs                       |         935 |         884 |                        |
| signoff spec (every bench)         |        2094 |        1759 |                        |
| signoff faults                     |         466 |         430 |                        |
| signoff, whole                     |             |        2190 |               720 + 480 |
| .ci/run                            |        3688 |        3014 |                   1920 |

A second clean-clone run, of commit dccca10 with the same code, took 2747 s (pytest 656 s beside
`make lib` 606 s, signoff 2018 s, of it spec 1578 s and faults 439 s), which shows the spread
between runs. A third, of commit 12f512e with the same code, took 3290 s (pytest 766 s beside
`make lib` 754 s, signoff 2434 s, of it spec 1964 s and faults 469 s). In the later runs pytest and `make lib` share the two cores and end together. Run alone on the
same two cores, `make lib` takes 553 s (clean clone of 5ff3831, whose pytest stopped at
collection). The cores wait during the package install and the build, during the tail of each
bench when fewer runs are left than cores, and while signoff runs the faults group, which it
starts only once the spec group has ended. The 38867e2 run printed no time for the build or for
signoff as a whole.

The following table gives each bench and characterisation group of the later run. A run's time
is its session's wall time over its runs, which includes the time a process waits for a core,
because up to four ngspice processes share the two cores. The model share is ngspice's matrix
load time over that wall time, and the set-up is the wall time outside ngspice's transient
analysis (deck parsing, measures and waiting). The bench rows are for typ_1p20V_25C, and the
characterisation rows add both corners.

| group                         | devices a deck | runs | points a run | rejected | model share | s a run | set-up a run (s) |
|-------------------------------|---------------:|-----:|-------------:|---------:|------------:|--------:|-----------------:|
| seu_edges                     |            728 |  144 |          275 |      0 % |        80 % |    12.0 |              2.6 |
| seu_pairs                     |     up to 1664 |   40 |          273 |    0.1 % |        69 % |    29.4 |              9.1 |
| seu_latch                     |             52 |   44 |          940 |      0 % |        73 % |     1.6 |              0.2 |
| seu_dff                       |             88 |   60 |         1143 |      0 % |        71 % |     3.1 |              0.2 |
| jt_dicelatch_1 setup          |             52 | 1373 |          242 |     12 % |        50 % |    0.95 |                  |
| jt_dicelatch_1 hold           |             52 |  464 |          201 |      8 % |        51 % |    0.77 |                  |
| jt_dicelatch_1 delay tables   |             52 |  196 |         1169 |     17 % |        40 % |    3.98 |                  |
| jt_dicelatch_1 pulse width    |             52 |   76 |          280 |     15 % |        54 % |    1.06 |                  |
| jt_mux2_1 arcs                |             12 |  588 |          639 |     11 % |        40 % |    0.34 |                  |
| other cell groups             |       2 to 52  |  136 |              |          |             |         |                  |

The sessions of seu_pairs are short, mostly one screening run of up to 32 copies, so their
set-up is a third of their time. Before commits d47240c and 3ddeea0 every run also parsed its
deck and the model library again, which took 0.23 s of a 1.0 s setup run of jt_dicedff_1 and
3.5 s of an 11.5 s edge-grid run of jt_dicelatch_1, measured on single runs with ngspice's rusage. A register
bench spends 45 % of its time points in the priming write that loads the slave. The runs, the
comparisons and the changes that were tried and not taken are given in doc/design_review.rst
section 11. signoff/pending lists each step over its budget.

## 5. Sign-off

The project needs the `signoff` command, which judges the library against the specification in
signoff/jotile.limits.toml. That file is a locked copy and is never edited here. Only the last
line SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that fails
is listed, with its reason, in signoff/pending.

Pin access is checked on the built GDS by tests/pin_access.py. Each Via1 of the kit's tech LEF
(Via1_XX, Via1_XY, Via1_YX, Via1_YY and their _s forms) is placed on the pin's Metal2 track in
5 nm steps along the pin bar, and a position counts when the via keeps M1_b, Mn_b and V1_b from
the Metal1, Metal2 and Via1 of other nets. `python3 tests/pin_access.py` prints one row a pin.
Pins that no via reaches are listed with their reasons in tests/cases/pin_access/misses.toml.
tests/test_pin_access.py holds such a cell as a strict xfail, and fails it when a listed pin
becomes reachable until its row is dropped. tests/pin_access.py passes D0 and D1 of
jt_dicelatch_1 and Q1 of jt_dicedff_1, which OpenROAD's pin access does not reach.

## 6. Folders

| folder           | contents                                                   |
|------------------|------------------------------------------------------------|
| core/            | geometry core, rule table, own checks, GDS and LEF writers |
| cells/           | template.hpp and one generator per cell                    |
| cdl/, verilog/   | schematics and models                                      |
| lef/, lib/       | site LEF, committed cell LEF and Liberty                   |
| char/            | characteriser, its bench deck, specify and comparison scripts |
| seu/             | pair table, node spacing, hit benches, hardening report    |
| doc/             | design_review.rst, the project's review table              |
| signoff/         | jotile.limits.toml (locked), jotile.toml, pending          |
| tests/           | unit tests, cases/, faults/                                |
