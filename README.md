# Erhyst

Erhyst is a library of static NULL Convention Logic threshold gates with hysteresis for IHP SG13G2. Each gate is drawn by the project's own PCells in klayout.db, sits in the kit's 3.78 um rows on the 0.48 um CoreSite, and abuts the kit's sg13g2_stdcell cells. Every gate comes in the two static styles of the reference paper (CMOS Implementation of Static Threshold Gates with Hysteresis: A New Approach, Sections III and IV): separate set, reset, hold1 and hold0 networks, or one composite pull-down and its dual.

The central cells TH22, TH23, TH23w2 and TH22n are drawn in both styles at drive X1.

| Cell | Function | Width | Area | Transistors | Kit composition | Its width and area |
|---|---|---|---|---|---|---|
| erhyst_th22_separate_1 | Z = AB + Z(A + B) | 5.76 um | 21.773 um2 | 14 | sg13g2_o21ai_1, 2 x sg13g2_nand2_1 | 6.24 um, 23.587 um2 |
| erhyst_th22_composite_1 | Z = AB + Z(A + B) | 5.76 um | 21.773 um2 | 14 | | |
| erhyst_th22n_separate_1 | Z = RST'(AB + Z(A + B)) | 5.76 um | 21.773 um2 | 16 | sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_a21oi_1 | 6.72 um, 25.402 um2 |
| erhyst_th22n_composite_1 | Z = RST'(AB + Z(A + B)) | 5.76 um | 21.773 um2 | 16 | | |
| erhyst_th23_separate_1 | Z = AB + AC + BC + Z(A + B + C) | 7.68 um | 29.030 um2 | 21 | 2 x sg13g2_nor2_1, sg13g2_a22oi_1, sg13g2_o21ai_1 | 9.12 um, 34.436 um2 |
| erhyst_th23_composite_1 | Z = AB + AC + BC + Z(A + B + C) | 7.20 um | 27.216 um2 | 20 | | |
| erhyst_th23w2_separate_1 | Z = A + BC + Z(A + B + C) | 6.24 um | 23.587 um2 | 17 | sg13g2_o21ai_1, sg13g2_a21oi_1, sg13g2_nand2_1 | 6.72 um, 25.402 um2 |
| erhyst_th23w2_composite_1 | Z = A + BC + Z(A + B + C) | 6.24 um | 23.587 um2 | 16 | | |

Widths and areas of the cells are the figures `CELL.area_um2` of `signoff run signoff/erhyst.toml` on 2026-12-22, and the transistor counts are those of the schematics in cells/. A kit composition computes the gate's next state from the inputs and Z with sg13g2_stdcell cells, and its output is wired back to its Z input. Yosys and ABC mapped each next-state function onto the kit's typical Liberty for least area. For TH22 and TH23w2 their result is the one in the table. For TH22n ABC gave sg13g2_a21oi_1, sg13g2_nor2_1 and sg13g2_nor3_1 of the same area, and the table gives the TH22 composition with an a21oi as its last gate, which RST clears. For TH23 ABC gave sg13g2_and2_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_nor3_1 and sg13g2_o21ai_1 (41.731 um2), and the table gives a smaller composition factored by hand as (A + B)(C + Z) + AB + CZ. `make compositions` proves each composition of doc/kit/compositions.v equal to its function with Yosys and prints the areas above. Every Erhyst cell is smaller than its kit composition, by 8 % (TH22), 14 % (TH22n), 16 % and 21 % (TH23) and 7 % (TH23w2).

## Commands

