Style study of the drawn gates
==============================

Every Erhyst gate comes in the separate style and the composite style, and the kit can build the same next-state function from its own cells. This study measures all three after extraction with one bench, so that you can choose a style from measured figures. Every figure below comes from ``make styles`` at commit 877f8f0 on 2026-12-23 (the run named in the tables), unless the text names another run.

At typ_1p20V_25C with 10 fF on Z, both styles of TH22 and TH22n switch their worst edge 11 % to 26 % sooner than the kit composition. Every drawn cell draws 21 % to 43 % less energy per NULL-DATA-NULL cycle than its composition, leaks 43 % to 56 % of its current and takes 14 % to 32 % less area. TH23 and TH23w2 lose on their worst edge, which is the reset in both styles. TH23 separate ties with its composition (202.0 ps against 202.1 ps), TH23 composite is 19 % slower, and TH23w2 is 6 % slower (separate) and 4 % slower (composite). The section Causes of the slow resets below names what costs the time.

Choosing a style
----------------

Both styles have the same function, pins and footprint class, so the choice is about figures only.

- TH22: the composite cell is 4 % faster on its worst edge, and its A input carries 2.96 fF against 4.72 fF. Choose it unless you need the separate cell's lower energy, which is 1 fF less per cycle.
- TH22n: the two styles are within 2 % of each other on delay, leakage and area. The separate cell draws 7 % less energy.
- TH23: the separate cell resets 39 ps sooner than the composite one at typ and 61 ps sooner at slow, and draws 11 % less energy. The composite cell is 7 % smaller and puts less load on B and C. Choose the separate cell where the reset is on a critical path.
- TH23w2: the composite cell sets 14 ps sooner, resets 3 ps sooner, and is 17 % smaller. Its B input carries 2.65 fF. It is the better cell on every figure except energy, where the two are within 1 %.

Bench
-----

``python3 -m erhyst.study.styles`` (``make styles``) drives each subject through one NULL-DATA-NULL cycle for every order in which the data inputs arrive and every order in which they leave: 4 cycles for TH22 and TH22n, and 36 for TH23 and TH23w2. Inputs move one at a time, 1 ns apart, with 50 ps linear edges (30 ps from 20 % to 80 %). A gate with RST holds it low through the cycles, and after them raises every data input, pulses RST once and returns to NULL, so that both RST edges move Z.

Each deck holds two copies of the subject on the same stimulus. One drives 10 fF, and the other drives the inputs of four sg13g2_inv_1, which are powered from a supply of their own. Each copy has its own supply and its own input sources, so their charges are read apart. The deck runs at typ_1p20V_25C and at slow_1p08V_125C with the characteriser's integration options and a 5 ps step cap, as the phase walk does.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Set and reset delay
     - from the input whose edge moves Z, at VDD/2, to Z at VDD/2, for each order; the worst is the largest over the orders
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

Z must lie within 2 % of VDD of its expected level at the end of every step, or the run stops with the subject, order and edge named. A composition whose output never switches therefore stops the study. One run folder serves one subject at one corner, each ngspice run has one thread, and the runs share a process pool as wide as the cores. The study takes 96 s on 8 cores, and its 32 runs take 752 s of processor time, so it would take about 6 minutes on 2 cores. It is not part of ``make test`` for that reason. ``make style-checks`` is, and takes 3 s.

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

The tables give each composition without wiring and with the estimate. The wiring adds 2.4 ps to 4.6 ps to each worst delay at typ, and 3.7 ps to 7.4 ps at slow. It changes one ranking: TH23 separate is 3.3 ps slower than the composition without wiring, and 0.1 ps faster with it. Every other ranking holds with 0 fF and with the estimate, and the margins of the slow cells (8 ps and more) would need about three times the estimate to close.

Results
-------

Each figure carries its ratio to the kit composition with its wiring estimate. The input capacitance lists every pin and gives the ratio of the largest pin.

.. include:: style_study_table.rst

Which style wins
----------------

**Energy.** Every Erhyst cell wins, by 21 % to 43 % at typ and by the same shares at slow. A composition switches three or four internal nets, each loaded by kit-sized gates (0.74 um and 1.12 um), and feeds Z back into a kit gate input. An Erhyst cell switches ZB and Z, and its feedback transistors are 0.30 um wide. The margin is largest for TH23 (0.57 and 0.65), whose composition has four cells.

**Leakage.** Every Erhyst cell wins, with 38 % to 59 % of the composition's leakage at both corners, because its hold transistors are narrow and most of its off transistors stand in series.

