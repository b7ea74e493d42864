Monte Carlo of the drawn cells
==============================

Every drawn cell keeps its state under device mismatch. In 200 mismatch samples of each of the eight cells at typ_1p20V_25C, no sample lost its state in a partial step, no step ended on the wrong side of VDD/2, and every set and reset delay stayed below 0.3 ns against the limit of 1 ns. The spread of each switching threshold lies between 0.93 and 1.31 times its Pelgrom estimate.

Hold bench
----------

``python3 -m erhyst.bench.hold CELL`` is the DC form of the phase walk. signoff runs it as one [[bench]] per cell on its extracted netlist, with its own header of models, corner and seed. The command fills benches/hold.spice with the cell, 10 fF on Z, and one behavioural source per input. Each source is a piecewise-linear function of a control voltage, so that one DC sweep of that voltage walks the phase file tests/cases/phases/GATE.txt from NULL (or from RST asserted). Every operating point starts from the previous one, so the held state carries through each partial step exactly as the circuit holds it.

A moving input takes steps of 0.1 of VDD outside 0.35 to 0.62 of VDD and 30 mV inside. On the two measured steps it takes 2 mV steps inside that window. With 0.1 of VDD steps across mid-rail, sample 12 of erhyst_th22n_separate_1 jumped to the other held state when RST fell from 0.60 V to 0.48 V, and the same sample held with 30 mV steps. A threshold outside the window stops the bench with an error rather than a coarse reading.

After the sweep, one transient walks the shortest input sequence from step 0 through the set step and on to the reset step, with 2 ns per step, 50 ps edges and a 100 ps step cap. The bench prints eight figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Rows
   * - state_losses
     - partial steps in which Z leaves its held side of VDD/2 at any sweep point
     - 0 at both corners, and 0 at every sample
   * - step_errors
     - other steps in which Z leaves its held side, or a threshold step that ends on the wrong side
     - 0 at both corners, and 0 at every sample
   * - hold_low_max
     - highest Z over VDD in a partial step that holds Z low
     - at most 0.1 at every sample
   * - hold_high_min
     - lowest Z over VDD in a partial step that holds Z high
     - at least 0.9 at every sample
   * - set_threshold_v
     - input voltage at which Z rises through VDD/2 on the last set step of the phase file
     - 0.42 V to 0.744 V at every sample
   * - reset_threshold_v
     - the same for Z falling on the last reset step
     - 0.42 V to 0.744 V at every sample
   * - set_delay_ns
     - delay from the input to Z rising at the set step of the transient
     - at most 1 ns at every sample
   * - reset_delay_ns
     - the same for Z falling at the reset step
     - at most 1 ns at every sample

The measured steps are the last in the phase file where a data input moves Z. TH22n resets only by RST in its phase file, so its reset threshold and delay are those of RST rising. Each run writes steps.txt into its folder, one line a step.

Two figures were checked by a second simulation on a schematic netlist of erhyst_th22_separate_1 as drawn before its second set branch (tests/cases/characterise/erhyst_th22_separate_1.spice, a test input), at typ_1p20V_25C (tests/test_hold.py):

- Thresholds. A transient that moves A by VDD in 10 us reads 530.3 mV for the set edge and 659.2 mV for the reset edge, against 529.0 mV and 661.0 mV from the sweep. The test allows 3 mV. A ramp over 1 us reads 535.5 mV and 655.3 mV, which shows how a faster ramp pulls both thresholds toward each other.
- Delays. The phase walk times the same two steps, and the test allows 2 %. The set (A rising with B high) and reset delays differ by about 12 %, so a swapped edge fails the test.

Monte Carlo rows
----------------

Each hold bench has eight [[spec]] rows with samples = 200 in the locked limits file signoff/erhyst.limits.toml, and signoff runs them at typ_1p20V_25C only. signoff loads section mos_tt_mismatch of the kit's cornerMOSlv.lib, whose parameters come from sg13g2_moslv_mismatch.lib and act on each transistor instance in sg13g2_moslv_mod_mismatch.lib. It fixes each sample by ``.option seed`` in the header, and every sample is its own ngspice run.

``make montecarlo`` runs ``python3 -m erhyst.study.montecarlo`` on the main run in build/signoff/erhyst. It reads each sample's figures from the log that signoff kept beside its deck, and checks them against spec/values.csv wherever that file holds them. signoff leaves a row out of that file when every sample gave the same figure. The study names the model file and section that each kept deck loaded through its header, and it fails if no section of cornerMOSlv.lib is found or if the section does not define all eight mismatch parameters (sg13g2_lv_nmos_delvto_mm, _factuo_mm, _dw_mm, _dl_mm and their PMOS twins). It then writes the table below, lists each failing sample by its seed, and runs the spread check.

.. include:: montecarlo_table.rst

Delays and thresholds are given as mean ± sigma. The worst held Z is the highest Z over VDD where Z is held low and the lowest where it is held high, over every partial step of every sample. The hold_low_max values of about 7e-8 come from the bench's DC solution, where Z sits about 80 nV from its rail.

Spread check
------------

