# evlas — open standard cells for SKY130, synthesised from transistor netlists

evlas turns a hand-written transistor netlist (CDL) into a Magic layout: it folds wide
devices, orders the diffusion by Euler paths, places gates on the contacted poly pitch,
routes inside the cell on li1 and met1 with a maze router, writes Magic `.mag` files,
and checks them with Magic, the kit's KLayout deck and netgen.

## Set-up on a fresh machine: two commands

    make        # installs what it needs, builds every cell, checks them, writes the views
    make test   # installs what it needs, runs the tests

Both install the Python package (`pip install -e '.[test]'`: networkx, pytest) and, where
missing, the tools they call from Debian's packages (`scripts/deps.sh`): netgen-lvs, klayout,
ngspice, iverilog and yosys. Debian 13 serves no `magic` package and nothing near it: where Magic
is missing, deps.sh stops and says how to build Magic 8.3 from its source. OpenROAD and OpenSTA
have no Debian package either: they are checked, and when missing named with how to get them
(an error for `make test`, which uses both; a warning for `make`). The SKY130 kit must be at
`$PDK_ROOT/sky130A` (default `/opt/pdk`). Nothing is read from `$HOME`.

`make` synthesises every cells/*.spice into build/mag, checks them (reports/check.md), writes
reports/euler.md and reports/area.md, characterises the library's cells (build/char) and writes
their views (lib/, docs/cells/). Its targets are files with their dependencies (the CDL,
evlas's sources, the step before; a stamp stands for a step of many files): what is up to date
is not made again, so `make lef lib verilog` right after `make` does nothing, and after a cell's
CDL changes it synthesises and characterises again. reports/margin.md and reports/extracted.md
are not part of `make`: they come from `python3 -m evlas.sim margin` and `evlas report extracted`.

`.ci/run` runs `make test` (`scripts/test.py`), which ends with a time per stage (the install,
each long fixture, each test file), the line `N passed, N failed`, and the list of what is not
met, UNMET.md. While it runs it prints, on stderr, the running test or the step of a long
fixture (which cell, which arc) at least every 20 s. The run of 804c2d7 (`git clone`, then
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, on an 8-core AMD EPYC machine with
the other six cores idle) took 34 min 25 s: 808 passed, 0 failed, 48 tests failing as UNMET.md
expects; the slowest stages were the characterisation of the whole library (1124 s), the
extracted-netlist benches (228 s; they run ahead on every core, each test checking its own),
the checks in every placement (194 s), the tests of evlas/sim.py (107 s), the synthesis of the
library (80 s) and the two block flows as far as they get (72 s). The longest time between two
progress lines was 20.8 s.

## What is not met: UNMET.md

UNMET.md, at the root, is the one list of every figure, cell, view, row or fault of the specification and
of the open issues that is not built or not met yet, each with its id, the issue that answers it,
the figure measured and the tests that show it, where there are any yet. A test named there counts as an expected
failure only when an assertion of its own body fails with a message that its row's *fails
with* pattern matches, the reason the row states (tests/unmet.py reads the list): when it
starts to pass, CI fails until the row goes; when it fails any other way (in a fixture or in
setup, a crash, a missing input, a time-out, an assertion of product code, which raises its own
errors and never uses `assert`), CI fails too. No test is skipped, deselected or expected
to fail any other way: a skip, or an expected failure that the list does not name, is a failure
(tests/test_unmet.py shows each case). No release is cut while the list holds a row. The README's
figures from earlier experiments (the threshold gates' offsets and couplings, the
buffered-output layout, the times before the one-thread fix) were measured then and are not
re-run by a test: UNMET.md lists them (readme-earlier-figures).

## Use

    evlas synth cells/inv_1.spice --template d7t -o build/mag/
    evlas synth --all                 # every cells/*.spice
    evlas euler cells/buf_4.spice     # chains, diffusion breaks, width in sites
    evlas euler cells/buf_4.spice --minimum   # ... and the brute-force minimum (--nodes N)
    evlas check --all                 # Magic DRC (full), KLayout kit deck, extraction, netgen LVS
    evlas report all --all            # reports/euler.md, reports/area.md
    evlas report extracted            # reports/extracted.md: the cells after extraction (those with a bench)
    evlas char --corners tt,ss        # one ngspice session per corner -> build/char
    make lef lib verilog datasheet    # lib/evlas_d7t.lef, evlas_d7t__nom.tlef, .lib (tt, ss), .v; docs/cells/*.md
    make bench                        # times and search counts of synthesis and characterisation

Every command above is run as typed by tests/test_readme.py, in a small project folder whose
cells/ holds inv_1, buf_4, htbl_y2, tap_2 and the fills, and exits 0 there. Long steps print
progress to stderr, at least every 30 s (which cell, which arc, how far: a step that runs silent
is named again with "still" every 20 s); `-q` (`evlas -q ...` or `evlas synth -q ...`) turns it
off. Results (the tables, "wrote ...") go to stdout. An output path that cannot be written (a
file where a folder is wanted, a path under a file, a folder where a file is wanted) stops the
command before it does anything, with one line naming the path and exit status 2
(`evlas: -o build/x: exists and is not a folder`). Files are written whole (a reader sees the old
file or the new one) with the mode your umask gives (0644 under umask 022).

The Python API has the same names: `fold(cell, template.max_w, template.min_w)` (evlas.fold), `euler_chains(pdn, pun,
template)` (evlas.euler), `place(cell, columns, template)` (evlas.place),
`route(placed, tracks)` (evlas.route), `write_mag(routed, out_dir)` (evlas.magwrite).
Synthesis is deterministic: the ordering search is bounded by a count of steps
(`--effort`), not by time, so a cell comes out the same on any machine. The brute-force minimum
(`evlas euler --minimum`, reports/euler.md) is bounded the same way, by a count of search nodes
(`--nodes`, default `euler.MINIMUM_NODES` = 30000); it is proven when the search finishes or an
order meets the search's lower bound, and tests/test_reports.py regenerates reports/euler.md
and compares it. Times depend on the machine: `make bench` prints them (synthesis per cell in
one process and on all cores, the minimum's nodes and time, the characterisation of the cells
`make test` regenerates), and no test asserts one. `make bench` pinned to two cores
(`taskset -c 0,1`; a 2.0 GHz Xeon, its six other cores busy with a test run), one process: the
simple cells at most 0.15 s each, dcvs_and2 1.3 s, htbl_th2..th6 4 to 6 s, dcvs_maj3 16 s,
dcvs_xor2 21 s, htbl_y0 42 s, dcvs_xor3 61 s, htbl_th7 68 s, htbl_th1 87 s; all 24 cells in
320 s in one process, 146 s in two; the brute-force minimum of every cell 10.5 s.
Bad input stops with the file and line (`evlas: cells/x.spice:4: device MN0: missing W`)
and writes nothing; a missing tool is named with how to install it.

## The d7t template

| | |
|---|---|
| row height | 2.38 um = 7 tracks of 0.34 um |
| SITE `d7t` | 0.46 um wide |
| rails | met1, 0.48 um wide, centred on the top (VPWR) and bottom (VGND) edges; li1 under them with an mcon every site |
| wells, implants | one nwell / implant edge at mid-height (1.19 um); n+ implant along VGND, p+ along VPWR in every cell |
| devices | `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um, drawn as Magic's standard-cell types (`scnmos`, `scpmos`: areaid.standardc) |
| rows | nfet diffusion 0.235..0.775 um (one finger at most 0.54 um), pfet 1.37..2.145 um (0.775 um) |
| gates | contacted poly pitch 0.42 um; a gate contact band at 1.05 um between the rows |
| pins | li1; every signal pin crosses a vertical site-grid track (x = 0.23 + k 0.46 um) |

Every number above comes from the rule table `evlas/rules.py`, where each rule carries
its SKY130 rule ID. An nfet narrower than 0.42 um is, as in the kit, named
`sky130_fd_pr__special_nfet_01v8` in netlists (Magic extracts standard-cell nfets that way).

## Tap cell and tap spacing

`evlas__tap_2` (cells/tap_2.spice) is two sites wide (0.92 um). It holds a p+ tap in the
p-well wired to VGND and an n+ tap in the n-well wired to VPWR, each on li1 to its rail.
It is two sites, not one, because of the implants: every evlas cell has n+ implant along the
VGND rail and p+ along VPWR, so that cells of mirrored rows meet implant-to-same-implant
across a shared rail however the taps of the two rows are staggered. The tap keeps those
bands and puts its taps in implant islands kept the implant spacing (nsd.2/psd.2, 0.38 um)
away from its neighbours' bands. The islands leave a tap 0.18 um tall, and the minimum
tap area (nsd.10b/psd.10b, 0.0701 um^2) then needs 0.39 um of width, and the contact with its
enclosure (licon.7) 0.41 um, more than one site leaves.

The threshold gates carry taps of their own as well (`*.EVLAS taps=ends`, evlas/taps.py): the
same two-site tap drawn at each end of the cell, so that their wells are tied to the rails
symmetrically at their own edges, whatever stands beside them; their wells have no VNB/VPB pin
(their nfet bulks are VGND, their pfet bulks VPWR, as in the kit's tap cell). See "The cells".

Latch-up rules LU.2/LU.3 want every n-diffusion within 15 um of a p-tap and every
p-diffusion within 15 um of an n-tap. **Maximum tap spacing: taps at most 60 sites
(27.6 um) apart, left edge to left edge, in every row**, which keeps every diffusion within
13.8 um of a tap. `tests/test_tap_spacing.py` proves it with Magic's full DRC: two mirrored
rows of inverters with taps 27.6 um apart have no LU errors, and the same rows with taps
34 um apart do.

## The cells

| cells | what |
|---|---|
| inv_1, inv_2, buf_2, buf_4 | inverters and buffers |
| tie | tie-high (HI) and tie-low (LO); no gate on a rail |
| tap_2, fill_1/2/4, decap_3 | well tap, fillers, decoupling |
| htbl_th1 .. htbl_th7 | the clocked differential latch-based threshold gate of the paper (../shared/reference, Section II, Fig. 1): 7 data inputs A0..A6, clock CLK, outputs Y, Y_N; Y = 1 when at least T inputs are 1 |
| htbl_y0, htbl_y1, htbl_y2 | the AND-OR gates of the 7/3 counter's Boolean stage (Section IV, Eq. 4), built as Fig. 2b (htbl_y2, Y2 = T4, is an inverter of T4_N); inputs named for the threshold outputs they take (T2, T4_N, T6 ...) |
| dcvs_and2, dcvs_xor2, dcvs_xor3, dcvs_maj3 | static DCVS gates, dual-rail in and out |

Each cell's CDL starts with a comment that gives its function and sizing. The threshold
gates share one topology and differ only in how the threshold bank's gates are tied (T-1
units on VPWR, the rest on VGND). They are StrongARM-style comparators: one
clocked tail (MNF) under both banks, the banks' common source VS, the bank nets NT/ND and
the outputs Y/Y_N precharged to VPWR while CLK is low. When CLK rises the banks steer the
tail current and integrate their difference on NT/ND before the latch fires; a clocked foot
in series with each side instead divides the half-unit step by the foot's resistance (at
T = 7, ss, pre-layout: dV at s = 6 / 7 of -0.038 / +0.034 V before, -0.173 / +0.103 V now).
`python3 -m evlas.sim margin` writes reports/margin.md.

A comparator decides on the difference between its two sides, so the threshold gates are
laid out as two mirror-image halves. The CDL names the matched nets
(`*.EVLAS mirror=Y:Y_N,NT:ND`); `evlas/mirror.py` orders the left half and draws the right
half as its image, device for partner device. The bank is laid as a chain of two-finger units
(each data input's two fingers share the VS contact under their one gate contact), the two
fingers of the tail go one to each half, and the latch stands in the two centre columns
(`mirror.mirror_orderings` lists the orderings best first; synthesis routes the first that
routes). The bank nets and the latch drains are reached from above the gate contacts
(`*.EVLAS rise=NT,ND,Y,Y_N`): every gate contact keeps the li1 spacing from their contacts
(evlas/place.py). The router draws NT/ND as images of each other and the clock as its own
image. The cross-coupled Y/Y_N cannot be images (they cross), and whatever one of them sees
more of than its partner (a switching net's edge, capacitance, resistance) the comparator
reads as signal: 0.04 fF of clock coupling moves a seven-input gate's decision by more than
its half-unit step. So the pair crosses in poly, under everything (`place.latch_bands`):
each latch gate's poly runs from its column across the centre, under the other net's drain
contact, to a pad beside its own net's drain contact, the two runs one above the other
between the rows; `evlas/crossing.py` joins each drain to its pad in li1, and a keep-out
between the drains lets no other net pass but the banks' common source underneath. No
metal of the pair crosses the centre; the two nets are images but for the height of their
pad. The gates tied high along the threshold bank share one poly band; its pad stands in
the middle of the band (a pad at one end put 0.4 to 1 kOhm of poly between the supply and
the far gates, and the banks' common source, falling, couples into the gates through it:
that slowed the threshold bank and decided s = 6 as 7 in htbl_th7).
An always-off dummy nfet on NT (MNX) gives NT the same 14 fingers
of junction as ND. Where two devices that share a net stand a diffusion break or more apart,
each keeps its own contact and li1 joins them (evlas/place.py), so no net carries a long
strip of junction.

Each threshold gate ties its own wells at both ends (taps=ends, 4 sites). A comparator's two
halves must see the same body, and the p-well under the banks is a resistive sheet (Magic
extracts 4.4 kOhm/sq, about 1.3 kOhm a device pitch). Tied only from outside, by tap cells that
may stand up to 60 sites apart and nearer on one side, the tail's edge bounced the two banks'
bodies unequally: htbl_th7 extracted alone (its p-well driven from one corner) had an offset of
1.2 units toward the threshold side (measured by the extra data-side width at which s = 7
flips) and decided s = 7 as 6 with any CLK edge slower than 53 ps; between a tap at its left
edge and one 16 sites off its right edge (a legal row), 0.77 units; between two taps, 0.29.
With its own taps, extracted alone: 0.26 to 0.37 units at tt and ss with 122 ps and 650 ps
edges, and every gate decides right with CLK edges from 53 ps to 1.5 ns.

## The checks (`evlas check`, and `make test`)

Each cell is checked in three placements: between two tap cells; twice, the upper row
mirrored so that the two share a rail; and in one abutment array of the whole library in
which every cell stands beside itself and beside every other cell in both orders (an Euler
circuit of the complete directed graph), cut into rows of at most 40 um of cells that start
and end with a tap, each with a mirrored row of fill and taps beneath it that shares its rail. On each: Magic `drc(full)` and the kit's KLayout deck
`sky130A_mr.drc` (feol, beol, offgrid) on the GDS that Magic writes, zero errors. netgen
LVS compares Magic's extraction of the cell with a netlist written from the hand CDL (never
from the layout) and passes only on a unique match with no property errors and equal pins
(its exit status is 0 either way, so the report is parsed). Cells without transistors (tap,
fill) have nothing for netgen to compare: their extracted pins must equal the CDL's, in
order, and they must extract no device.

No check passes on what it could not read. Before Magic runs, every .mag file the session
will read (the cells and, through their `use` lines, every subcell) is read line by line
(evlas/magfile.py): an empty file, a technology other than sky130A, a line of a kind it does
not know, a rect of three numbers, a file cut before `<< end >>`, a cell without geometry or a
missing subcell stops the check with the file, the line and the fault; the Magic decks then
refuse a cell whose technology, bounding box or read messages are wrong (evlas/decks/common.tcl).
The KLayout driver reads the GDS's records and the report database strictly (a missing top
cell, a cut file, an undeclared category), the netgen driver needs every key of the report's
JSON and its `Final result` line, and a cell's check needs a Magic and a KLayout result in each
of its three placements and an LVS verdict. Each parallel Magic run has a run folder of its
own (`<work>/run/<session>/`); its outputs are moved to where the next step reads them.
tests/test_tool_inputs.py and tests/test_lvs.py give each broken input its case.

### What LVS compares

A cell's LVS verdict (evlas/check.py, `Lvs`) has three terms, and each must hold:

- **netgen**, with the kit's setup: a unique match, no property errors, the same pins. netgen
  compares W and L as 2 |a - b| / (a + b) against the setup's tolerance of 0.01: a device
  more than 1.00503 % wider or 0.99502 % narrower than its CDL device fails. Before it compares W, netgen adds up the W
  of parallel devices (`parallel {w add}`), so one of n equal parallel devices can be off by
  nearly n % and still pass. In htbl_th4, the half-weight
  device MNH (0.36 um) is parallel to the six on fingers of the threshold bank (NT VPWR VS
  VGND). Written 6.9 % wide (0.38484 um) in the reference netlist, it passes netgen: the
  summed W are 2.52 and 2.54484 um, 0.98 % apart.
- **ports**: the extracted .subckt lists the ports in the CDL's order. netgen matches pins by
  name ("Cell pin lists are equivalent"), so it passes any swap on the .subckt line (A and Y
  of inv_1, VGND and VPWR). A bench that instantiates the cell by position would then cross
  two pins.
- **devices** (evlas/devices.py): each CDL device is compared with its own fingers in the
  extraction, before anything is merged. Devices are grouped by model, gate, drain/source and
  bulk; port nets keep their names, and every other net counts only as internal. Within a
  group, each CDL device must own fingers of one W and L whose summed W, and whose L, are
  within the setup's tolerance, and every finger must belong to exactly one device. MNH at
  6.9 % wide fails this term, and only this term.

tests/test_lvs.py checks this on every cell of cells/ in every run. It damages copies of the
reference netlist and compares them with the one extraction of the layout, rerunning only
netgen. The damaged device is the first one in the netlist with no parallel twin. Its W, and
separately its L, is set 1.001 times the tolerance away in netgen's measure (for example
0.54 -> 0.54543259 um), which must fail, and 0.999 times (0.545421681 um), which must pass.
The first and last ports are also swapped, which must fail. What each damage meets (tests/test_lvs.py):

- For all 20 cells with devices, W or L past the tolerance is caught by netgen and devices,
  and W or L inside it passes.
- For all 24 cells, the port swap is caught by ports alone.

The damaged copies rerun only netgen and the two other terms: tests/test_lvs.py took 5.0 s in
the CI run of 804c2d7 on two cores, after the checks' fixture (194 s) that they share.

## Simulation

The transistor models are the project's own reading of the kit: evlas/models.py writes, in
each run folder, a FET-only library from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
with the kit's section names (tt, ss, ff and the mismatch sections tt_mm, ss_mm): each section's
`.param` lines and its includes of the FET parameters and models, and from the corner file the
models of the standard cells' narrow nfets (special_nfet_01v8); the bipolar, diode, resistor,
capacitor and legacy models are left out, which makes an ngspice run load in a fraction of
the time. Nothing is read from beside the clone, and there is no fall-back: a missing kit file
stops the run naming it. tests/test_models.py shows the library gives the combined library's
drain currents at tt, ss and ff and, for a fixed seed, the same mismatch draws per instance
at tt_mm and ss_mm. A waveform file with a garbled or cut row stops a bench with the file and
line (evlas/sim.py read_wrdata); an error line or no answer from the characteriser's ngspice
session stops it naming its log.

`evlas/sim.py` runs ngspice (the kit's FET models, corners tt = 1.80 V 25 C, ss = 1.60 V 100 C)
on a cell's netlist: every input vector in one transient, compared with the behavioural
model in `evlas/behaviour.py`, with the outputs loaded by the next stage's inputs; and the
threshold gates' margin at s = T-1 and s = T. `tests/test_sim.py` runs it on the netlists
written from the hand CDL, `tests/test_extracted.py` on Magic's extraction with parasitics of
the synthesised layouts. The known layout faults are rows of UNMET.md, each naming the tests
that show it (th7-margin-ss, th7-swing-ss, xor3-tt, xor3-ss, maj3-ss, the *-counter-loads rows). After
extraction, htbl_th1..th7 pass all 128 vectors at tt and ss, and th1..th6 the margin test
(reports/extracted.md). htbl_th7 decides every vector right at tt and ss, but at ss its
slowest 1 is at 1.509 V at the sample (94 % of VDD, 0.8 ns after CLK), and in the margin test
(the seven inputs rising 150 ps before CLK) s = 7 decides as 6: ND's met1 runs over the data
inputs' gate pads (0.6 fF extracted), NT's image over the static VPWR band, and the inputs'
edge kicks ND just before the decision. Without that coupling in the extracted netlist, or with
the inputs 1 ns before CLK, s = 7 is right. A router cost that keeps matched nets off switching
poly removed the overlap but moved the other gates' offsets the other way (htbl_th6 then failed
at tt), so it is not in; the next step is a bank whose two nets see the same neighbours.
What sets th7's offset, measured on its extraction as the data-side width at which s = 7
flips (first decision after precharge, 122 ps CLK edge, ss; 0.29 units in all): equalising the
clock's coupling to NT and ND (its pin stub runs 2.5 um along the data side, CLK-ND 0.284 fF
against CLK-NT 0.193 fF) takes off 0.17 units, Y_N's extra 0.078 fF to VPWR (the crossing's
upper pad) 0.11, ND's extra 0.15 fF in all 0.14; all three together leave none. In the margin
test the inputs' edge adds a kick on ND on top; with the inputs 1 ns before CLK s = 7 is right
(ss), with 300 ps it is not. The gates are also sensitive to which inputs are 1 (th4..th6:
0.03 V between the lowest- and highest-numbered placements at ss): that is the p-well between
the end taps (shorted in the extraction, the two placements give the same dV).

**Known design fault, not yet fixed: the threshold gates' outputs are the latch nodes.** The
tests load Y and Y_N alike (two htbl_y* inputs each), but in the 7/3 counter they are not:
htbl_th7's Y_N drives htbl_y0's T7_N input and its Y drives nothing. On the extracted htbl_th7,
2 fF more on Y_N than on Y (about one y0 input) moves the offset beyond 2 units (s = 7 is
decided as 6 even with 1.5 extra units on the data side), and 2 fF on Y moves it the other way
beyond 0.5 units. The cure is an output buffer per rail, so that the latch nodes see the same
load whatever Y and Y_N drive: with two inverters a rail (the outputs still precharged high),
pre-layout htbl_th7 decides right with the 2 fF on one side, and resolves faster (363 ps
against 467 ps at ss). Its layout routes only wide so far: with the buffers beside the latch
none of the first 14 mirrored orderings routes on li1 and met1 (43 to 45 sites before the
taps); with the buffers at the outer ends of the halves (order `X XB [bank] CLK CLK X_N | X CLK
CLK [bank] XB_N X_N`) one routes after spreading, at 53 + 4 sites against 42 + 4, LVS-clean
and, once the latch's pad bands were kept to its own columns (evlas/place.py), with 0 Magic DRC
errors. Extracted, that layout decides s = 7 right at tt and ss even with half a unit moved to
the threshold side (its offset is 0.29 units toward that side now), the same with 2 fF more on
Y_N, and decides the margin test right at s = 6 and 7 (resolving in 855 ps at ss: the latch
nodes run the length of each half). Until a narrower one routes, the threshold gates are right
only with loads matched on Y and Y_N.

htbl_y0 (pfets 0.75 um, 14 sites) and dcvs_xor2 (bottom nfets two fingers of 0.54 um, 16
sites) were widened until a 1 reaches 95 % of VDD 0.8 ns after the inputs at ss after
extraction (at 0.42 um pfets y0 reached 88 %, xor2 with 0.54 um nfets 93 %): the rising side
charges its internal nodes and about 3 fF of wiring through one pfet (y0: a series pair) once
the falling side has won. dcvs_maj3 passes the same way only at 29 sites (nfets 1.08 um, pfets
0.55 um) and stays at 16 sites with its fault; dcvs_xor3's three-high tree loses the ratioed
fight at ss (its 14-site ordering does not route with li1 and met1, so it is drawn in 23
sites with long wires) and stays a known fault.

## Views

`make lef lib verilog datasheet` writes the library views of the cells listed in
`lib/evlas_d7t.cells` (the cells whose characterisation is complete): the cell LEF from
Magic's `lef write` and a technology LEF with the d7t SITE (`evlas/lef.py`), NLDM Liberty
at tt_025C_1v80 and ss_100C_1v60 from one ngspice session per corner on the extracted
netlists (`evlas/char.py`, `evlas/liberty.py`), Verilog models with specify blocks
(`evlas/verilog.py`) and a datasheet per cell in docs/cells/ (`evlas/datasheet.py`; the
layout pictures are built into build/, not committed). The tech LEF is named as the kit names
its own (`sky130_fd_sc_hd__nom.tlef`): OpenROAD names a library after its file's stem, and two
files of one stem (`evlas_d7t.tlef`, `evlas_d7t.lef`) made it refuse the second ("library
(evlas_d7t) already exists") and load no cell; tests/test_views.py reads the committed pair
with OpenROAD and counts the masters.

`evlas char` runs one ngspice session per corner, corners in parallel; in it each cell's
arc deck (and a clocked cell's constraint deck) is loaded, run and freed in turn (all cells
in one transient ran out of 16 GB). For the DCVS gates the arcs start from the true rail,
with the complement switching the other way at the same time; the AND-OR gates switch only
between threshold codes; a threshold gate gets CLK->Y and CLK->Y_N arcs (evaluation on the
rising edge, precharge on the falling edge) and 2x2 setup and hold tables for each data
input, each point found by bisection.

The library's 15 cells take 1252 s (tt) and 1351 s (ss) of ngspice in `make bench` on two cores
(taskset, the six others busy), the corners in parallel, 1357 s in all; lib/evlas_d7t.lef is 32 KB, each .lib
168 to 169 KB. Each delay and transition is measured from the first crossing inside its own window, so
that a bistable DCVS output settling from the other state at the start of the run is not taken
for an edge (dcvs_xor2 at ss, 10 ps, 0.5 fF gave a transition of -18 ns before).

Every ngspice run has one thread (`set num_threads=1` in the .spiceinit of its run folder), and
the runs are parallel by process, as many as the cores the process may use
(`os.sched_getaffinity`, as `nproc` reports). ngspice's default of two OpenMP threads a run was
what made the characterisation slow: the cells `make test` regenerated then (the ten simple ones,
htbl_y1 and htbl_y2) took 363 s (tt) and 366 s (ss) on two cores with it, 72 s and 76 s with one
thread, and the same Liberty to the last digit (on the faster machine of that run). Per cell
and corner in the `make bench` run above (its progress lines): the simple cells 0.4 to 43 s
(buf_4 the slowest), htbl_y0 522 to 570 s, htbl_y1 88 to 102 s, htbl_y2 5 to 7 s, dcvs_and2
140 to 144 s, dcvs_xor2 410 to 438 s; htbl_y1 alone on an idle machine takes 70 s a corner. So
`make test` now regenerates and compares the
Liberty of every cell of the library (tests/test_views.py, the `fresh` fixture): the committed
files equal the regenerated ones but for the date line. Every logic cell of the library has one
arc re-simulated by an independent bench within 10 % of its table. lib/ holds the 10 simple
cells, htbl_y0..y2, dcvs_and2 and dcvs_xor2; dcvs_xor3 and dcvs_maj3 wait for their faults at ss,
the threshold gates for th7's margin and their output loads (UNMET.md). `make bench` prints the
characterisation time per corner; no test asserts a time.

The threshold gates are not in the library yet. Their characterisation stopped at htbl_th5,
which decided s = T wrong with slow CLK edges; since they carry their own taps (see "The
cells") every gate decides right with edges from 53 ps to 1.5 ns, and tests/test_extracted.py
checks each with the library's typical 0.122 ns clock edge and 5 fF loads at tt and ss.

## The routed block (`make block`, in progress)

A 48-input population counter of 7/3 counters (evlas/block.py writes it as structural
Verilog), placed and routed by OpenROAD-flow-scripts on the project's own platform
platform/evlas_d7t, then checked on its merged GDS: Magic drc(full), the kit's KLayout
deck, and netgen LVS of Magic's extraction against the routed netlist expanded with each
cell's hand CDL.

    X0..X47 --buf_2--+--> C0 ... C6  (level 1: 7/3 counters = htbl_th1..7 + htbl_y0/y1/y2,
    (C6.A6: tie LO)  |                clock CLK --buf_4--> clk1)
                     |      Y0 Y1 Y2 of each Ck (weights 1, 2, 4)
                     v
           D0 <- Y0 of C0..C6   D1 <- Y1 of C0..C6   D2 <- Y2 of C0..C6
           (level 2: three 7/3 counters; clk2 = clk1 delayed by two buf_2, because a
            counter's outputs are valid only while its clock is high)
                     |      Dj.Yi has weight 2^(i+j): columns 1, 2, 4, 8, 16
                     v
           static DCVS adder: dual rail by inv_1 / inv_2; half adders dcvs_xor2 + dcvs_and2,
           full adders dcvs_xor3 + dcvs_maj3  --buf_2--> S0..S5 (= number of ones, 0..48)

Every first-level counter is loaded by the second-level counters. The flow adds the tap
(evlas__tap_2, also the row end cap, at most 60 sites apart in every row: OpenROAD's
`tapcell -distance` is a checkerboard distance, so the platform asks for 13.8 um),
decap_3 (insert_decap, before routing), fill_1/2/4 (after routing) and a clock tree of
buf_2/buf_4, so the block uses all 24 cells and nothing of sky130_fd_sc_hd.

The platform: SITE d7t from lib/evlas_d7t__nom.tlef (the kit's layers and vias); tracks on the
0.34 um pitch (met1 y = 0.17 + k 0.34, seven per 2.38 um row; li1/met2 on the site grid);
met1 follow-pin rails 0.48 um wide, pitch 4.76 um, met4/met5 straps; routing met1..met5.
The cell LEF is written by Magic `lef write` and the cell GDS by Magic from build/mag into
build/block. Cells not yet characterised get a placeholder Liberty (pin functions, fixed
delays) for the flow only: it is not a characterisation.

Status: neither design routes yet (UNMET.md: block-smoke, block-popcount48, block-pin-access;
issue 18). `make block-smoke` and `make block` run `python3 -m evlas.block flow DESIGN build/mag
build/block/DESIGN` (evlas/block.py run_flow: the cell views, the netlist, ORFS to the merged GDS,
the tap check, the cells used, the checks), and `make test` runs the same flow in
tests/test_block.py::test_built_block, which fails on the stage where the flow stops and why.
`make block-smoke` (2 htbl_th1, 2 htbl_th7 and a tie on an 82.8 x 66.64 um die) stops in
global route (ORFS 5_1_grt), at the detailed router's pin access: DRT-0073, no access point on
A6 of htbl_th1 and htbl_th7; the command exits 1 naming that stage. `make block` (popcount48,
97.82 x 97.82 um) gets through floorplan, placement and CTS, then stops the same way: no access
point on htbl_th1 A6, htbl_th7 A6, dcvs_xor3 A and htbl_y0 T4.
Synthesis keeps one access point per signal pin clear of in-cell met1 (evlas/access.py: an
mcon with the kit's L1M1_PR met1 pad, on a site-grid track, reserved before routing), and
`make block-pinaccess`, evlas's own check, finds access on all 122 signal pins. OpenROAD
finds access per unique instance (master and orientation) and names only the first instance
of each, which is why it lists c0_th1 and c1_th1 but not c2_th1; moving or swapping those
instances changes nothing. Each of these pins is a 0.17 x 0.33 um li1 stub inside a ring
of another net's met1 (for th1 A6 the CLK net, 0.64 x 0.72 um inside). evlas's own check
(an mcon and an L1M1_PR pad legal there) passes; OpenROAD accepts the pin only when that
met1 is removed from the LEF, and not when the ring is widened by 0.1 um on any one side.
So the access rule in evlas/access.py is weaker than the detailed router's; the next step
is to find and add the missing condition (an up-via or an on-track met1 escape), which
changes the layouts of these cells.

## Layout of the repository

    cells/            hand-written CDL, one cell a file (*.PININFO directions, *.EVLAS class/sites/mirror/rise/taps)
    evlas/cli.py      the evlas command         evlas/synth.py   CDL to .mag, one cell: fold, order, place, route
    evlas/rules.py    the rule table and the d7t template
    evlas/cdl.py      the netlist reader          evlas/model.py   devices and cells
    evlas/geometry.py rectangles (database units)
    evlas/fold.py     folding                     evlas/euler.py   gate order, brute force
    evlas/place.py    x positions, device shapes  evlas/route.py   the maze router
    evlas/magwrite.py the .mag writer             evlas/check.py   the placements and checks
    evlas/taps.py     a cell's own end taps       evlas/files.py   output paths checked, files written whole
    evlas/magic.py, netgen.py, klayout.py, tools.py   tool drivers; decks/ their scripts (Tcl, render_png.py)
    evlas/magfile.py  strict reading of .mag files  evlas/devices.py LVS terms beyond netgen: each device, port order
    evlas/models.py   the FET-only model library written from the kit at run time
    evlas/spice.py    netlists from the CDL       evlas/reports.py reports/euler.md, area.md, extracted.md
    evlas/mirror.py   mirror-image halves         evlas/access.py  pin access points
    evlas/crossing.py a latch's cross-coupled pair, drawn by construction
    evlas/sim.py, behaviour.py   vector and margin benches (reports/margin.md), behavioural models
    evlas/char.py, constraints.py, liberty.py, lef.py, verilog.py, datasheet.py, views.py   the views
    evlas/benches/    ngspice deck templates and the .spiceinit of every run
    evlas/block.py    the routed block: netlist, placeholder Liberty, the flow, checks
    evlas/orfs.py     OpenROAD-flow-scripts runs and why they stopped   evlas/sta.py  OpenSTA and OpenROAD logs read strictly
    evlas/progress.py progress lines on stderr    evlas/bench.py   wall-clock times and search counts (make bench)
    Makefile, pyproject.toml, .ci/run   the build, the package, CI (`make test`)
    scripts/deps.sh   the install; scripts/test.py `make test`: stage times, the count, UNMET.md
    UNMET.md          what is not met (tests/unmet.py reads it)
    lib/              the library's views (LEF, Liberty, Verilog) and its cell list evlas_d7t.cells
    docs/cells/       a datasheet per library cell
    platform/         the ORFS platform evlas_d7t and the block's design config; mk/block.mk
    reports/          euler.md, area.md, check.md, margin.md, extracted.md (short, generated)
    tests/            tests; tests/cases/ inputs written for them

Build products (`build/`: .mag, GDS, extraction, DRC databases) are never committed.
