Style study of the drawn gates
==============================

Every Erhyst gate comes in the separate style and the composite style, and the kit can build the same next-state function from its own cells. This study measures all three after extraction with one bench, so that you can choose a style from measured figures. Every figure below comes from ``make styles`` at commit 398d968 on 2026-12-23 (the run named in the tables), unless the text names another run. The sections Causes of the slow resets and Redesign of the TH23 and TH23w2 networks also give figures of the layouts before that redesign, from the runs they name.

At typ_1p20V_25C with 10 fF on Z, every drawn cell switches its worst data edge 5 % to 26 % sooner than its kit composition, draws 18 % to 43 % less energy per NULL-DATA-NULL cycle, leaks 48 % to 56 % of its current and takes 7 % to 21 % less area. At slow_1p08V_125C the worst data edge is 4 % to 25 % sooner. TH22n's RST edges are left out of these figures. They are its slowest edges (259.7 ps and 265.8 ps from RST rising to Z falling at typ, README section Phase walk), and slower than the 194.4 ps of its composition's worst data edge. The composition's RST edges are not timed either. The redesign of the TH23 and TH23w2 networks (section below) gave second fingers to the reset stacks of those gates and to the set paths of TH22, and redrew the TH23 separate set network. Its price is area and input capacitance: the largest input of both TH23 cells now carries more than the composition's (1.17 and 1.10 times).

Choosing a style
----------------

Both styles have the same function, pins and footprint class, so the choice is about figures only.

- TH22: the composite cell is 10 % faster on its worst edge, and its inputs carry 4.19 fF and 4.76 fF against 5.60 fF and 5.57 fF. Choose it unless you need the separate cell's lower energy, which is 2.1 fJ less per cycle. Both are 5.76 um wide.
- TH22n: the two styles are within 2 % of each other on delay, leakage and area. The separate cell draws 7 % less energy.
- TH23: the separate cell is 12 % faster on its worst edge at typ and slow, and draws 19 % less energy. The composite cell is 6 % smaller and puts less load on C (4.13 fF against 7.54 fF), but more on A and B (7.07 fF and 7.06 fF). Choose the separate cell unless area decides.
- TH23w2: the composite cell is 12 % faster on its worst edge and sets 11 ps sooner, at the same width of 6.24 um. The separate cell draws 4 % less energy and its largest input carries 5.37 fF against 5.76 fF. Choose the composite cell.

Bench
-----

``python3 -m erhyst.study.styles`` (``make styles``) drives each subject through one NULL-DATA-NULL cycle for every order in which the data inputs arrive and every order in which they leave: 4 cycles for TH22 and TH22n, and 36 for TH23 and TH23w2. Inputs move one at a time, 1 ns apart, with 50 ps linear edges (30 ps from 20 % to 80 %). A gate with RST holds it low through the cycles, and after them raises every data input, pulses RST once and returns to NULL, so that both RST edges move Z. The pulse serves the RST input charge only: its delays are not in the set, reset or worst-edge figures of the tables.

Each deck holds two copies of the subject on the same stimulus. One drives 10 fF, and the other drives the inputs of four sg13g2_inv_1, which are powered from a supply of their own. Each copy has its own supply and its own input sources, so their charges are read apart. The deck runs at typ_1p20V_25C and at slow_1p08V_125C with the characteriser's integration options and a 5 ps step cap, as the phase walk does.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Set and reset delay
     - from the data input whose edge moves Z, at VDD/2, to Z at VDD/2, for each order; the worst is the largest over the orders
   * - Worst edge
     - the larger of the worst set and the worst reset
   * - Energy
     - charge drawn from the subject's supply over the cycle, times VDD, averaged over the orders; the 10 fF load alone takes 14.4 fJ at typ and 11.7 fJ at slow
   * - Input capacitance
     - charge of the pin's source over the steps where its edge moves Z, over VDD, averaged over those edges, as the Liberty defines it
   * - Leakage
     - the characteriser's leakage run (each reachable state held for 10 us), averaged over the states
   * - Area
     - LEF size of the cell, or the sum of the kit cells' sizes