You need the tools that the project calls: `signoff` (the sign-off command of this machine, which runs the kit's KLayout DRC, Magic and netgen LVS, extraction and ngspice), KLayout's Python module, Magic, netgen, ngspice, Icarus Verilog, patch, OpenROAD with OpenSTA and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks for them, installs patch, time and Icarus from Debian where they are missing, and installs the Python environment (with cocotb) from requirements.txt.

| Command | What it does |
|---|---|
| `make` | writes build/gds/CELL.gds and build/gds/erhyst.gds from the PCells, build/lef/erhyst.lef from the GDS, build/extracted/CELL.spice through `signoff extract`, build/lib/erhyst_CORNER.lib from the characterisation of the extracted netlists, build/verilog/erhyst.v from the catalog and the committed typical Liberty, and routes the adder stage into build/block/ |
| `make test` | runs pytest, the reference model and UDP tests, the static check on the schematics and the extracted netlists, the short-phase case, the style study's checks, routes the adder stage, walks its routed and source netlists through every input word, times it in OpenSTA, runs `signoff run signoff/erhyst.toml` whole, reports its Monte Carlo samples, and prints signoff/pending |
| `make block` | places and routes the adder stage with one call of OpenROAD-flow-scripts in build/flow/, and copies 6_final.odb, .gds, .v and .spef to build/block/ |
| `make blocksim` | walks the routed netlist and the source netlist of the adder stage through all 512 input words in Icarus, and the planted carry swap, which must fail |
| `make timing` | times the routed adder stage in OpenSTA at both corners and writes build/block/timing.md (`make timing TIMING_REPORT=doc/adder_stage_timing.md` renews the committed report) |
| `make views` | copies the LEF and Liberty just built over views/lef/ and views/lib/, then writes the Verilog from the new typical Liberty into views/verilog/erhyst.v |
| `make benchmark` | times the characterisation of the drawn cells on this machine and extrapolates it to the whole library |
| `make short-phase` | runs the listed short-phase case of erhyst_th23w2_separate_1: its phases must be lost at 0.5 ns and kept at 1.1 times the shortest phase that the bench finds by bisection |
| `make static` | runs the switch-level static check on every schematic and every extracted netlist, then on each planted case of tests/cases/static/, each of which must fail |
| `make bench` | measures the set and reset delay and the cycle energy of the extracted TH22 cells, and the supply current of the extracted TH22n cells with RST high, at tt |
| `signoff run signoff/erhyst.toml --only spec` | runs the phase walk, the hold bench and the side-state bench of every drawn cell at both corners, and the hold bench at 200 mismatch samples, and judges their [[spec]] rows |
| `make montecarlo` | reports the 200 mismatch samples of each cell from the main run in build/signoff/erhyst, checks the spread of each threshold against its Pelgrom estimate, and writes build/study/montecarlo_table.rst (`make montecarlo MONTECARLO_TABLE=doc/montecarlo_table.rst` renews the committed table) |
| `make mismatch-spread` | simulates 20 mismatch samples of erhyst_th22_separate_1 into build/study/mc with `signoff sim` and runs the spread check on them, the command of the mismatch_removed fault |
| `make styles` | runs the style study: both styles of each drawn gate and its kit composition after extraction, through every order of arrival and leaving, at both corners, into build/study/styles/, and sets its figures beside those of the layouts before the redesign of the TH23 and TH23w2 networks (`make styles STYLE_TABLE=doc/style_study_table.rst REDESIGN_TABLE=doc/style_study_redesign.rst` renews the committed tables) |
| `make causes` | runs the worst reset order of each slow TH23 and TH23w2 cell once as extracted and once with each of a fixed list of netlist edits, and reports the change of the reset delay. Its edits name the devices of the layouts before the redesign of those networks, which the committed table (doc/style_study_causes.rst) describes, so on the redrawn cells it stops with an error |
| `make style-checks` | compares the style study's figures for one TH22 order with the phase walk, the typical Liberty and a hand estimate of the cycle energy |
| `make kit-extract` | runs `signoff extract` on the kit cells of the compositions and on sg13g2_inv_1, for the style study |
| `make compositions` | proves each kit composition of doc/kit/compositions.v equal to its gate's next-state function with Yosys, and prints its area |
| `make phases` | rewrites tests/cases/phases/GATE.txt from the catalog |
| `make pwl` | writes the PWL sources of every phase file to build/pwl/GATE.sp |

Each stage prints its time. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason, and CI accepts it while the library grows. CI fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

## Functions

erhyst/catalog.py describes the ten core gates apart from their transistors. Each gate has its data inputs, its set function as a sum of products, hold1 as the OR of its data inputs, and its reset kind. Threshold gates also carry their weights and threshold. THand0 and THxor0 have none, because no weights give AB + CD without also firing on AC. Every cell name (erhyst_GATE_STYLE_DRIVE, both styles and drives X1 and X2) and its characterisation grid come from the catalog too.

| Gate | Set function | Weights, threshold | Reset |
|---|---|---|---|
| TH22 | AB | 1 1, 2 | |
| TH23 | AB + AC + BC | 1 1 1, 2 | |
| TH23w2 | A + BC | 2 1 1, 2 | |
| TH22n | AB | 1 1, 2 | RST high forces Z low |
| TH33 | ABC | 1 1 1, 3 | |
| TH34w2 | AB + AC + AD + BCD | 2 1 1 1, 3 | |
| TH44 | ABCD | 1 1 1 1, 4 | |
| TH22d | AB | 1 1, 2 | RST high forces Z high |
| THand0 | AB + BC + AD | none | |
| THxor0 | AB + CD | none | |

The characterisation grid is fixed in the catalog, so every machine writes the same tables. Its ends and the nominal point (0.0966 ns, 23.4 fF at X1) are the kit's own index values, and so are most points between. The slew 1.6 ns and the two loads between 1 fF and the nominal load are the project's own. There delay and transition bend more sharply than STA's straight reading between the kit's points follows, and the kit's tables have no load between 1 fF and 23.4 fF. X2 has the same slews and twice the loads above 1 fF.

| Drive | Input slews (ns) | Loads (pF) |
|---|---|---|
| X1 | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.6, 2.5074 | 0.001, 0.004, 0.0122, 0.0234, 0.0648, 0.18, 0.3 |
| X2 | the same | 0.001, 0.008, 0.0244, 0.0468, 0.1296, 0.36, 0.6 |
| X2 | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 | 0.001, 0.0468, 0.1296, 0.36, 0.6 |

The reference model (erhyst/model.py) gives the next Z from the inputs, RST and the present Z, as Z = set + Z * hold1 with RST dominating. tests/test_model.py compares it with the catalog's weights for every vector and both states of every threshold gate, and with sums of products of its own for THand0 and THxor0.

### Verilog

views/verilog/erhyst.v holds one sequential UDP per gate and one module per cell, written by `python3 -m erhyst.views.verilog` from the catalog. Each table row gives the next state IQ, and Z is a buffer of IQ. Rows with an unknown input are written wherever the catalog decides the output anyway (for example A=0, B=x and IQ=0 stays 0 in TH22). The specify block of each characterised cell gives the rise and fall delay of each input at the nominal point of the typical Liberty (0.0966 ns input slew and 0.0234 pF load for X1). signoff's logic check simulates the eight drawn cells against these modules.

### Phase sequences

tests/cases/phases/GATE.txt walks a gate from NULL through every input subset below the threshold to DATA, and back through every non-empty subset to NULL. The walk follows as few chains of single-input steps as cover every subset, so a 4-input gate takes six NULL-DATA-NULL cycles (49 steps). TH22n and TH22d start with RST asserted and assert and release it once in each phase of every cycle. Each line gives the phase, the inputs and the expected Z:

    gate TH22
    columns A B Z
    null          0 0  0
    partial_data  1 0  0
    data          1 1  1

The files are written by `make phases` and committed. `python3 -m erhyst.phases pwl FILE... --out DIR` turns them into PWL sources for the SPICE benches, one phase step every 2 ns with 50 ps edges by default, with the high level given as the parameter `vdd`. A garbled line, an unknown gate or a missing file stops the reader with the file and line named.

The UDP test (tests/udp/, run by tests/test_udp.py) drives all 40 cell modules in Icarus through cocotb. Each cell runs through its phase file and then 2,000 random legal steps with a fixed seed per cell. A data input only rises while the walk heads for DATA and only falls while it heads for NULL, and RST changes alone. Z is compared with the reference model after every step. Its planted case, tests/cases/udp/th23w2_row_flipped.patch, flips the TH23w2 row A=1, C=0 to Z=0 in a copy of the Verilog, and the test fails there.

## Characterisation

`python3 -m erhyst.characterise` simulates each drawn cell in ngspice on the netlist that `signoff extract` writes, at every corner of the specification. Every run has its own folder under build/characterise/CORNER/CELL/ with its own .spiceinit, which loads the OSDI models from `$PDK_ROOT/ihp-sg13g2` and sets one ngspice thread. The runs share as many workers as the process may use cores (`os.sched_getaffinity`).

Each data input has positive-unate arcs. A run starts at NULL, raises the side inputs, raises the input (Z rises), lowers the side inputs, and lowers the input (Z falls), once for each of the eight input slews in one transient. RST stays low in these runs. The RST arc of TH22n is negative-unate and that of TH22d positive-unate. Its run starts with RST asserted, raises the data inputs of a state where releasing RST moves Z, releases RST, moves the data inputs to a state where Z holds, asserts RST and lowers the data inputs. Both sets of states come from the reference model: for TH22n Z rises only from A B = 11 and falls from 11, 10 or 01, and for TH22d Z falls only from 00 and rises from 00, 10 or 01. The seven loads run as seven transients in the same ngspice process, so the models load once. Where several side states let an input switch Z, each one runs over the whole grid. Delays are taken from 50 % of the input to 50 % of Z, and slews from 20 % to 80 %, as in the kit's Liberty. The input edge is a straight ramp whose 20 % to 80 % time is the table's slew. Runs use Gear integration with reltol=1e-4, which stays within 0.8 % of a run at a 2 ps step on the TH22 tables.

An input whose Z rise and Z fall each come from one side state has one arc without a `when`, as in TH22. Otherwise each side state has an arc of its own with the state as its `when`, and that arc holds the delay and transition tables of each Z direction that the state moves, all from that state's own runs. A of TH23 has three: `B&!C` and `!B&C` with cell_rise and rise_transition, and `!B&!C` with cell_fall and fall_transition. RST of TH22n has `A&B` with all four tables, since Z rises from 11 and falls from 11, and `A&!B` and `!A&B` with the fall tables. A data arc of a gate with a reset adds `!RST` to its `when`. So no table mixes side states, and STA reads between the points of one state. OpenSTA takes the largest delay over the arcs from one input and, apart from it, the largest transition, so that the transition it passes on is the longest of the states, not that of the state with the longest delay. A run of OpenSTA (`report_checks` and `report_dcalc`) on one instance of erhyst_th23_separate_1 with the typical Liberty of commit 02aba9c, at 1.263 ns and 1 fF, shows this: A rises in 325.3 ps and 70.5 ps with C high, and in 324.6 ps and 77.1 ps with B high, and the path reports 325.3 ps and 77.1 ps. At the grid points the longest transition exceeds that of the slowest state by up to 28 % (A of erhyst_th23_composite_1 at 2.5074 ns and 1 fF, typ, 117.5 ps against 91.6 ps, in build/characterise of `.ci/run` at commit 02aba9c). Where one state has several runs, each point keeps the run with the longest delay, with its own transition: a data input falls with every other input low in each of its runs, and the release of RST is timed before each hold state. The internal energy and the input charge of each point and Z direction are those of the state with the longest delay there.

The slowest state changes across the grid. With a slow input ramp, Z switches at the input level where the pull-down of ZB overcomes its pull-up. A of TH23w2 alone from NULL fights the whole pull-up, and A of TH23 composite with C high a stronger one than with B high. In erhyst_th23w2_separate_1 at typ_1p20V_25C, A rises 174.6 ps after its input with B high and 165.5 ps from NULL at the nominal point, but 327.0 ps with B high and 397.1 ps from NULL at 2.5074 ns and 1 fF. A of erhyst_th23_composite_1 rises there in 562.6 ps with C high and 487.4 ps with B high, while B high is its slowest state at the nominal point (243.8 ps against 231.4 ps). These are each state's own delays in the record of the characteriser at commit 5424c23; build/characterise/CORNER/CELL.json keeps the points of every state.

signoff runs the side-state bench, `python3 -m erhyst.bench.side_states CELL`, for each drawn cell at both corners, and its row side_CELL_entries_off in signoff/erhyst.toml must be 0. The bench simulates every side state of every data and RST arc at all 56 points, on signoff's extracted netlist with signoff's model lines. It judges each table of cell_rise, cell_fall, rise_transition and fall_transition against the slowest state that its arc allows, by its `when` or, where it has none, every state: the state's delay, and its own output transition. It counts the entries more than 5 % or 2 ps from these. Its stimulus and measurement are the characteriser's, so it checks which state each entry holds and that the tables are written from it. It fails where a state is allowed by no arc. signoff's arcs check simulates the measurement again, at one point of each table, and reads each `when` (arcs such as `A-Z@B&!C`). In the signoff run of `.ci/run` at commit 6da3779 none of the 6,496 entries a corner is off, and each lies within 0.1 ps of the bench's value.

A table must hold the same 5 % or 2 ps between its points, where STA reads it by bilinear interpolation. With `--between` the same bench simulates every side state at the middle of each slew and load interval of the grid and at fixed points off the middles, crossed with them: 0.2, 0.75 and 1.9 ns, and 10 fF at X1 (20 fF at X2). At X1 that is 10 slews by 7 loads. It reads each table there as STA does, and counts the delays and the transitions more than 5 % or 2 ps from the slowest state that the arc allows. signoff runs it for each drawn cell at both corners; its rows between_CELL_transitions_off and between_CELL_delays_off in signoff/erhyst.toml must be 0. In the signoff run of `.ci/run` at commit 6da3779 none of the 4,060 delays and none of the 4,060 transitions a corner is off. The delays read at most 3.0 % below ngspice (B of erhyst_th22_separate_1 rising at 0.9519 ns and 2.5 fF, typ_1p20V_25C, 168.4 ps against 173.6 ps) and at most 1.0 % above. The transitions read at most 2.3 % above (A of erhyst_th23w2_separate_1 when `B&!C` rising at 1.9 ns and 44.1 fF, typ_1p20V_25C, 222.8 ps against 217.8 ps) and 1.8 % below. The bench does not simulate other points between the grid points, where a table could read further off.

Internal energy is the supply energy of each edge, less leakage and, on a rising Z, the load's C V^2. Pin capacitance is the charge drawn by the input during the edge over VDD, at the nominal point. Leakage is read after each reachable state has been held for 10 us, from all sources, in every state of the inputs and Z, and for a gate with a reset also in every data vector with RST high, reached from a start with RST asserted.

The Liberty cell uses a statetable over the data inputs with the internal node IQ, and Z has `state_function : "IQ"`. The statetable of a gate with a reset adds RST, low in every row of the data inputs, and one row in which RST high gives L (TH22n) or H (TH22d). A run that fails, prints no measurement, or prints one that cannot be parsed stops the characterisation with the cell, the arc and the log named.

The cells at the nominal point (0.0966 ns input slew, 0.0234 pF load), rise and fall delay of each input to Z, from views/lib as written by the characteriser at commit 5424c23 on 2026-12-23:

| Cell | Corner | A to Z | B to Z | C to Z | Input capacitance (A, B, C) | Leakage |
|---|---|---|---|---|---|---|
| erhyst_th22_separate_1 | typ_1p20V_25C | 165.5 / 204.9 ps | 157.1 / 208.0 ps | | 5.62, 5.60 fF | 150 pW |
| erhyst_th22_composite_1 | typ_1p20V_25C | 156.1 / 190.6 ps | 159.7 / 193.9 ps | | 4.19, 4.77 fF | 156 pW |
| erhyst_th22n_separate_1 | typ_1p20V_25C | 228.1 / 201.6 ps | 236.2 / 209.6 ps | | 3.87, 5.41 fF | 157 pW |
| erhyst_th22n_composite_1 | typ_1p20V_25C | 226.8 / 199.9 ps | 237.6 / 203.6 ps | | 3.09, 4.52 fF | 159 pW |
| erhyst_th23_separate_1 | typ_1p20V_25C | 208.4 / 213.9 ps | 215.2 / 219.7 ps | 211.2 / 214.7 ps | 5.44, 6.47, 7.56 fF | 184 pW |
| erhyst_th23_composite_1 | typ_1p20V_25C | 243.8 / 234.1 ps | 239.3 / 238.4 ps | 223.6 / 228.8 ps | 7.09, 7.27, 4.12 fF | 190 pW |
| erhyst_th23w2_separate_1 | typ_1p20V_25C | 174.6 / 221.0 ps | 210.6 / 228.0 ps | 218.7 / 223.8 ps | 4.70, 5.35, 4.12 fF | 160 pW |
| erhyst_th23w2_composite_1 | typ_1p20V_25C | 166.2 / 191.9 ps | 204.4 / 203.2 ps | 205.6 / 208.3 ps | 2.88, 4.35, 5.73 fF | 169 pW |
| erhyst_th22_separate_1 | slow_1p08V_125C | 247.0 / 311.5 ps | 235.9 / 320.0 ps | | 5.45, 5.41 fF | 685 pW |
| erhyst_th22_composite_1 | slow_1p08V_125C | 230.7 / 288.4 ps | 238.5 / 297.8 ps | | 4.03, 4.59 fF | 675 pW |
| erhyst_th22n_separate_1 | slow_1p08V_125C | 354.9 / 310.9 ps | 366.4 / 320.2 ps | | 3.73, 5.27 fF | 704 pW |
| erhyst_th22n_composite_1 | slow_1p08V_125C | 348.0 / 303.0 ps | 367.7 / 313.1 ps | | 2.98, 4.39 fF | 690 pW |
| erhyst_th23_separate_1 | slow_1p08V_125C | 315.1 / 326.9 ps | 326.1 / 339.8 ps | 323.4 / 338.3 ps | 5.30, 6.28, 7.31 fF | 707 pW |
| erhyst_th23_composite_1 | slow_1p08V_125C | 373.6 / 365.1 ps | 368.6 / 373.2 ps | 340.5 / 349.2 ps | 6.87, 7.01, 3.98 fF | 854 pW |
| erhyst_th23w2_separate_1 | slow_1p08V_125C | 255.9 / 339.0 ps | 319.6 / 359.6 ps | 335.0 / 346.6 ps | 4.55, 5.14, 3.99 fF | 697 pW |
| erhyst_th23w2_composite_1 | slow_1p08V_125C | 242.4 / 290.0 ps | 308.3 / 314.8 ps | 313.9 / 323.9 ps | 2.77, 4.19, 5.55 fF | 761 pW |

Leakage is the Liberty's cell_leakage_power, the mean over the reachable states. The composite cells of TH22 and TH23w2 are the fastest of their gates at this point, and the separate cell of TH23 the fastest of its. TH23 composite falls 14 ps to 20 ps later than the separate cell at tt, and its A and B inputs carry the second chain B'A' of its reset stack, 7.09 fF and 7.27 fF. TH22n rises 60 ps to 80 ps later than TH22 in both styles, because its set path runs through the reset cut as a third NMOS in series and has no second fingers, and it falls within 10 ps of it. The table below gives its RST arcs. RST rising has an arc for each hold state, and the table gives the slowest, which STA takes (A B = 10 in the separate cell and 01 in the composite one, at both corners). Z rises from A B = 11 alone, timed in the run of each hold state. Those runs differ by a few ps, most likely because each hold state leaves its own charge on inner nodes before the release; this was not probed. The slowest is kept: 291.5 ps in the separate cell at typ, where the run of the hold state 10 gives 288.7 ps (the value of the views of commit 4010035):

| Cell | Corner | RST falling to Z rising | RST rising to Z falling | RST capacitance |
|---|---|---|---|---|
| erhyst_th22n_separate_1 | typ_1p20V_25C | 291.5 ps | 330.7 ps | 1.59 fF |
| erhyst_th22n_composite_1 | typ_1p20V_25C | 296.5 ps | 334.0 ps | 1.52 fF |
| erhyst_th22n_separate_1 | slow_1p08V_125C | 452.7 ps | 522.5 ps | 1.55 fF |
| erhyst_th22n_composite_1 | slow_1p08V_125C | 458.0 ps | 524.1 ps | 1.48 fF |

The reset is slow on purpose: the reset pull-up and the RST inverter are 0.30 um wide, since they move only with RST, and a wider pull-up would load ZB on every data edge. signoff's arcs check simulates the tables again at one point each, and the pin capacitance, leakage and energy, and passes all eight cells at both corners (466 items in the run within `make test` at commit 1db5a9c, before the pulse widths; 545 of 546 with them in `.ci/run` at commit c8ab644, the one open item being the pulse width below; 673 of 674 with an arc for each side state in `.ci/run` at commit 02aba9c; 433 of 434 on the grid of 8 slews by 7 loads in `.ci/run` at commit 6da3779, of which 116 delay and 116 slew items).

### Shortest phase

A gate completes a phase only if the phase outlasts its loaded delay. A shorter phase is forgotten, or leaves Z part way between the rails, so every input carries `min_pulse_width` in the Liberty: the shortest DATA phase (a high pulse, or RST asserted) and the shortest NULL phase (a low pulse, or RST released) that the cell completes. Inside an NCL pipeline the handshake keeps every phase longer than that. You need the figure where a gate is driven from outside one, for example by a test pattern or an asynchronous input, and STA checks it there.

The characteriser measures it on the extracted netlist at both corners. For each input and sense it takes every held state from which the pulse moves Z, reached by input edges from NULL (or with RST asserted): a DATA pulse on A of TH22 starts from B high and Z low, and a NULL pulse on A from B low and Z high. Where the inputs return to a partial state after the pulse, Z must keep its new value. Where the pulse alone reaches the threshold (A of TH23w2, which has weight 2) or releases RST in DATA, Z turns back with the input, and the pulse must last until Z has reached its rail. The pulse has the nominal input slew (0.0966 ns) on both edges, and its width is taken at half swing. A pulse works when Z crosses VDD/2 at most 1 % later than after a pulse as long as the settling window (2 ns plus 12 ns per pF), comes within 10 % of its new rail, and, where the inputs return to a partial state, is still there at the end of the window. Ten bisection steps between zero and that long pulse find the shortest working width to 2.2 ps at 23.4 fF and 5.5 ps at 300 fF. The pulses of one load and one starting Z run together, each on its own instance, in one ngspice process in pipe mode (`ngspice -p`), so the models load once for the ten steps. These runs use signoff's tolerance, reltol=1e-3, which moved a delay by 0.2 ps of 1357 ps against reltol=1e-4 at half the time points.

The Liberty gives each input one `timing_type : min_pulse_width` group, `rise_constraint` for the high pulse and `fall_constraint` for the low pulse, indexed by the input slew (0.0966 ns) and by the load on Z (`related_out_total_output_net_capacitance`, 0.0234 pF and 0.3 pF). Each entry is the widest over the held states. The widest phase at each point over the data inputs, from views/lib as written by the characteriser at commit c8ab644 (the Liberty that `make test` rebuilt there is the same):

| Cell | Corner | DATA at 23.4 fF | NULL at 23.4 fF | DATA at 300 fF | NULL at 300 fF |
|---|---|---|---|---|---|
| erhyst_th22_separate_1 | typ_1p20V_25C | 143 ps (A) | 187 ps (B) | 733 ps (A) | 623 ps (B) |
| erhyst_th22_composite_1 | typ_1p20V_25C | 138 ps (B) | 180 ps (B) | 809 ps (A) | 705 ps (A) |
| erhyst_th22n_separate_1 | typ_1p20V_25C | 207 ps (A) | 192 ps (A) | 766 ps (A) | 651 ps (A) |
| erhyst_th22n_composite_1 | typ_1p20V_25C | 200 ps (A) | 183 ps (A) | 837 ps (A) | 689 ps (A) |
| erhyst_th23_separate_1 | typ_1p20V_25C | 196 ps (B) | 200 ps (B) | 853 ps (A) | 733 ps (A) |
| erhyst_th23_composite_1 | typ_1p20V_25C | 223 ps (A) | 218 ps (C) | 820 ps (A) | 640 ps (A) |
| erhyst_th23w2_separate_1 | typ_1p20V_25C | 198 ps (C) | 249 ps (A) | 1958 ps (A) | 1537 ps (A) |
| erhyst_th23w2_composite_1 | typ_1p20V_25C | 212 ps (A) | 227 ps (A) | 1980 ps (A) | 1515 ps (A) |
| erhyst_th22_separate_1 | slow_1p08V_125C | 185 ps (A) | 258 ps (B) | 1110 ps (A) | 1006 ps (B) |
| erhyst_th22_composite_1 | slow_1p08V_125C | 176 ps (B) | 249 ps (B) | 1258 ps (A) | 1143 ps (A) |
| erhyst_th22n_separate_1 | slow_1p08V_125C | 301 ps (A) | 272 ps (A) | 1154 ps (A) | 1039 ps (A) |
| erhyst_th22n_composite_1 | slow_1p08V_125C | 287 ps (A) | 252 ps (A) | 1291 ps (A) | 1110 ps (A) |
| erhyst_th23_separate_1 | slow_1p08V_125C | 270 ps (B) | 290 ps (B) | 1345 ps (A) | 1209 ps (A) |
| erhyst_th23_composite_1 | slow_1p08V_125C | 319 ps (A) | 305 ps (C) | 1269 ps (A) | 1028 ps (A) |
| erhyst_th23w2_separate_1 | slow_1p08V_125C | 294 ps (A) | 390 ps (A) | 3013 ps (A) | 2516 ps (A) |
| erhyst_th23w2_composite_1 | slow_1p08V_125C | 316 ps (A) | 354 ps (A) | 3035 ps (A) | 2477 ps (A) |

A phase on A of TH23w2 is the longest, about twice the delay at 300 fF, because A alone makes DATA and Z must reach its rail before A leaves. After every other pulse Z holds, and the input may leave before Z reaches VDD/2: the shortest pulse is 0.52 to 0.97 times the delay of the same state and load. RST of TH22n must stay asserted or released for these times:

| Cell | Corner | RST asserted at 23.4 fF | RST released at 23.4 fF | RST asserted at 300 fF | RST released at 300 fF |
|---|---|---|---|---|---|
| erhyst_th22n_separate_1 | typ_1p20V_25C | 281 ps | 258 ps | 1564 ps | 2018 ps |
| erhyst_th22n_composite_1 | typ_1p20V_25C | 305 ps | 274 ps | 1580 ps | 2029 ps |
| erhyst_th22n_separate_1 | slow_1p08V_125C | 461 ps | 412 ps | 2570 ps | 3128 ps |
| erhyst_th22n_composite_1 | slow_1p08V_125C | 499 ps | 434 ps | 2603 ps | 3134 ps |

At 300 fF both are the pulses that turn Z back: RST asserted while the data inputs are DATA, and RST released in DATA, after which Z must reach its rail before RST returns.

signoff's arcs check simulates each pulse width at 23.4 fF, the first column, from one held state. Of its 80 pulse items, 79 pass: the cell works at 1.05 times the table, and in the 37 items where 0.7 times the table is at least the input ramp of 161 ps, signoff also finds it disturbed there. For the other 42 it reports only the working width (`signoff run signoff/erhyst.toml --only liberty,arcs -v` on the views of commit c8ab644). It does not simulate the pulses after which Z turns back (the low pulse on A of TH23w2 and the release of RST of TH22n, as its note says), and it judges the high pulse on A of TH23w2 only from the held state B high, where the cell still works 30 % short of the table. That item of erhyst_th23w2_composite_1 at slow_1p08V_125C is a `tool:` row of signoff/pending. The project's bisection stands in for these, with two checks of its own. tests/test_pulse.py compares the NULL pulse on A of erhyst_th23w2_separate_1 at slow_1p08V_125C and 300 fF with a hand estimate from the same Liberty: the fall delay (1.362 ns) plus the time of a straight edge from 50 % to 10 % of VDD, 0.4 / 0.6 of the fall transition (1.514 ns), gives 2.371 ns against the 2.516 ns of the table. The case below runs a phase sequence at the bisected width.

The listed case tests/cases/short_phase/th23w2_separate_lost_null.toml drives erhyst_th23w2_separate_1 at slow_1p08V_125C with 100 fF on Z and 50 ps edges through NULL, A, NULL, A, NULL. `make short-phase` runs it with `python3 -m erhyst.bench.short_phase`. A phase is kept when Z comes within 10 % of its rail before the next phase turns it back. At 0.5 ns phases the first DATA reaches 0.539 of VDD and the first NULL only falls to 0.174 of VDD, so both are lost, and the case must lose a NULL. The bench then bisects the two pulses of its steps at the case's own load and edge (A high needs 1025.0 ps, A low 984.4 ps) and runs the phases again at 1.1 times the longer, 1127.5 ps, where none may be lost, and none is (run within `.ci/run` at commit c8ab644). The case stands in for a probe with random legal sequences, whose own sequence was not kept: its one-step DATA made a runt of 0.594 V, and this case's first DATA a runt of 0.582 V.

`make benchmark` at commit 6da3779 on 2026-12-24, run on 2 cores (`taskset -c 0,1`, the machine otherwise idle), characterised the eight drawn cells at both corners in 477.6 s (954.1 s of ngspice jobs: 9.60 s an arc job, which is one side state over the 56 points, 0.18 s a leakage state, 1.02 s a pulse trial of ten bisection steps). Extrapolated from these rates to all 40 cells of the catalog at two corners, it would take 57.6 minutes on 2 cores, against the budget of 15, so 42.6 minutes over. The 264 arc jobs of the catalog take 42.2 of those minutes, the 792 pulse trials 13.5 and the 644 leakage states 1.9. The rates of this machine vary: the pulse trials, which the grid does not change, took 0.77 s each at commit 56be4da, and at that rate the run would extrapolate to about 44 minutes. An arc job costs about the number of its edges, slews times loads, and the grid has 2.24 times the points of the 5 by 5 grid of commit fabaf54. Every edge of a run is followed by the same settling window, 10.5 ns at X1, sized for the largest load.

## Circuits

Both styles drive an internal node ZB and invert it to Z with an output stage of sg13g2_inv_1 strength (Wn 0.74 um, Wp 1.12 um). The set and reset transistors are sg13_lv_nmos 0.64 um and sg13_lv_pmos 1.06 um wide. The row has no room for wider ones, so where an edge was slower than the kit composition's, or where the set of TH22 lagged the composition's, a transistor has a second finger in a column of its own, with a transistor in one row only:

| Cell | Second fingers |
|---|---|
| erhyst_th22_separate_1 | a second set branch B, A from ZB to VSS, its A 0.30 um wide |
| erhyst_th22_composite_1 | A and B of the set path |
| erhyst_th23_separate_1 | C' at the VDD end of the reset stack |
| erhyst_th23_composite_1 | the chain B'A' at the VDD end of the reset stack, with its own middle node |
| erhyst_th23w2_separate_1 | B' at the VDD end of the reset stack |
| erhyst_th23w2_composite_1 | B' and the 1.06 um C' |

The style study (Style study of the drawn gates, section Redesign of the TH23 and TH23w2 networks) gives the figures that chose them, and what was tried and dropped. A transistor that conducts only while ZB already sits at the rail it connects to carries no switching current, so every hold1 and hold0 transistor and every Z-gated feedback transistor is 0.30 um wide, which is one contact high. All transistors are at L = 0.13 um. The schematics in cells/ are written as source, never generated from the layout.

| Gate | Style | Pull-down of ZB | Pull-up of ZB | Transistors |
|---|---|---|---|---|
| TH22 | separate | AB (two branches) in parallel with (A + B) in series with Z | A'B' in parallel with (A' + B') in series with Z' | 14 |
| TH22 | composite | A(B + Z) + BZ, the majority of A, B and Z | (A' + B'Z')(B' + Z') | 14 |
| TH22n | separate | as TH22, cut from VSS by RSTB | as TH22, and RSTB' to VDD | 16 |
| TH22n | composite | as TH22, cut from VSS by RSTB | as TH22, and RSTB' to VDD | 16 |
| TH23 | separate | A(B + C) + BC in parallel with (A + B + C) in series with Z | A'B'C' in parallel with Z' in series with A'(B' + C') + B'C' | 21 |
| TH23 | composite | (C + Z + AB)(A + B + CZ), two of A, B, C and Z | A'B'(C' + Z') + C'Z'(A' + B') | 20 |
| TH23w2 | separate | A + BC in parallel with (A + B + C) in series with Z | A'B'C' in parallel with Z' in series with A'(B' + C') | 17 |
| TH23w2 | composite | A + B(C + Z) + CZ | A'(B' + C'Z')(C' + Z') | 16 |

The derivation of the composite networks of TH22, TH23 and TH23w2, and the reset of TH22n in both styles, are in doc/composite_networks.rst.

Every gate is static. For every input vector and both values of Z, ZB conducts to exactly one rail, and for a gate with RST, for both values of RST too, with RST = 1 holding ZB at VDD alone for TH22n. `python3 -m erhyst.check.static NETLIST...` proves this at switch level, and `make static` runs it on each schematic and on each netlist that `signoff extract` writes. Its planted cases fail as they must: tests/cases/static/th22_no_hold1.cdl is TH22 with the A-gated hold1 transistor left out (ZB floats at A=1, B=0, Z=1), tests/cases/static/th23w2_no_weight2.cdl is TH23w2 with the weight-2 input A left out of the set network (ZB floats at A=1 and Z=0 whenever B and C are not both high), and tests/cases/static/th22n_no_reset_cut.cdl is TH22n separate without the series reset transistor in the pull-down (ZB is short at RST=1 wherever the set or hold1 network conducts). A netlist with an RST port must name a cell of the catalog with a reset, or the check stops with an error, since it takes the rail from the catalog.

### Reset

TH22n resets without a fight. RSTB, made from RST by a 0.30 um inverter, cuts the whole pull-down from VSS with a 0.64 um NMOS at its foot and pulls ZB to VDD with a 0.30 um PMOS, so RST high leaves no path from VDD to VSS for any A, B and Z. doc/composite_networks.rst gives the circuit and the column order of both layouts.

`make bench` also runs benches/th22n_reset_current.spice through `python3 -m erhyst.bench.reset_current` on each extracted TH22n netlist at tt, 1.2 V and 25 C. It holds each of the four A B vectors with RST high for 10 us, once with Z at 0 before RST rose (RST high from the start) and once with Z at 1 (RST released, Z set through DATA, RST asserted again, then the inputs moved), and averages the current from VDD over the last microsecond of each hold. Z must read within 2 % of 0 at the end of each hold and within 2 % of VDD before each reset.

| Cell | Largest current from VDD with RST high | At | Smallest |
|---|---|---|---|
| erhyst_th22n_separate_1 | 0.123 nA | A B = 00, Z was 1 | 0.098 nA |
| erhyst_th22n_composite_1 | 0.122 nA | A B = 00, Z was 0 | 0.103 nA |

The figures are from `make bench` on 2026-12-22. They are leakage only, where a reset by a sized fight drew 50 to 240 uA (design review, row R2).

A hand estimate of the largest state, A B = 00 with RST high, from the currents of 1 um unit transistors that the same deck measures at VDD (off NMOS 23.9 pA, off PMOS 42.0 pA, gate current of an on PMOS with its channel at VDD 15.6 pA, of an on NMOS with its gate at VDD 29.4 pA):

- Off transistors with VDD across them: the output PMOS (1.12 um) and the RST inverter PMOS (0.30 um), 1.42 um x 42.0 pA = 59.7 pA. The off NMOS of the pull-down stand three in series between ZB and VSS and are left out.
- Gate current of the on PMOS whose gate is low: every pull-up transistor (hold0, reset, Z feedback) and the reset pull-up, 3.32 um in both styles, x 15.6 pA = 51.8 pA.
- Gate current of the output NMOS, whose gate ZB is held at VDD: 0.74 um x 29.4 pA = 21.8 pA.

The sum, 133 pA, is 8 % above the 123 pA and 122 pA simulated. The off transistors alone give 60 pA, so gate current carries more than half of the supply current in this state.

### Narrow hold transistors

`make bench` runs benches/th22_set_reset.spice through `python3 -m erhyst.bench.set_reset` on each extracted TH22 netlist at tt, 1.2 V and 25 C. It starts at NULL, raises A and then B, lowers A and then B, with 50 ps edges and 10 fF on Z. The set delay is B rising with A high and the reset delay B falling with A low, each from the input at VDD/2 to Z at VDD/2. The energy is the charge drawn from VDD over the whole NULL-DATA-NULL cycle times VDD (the input sources are not counted).

| Cell | Hold transistors | Set | Reset | Energy per cycle |
|---|---|---|---|---|
| erhyst_th22_separate_1 | as wide as set and reset | 151.4 ps | 171.1 ps | 39.0 fJ |
| erhyst_th22_separate_1 | 0.30 um | 125.9 ps | 140.4 ps | 34.5 fJ |
| erhyst_th22_composite_1 | as wide as set and reset | 141.9 ps | 157.2 ps | 42.4 fJ |
| erhyst_th22_composite_1 | 0.30 um | 126.1 ps | 137.6 ps | 36.6 fJ |
| erhyst_th22_separate_1 | 0.30 um, second set branch | 96.8 ps | 152.9 ps | 34.5 fJ |
| erhyst_th22_composite_1 | 0.30 um, second set fingers | 99.2 ps | 138.4 ps | 38.0 fJ |

The rows marked 0.30 um alone are from `make bench` on 2026-12-22, on the layouts before the second set fingers. The other rows are from the same command on the extracted netlists of the layout before the change (commit 1eb41d1). The rows with second set fingers are from `make bench` at commit fc92b50 on 2026-12-23, the layouts in views/. From the narrow hold transistors alone every figure improved by 11 % to 18 %. The narrow feedback transistors take 1.1 um of gate off Z and the narrow hold transistors take drain area off ZB, while the set and reset paths keep their strength. A hand estimate of the energy (switched capacitance of Z and ZB from the extracted netlist, gate and junction capacitance from the model, plus the 10 fF load, times VDD squared) gave 37.2 fJ and 44.3 fJ for the layout before the change, against 39.0 fJ and 42.4 fJ simulated.

### Phase walk

Each drawn cell walks through its phase file after extraction, at typ_1p20V_25C and slow_1p08V_125C, as one [[bench]] of signoff/erhyst.toml for each cell. signoff runs `python3 -m erhyst.bench.phase_walk CELL` at each corner on its own extracted netlist. The command writes a deck with signoff's corner header and the PWL sources of tests/cases/phases/GATE.txt (`erhyst.phases`: one step every 2 ns, 50 ps edges, starting at NULL, or with RST asserted for TH22n), 10 fF on Z and a 5 ps step cap. It runs ngspice and reads Z and the inputs back from the waveform file. A step where the phase file keeps Z is a hold step, and a step where it changes Z is a threshold step. The command prints five figures, each judged by a [[spec]] row with the specification's limit:

| Figure | Meaning | Limit |
|---|---|---|
| excursion | largest distance of Z from its held rail during a partial DATA or partial NULL hold step, over VDD | at most 0.1 |
| hold_crossings | hold steps at which Z crosses VDD/2 or lies on the wrong side of it (a Z that starts wrong never crosses) | 0 |
| threshold_misses | threshold steps at which Z does not cross VDD/2 in the expected direction within the step | 0 |
| set_delay_ns | largest delay from the moving input at VDD/2 to Z rising through VDD/2, over the threshold steps | at most 1 ns |
| reset_delay_ns | the same for Z falling | at most 1 ns |

A threshold step of TH22n can be moved by RST: the walk asserts RST in partial NULL before the data inputs reach NULL, so every fall of its Z comes from RST, and its reset delay is RST rising to Z falling. Each run also writes steps.txt into its folder, one line a step. A garbled waveform file, a missing or garbled phase file, an unknown cell, a netlist of another cell, and a threshold step with two inputs moving each stop the command with the file and line named.

Every cell meets every row at both corners (`signoff run signoff/erhyst.toml` within `make test` at commit 1db5a9c on 2026-12-23, spec check): no hold step crosses VDD/2 and no threshold step misses. On 2026-12-22 the 40 walk items took 7 s alone with `--only spec` and 15 s within the whole run, where the checks share the cores.

| Cell | Corner | Set delay | Reset delay | Largest excursion (Z over VDD) |
|---|---|---|---|---|
| erhyst_th22_separate_1 | typ_1p20V_25C | 102.4 ps | 152.9 ps | 0.0051 |
| erhyst_th22_composite_1 | typ_1p20V_25C | 99.2 ps | 138.4 ps | 0.0195 |
| erhyst_th22n_separate_1 | typ_1p20V_25C | 215.8 ps | 259.7 ps | 0.0126 |
| erhyst_th22n_composite_1 | typ_1p20V_25C | 221.3 ps | 265.8 ps | 0.0119 |
| erhyst_th23_separate_1 | typ_1p20V_25C | 146.7 ps | 164.8 ps | 0.0041 |
| erhyst_th23_composite_1 | typ_1p20V_25C | 170.2 ps | 187.4 ps | 0.0191 |
| erhyst_th23w2_separate_1 | typ_1p20V_25C | 153.4 ps | 177.8 ps | 0.0088 |
| erhyst_th23w2_composite_1 | typ_1p20V_25C | 142.4 ps | 157.1 ps | 0.0306 |
| erhyst_th22_separate_1 | slow_1p08V_125C | 160.0 ps | 239.7 ps | 0.0074 |
| erhyst_th22_composite_1 | slow_1p08V_125C | 152.9 ps | 217.1 ps | 0.0250 |
| erhyst_th22n_separate_1 | slow_1p08V_125C | 349.1 ps | 420.8 ps | 0.0164 |
| erhyst_th22n_composite_1 | slow_1p08V_125C | 355.1 ps | 426.0 ps | 0.0158 |
| erhyst_th23_separate_1 | slow_1p08V_125C | 233.9 ps | 260.4 ps | 0.0060 |
| erhyst_th23_composite_1 | slow_1p08V_125C | 272.8 ps | 295.2 ps | 0.0253 |
| erhyst_th23w2_separate_1 | slow_1p08V_125C | 243.9 ps | 280.5 ps | 0.0125 |
| erhyst_th23w2_composite_1 | slow_1p08V_125C | 225.4 ps | 246.0 ps | 0.0396 |

The largest excursion, 0.0396 of VDD (TH23w2 composite at the slow corner), leaves a factor of 2.5 to the limit. It was 0.0151 before the redesign. The C wire of that cell now runs beside the Z feedback wire, with 0.89 fF of extracted coupling to Z, the largest from an input to Z in the library. These delays are shorter than the Liberty's at the nominal point, because the walk drives 10 fF with 50 ps edges, against 23.4 fF and a 0.0966 ns slew there.

Two figures were checked by other means:

- Delay. The walk's set delay of erhyst_th22_separate_1 at tt, 102.4 ps, is A rising with B high (line 11 of th22.txt). benches/th22_set_reset.spice times the same edge when its instance line is changed to `xdut b a z vdd vss`, and then its reset is A falling with B low (line 13). Run in ngspice through the bench's deck writer on build/extracted/erhyst_th22_separate_1.spice at commit 1db5a9c, it gives 102.39 ps for the set and 147.32 ps for the reset, against 102.4 ps and 147.3 ps for those two steps of the walk (its steps.txt).
- Excursion. The walk's 0.0051 of VDD for the same cell at tt comes in step 3, where A falls with B high and Z held at VDD, a dip of 6.1 mV. A hand estimate from capacitive coupling: the extracted A-to-Z wiring capacitance is 0.081 fF. Z carries about 13.4 fF: the 10 fF load, 1.06 fF of extracted wiring, and about 2.3 fF of output-stage drain junctions and feedback-transistor gates. 1.2 V x 0.081 / 13.4 gives 7.2 mV (0.0060 of VDD), 1.18 times the simulated dip, because the output stage pulls Z back during the 50 ps edge, which the estimate leaves out. Leakage moves a held Z by microvolts only: about 60 pA through an output transistor of several kilohms.

### Choosing a style

Both styles of a gate have the same function and pins. doc/style_study.rst compares them with the kit composition of the same gate after extraction, at both corners and for every order of arrival and leaving, and tells you which style to pick for each gate. At typ_1p20V_25C with 10 fF on Z (`make styles` at commit 398d968), every drawn cell switches its worst data edge 5 % to 26 % sooner than its kit composition, draws 18 % to 43 % less energy per cycle, leaks 48 % to 56 % of its current and takes 7 % to 21 % less area. The largest input of every other cell carries less capacitance than the composition's largest, TH23w2 composite's by a hair (0.99 times). The two TH23 cells carry more, 1.17 times (separate) and 1.10 times (composite), because their second reset fingers add a 1.06 um gate to an input. The study compares data edges only. TH22n's RST edges are left out of these figures. They are its slowest edges (259.7 ps and 265.8 ps from RST rising to Z falling, section Phase walk), and slower than the 194.4 ps of its composition's worst data edge. The composition's RST edges are not timed either. Pick the composite TH22 and TH23w2 and the separate TH23. The two TH22n cells are within 2 % of each other on data-edge delay.

### Hold bench and Monte Carlo

The hold bench, `python3 -m erhyst.bench.hold CELL`, is the DC form of the phase walk and the bench of the Monte Carlo rows. One DC sweep of a control voltage drives every input through the cell's phase file by piecewise-linear sources, so each operating point starts from the last and the held state carries through every partial step. The bench then measures the switching threshold of the last set step and of the last reset step in 2 mV steps, and times one set and one reset edge in a short transient. signoff runs it as one [[bench]] per cell at both corners without mismatch, where every partial step must hold, and at 200 mismatch samples at typ_1p20V_25C, where every sample must hold, keep its thresholds inside the bench's window and switch within 1 ns.

`make montecarlo` reports the samples of the main run and compares the sigma of each threshold with a Pelgrom estimate. The document Monte Carlo of the drawn cells in doc/ describes the bench, the estimate and the mismatch fault, and holds the table of the last run: no sample of any drawn cell lost its state, and the threshold sigmas lie between 5.6 mV and 13.0 mV.

## Routed block

blocks/adder_stage/ holds a 4-bit dual-rail NCL ripple-carry adder between an input register and an output register, placed and routed with the kit's cells by OpenROAD-flow-scripts on the ihp-sg13g2 platform. blocks/adder_stage/README.md gives its ports, the four-phase handshake, the full adder and why the TH23w2 carry of bit 3 is correct, and the flow settings. Its netlist, blocks/adder_stage/adder_stage.v, is written by blocks/adder_stage/generate.py and is the synthesis result of the flow. Every drawn cell has a role in it, and both styles of each gate take roles of equal weight.

| Role | Cell | Instances |
|---|---|---|
| input register rails | erhyst_th22n_separate_1 (true rails), erhyst_th22n_composite_1 (false rails) | 9, 9 |
| output register rails | erhyst_th22n_composite_1 (true rails), erhyst_th22n_separate_1 (false rails) | 5, 5 |
| completion trees of both registers | erhyst_th22_separate_1, erhyst_th22_composite_1 | 6, 6 |
| minterms of a and b | erhyst_th22_separate_1 (bits 0 and 2), erhyst_th22_composite_1 (bits 1 and 3) | 8, 8 |
| minterms of propagate and carry (sum) | erhyst_th22_composite_1 (bits 0 and 2), erhyst_th22_separate_1 (bits 1 and 3) | 8, 8 |
| carry of bits 0 to 2, majority | erhyst_th23_separate_1, erhyst_th23_composite_1 | 3, 3 |
| carry of bit 3, from generate, propagate and kill | erhyst_th23w2_separate_1 (true rail), erhyst_th23w2_composite_1 (false rail) | 1, 1 |
| rails of a bit in the completion trees | sg13g2_or2_1 | 14 |
| minterms joined (TH1n) | sg13g2_or2_1 | 16 |
| acknowledges | sg13g2_inv_1 (ko), sg13g2_inv_2 (ack_out) | 1, 1 |
| reset tree | sg13g2_buf_4, sg13g2_buf_2 | 1, 4 |
| acknowledge tree to the input register | sg13g2_buf_2 | 3 |

`make block` runs the flow and `make test` runs it before `signoff run`, whose routed check takes build/block/6_final.odb and 6_final.gds. That check passes: the block uses every drawn cell as now drawn, and the merged GDS is clean in the kit's DRC and matches in LVS (1,436 devices). The flow's own results in the table below are from `make block` within `make test` on 2026-12-23 at commit 1db5a9c, and the times from CI's `.ci/run` on a fresh clone as the table says.

| Figure | Value |
|---|---|
| Die and core | 150 um by 150 um, core 109.4 um by 105.8 um (11,583 um2) |
| Instances | 120, with 2,146 um2 of cells, and 2,625 fill cells |
| Utilisation | 19 % |
| Wire length | 3,850 um after detailed routing, with no violation left |
| Flow time, 2 cores | 66 s wall for the flow stage of `.ci/run` on a fresh clone of commit 1a1a10c under `taskset -c 0,1`, of which the flow's own log counts 39 s in its tools |
| Routed check time, 2 cores | 14 s alone on 2026-12-23 before the redesign (`signoff run signoff/erhyst.toml --only routed`), 37 s within the whole signoff run of that `.ci/run` |

The specification budgets 3 minutes on 2 cores for place and route, so the flow stage uses about a third of it. The wall time exceeds the tools' time by the flow's make overhead between its 19 steps. The flow adds no port buffers, since the cell on every port is dont_touch (RSZ-0084 and RSZ-0085 are warnings only).

doc/adder_stage_timing.md gives the OpenSTA paths with the flow's parasitics, written by `make timing TIMING_REPORT=doc/adder_stage_timing.md` on 2026-12-24 at commit 6da3779, on the block routed in `.ci/run` at that commit.

| Path | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| Input register to output register (r1_b0_f to r2_s3_t, through the carry chain of bits 0 to 2 and the sum of bit 3) | 0.929 ns | 1.501 ns |
| Output register completion to the acknowledge of the input register (r2_s3_t to r1_b1_t) | 0.713 ns | 1.143 ns |
| Input register completion to ko (r1_a1_t to ko) | 0.726 ns | 1.172 ns |

The handshake closes loops, which OpenSTA breaks at arcs of its own choosing, so blocks/adder_stage/timing.tcl times each path in a copy of the netlist cut at pins that the path does not pass. The data path at typ is 0.862 times the sum of the typical Liberty's nominal delays along it (1.077 ns), because its nets are lighter than the nominal 23.4 fF. `make test` runs the same command into build/block/timing.md and fails if the two part by more than 20 %.

`make blocksim` runs tests/block/run.py, a cocotb test on Icarus, on build/block/6_final.v with views/verilog/erhyst.v and the kit's sg13g2_stdcell.v. After reset it drives all 512 words of a, b and the carry in, in counting order, each followed by NULL, through four-phase handshakes on both sides, and checks every sum and carry against a + b + cin. It prints the words done as it runs. The same test runs on the source netlist, so a routed netlist that drops or swaps an instance shows as a difference, and tests/test_block.py also finds every instance of the source netlist in the routed one with its cell unchanged. Both pass all 512 words. Its planted case, tests/cases/block/carry_swap.patch, swaps the rails of the carry out of bit 1 in a copy of the source netlist, and the test fails with 512 of 512 words wrong. A netlist with instance fa2_s1 dropped fails too, since an output stays unknown.

## Row template

tech/row_template.toml holds the figures that make a cell fit the kit's rows. `python3 tech/measure_kit.py` reads them from the kit's GDS and LEF, and tests/test_row_template.py reads the kit again and compares.

| Figure | Value | Read from |
|---|---|---|
| Cell height | 3.78 um | sg13g2_inv_1, prBoundary 189/4 |
| Site width | 0.48 um | CoreSite SIZE and each cell's SITE in sg13g2_stdcell.lef (the technology LEF has no SITE) |
| Rails | Metal1 0.44 um wide, centred on y = 0 and y = 3.78 um | sg13g2_inv_1, Metal1 8/0 |
| Tap strips | Activ 0.30 um high under each rail, Cont 0.16 um every 0.48 um from x = 0.16 um | sg13g2_inv_1, Activ 1/0 and Cont 6/0 |
| NWell | y = 1.75 um to 4.17 um, 0.24 um beyond each side | sg13g2_inv_1, NWell 31/0 |
| pSD | y = 1.76 um to 3.60 um, and y = -0.18 um to 0.18 um around the substrate tap, 0.07 um beyond each side | sg13g2_inv_1, pSD 14/0 |
| Signal pins | every pin shape covers a line x = k * 0.48 um from the cell origin (centres lie up to 0.03 um off it) | sg13g2_inv_1 and sg13g2_nand2_1, Metal1 pin 8/2 and text 8/25 |
| Routing tracks | Metal1, Metal3, Metal5 horizontal at 0.42 um; Metal2, Metal4 vertical at 0.48 um, offset 0 | sg13g2_tech.lef |

## Layout

erhyst/layout/ holds the drawing primitives and the column placer. A PCell source in erhyst/pcells/ gives the column order, every contact as a line of its own, and the Metal1 routing. erhyst/pcells/__init__.py registers the PCells as the KLayout library "Erhyst" (`erhyst.pcells.register()`), so you can place them from the KLayout GUI too.

Each diffusion row has an outer contact level next to its rail and an inner one next to the gate band, so a net can pass over another net's contact in the same row. Three gate-contact tracks run in the band between the rows. Gate edges stay 0.30 um from pSD, which is why the network transistors are narrower than the output stage. All routing is in Metal1.

A column may hold a transistor in one row only (`Gate(rows="n")` or `rows="p"`), as the second fingers do. Its poly crosses field oxide in the other row, whose diffusion stops 0.07 um short of it on either side (Gat.d).

A hold transistor is drawn on a 0.30 um strip of Activ next to its rail, so its contacts sit at the outer level and the inner level above it stays free for Metal1. Where it shares a diffusion with a wide transistor, or where its gap needs a contact at the inner level, the Activ jogs to full height there. The full-height Activ keeps 0.07 um from the narrow gate's poly (Gat.d), and a contact above the strip moves 0.03 um further from that gate (`Gap(ntall=True)` or `ptall`), because the jog must also enclose it by 0.07 um.

Every signal pin offers a router a Via1 landing: Metal1 pin shape that holds a 0.19 um Via1 with 0.01 um of enclosure on two sides and 0.05 um on the other two, centred on a Metal2 track (x = k * 0.48 um from the cell origin). The band leaves only 0.06 um of slack for its three wires, so each landing widens a wire into a neighbouring track or row level that is free at that x, or widens the Z strap over the NMOS row. `python3 -m erhyst.check.landing views/lef/erhyst.lef` finds the landing of every pin in the LEF and fails on a pin without one, and tests/test_landing.py runs it on the committed LEF and on its planted case, tests/cases/lef/landing_missing.lef (the old 0.16 um tall B pin of erhyst_th22_separate_1).

## Views

| View | Where | Made by |
|---|---|---|
| GDS | build/gds/ (not committed) | `make gds` |
| Schematic (CDL) | cells/ | written as source |
| LEF | views/lef/erhyst.lef | `python3 -m erhyst.views.lef`, from the Metal1 pin shapes; all other Metal1 is OBS |
| Liberty | views/lib/erhyst_typ_1p20V_25C.lib, views/lib/erhyst_slow_1p08V_125C.lib | `python3 -m erhyst.characterise`, then `python3 -m erhyst.views.liberty` |
| Verilog | views/verilog/erhyst.v | `python3 -m erhyst.views.verilog`, from the catalog and the typical Liberty |

signoff's rebuilt check compares the committed LEF, Liberty and Verilog with the ones just built.

## Planted faults

signoff's faults check applies each patch of tests/faults/ to a copy of the project. The layout faults rebuild the copy with `make gds lef` only and expect the named item to go from pass to fail, because a full make would stop in extraction or characterisation, which would count as no catch. The mismatch fault builds nothing and runs `make mismatch-spread`, which must pass on the clean copy and fail with `spread missing` on the faulted one.

| Fault | Patch | Must fail |
|---|---|---|
| hold1_contact_removed | removes the only contact of the hold1 transistor MN8 (gate A) of erhyst_th23_separate_1, on the strip it shares with the hold1 feedback transistor | lvs of erhyst_th23_separate_1 |
| th23w2_weights_swapped | swaps the pin labels A and B in the PCell of erhyst_th23w2_separate_1, so the layout computes B + AC | lvs of erhyst_th23w2_separate_1 |
| th23w2_weights_swapped_both | swaps A and B in the schematic and the PCell alike, so lvs passes and both compute B + AC | logic of erhyst_th23w2_separate_1 |
| mismatch_removed | makes the hold bench turn off the mismatch model of every device (`mm_ok=0`), so every Monte Carlo sample is the same | the spread check of `make mismatch-spread` |

The faults check of `.ci/run` on a fresh clone of commit 1a1a10c on 2026-12-23 caught all four.

## Open items

signoff/pending lists every item not met yet, and every cell, fault and study of the specification not built yet. CI prints it. No release is cut while it holds a row.