**Area.** Every Erhyst cell wins, by 14 % to 32 %.

**Input capacitance.** The composite cell has the lighter largest pin in every gate, and every Erhyst cell's largest pin is lighter than its composition's, except the C input of TH23 separate (6.57 fF against 6.43 fF). In the composite TH22, the A input drives one transistor in each network, where the separate style gives it one in each of four networks.

**Set.** Erhyst sets 15 % to 16 % later than the composition for TH22, 1 % to 2 % later for TH22n and 16 % to 28 % later for TH23w2, and 17 % to 19 % sooner for TH23. Erhyst pulls ZB down through the set network and then raises Z through the output inverter. ZB carries the drains of every network, while the first net of a composition carries one kit cell's drains. In TH23 the composition's set runs through a NOR2 and then the two series PMOS of its o21ai, and Erhyst's set network is the faster path.

**Reset.** Erhyst's TH22 and TH22n reset 22 % to 26 % sooner than their compositions, whose reset runs through the two series PMOS of the o21ai and then the series NMOS of the last gate. TH23 and TH23w2 reset later than their compositions in both styles, by 4 % to 40 %. Their reset raises ZB through three PMOS in series.

**Composite against separate.** At typ the composite style is faster on the worst edge by 4 % (TH22) and 2 % (TH23w2), 1 % slower for TH22n, and 19 % slower for TH23.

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

A detached device or a swap in a composite stack changes the hold function, so those runs are what-ifs for the reset edge alone. The swaps in the separate cells keep the function, because their reset stack is a plain series. The q2 node of TH23 composite, on ZB through the hold0 PMOS of A and B, costs 1.5 ps, and the p3 node of TH23w2 composite nothing measurable. A swap moves the slow place in the stack to another input, which is then the worst when it leaves last, so the swap figures give the cost of the position in the worst order rather than a saving over every order. The redesign of these networks follows in its own change.

.. include:: style_study_causes.rst

Checks of the study's figures
-----------------------------

``make style-checks`` (``python3 -m erhyst.study.style_checks``, run by ``make test``) runs the study's bench on erhyst_th22_separate_1 at typ for the order A then B arriving and A then B leaving, and compares its figures with three independent sources. The output of the run at commit 877f8f0:

.. list-table::
   :header-rows: 1

   * - Figure
     - Study
     - Reference
     - Ratio
     - Bound
   * - Set delay, 50 ps edges and 10 fF
     - 125.73 ps
     - 125.94 ps, phase walk, first set step (B rising with A high)
     - 0.998
     - 0.95 to 1.05
   * - Reset delay, 50 ps edges and 10 fF
     - 140.13 ps
     - 140.42 ps, phase walk, first reset step (B falling with A low)
     - 0.998
     - 0.95 to 1.05
   * - Set delay at the Liberty's nearest grid point (18.6 ps, 1 fF)
     - 89.78 ps
     - 89.94 ps, cell_rise of B in the typical Liberty
     - 0.998
     - 0.95 to 1.05
   * - Reset delay at the same point
     - 104.48 ps
     - 104.64 ps, cell_fall of B
     - 0.998
     - 0.95 to 1.05
   * - Cycle energy
     - 34.41 fJ
     - 30.36 fJ, 21.08 fF x VDD squared
     - 1.133
     - 0.70 to 1.40
   * - Input capacitance of B
     - 4.16 fF
     - 4.18 fF, capacitance of B in the typical Liberty
     - 0.997
     - 0.85 to 1.15

The set and reset delays of this cell differ by 12 %, so the 5 % bound also catches a swapped edge. The switched capacitance of the hand estimate is the 10 fF load, the extracted wiring on Z and ZB, the gate area on them times the oxide capacitance of the kit's model cards (toxo, 15.4 fF/um2 for the NMOS), and their drain junctions (cjorbot and cjorsti). It leaves out the nodes inside the stacks and the crowbar current of the output inverter, so it reads 12 % low. The leakage of every Erhyst cell in the study equals the Liberty's cell_leakage_power within 1 pW, because both come from the same leakage run.

The reference paper
-------------------

The reference paper (CMOS Implementation of Static Threshold Gates with Hysteresis: A New Approach) reports a 27 % speed-up of the composite style in a 4x4 pipelined multiplier. That figure is for the paper's process, gates and circuit, and is given here as context only. On the drawn gates of this library the composite style gains at most 4 % on the worst edge at typ, and loses 19 % on TH23.
