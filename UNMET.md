# What is not met

Every figure, cell, view, row or fault of the specification (docs/, the issues) that is not built
or not met yet, one row each. `.ci/run` prints this list at the end of every run. A test named
in the *test* column counts as an expected failure only when an assertion of its own body fails
with a message that the row's *fails with* (a regular expression; `\|` is a `|`) matches (tests/unmet.py reads this file; no test is skipped or expected
to fail any other way): a failure in a fixture or in setup, a crash, a missing input, a time-out
or an assertion of product code is a failure, and when the test starts to pass, CI fails until
its row is removed. A row whose test is "none yet" names the issue that brings its test. The
list is empty only when everything is built; no release is cut while it holds a row.

Figures as measured on the committed layouts (README, reports/). Tests are pytest node ids
under tests/.

| id | issue | what is not met | measured | test | fails with |
|---|---|---|---|---|---|
| counter-in-use | 14, 15 | a 7/3 counter of htbl_th1..th7 + htbl_y0..y2 wired as the block wires it (each input driven by one buffer shared by the seven gates, CLK through the clock buffer, outputs loading the next counter) gives the right count on every vector | right on 8 of 128 vectors after extraction (tt and ss), 1 of 128 from the hand CDL; only popcounts 0 and 1 right, every wrong decision a 0 where s >= T. Causes: input kickback (VS falling pulls a driven '1' down through seven gates: -0.30 V at tt with a kit buf_1 driver, -0.12 V with buf_4) and the outputs Y, Y_N being the latch nodes, loaded unequally (up to 1.8 fF apart). With ideal sources and balanced loads the extracted counter is right on 31/32 (tt), 32/32 (ss) | none yet (issue 14) | - |
| th-any-load | 14, 15 | each threshold gate right at s = T-1 and s = T with one output unloaded and the other at its max_capacitance (at least 15 fF), and the other way round, at tt and ss | extracted htbl_th7: 2 fF more on Y_N than on Y moves the offset beyond 2 units (s = 7 decided as 6 even with 1.5 extra units on the data side); 2 fF more on Y beyond 0.5 units the other way | none yet (issue 14) | - |
| th3-counter-loads | 14, 15 | htbl_th3 after extraction, every vector right with the 7/3 counter's own loads (Y_N: y0.T3_N; Y: none) | 182 wrong samples at tt, 70 at ss (of 512) | test_extracted.py::test_htbl_th3_every_vector_with_the_7_3_counter_loads_tt, test_extracted.py::test_htbl_th3_every_vector_with_the_7_3_counter_loads_ss | [1-9]\d* mismatches |
| th4-counter-loads | 14, 15 | htbl_th4 after extraction, every vector right with the counter's loads (Y: y0.T4, y1.T4; Y_N: y2.T4_N) | 12 wrong samples at tt (ss right) | test_extracted.py::test_htbl_th4_every_vector_with_the_7_3_counter_loads_tt | [1-9]\d* mismatches |
| th5-counter-loads | 14, 15 | htbl_th5 after extraction, every vector right with the counter's loads (Y_N: y0.T5_N; Y: none) | 58 wrong samples at tt, 58 at ss | test_extracted.py::test_htbl_th5_every_vector_with_the_7_3_counter_loads_tt, test_extracted.py::test_htbl_th5_every_vector_with_the_7_3_counter_loads_ss | [1-9]\d* mismatches |
| th7-counter-loads | 14, 15 | htbl_th7 after extraction, every vector right with the counter's loads (Y_N: y0.T7_N; Y: none) | 2 wrong samples at tt, 2 at ss | test_extracted.py::test_htbl_th7_every_vector_with_the_7_3_counter_loads_tt, test_extracted.py::test_htbl_th7_every_vector_with_the_7_3_counter_loads_ss | [1-9]\d* mismatches |
| th-mismatch | 14, 15 | the threshold gates under the kit's mismatch models (tt_mm, ss_mm): `make mc`, 200 samples a case with fixed seeds, input-referred offset sigma <= 1/6 unit and no wrong decision at s = T-1 or s = T; reports/mismatch.md | no `make mc`, no target met: pre-layout 36-51 % of 200 samples decide wrong at s = T-1 or s = T (htbl_th4, htbl_th7); offset sigma 1.4 to 11.6 units (th7 11.6 / 4.6, th4 2.4 / 1.4 at tt_mm / ss_mm); the latch pair alone breaks th7 in 97 of 100 samples | none yet (issue 14) | - |
| th-layout-offset | 15 | the systematic offset the layout adds (extracted, no mismatch) at most 1/10 unit for every threshold gate | htbl_th7 0.26 to 0.37 units toward the threshold side (tt, ss; 122 and 650 ps CLK edges) | none yet (issue 15) | - |
| th7-margin-ss | 15 | htbl_th7 after extraction decides s = 6 and s = 7 right in the margin test at ss (inputs 150 ps before CLK) | s = 7 decided as 6: dV = -0.044 V at 200 ps (s = 6: -0.054 V); ND's met1 over the data inputs' gate pads (0.6 fF) | test_extracted.py::test_htbl_th7_resolves_s_eq_6_and_7_after_extraction_ss | htbl_th7 s=7 .*dV = - |
| th7-swing-ss | 15 | htbl_th7 after extraction: every output 1 at >= 95 % of VDD at the sample (0.8 ns after CLK), ss | every vector right, slowest 1 at 1.509 V (94 % of 1.60 V) | test_extracted.py::test_htbl_th7_every_vector_after_extraction_ss | (?s)a 1 below 95% VDD:.* 0 mismatches |
| th-margin-setup | 15 | each threshold gate's margin test after extraction with the inputs arriving as late as the setup time its Liberty states, both placements of the ones | the margin test runs with the inputs 150 ps before CLK; no Liberty states a setup time | none yet (issue 15) | - |
| xor3-tt | 17 | dcvs_xor3 after extraction: every vector right with outputs within 95 % / 5 % of VDD at the sample, tt | a 1 reaches 1.509 V (84 %) | test_extracted.py::test_dcvs_xor3_every_vector_after_extraction_tt | a 1 below 95% VDD |
| xor3-ss | 17 | dcvs_xor3 after extraction, every vector right at ss | 9 of 130 samples wrong (lowest 1 0.006 V, highest 0 0.645 V): the three-high tree loses the ratioed fight | test_extracted.py::test_dcvs_xor3_every_vector_after_extraction_ss | [1-9]\d* mismatches |
| maj3-ss | 17 | dcvs_maj3 after extraction: outputs within 95 % of VDD at the sample, ss | a 1 reaches 1.274 V (80 %) | test_extracted.py::test_dcvs_maj3_every_vector_after_extraction_ss | a 1 below 95% VDD |
| dcvs-energy-once | 17 | DCVS internal energy counted once: OpenSTA report_power within 10 % of the simulated supply energy | every DCVS arc carries the whole cell's energy on both outputs: report_power on one dcvs_xor2 18.95 uW at tt against 9.43-9.53 uW from the supply (15.18 against 7.55-7.65 at ss), 1.8-2.2x | none yet (issue 17) | - |
| dcvs-complement-arcs | 17 | a timing arc from every DCVS input, true and complement (A_N, B_N, C_N), to every output it affects | no arc from A_N, B_N: a path through them is unconstrained; dcvs_xor3, dcvs_maj3 have no Liberty | test_views.py::test_every_input_of_a_dual_rail_cell_has_a_timing_arc[dcvs_and2], test_views.py::test_every_input_of_a_dual_rail_cell_has_a_timing_arc[dcvs_xor2], test_views.py::test_every_input_of_a_dual_rail_cell_has_a_timing_arc[dcvs_xor3], test_views.py::test_every_input_of_a_dual_rail_cell_has_a_timing_arc[dcvs_maj3] | arcs from \[.*\], inputs \[.*_N\|not in evlas_d7t__tt_025C_1v80\.lib |
| views-htbl-th | 16 | Liberty (tt, ss), LEF, Verilog and datasheet of htbl_th1..th7 | none of the four views; not in lib/evlas_d7t.cells | test_views.py::test_every_cell_has_all_its_views[htbl_th1], test_views.py::test_every_cell_has_all_its_views[htbl_th2], test_views.py::test_every_cell_has_all_its_views[htbl_th3], test_views.py::test_every_cell_has_all_its_views[htbl_th4], test_views.py::test_every_cell_has_all_its_views[htbl_th5], test_views.py::test_every_cell_has_all_its_views[htbl_th6], test_views.py::test_every_cell_has_all_its_views[htbl_th7] | is not in lib/evlas_d7t\.cells |
| views-xor3-maj3 | 16, 17 | Liberty, LEF, Verilog and datasheet of dcvs_xor3 and dcvs_maj3 | none (waiting for their faults at ss) | test_views.py::test_every_cell_has_all_its_views[dcvs_xor3], test_views.py::test_every_cell_has_all_its_views[dcvs_maj3] | is not in lib/evlas_d7t\.cells |
| setup-hold | 16 | every clocked cell in lib/*.lib with CLK as its clock, setup and hold tables (data slew x clock slew) on every data input, and OpenSTA timing a path from CLK and a setup and a hold check through it | none: no clocked cell is in the library | test_views.py::test_opensta_launches_from_the_clock_and_checks_setup_and_hold_of_every_clocked_cell[tt], test_views.py::test_opensta_launches_from_the_clock_and_checks_setup_and_hold_of_every_clocked_cell[ss] | ^assert \[\] == \['evlas__htbl |
| counter-verilog | 16 | Icarus runs the Verilog of a 7/3 counter (htbl_th1..th7, htbl_y0..y2 from lib/evlas_d7t.v) against popcount; the threshold gates' Verilog with $setup/$hold | not possible: the threshold gates have no Verilog in lib/ | none yet (issue 16) | - |
| char-time | 16 | the whole library (24 cells, both corners) characterised, regenerated and compared in `make test` in under 15 min on 2 cores | the 15 cells of lib/ take 1252 s (tt) and 1351 s (ss) of ngspice in `make bench` on 2 cores of a 2.0 GHz machine at 89047e5, corners in parallel, the other cores busy (622 s / 686 s on the machine of the run at 17ac1a2); the threshold gates (14 min a gate and corner before the one-thread fix, mostly setup/hold bisection), dcvs_xor3 and dcvs_maj3 are not characterised | none yet: a time, printed by `make bench` (issue 16) | - |
| char-independent | 16, 20 | each Liberty entry type (delay, transition, energy, pin capacitance, leakage, setup, hold, max_transition, max_capacitance) compared with a simulation that shares no code with the characteriser, tight enough to catch a factor of 2, swapped rise/fall, swapped sense, min for max | only delay and transition, one arc a cell at one table point; energy, capacitance, leakage, setup/hold and limits are not re-simulated | none yet (issues 16, 20) | - |
| reports-independent | 20 | each figure in reports/ (margin.md, extracted.md, area.md, euler.md) compared with a measurement that does not share the code that wrote it | euler.md is regenerated by the same code and compared; margin.md, extracted.md and area.md are not re-measured by any test | none yet (issue 20) | - |
| block-pin-access | 18 | every signal pin of every cell reachable by OpenROAD's detailed-route pin access (R0, MX, MY), checked by a test | `make block` stops at DRT-0073: no access point on htbl_th1 A6, htbl_th7 A6, dcvs_xor3 A, htbl_y0 T4; evlas's own check (evlas/access.py) passes them | none yet (issue 18) | - |
| block-smoke | 18 | `make block-smoke` routes and its merged GDS is DRC- and LVS-clean | the flow (evlas/block.py run_flow, run by the test itself and by `make block-smoke`) stops in global route (ORFS 5_1_grt) at the detailed router's pin access: DRT-0073 on A6 of htbl_th1 and htbl_th7; the merged GDS's checks are not reached | test_block.py::test_built_block[evlas_smoke] | stopped at orfs 5_1_grt .*DRT-0073 |
| readme-earlier-figures | 21 | every figure of the README true on a clean clone: those it quotes from earlier experiments re-measured (by a test or a run) or left out | not re-run by a test or on the clean-clone run of 89047e5: the threshold gates' offsets on their extraction (1.2, 0.77, 0.29, 0.26 to 0.37 units; 0.17 / 0.11 / 0.14 units and the couplings 0.284 / 0.193 / 0.078 / 0.15 / 0.6 fF behind them; 0.03 V between placements), right decisions with CLK edges from 53 ps to 1.5 ns (the tests check 122 ps), the buffered-output layout (53 + 4 sites, 363 / 467 / 855 ps), dcvs_maj3 passing at 29 sites, the times before the one-thread fix (363 / 366 s against 72 / 76 s), the 16 GB of one all-cells transient, the -18 ns transition before the first-crossing fix | none yet (issue 21) | - |
| block-popcount48 | 18 | `make block` routes popcount48; merged GDS 0 Magic drc(full), 0 KLayout sky130A_mr.drc, netgen LVS unique match; taps in every row; every library cell used | the flow (run by the test itself and by `make block`) stops in global route at pin access (DRT-0073 on htbl_th1 A6, htbl_th7 A6, htbl_y0 T4, dcvs_xor3 A) after floorplan, placement and CTS on a 97.82 x 97.82 um die; detailed route, the tap and cell checks of the routed DEF and the merged GDS's checks are not reached | test_block.py::test_built_block[popcount48] | stopped at orfs 5_1_grt .*DRT-0073 |
| block-in-ci | 18 | `make test` runs the block flow and its checks to the end on 2 cores within the CI budget | `make test` runs both designs' flows (test_built_block) only as far as they get: global route, about 25 s (evlas_smoke) and 45 s (popcount48) on 2 cores; the time of detailed route and of the merged GDS's checks in CI is not known until they are reached | none yet (issue 18) | - |
| block-lvs-reference | 18 | the block's LVS compares the layout with the intended netlist (block.popcount(), each cell's hand CDL) | evlas/block.py check writes the LVS reference from the router's own 6_final.v, so a match shows only that the layout equals what the router wired | none yet (issue 18) | - |
| block-constraints | 18 | a test comparing the block's SDC, derates, limits and corner-RC pairs with the values of issue 18 (each with a just-failing case); setup and hold met at tt and ss after routing | not written; no routed block to time | none yet (issue 18) | - |
| block-proof | 19 | one 7/3 counter of the routed popcount48, extracted with its drivers and loads, right on 128/128 vectors at tt and ss against the Verilog model in Icarus | not built | none yet (issue 19) | - |
| compare-fa | 19 | reports/compare_fa.md: the routed hybrid counter against a counter of four sky130_fd_sc_hd__fa_1 (latency, energy per operation, area, transistors) at tt and ss, re-measured by `make test` | not written | none yet (issue 19) | - |
| ci-damage | 20 | CI makes the eight damage classes of issue 20 in a scratch copy and shows each caught | none of the eight is run | none yet (issue 20) | - |
| kit-xor | 20 | a KLayout XOR of diff, poly, li1, met1 of every evlas cell against every sky130_fd_sc_hd cell of its width finds no copy (with a renamed kit cell that must be found) | not written | none yet (issue 20) | - |
| just-failing | 20 | a case just past every pass/fail limit of the tests, on each side and of each kind (DRC 0, LVS match, swing 95 % / 5 %, re-simulation 10 %, tap spacing, margin sign, mismatch sigma, committed = regenerated, pin access, constraint values) | some have one: KLayout poly.2 at 0.20 um (fails) and 0.21 um (passes), m1.2; LVS with W and L just past and just inside the netgen tolerance and two ports swapped, on every cell (tests/test_lvs.py); the euler report with one figure changed; the Liberty level check; UNMET.md's own cases. Not just past: tap spacing (27.6 um passes, 34 um fails; the LU limit lies between), swing, the 10 % re-simulation, margin sign, committed = regenerated Liberty and LEF, pin access | none yet (issue 20) | - |
| width-htbl_th1 | 15 | htbl_th1 drawn at its brute-force minimum width (reports/euler.md) | drawn 48 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th1] | drawn \d+ sites, minimum \d+ |
| width-htbl_th2 | 15 | htbl_th2 drawn at its minimum | drawn 42 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th2] | drawn \d+ sites, minimum \d+ |
| width-htbl_th3 | 15 | htbl_th3 drawn at its minimum | drawn 42 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th3] | drawn \d+ sites, minimum \d+ |
| width-htbl_th4 | 15 | htbl_th4 drawn at its minimum | drawn 42 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th4] | drawn \d+ sites, minimum \d+ |
| width-htbl_th5 | 15 | htbl_th5 drawn at its minimum | drawn 42 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th5] | drawn \d+ sites, minimum \d+ |
| width-htbl_th6 | 15 | htbl_th6 drawn at its minimum | drawn 42 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th6] | drawn \d+ sites, minimum \d+ |
| width-htbl_th7 | 15 | htbl_th7 drawn at its minimum | drawn 46 sites, minimum 38 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_th7] | drawn \d+ sites, minimum \d+ |
| width-htbl_y0 | 17 | htbl_y0 drawn at its minimum | drawn 14 sites, minimum 10 (pfets widened to 0.75 um for the ss swing) | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[htbl_y0] | drawn \d+ sites, minimum \d+ |
| width-dcvs_and2 | 17 | dcvs_and2 drawn at its minimum | drawn 8 sites, minimum 7 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[dcvs_and2] | drawn \d+ sites, minimum \d+ |
| width-dcvs_xor2 | 17 | dcvs_xor2 drawn at its minimum | drawn 16 sites, minimum 11 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[dcvs_xor2] | drawn \d+ sites, minimum \d+ |
| width-dcvs_xor3 | 17 | dcvs_xor3 drawn at its minimum | drawn 23 sites, minimum 13..14 in reports/euler.md (cut at 30000 nodes); the exhaustive search (562838 nodes, about 90 s) proves 14 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[dcvs_xor3] | drawn \d+ sites, minimum \d+ |
| width-dcvs_maj3 | 17 | dcvs_maj3 drawn at its minimum | drawn 16 sites, minimum 13 | test_figures.py::test_every_cell_is_drawn_at_its_brute_force_minimum[dcvs_maj3] | drawn \d+ sites, minimum \d+ |
| area-counter | 14, 15 | the 7/3 counter in less area than four sky130_fd_sc_hd__fa_1 (the specification) | cell area 355.8 um^2, 288 transistors, against 80.1 um^2, 112 transistors: ratio 4.44 (reports/area.md) | test_figures.py::test_the_7_3_counter_takes_less_area_than_four_fa_1 | 7/3 counter: [\d.]+ um\^2 of cells, four fa_1 |
| area-dcvs_and2 | 17 | dcvs_and2 in less area than its nearest sky130_fd_sc_hd cell | 8.758 um^2 against and2_1 6.256 um^2 (1.40) | test_figures.py::test_cell_area_is_below_its_nearest_hd_cell[dcvs_and2] | um\^2, sky130_fd_sc_hd__\w+ [\d.]+ um\^2 |
| area-dcvs_xor2 | 17 | dcvs_xor2 in less area than xor2_1 | 17.517 um^2 against 8.758 um^2 (2.00) | test_figures.py::test_cell_area_is_below_its_nearest_hd_cell[dcvs_xor2] | um\^2, sky130_fd_sc_hd__\w+ [\d.]+ um\^2 |
| area-dcvs_xor3 | 17 | dcvs_xor3 in less area than xor3_1 | 25.180 um^2 against 23.773 um^2 (1.06) | test_figures.py::test_cell_area_is_below_its_nearest_hd_cell[dcvs_xor3] | um\^2, sky130_fd_sc_hd__\w+ [\d.]+ um\^2 |
| area-dcvs_maj3 | 17 | dcvs_maj3 in less area than maj3_1 | 17.517 um^2 against 10.010 um^2 (1.75) | test_figures.py::test_cell_area_is_below_its_nearest_hd_cell[dcvs_maj3] | um\^2, sky130_fd_sc_hd__\w+ [\d.]+ um\^2 |
| area-htbl_y0 | 17 | htbl_y0 in less area than a221oi_1 | 15.327 um^2 against 8.758 um^2 (1.75) | test_figures.py::test_cell_area_is_below_its_nearest_hd_cell[htbl_y0] | um\^2, sky130_fd_sc_hd__\w+ [\d.]+ um\^2 |
| area-tap_2 | spec | the tap cell in less area than tapvpwrvgnd_1 | 2.190 um^2 (2 sites: implant islands need 0.41 um of tap width, README) against 1.251 um^2 (1.75) | test_figures.py::test_cell_area_is_below_its_nearest_hd_cell[tap_2] | um\^2, sky130_fd_sc_hd__\w+ [\d.]+ um\^2 |
| delay-energy-vs-hd | 16, 19 | every logic cell faster and lower in energy than its nearest sky130_fd_sc_hd cell at a typical slew and load (the specification) | not compared cell by cell; at 122.5 ps / 5 fF, tt: htbl_y1 T2_N->Y rise 253.8 ps against a21oi_1 179.9 ps; htbl_y0 fall 135.0 ps against a221oi_1 110.2 ps | none yet (issues 16, 19) | - |
| next-15-4 | next release | a 15/4 counter of the library's cells | not designed | none yet | - |
| next-31-5 | next release | a 31/5 counter | not designed | none yet | - |
| next-shared-diffusion | next release | shared-diffusion folding of the differential pair | not built | none yet | - |