The study compares the sigma of each threshold with a Pelgrom estimate. The devices that set an edge are those gated by the moving input that lie on a conducting path between a rail and a net that drives a gate (ZB, or RSTB for the RST edge), in the state before the step, with the moving input counted as on. Each device has a threshold sigma equal to the kit's coefficient divided by the square root of its gate area in square micrometres. Devices of one type pool their area, the two types add in quadrature, and each moves the threshold by half of its own shift, as in an inverter whose two devices have equal transconductance at the switching point.

For the set edge of erhyst_th22_separate_1, A rises with B high and Z low. The NMOS gated by A in both set branches (0.64 um and 0.30 um by 0.13 um) and the hold0 PMOS gated by A (0.30 um by 0.13 um, in series with the Z-gated PMOS) set the edge. The hold1 NMOS gated by A stands in series with the Z-gated NMOS, which is off:

- NMOS: 3.9 mV / sqrt(0.94 x 0.13) = 3.9 / 0.3496 = 11.16 mV
- PMOS: 2.2 mV / sqrt(0.30 x 0.13) = 2.2 / 0.1975 = 11.14 mV
- estimate: 0.5 x sqrt(11.16^2 + 11.14^2) = 0.5 x 15.77 = 7.88 mV

The study prints the same 7.88 mV from the same three devices, and the 200 samples give a sigma of 8.65 mV, 1.10 times the estimate. Over all eight cells the ratio lies between 0.95 (reset edge of erhyst_th22_separate_1) and 1.32 for the separate style and between 0.99 and 1.26 for the composite style.

The check fails when a measured sigma falls below 0.3 of its estimate. A sigma from 20 samples scatters by about 16 % (one over the square root of 38), so 0.3 lies more than four of those scatters below the smallest ratio of the clean library, while a run in which every sample is the same gives a ratio of 0. The bound applies to each threshold of each cell, and the study prints the smallest ratio.

Mismatch fault
--------------

The fault mismatch_removed (tests/faults/mismatch_removed.patch) is a command fault of signoff's faults check. Its patch makes the hold bench append ``mm_ok=0`` to every MOS instance of the netlist that signoff gives it, which turns off the kit's mismatch model in each device. Its command is ``make mismatch-spread``: ``signoff sim`` runs 20 samples of erhyst_th22_separate_1 into build/study/mc, and the study runs the spread check on that folder alone. It never reads the main run's values and never writes into build/signoff/erhyst, which ``signoff sim`` would empty. On the clean copy the check passes with ratios of 0.99 and 0.87. On the faulted copy every sample is the same, signoff leaves those rows out of the values file, and the study reads the logs, prints ``spread missing`` for both thresholds and fails.

Budget
------

Each sample is one run of about 0.2 s of model loading, a sweep and a transient, so the cost grows with the sweep points and the devices. The times below were taken on 2 cores (``taskset -c 0,1``) as the difference between ``signoff sim`` with 60 and with 20 samples of one cell, divided by 40, so they include signoff's own work for each run. For the cells not drawn yet, the time is a straight-line fit of the eight measured times against the work, (sweep points + 74 transient points per edge step) x devices / 1000, with the devices counted from each gate's networks as in the drawn separate cells, and two fewer in the composite style of a gate with three or more inputs, as for TH23 and TH23w2.

.. list-table::
   :header-rows: 1

   * - Gate
     - Phase steps
     - Sweep points
     - Devices (separate, composite)
     - Seconds a sample on 2 cores
   * - TH22
     - 9
     - 455
     - 12, 12
     - 0.267, 0.266 (measured)
   * - TH22n
     - 24
     - 740
     - 16, 16
     - 0.377, 0.370 (measured)
   * - TH23
     - 19
     - 645
     - 20, 18
     - 0.342, 0.323 (measured)
   * - TH23w2
     - 19
     - 645
     - 16, 14
     - 0.342, 0.346 (measured)
   * - TH33
     - 19
     - 645
     - 16, 14
     - 0.353, 0.333
   * - TH22d
     - 24
     - 740
     - 16, 16
     - 0.377, 0.377
   * - TH34w2
     - 49
     - 1215
     - 26, 24
     - 0.587, 0.556
   * - TH44
     - 49
     - 1215
     - 20, 18
     - 0.521, 0.488
   * - THand0
     - 49
     - 1215
     - 22, 20
     - 0.526, 0.495
   * - THxor0
     - 49
     - 1215
     - 20, 18
     - 0.495, 0.465

The fit is 0.189 s plus 0.0088 s per unit of work. One sample of all 20 cells takes 8.2 s on 2 cores, so 200 samples take 27.4 minutes against the 27 minutes that the plan's budget table gives these rows, and the plan's total becomes 58.4 of 60 minutes. The eight drawn cells take 8.8 minutes. The timing of single runs on this machine scatters by about 10 %, which is as large as the margin. The budget's next lever is the sweep's 30 mV steps across mid-rail, which hold about half of the points of a 4-input gate.

The table above comes from the main signoff run of ``make test`` at commit 1db5a9c on 2026-12-23, and the main signoff run of ``.ci/run`` on a fresh clone of commit 1a1a10c with an empty HOME on 2 cores (``taskset -c 0,1``) gave the same table. Its spec check, with the phase walk and these 1,600 samples, took 567 s, and the whole of ``.ci/run`` 789 s. Before the second fingers of the redesign, on commit 3bba856, they took 546 s and 773 s, so the fit above, which was made on those cells, reads about 4 % low for the redrawn ones.
