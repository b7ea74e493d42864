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

You need the tools that the project calls: `signoff` (the sign-off command of this machine, which runs the kit's KLayout DRC, Magic and netgen LVS, extraction and ngspice), KLayout's Python module, Magic, netgen and ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks for them and installs the Python environment from requirements.txt.

| Command | What it does |
|---|---|
| `make` | writes build/gds/CELL.gds and build/gds/erhyst.gds from the PCells, build/lef/erhyst.lef from the GDS, and build/extracted/CELL.spice through `signoff extract` |
| `make test` | runs pytest, the static check on the schematics and the extracted netlists, `signoff run signoff/erhyst.toml` whole, and prints signoff/pending |
| `make views` | copies the LEF just built over views/lef/erhyst.lef |

Each stage prints its time. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason, and CI accepts it while the library grows. CI fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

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

signoff's rebuilt check compares the committed LEF with the one just built.

## Open items

signoff/pending lists every item not met yet, and every cell, fault and study of the specification not built yet. CI prints it. No release is cut while it holds a row.