Z must lie within 2 % of VDD of its expected level at the end of every step, or the run stops with the subject, order and edge named. A composition whose output never switches therefore stops the study. One run folder serves one subject at one corner, each ngspice run has one thread, and the runs share a process pool as wide as the cores. The study takes 94 s on 8 cores, and its 32 runs take 678 s of processor time, so it would take about 6 minutes on 2 cores. It is not part of ``make test`` for that reason. ``make style-checks`` is, and takes 3 s.

``build/study/styles/orders.txt`` lists the delays and energy of every order.

Kit compositions
----------------

The compositions are those of doc/kit/compositions.v, which ``make compositions`` proves equal to each gate's next-state function. ``make kit-extract`` runs ``signoff extract`` on their kit cells and on sg13g2_inv_1, so that the kit cells are simulated from the same extraction as Erhyst's. The study writes each composition as a SPICE subcircuit with the ports of the Erhyst cell, the next-state output wired to Z, and one grounded capacitor for each wire. Note that the kit's logic cells are drawn at L = 0.15 um, while Erhyst's transistors and the kit's inverters are at 0.13 um.

.. list-table::
   :header-rows: 1

   * - Gate
     - Kit cells, left to right in the row
     - Area
     - Wiring estimate
   * - TH22
     - sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_1
     - 23.59 um2
     - 0.88 fF
   * - TH22n
     - sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1
     - 25.40 um2
     - 0.99 fF
   * - TH23
     - sg13g2_nor2_1, sg13g2_a22oi_1, sg13g2_o21ai_1, sg13g2_nor2_1
     - 34.47 um2
     - 1.82 fF
   * - TH23w2
     - sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_nand2_1
     - 25.40 um2
     - 0.97 fF

Wiring estimate
---------------

The cells of a composition abut in one row, in the order of least wiring capacitance over every order. A net that joins pins of two or more kit cells runs along the row at the median height of its pins and drops a stub to each pin, landing at the centre of the pin's largest Metal1 shape in the kit's LEF. Runs along the row are priced at Metal1 and stubs at Metal2, the kit's horizontal and vertical routing layers, at their minimum width and with the area and edge capacitance of the kit's technology LEF (sg13g2_tech.lef):

- Metal1: 3.49e-5 pF/um2 x 0.16 um + 2 x 3.16e-5 pF/um = 0.0688 fF/um
- Metal2: 1.81e-5 pF/um2 x 0.20 um + 2 x 4.47e-5 pF/um = 0.0930 fF/um

The largest wire of any composition is 0.42 fF (the set net of TH23w2, 4.8 um along the row). The estimate leaves out vias and coupling to neighbouring wires. OpenROAD-flow-scripts prices Metal2 at 0.169 fF/um for this platform, correlated with extraction of routed designs, so a routed composition could carry about twice the estimate.

The tables give each composition without wiring and with the estimate. The wiring adds 2.4 ps to 3.4 ps to each worst edge at typ, and 3.7 ps to 5.3 ps at slow. It changes no ranking: every drawn cell's worst edge is sooner than its composition's with 0 fF as well as with the estimate. The closest is TH23 composite at slow, 5.3 ps sooner than the composition without wiring and 10.6 ps sooner with it.

Results
-------

Each figure carries its ratio to the kit composition with its wiring estimate. The input capacitance lists every pin and gives the ratio of the largest pin.

.. include:: style_study_table.rst

Which style wins
----------------

**Energy.** Every Erhyst cell wins, by 18 % to 43 % at typ and by about the same shares at slow. A composition switches three or four internal nets, each loaded by kit-sized gates (0.74 um and 1.12 um), and feeds Z back into a kit gate input. An Erhyst cell switches ZB and Z, and its feedback transistors are 0.30 um wide. The margin is largest for TH23 (0.57 and 0.70), whose composition has four cells.

