# Erhyst

Erhyst is a library of static NULL Convention Logic threshold gates with hysteresis for IHP SG13G2. Each gate is drawn by the project's own PCells in klayout.db, sits in the kit's 3.78 um rows on the 0.48 um CoreSite, and abuts the kit's sg13g2_stdcell cells. Every gate comes in the two static styles of the reference paper (CMOS Implementation of Static Threshold Gates with Hysteresis: A New Approach, Sections III and IV): separate set, reset, hold1 and hold0 networks, or one composite pull-down and its dual.

The first cells are TH22 in both styles at drive X1.

| Cell | Function | Width | Area |
|---|---|---|---|
| erhyst_th22_separate_1 | Z = AB + Z(A + B) | 4.80 um | 18.144 um2 |
| erhyst_th22_composite_1 | Z = AB + Z(A + B) | 4.80 um | 18.144 um2 |
| sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 | the same, from kit cells | 6.24 um | 23.587 um2 |

Widths and areas are those of `signoff run signoff/erhyst.toml` (figures `erhyst_th22_*.area_um2`) on 2026-12-22. The kit composition is the sum of the three kit cells' LEF widths (1.92 + 2.40 + 1.92 um) at the row height. Both cells are 23 % narrower.

## Commands

You need the tools that the project calls: `signoff` (the sign-off command of this machine, which runs the kit's KLayout DRC, Magic and netgen LVS, extraction and ngspice), KLayout's Python module, Magic, netgen, ngspice, Icarus Verilog and patch, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks for them, installs patch and Icarus from Debian where they are missing, and installs the Python environment (with cocotb) from requirements.txt.

| Command | What it does |
|---|---|
| `make` | writes build/gds/CELL.gds and build/gds/erhyst.gds from the PCells, build/lef/erhyst.lef from the GDS, build/extracted/CELL.spice through `signoff extract`, build/lib/erhyst_CORNER.lib from the characterisation of the extracted netlists, and build/verilog/erhyst.v from the catalog and the committed typical Liberty |
| `make test` | runs pytest, the reference model and UDP tests, the static check on the schematics and the extracted netlists, `signoff run signoff/erhyst.toml` whole, and prints signoff/pending |
| `make views` | copies the LEF and Liberty just built over views/lef/ and views/lib/, then writes the Verilog from the new typical Liberty into views/verilog/erhyst.v |
| `make benchmark` | times the characterisation of the drawn cells on this machine and extrapolates it to the whole library |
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

The characterisation grid is fixed to five of the kit's own index values on each axis, so every machine writes the same tables.

| Drive | Input slews (ns) | Loads (pF) |
|---|---|---|
| X1 | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| X2 | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 | 0.001, 0.0468, 0.1296, 0.36, 0.6 |

The reference model (erhyst/model.py) gives the next Z from the inputs, RST and the present Z, as Z = set + Z * hold1 with RST dominating. tests/test_model.py compares it with the catalog's weights for every vector and both states of every threshold gate, and with sums of products of its own for THand0 and THxor0.

### Verilog

views/verilog/erhyst.v holds one sequential UDP per gate and one module per cell, written by `python3 -m erhyst.views.verilog` from the catalog. Each table row gives the next state IQ, and Z is a buffer of IQ. Rows with an unknown input are written wherever the catalog decides the output anyway (for example A=0, B=x and IQ=0 stays 0 in TH22). The specify block of each characterised cell gives the rise and fall delay of each input at the nominal point of the typical Liberty (0.0966 ns input slew and 0.0234 pF load for X1). signoff's logic check simulates the two drawn TH22 cells against these modules.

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

Each input has a positive-unate arc. A run starts at NULL, raises the side inputs, raises the input (Z rises), lowers the side inputs, and lowers the input (Z falls), once for each of the five input slews in one transient. The five loads run as five transients in the same ngspice process, so the models load once. Where several side states let an input switch Z, each is simulated at the nominal point and the slowest is kept for the whole table. Delays are taken from 50 % of the input to 50 % of Z, and slews from 20 % to 80 %, as in the kit's Liberty. The input edge is a straight ramp whose 20 % to 80 % time is the table's slew. Runs use Gear integration with reltol=1e-4, which stays within 0.8 % of a run at a 2 ps step on the TH22 tables.

Internal energy is the supply energy of each edge, less leakage and, on a rising Z, the load's C V^2. Pin capacitance is the charge drawn by the input during the edge over VDD, at the nominal point. Leakage is read after each reachable state has been held for 10 us, from all sources, in every state of the inputs and Z.

The Liberty cell uses a statetable over the data inputs with the internal node IQ, and Z has `state_function : "IQ"`. A run that fails, prints no measurement, or prints one that cannot be parsed stops the characterisation with the cell, the arc and the log named.

TH22 at the nominal point (0.0966 ns input slew, 0.0234 pF load), from views/lib as written by `make views` on 2026-12-22:

| Cell | Corner | A to Z rise / fall | B to Z rise / fall | C(A), C(B) | Energy from A, rise / fall | Leakage, mean of 6 states |
|---|---|---|---|---|---|---|
| erhyst_th22_separate_1 | typ_1p20V_25C | 216.2 / 229.8 ps | 215.8 / 229.6 ps | 6.50, 6.01 fF | 5.89 / 18.45 fJ | 180 pW |
| erhyst_th22_composite_1 | typ_1p20V_25C | 196.5 / 202.2 ps | 202.8 / 213.6 ps | 2.94, 5.60 fF | 9.50 / 15.18 fJ | 186 pW |
| erhyst_th22_separate_1 | slow_1p08V_125C | 333.0 / 356.1 ps | 328.4 / 351.2 ps | 6.29, 5.80 fF | 5.11 / 14.88 fJ | 932 pW |
| erhyst_th22_composite_1 | slow_1p08V_125C | 294.6 / 306.9 ps | 308.3 / 328.1 ps | 2.84, 5.40 fF | 7.80 / 12.19 fJ | 844 pW |

The composite cell is faster and its A input carries half the load, because A drives one transistor of each network there. signoff's arcs check simulates the tables again at one point each, and the pin capacitance, leakage and energy, and passes both cells at both corners.

`make benchmark` on 2026-12-22 characterised the two TH22 cells at both corners in 4.5 s on 8 cores (27.9 s of ngspice jobs: 3.09 s an arc job of 25 points, 0.13 s a leakage state). Extrapolated from these rates to all 40 cells of the catalog at two corners, with a one-point search run counted as a tenth of an arc job, it would take 9.1 minutes on 2 cores, against the budget of 15.

## Circuits

Both styles drive an internal node ZB and invert it to Z with an output stage of sg13g2_inv_1 strength (Wn 0.74 um, Wp 1.12 um). The network transistors are sg13_lv_nmos 0.64 um and sg13_lv_pmos 1.06 um wide, all at L = 0.13 um. The schematics in cells/ are written as source, never generated from the layout.

| Style | Pull-down of ZB | Pull-up of ZB | Transistors |
|---|---|---|---|
| separate | AB in parallel with (A + B) in series with Z | A'B' in parallel with (A' + B') in series with Z' | 12 |
| composite | A(B + Z) + BZ, the majority of A, B and Z | (A' + B'Z')(B' + Z') | 12 |

The derivation of the composite networks is in doc/th22_composite.rst.

Every gate is static. For every input vector and both values of Z, ZB conducts to exactly one rail. `python3 -m erhyst.check.static NETLIST...` proves this at switch level and runs on each schematic and on each netlist that `signoff extract` writes. Its planted case, tests/cases/static/th22_no_hold1.cdl, is TH22 with the A-gated hold1 transistor left out, and it fails there with ZB floating at A=1, B=0, Z=1.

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

## Views

| View | Where | Made by |
|---|---|---|
| GDS | build/gds/ (not committed) | `make gds` |
| Schematic (CDL) | cells/ | written as source |
| LEF | views/lef/erhyst.lef | `python3 -m erhyst.views.lef`, from the Metal1 pin shapes; all other Metal1 is OBS |
| Liberty | views/lib/erhyst_typ_1p20V_25C.lib, views/lib/erhyst_slow_1p08V_125C.lib | `python3 -m erhyst.characterise`, then `python3 -m erhyst.views.liberty` |
| Verilog | views/verilog/erhyst.v | `python3 -m erhyst.views.verilog`, from the catalog and the typical Liberty |

signoff's rebuilt check compares the committed LEF, Liberty and Verilog with the ones just built.

## Open items

signoff/pending lists every item not met yet, and every cell, fault and study of the specification not built yet. CI prints it. No release is cut while it holds a row.
