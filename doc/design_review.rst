Design review
=============

The table keeps each failing case of the design review of the architecture and of its later reviews, in the project's own words. A row whose part is not built yet names the row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With every Monte Carlo sample identical, signoff stops with an error, which its fault check does not count as a catch.
     - Serious
     - The mismatch fault is a command fault that runs the project's own spread check on 20 samples of one cell.
     - tests/faults/mismatch_removed.patch makes the hold bench turn off the kit's mismatch model in every device, and its command ``make mismatch-spread`` fails on the faulted copy with ``spread missing`` and passes on the clean one. signoff's faults check caught it (``.ci/run`` on a fresh clone of commit 3bba856 with an empty HOME on 2 cores, 2026-12-23, SIGNOFF PASS). tests/test_montecarlo.py runs the study on a folder of identical samples that the values file leaves out (fails as it must).
   * - R2
     - A reset by a sized fight wins at one corner and loses at another, and draws a DC current while RST is high.
     - Serious
     - RST cuts the opposing network with a series device and forces ZB, or gates the output stage.
     - Both TH22n cells cut the whole pull-down from VSS with an NMOS gated by RSTB and pull ZB to VDD with a PMOS of their own. ``make static`` proves on both schematics and extracted netlists that ZB reaches VDD alone with RST high for every A, B and Z (pass), and fails on tests/cases/static/th22n_no_reset_cut.cdl, TH22n without the cut (as it must). ``make bench`` on 2026-12-22 measures at most 0.123 nA from VDD with RST high at tt. The slow and fast corners of that current were not measured. TH22d is not built yet: scope:cell:erhyst_th22d_separate_1 and its other rows
   * - R3
     - A transient Monte Carlo of every arrival order runs for hours, and several large cells in one deck void the run.
     - Serious
     - DC hold bench, one deck per cell, budget from one timed extracted sample.
     - erhyst/bench/hold.py writes one deck per cell and sample from benches/hold.spice: one DC sweep through the phase file and one transient of a set and a reset edge. The 200 samples of each of the eight drawn cells pass inside ``signoff run`` (``.ci/run`` on a fresh clone of commit 3bba856 with an empty HOME on 2 cores, 2026-12-23, SIGNOFF PASS). Monte Carlo of the drawn cells (section Budget) gives the time of one sample of each cell on 2 cores.
   * - R4
     - The first routed block needs TH34w2, which is not drawn at that stage.
     - Serious
     - The first block uses the central cells only, with TH23w2 in a named role.
     - blocks/adder_stage/adder_stage.v uses TH22, TH22n, TH23 and TH23w2 in both styles, with TH23w2 as the carry of bit 3 from generate, propagate and kill, and builds each sum from TH22 minterms and kit OR2 gates. ``make block`` routes it, and signoff's routed check passes on it with every drawn cell (``.ci/run`` on a fresh clone of commit 918d256 on 2026-12-23, SIGNOFF PASS). The TH34w2 sum waits for that gate: scope:block:adder_stage_sum
   * - R5
     - AB + CD has no weights and threshold, so a weighted catalog says Z=1 where the transistors hold 0.
     - Serious
     - The catalog stores sums of products and keeps weights only where they exist.
     - erhyst/catalog.py keeps no weights for THand0 and THxor0; tests/test_model.py compares the model with sums of products and holds THxor0 at A=C=1, B=D=0 (pass). The cells are not drawn yet: scope:cell:erhyst_thand0_separate_1, scope:cell:erhyst_thxor0_separate_1
   * - R6
     - Characterisation at one transient per point does not fit its budget.
     - Serious
     - Several edges per transient, side states searched at one point, fixed grid.
     - The characteriser runs all slews of an arc in one transient and all its loads in one ngspice process. ``make benchmark`` on 2026-12-22, on 2 cores with the eight drawn cells and side states searched at the nominal point only, extrapolated to 12.0 minutes for 40 cells at two corners. On 2026-12-24, with every side state over the grid of 8 slews by 7 loads, it extrapolates to 57.6 minutes. The whole library is not built yet: scope:study:budget
   * - R7
     - TH22 with a hold1 branch left out of schematic and layout holds Z on charge and passes every transient and LVS.
     - Serious
     - Switch-level static check on each schematic and extracted netlist.
     - ``make static`` on the eight schematics and extracted netlists of TH22, TH23, TH23w2 and TH22n (pass); tests/test_static.py on tests/cases/static/th22_no_hold1.cdl and tests/cases/static/th23w2_no_weight2.cdl (both fail as they must). The hold bench solves every partial step in DC, where a node held only on charge has no path to either rail: every step of the eight extracted cells holds at both corners (``.ci/run`` on a fresh clone of commit 3bba856 with an empty HOME on 2 cores, 2026-12-23, SIGNOFF PASS), and on tests/cases/bench/th22_no_hold1.spice, TH22 with its A-gated hold1 NMOS left out, Z falls in the partial NULL step with A high and the bench fails (tests/test_hold.py, at both corners when run by hand).
   * - R8
     - ngspice with an empty HOME finds no models, the kit's spinit names another kit, and two threads on a busy machine crawl.
     - Serious
     - Own spinit per run folder with OSDI paths under PDK_ROOT and num_threads=1, pool size from the affinity mask.
     - Each characterisation run writes its own .spiceinit with the OSDI paths under PDK_ROOT and num_threads=1, and the pool size comes from os.sched_getaffinity. tests/test_characterise.py runs one deck with an empty HOME (pass).
   * - R9
     - A bench that starts in a bistable side state starts at random between corners and samples.
     - Serious
     - Every run starts at NULL or with RST asserted and reaches side states by input edges.
     - Every phase file in tests/cases/phases/ starts at NULL or with RST asserted, and the phase reader refuses one that does not (tests/test_phases.py). Every characterisation run starts at NULL, or with RST asserted for the RST arc and the leakage of TH22n, and reaches its side state by input edges (erhyst/characterise/arcs.py, tested in tests/test_characterise.py). The phase-walk bench starts every cell at NULL, or with RST asserted for TH22n, from the phase files (erhyst/bench/phase_walk.py). The hold bench starts its sweep and its transient at step 0 of the phase file and reaches every side state by input steps, and no sample of the 1,600 in the Monte Carlo rows started on the wrong branch (``.ci/run`` on a fresh clone of commit 3bba856 with an empty HOME on 2 cores, 2026-12-23, SIGNOFF PASS).
   * - R10
     - The flow never reads ADDITIONAL_LIBS, and the resizer can swap one style or drive for another.
     - Minor
     - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and dont_touch on every Erhyst instance.
     - blocks/adder_stage/config.mk gives the typical and slow Liberty as ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS (no fast Liberty exists yet: scope:corner:fast_1p32V_m40C), and the flow log shows the typical one read at every step. blocks/adder_stage/post_synth.tcl connects the rails and then sets dont_touch on every instance, and every Liberty cell carries cell_footprint with its gate and style. ``make blocksim`` finds in 6_final.v of ``make block`` the 120 instances of the source netlist, each with its cell unchanged, and the cocotb walk passes all 512 words on it (2026-12-23).
   * - R11
     - Layout faults built with a full make stop in extraction or characterisation, which counts as no catch.
     - Minor
     - Both layout faults build with make gds lef only.
     - signoff/erhyst.toml builds hold1_contact_removed, th23w2_weights_swapped and th23w2_weights_swapped_both with ``make gds lef`` only, and signoff's faults check caught all three on 2026-12-22.
   * - R12
     - A grid chosen at run time writes other indices on a slower machine and breaks the rebuilt check.
     - Minor
     - The grid of each cell is fixed in the catalog.
     - erhyst/catalog.py fixes the grid of each drive, and tests/test_catalog.py finds every point among the kit's index values of sg13g2_inv_1 and sg13g2_inv_2, apart from the project's own points that it lists (pass). The Liberty views of both TH22 cells use it and pass signoff's rebuilt check.
   * - R13
     - A phase-walk limit in volts lets Z droop at one corner and leaves no margin at another.
     - Minor
     - The decks print Z over VDD.
     - The phase-walk bench prints the largest excursion of Z in a partial phase as a share of VDD, and one [[spec]] row of 0.1 holds at both corners for every drawn central cell (``signoff run`` on 2026-12-22, pass).
   * - R14
     - 200 samples of 20 cells with 19 to 49 DC steps each do not fit 17 minutes of Monte Carlo.
     - Serious
     - Per-cell budgets from step and device counts, a lean DC sweep, and the budget table redone to 58 minutes.
     - The hold bench takes steps of 0.1 of VDD outside mid-rail, 30 mV inside, and 2 mV only on the two measured steps. Monte Carlo of the drawn cells (section Budget) times one sample of each drawn cell on 2 cores and extrapolates to 27.4 minutes for 20 cells, above the 27 minutes of the plan: scope:study:budget
   * - R15
     - The place-and-route budget rested on a 21-instance trial, while the adder stage has about 120 cells and port buffers.
     - Minor
     - 3 minutes, scaled between the trial and the flow's gcd design, and timed once the block exists.
     - The adder stage holds 120 instances and the flow adds no port buffers. Its flow stage took 66 s wall on 2 cores (``.ci/run`` under ``taskset -c 0,1`` on a fresh clone of commit 918d256, 2026-12-23), and the routed check 14 s alone on 2 cores and 34 s within the whole signoff run.
   * - R16
     - A spread bound from one device leaves the clean library no margin in its own mismatch fault.
     - Minor
     - The estimate is the root sum of squares of the devices that set the edge, with a factor from the 20-sample scatter.
     - erhyst/study/montecarlo.py estimates 8.76 mV for the TH22 set edge, as the hand calculation in Monte Carlo of the drawn cells (section Spread check) and tests/test_montecarlo.py do. In the 200-sample run every threshold sigma lies between 0.93 and 1.31 times its estimate, and the bound of 0.3 lies more than four 20-sample scatters below the smallest ratio (``.ci/run`` on a fresh clone of commit 3bba856 with an empty HOME on 2 cores, 2026-12-23, SIGNOFF PASS). tests/test_montecarlo.py checks ratios just inside and just past 0.3 in both orders.
   * - R17
     - A mismatch fault that only reads the main run's values sees the clean figures, and ``signoff sim`` empties the main report.
     - Minor
     - The fault command simulates its own 20 samples into build/study/mc.
     - ``make mismatch-spread`` runs ``signoff sim`` with ``--samples 20 --out build/study/mc`` and the study on that folder only. The main run's build/signoff/erhyst and its values stay untouched (``.ci/run`` on a fresh clone of commit 3bba856 with an empty HOME on 2 cores, 2026-12-23, SIGNOFF PASS).
   * - S1
     - The CI budget counts two corners and 15 minutes of characterisation, while the plan's own rates give 1,320 runs of 1.05 s a corner (6,600 points at five slews a run), 11.6 minutes a corner on 2 cores, 35 minutes for three corners and about 77 minutes of CI against the limit of 60. Monte Carlo is budgeted for 20 cells of 40.
     - Serious
     - Budget for 40 cells and three corners before the characteriser is built on: rise and fall in one pulse, all loads of a cell in one ngspice process so the models load once, and the rate timed on one extracted cell first.
     - Not built yet: scope:study:budget
   * - B1
     - Narrow hold transistors on a strip beside full-height diffusion: the full-height part of a shared gap comes within 0.07 um of the narrow gate's bare poly (Gat.d), and a contact above the strip has no Activ enclosure on the narrow side.
     - Minor
     - The placer keeps full-height Activ 0.07 um from every narrow gate and moves a contact above the strip 0.03 um further off it (a tall gap). Contacts at the strip level need neither.
     - tests/test_layout.py checks the strip under each narrow gate, the clearance with and without a tall gap, and the contact offset (pass); signoff drc and lvs on all six cells.
   * - B2
     - The band holds three 0.16 um wires with 0.06 um of slack, so a pin drawn as a band wire offers no Via1 landing (the TH22 B pins were 0.16 um tall, the composite A pin 0.26 um wide, and the composite Z strap stopped short of its track).
     - Serious
     - Each pin widens into a track or row level that is free at a Metal2 track x, or the Z strap widens over the NMOS row.
     - tests/test_landing.py runs the landing check on the committed LEF (pass) and on tests/cases/lef/landing_missing.lef (fails as it must).
   * - B3
     - The plan's fault table swaps TH23w2's A and B in the schematic and the PCell alike and expects logic to fail, while the issue that builds the fault swaps them in the PCell only and expects lvs to fail. Each catches a different slip.
     - Minor
     - Both are planted: th23w2_weights_swapped (PCell only, lvs) and th23w2_weights_swapped_both (schematic and PCell, logic).
     - signoff's faults check, both caught.
   * - C1
     - Tables held the side state slowest at the nominal point; at 2.5 ns slew TH23w2's A rose 21.4 % later than its table.
     - Serious
     - Every side state runs over the grid; each entry keeps the slowest state that its arc allows.
     - signoff rows side_CELL_entries_off.
   * - C2
     - The style study said each cell's worst edge beat its composition's, but timed data edges only; TH22n's RST edges are slower.
     - Minor
     - The study and README say data edges and give the RST figures.
     - The README's phase walk table.
   * - C3
     - Transition entries of the slowest state jumped where two states' delays crossed, so STA read up to 7.1 % short between grid points.
     - Serious
     - Each side state has an arc with its when.
     - signoff rows between_CELL_transitions_off.
   * - C4
     - Between grid points STA read delays 10.0 % low and transitions 5.5 % high: the 5 by 5 grid skipped bends below 23.4 fF.
     - Serious
     - 8 slews by 7 loads, with points there.
     - signoff rows between_CELL_delays_off.

The arithmetic of S1 was redone from the plan's figures (66 tables, 25 points, 4 variants, 0.3 s a run, 0.15 s a point) and holds. Nothing was simulated for it, because the characteriser does not exist yet.