**Leakage.** Every Erhyst cell wins, with 48 % to 56 % of the composition's leakage at typ, because its hold transistors are narrow and most of its off transistors stand in series.

**Area.** Every Erhyst cell wins, by 7 % (TH22 and TH23w2) to 21 % (TH23 composite).

**Input capacitance.** Six of the eight cells have a lighter largest pin than their composition. TH23w2 composite ties (5.76 fF against 5.83 fF at typ). The two TH23 cells lose, with C of the separate cell at 7.54 fF and A of the composite cell at 7.07 fF against 6.43 fF, because each second finger adds a 1.06 um gate to its input. In the composite TH22, the A input drives one set transistor less than in the separate cell.

**Set.** Erhyst sets 7 % to 10 % sooner than the composition for TH22, 12 % to 27 % sooner for TH23, 1 % to 2 % later for TH22n, and 19 % to 28 % later for TH23w2. Erhyst pulls ZB down through the set network and then raises Z through the output inverter. ZB carries the drains of every network, while the first net of a composition carries one kit cell's drains. In TH23 the composition's set runs through a NOR2 and then the two series PMOS of its o21ai. The set of TH23w2 is never its worst edge, since its composition resets 68 ps later than it sets.

**Reset.** Every Erhyst cell but TH23 composite resets sooner than its composition: TH22 and TH22n by 18 % to 26 %, TH23 separate and TH23w2 separate by 5 %, TH23w2 composite by 16 %. TH23 composite resets 9 % later (187.0 ps against 172.2 ps), but that composition's worst edge is its set, at 202.1 ps.

**Composite against separate.** At typ the composite style is faster on the worst edge by 10 % (TH22) and 12 % (TH23w2), 1 % slower for TH22n, and 14 % slower for TH23.

Causes of the slow resets
-------------------------

At typ with 10 fF, four cells reset no sooner than their compositions' worst edge: TH23 composite by 39.0 ps, TH23w2 separate by 11.5 ps and TH23w2 composite by 8.1 ps, while TH23 separate ties. Every one of them raises ZB through three PMOS of 1.06 um in series, and the composition's worst edge needs no such stack. ``python3 -m erhyst.study.causes`` (``make causes``) runs the worst reset order of each of the four cells once as extracted and once with each of a fixed list of netlist edits, and reports the change of the reset delay. One run puts a 0 V source in series with every terminal on ZB (the delay is unchanged) and integrates the charge that each device draws from ZB until Z crosses VDD/2.

The same two levers dominate every cell. Dropping every wiring capacitor on ZB saves 42 ps to 46 ps, and doubling the three reset PMOS saves 51 ps to 76 ps. Up to the Z crossing, the reset stack delivers 8.4 fC to 11.1 fC to ZB, of which the gates of the output inverter take 2.4 fC and the wiring 2.9 fC to 3.4 fC. What is particular to each cell:

.. list-table::
   :header-rows: 1

   * - Cell and worst order
     - Cause
     - Size
   * - erhyst_th23_composite_1, leave C B A
     - Node m1 hangs on ZB through the Z-gated NMOS, which stays on until Z falls, so the reset also charges m1 and the junctions of the six devices on it. That device draws 2.07 fC of the 11.13 fC, and the separate cell has no such node.
     - 12.8 ps with m1 detached from that device
   * - erhyst_th23_composite_1
     - A, the last input to leave, couples 0.68 fF onto ZB and falls while ZB rises.
     - 20.2 ps without that capacitor
   * - erhyst_th23_composite_1
     - A gates the middle PMOS of the stack, so node q4 between A and C charges with ZB.
     - 12.5 ps with A and C swapped in the stack
   * - erhyst_th23_composite_1
     - Coupling between Z and ZB
     - 12.5 ps
   * - erhyst_th23w2_composite_1, leave B A C
     - C, the last input to leave, gates the PMOS at the VDD end, so both stack nodes charge with ZB.
     - 21.8 ps with C moved next to ZB
   * - erhyst_th23w2_composite_1
     - Coupling between Z and ZB (0.60 fF) and between C and ZB (0.38 fF)
     - 15.3 ps and 11.3 ps
   * - erhyst_th23w2_composite_1
     - Node n2 hangs on ZB through the Z-gated NMOS (0.85 fC).
     - 4.5 ps with n2 detached
   * - erhyst_th23w2_separate_1, leave A C B
     - Coupling between Z and ZB, at 0.68 fF the largest capacitor on ZB
     - 17.2 ps
   * - erhyst_th23w2_separate_1
     - B, the last input to leave, gates the PMOS at the VDD end of the stack.
     - 14.2 ps with B moved next to ZB
   * - erhyst_th23_separate_1, leave A B C
     - C, the last input to leave, gates the PMOS at the VDD end (13.0 ps), and couples 0.47 fF onto ZB (13.4 ps). With A last, next to ZB, the cell resets in 176.5 ps.
     - tie with the composition

A detached device or a swap in a composite stack changes the hold function, so those runs are what-ifs for the reset edge alone. The swaps in the separate cells keep the function, because their reset stack is a plain series. The q2 node of TH23 composite, on ZB through the hold0 PMOS of A and B, costs 1.5 ps, and the p3 node of TH23w2 composite nothing measurable. A swap moves the slow place in the stack to another input, which is then the worst when it leaves last, so the swap figures give the cost of the position in the worst order rather than a saving over every order.

These figures, and the table below, are of the layouts before the redesign in the next section. ``make causes`` names the devices of those netlists in its edits, so on the redrawn cells it stops at the first edit that does not find exactly one device (on TH23 separate: two PMOS gated by C between VDD and p1).

.. include:: style_study_causes.rst

Redesign of the TH23 and TH23w2 networks
----------------------------------------

The causes above point at two levers: the strength of the reset stack, and the load that ZB carries. A set or reset transistor cannot grow wider than 0.64 um (NMOS) or 1.06 um (PMOS) in the row, so each cell got second fingers in columns that hold a transistor in one row only. The fingers were chosen from netlist what-ifs on the extracted cells, each transistor duplicated in parallel, and the layouts then kept ZB away from the input and Z wires where the row allowed it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Change
     - Width before and after
   * - erhyst_th22_separate_1
     - a second set branch B, A (the A finger 0.30 um, which kept the input capacitance below the composition's), and Z next to ZB in hold1 and next to VDD in hold0, so that the hold node joins ZB only through Z
     - 4.80 um, 5.76 um
   * - erhyst_th22_composite_1
     - second fingers of A and B in the set path, and ZB along the inner PMOS level instead of the band beside the Z feedback
     - 4.80 um, 5.76 um
   * - erhyst_th23_separate_1
     - a second finger of C' at the VDD end of the reset stack, and the set network drawn as A(B + C) + BC with A next to ZB, so that n1 and a diffusion end leave ZB
     - 6.72 um, 7.68 um
   * - erhyst_th23_composite_1
     - a second chain B'A' from VDD to q4, past Z' in PMOS-only columns
     - 6.24 um, 7.20 um
   * - erhyst_th23w2_separate_1
     - a second finger of B' at the VDD end of the reset stack
     - 5.76 um, 6.24 um
   * - erhyst_th23w2_composite_1
     - second fingers of B' and of the wide C', and ZB along BAND1 with the C wire between it and the Z feedback
     - 4.80 um, 6.24 um

What was tried and dropped, with the study's bench at typ and 10 fF. The first two layouts are commits 7aef474 and b0b1765. The what-ifs ran the bench on the extracted netlists of the layouts before the redesign with the chosen transistor lines repeated, and those edited netlists were not kept. The other figures come from drafts that were not committed.

- TH23 separate with a second C'B' chain (two columns, 8.16 um): worst edge 180.7 ps, the set, 16 ps slower than before with 0.7 fF of wiring on p3, and C at 8.86 fF. One C' finger without the set reorder gave 183.9 ps and C at 8.15 fF. The reorder gave the figures below.
- TH23 composite with B' alone: the what-if reset was 209.8 ps, slower than the composition. All three stack transistors doubled: set 189.2 ps.
- TH23w2 composite with ZB along BAND2 between C and Z: set 165.0 ps and reset 179.0 ps, with 0.8 fF more coupling of ZB to C and 0.5 fF more to Z.
- TH22 separate with both second fingers 0.64 um: set 95.3 ps, but A at 6.15 fF, above the composition's 6.03 fF. Running ZB's PMOS side along P_IN beside the B wire had put B at 6.28 fF.
- TH22 composite with ZB in the band as before: set 104.6 ps and reset 152.9 ps.

Every drawn cell now switches its worst edge sooner than its composition at both corners, with the smallest margins in TH23w2 separate (9.9 ps at typ and 10.2 ps at slow) and TH23 composite (10.6 ps at slow). The table gives both runs side by side. The ratio column is the worst edge after the redesign over the composition's.

.. include:: style_study_redesign.rst

Checks of the study's figures
-----------------------------

``make style-checks`` (``python3 -m erhyst.study.style_checks``, run by ``make test``) runs the study's bench on erhyst_th22_separate_1 at typ for the order A then B arriving and A then B leaving, and compares its figures with three independent sources. The output of the run within ``.ci/run`` at commit 6da3779:

.. list-table::
   :header-rows: 1

   * - Figure
     - Study
     - Reference
     - Ratio
     - Bound
   * - Set delay, 50 ps edges and 10 fF
     - 96.75 ps
     - 96.80 ps, phase walk, first set step (B rising with A high)
     - 1.000
     - 0.95 to 1.05
   * - Reset delay, 50 ps edges and 10 fF
     - 152.57 ps
     - 152.91 ps, phase walk, first reset step (B falling with A low)
     - 0.998
     - 0.95 to 1.05
   * - Set delay at the Liberty's nearest grid point (18.6 ps, 12.2 fF)
     - 98.84 ps
     - 98.89 ps, cell_rise of B in the typical Liberty
     - 0.999
     - 0.95 to 1.05
   * - Reset delay at the same point
     - 154.90 ps
     - 155.25 ps, cell_fall of B
     - 0.998
     - 0.95 to 1.05
   * - Cycle energy
     - 34.43 fJ
     - 30.55 fJ, 21.21 fF x VDD squared
     - 1.127
     - 0.70 to 1.40
   * - Input capacitance of B
     - 5.57 fF
     - 5.60 fF, capacitance of B in the typical Liberty
     - 0.994
     - 0.85 to 1.15

The set and reset delays of this cell differ by more than half, so the 5 % bound also catches a swapped edge. The switched capacitance of the hand estimate is the 10 fF load, the extracted wiring on Z and ZB, the gate area on them times the oxide capacitance of the kit's model cards (toxo, 15.4 fF/um2 for the NMOS), and their drain junctions (cjorbot and cjorsti). It leaves out the nodes inside the stacks and the crowbar current of the output inverter, so it reads 11 % low. The leakage of every Erhyst cell in the study equals the Liberty's cell_leakage_power within 1 pW, because both come from the same leakage run.

The reference paper
-------------------

The reference paper (CMOS Implementation of Static Threshold Gates with Hysteresis: A New Approach) reports a 27 % speed-up of the composite style in a 4x4 pipelined multiplier. That figure is for the paper's process, gates and circuit, and is given here as context only. On the drawn gates of this library the composite style gains 10 % (TH22) and 12 % (TH23w2) on the worst edge at typ, and loses 14 % on TH23.
