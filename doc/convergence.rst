Convergence of the whole-circuit runs
=====================================

A figure of the whole circuit counts only once it holds at the next tighter time step and
tolerance. The density, test-mode and agreement decks count ones over 256 cycles, and
with 5 ns steps and ngspice's loose tolerances the same deck counted up to 8 ones
differently when only the step changed. This note gives the study that chose the
setting of those decks, and how each run is judged.

How a run is judged
-------------------

Every run is the density deck (``benches/modulator_dc.sp`` with its fixtures) at one DC
input, with nothing changed but the options and the saved nodes. The study runs it through
``scripts/convergence.py``, one thread a run, and reads four things from it:

* The input that the first integrator takes. Each cycle's change of out1 from one ph2 to
  the next is fitted as A - B s - L out1, where s is the sign that the DAC applied in that
  ph2 (read from dp and dn), so A/B is the input against the DAC level, in full scale.
  The loop's density follows that ratio, so a setting that moves it by 0.2 % of full scale
  moves the count by about a quarter of a one over 256 cycles.
* The scatter: the rms residual of that fit, referred to the input (divided by B over
  full scale). A run whose steps cut through S1's turn-off at random scatters here.
* The latch holds: counted cycles in which a node of the comparator's SR latch leaves its
  rail by more than 10 % of vdd between the strobe's fall and the next strobe
  (``benches/latch.py``, the same measure as the whole-circuit rows).
* The count: ones of the bit 10 ns before each rising clock edge over the counted
  cycles, and the run's time points, Newton iterations and minutes.

The reference runs take the injection deck's step and the tolerances that reached it in
the whole circuit: 0.25 ns, reltol 1e-4, chgtol 1e-16, no bypass, trapezoidal, over 64
cycles (32 counted). Each reference is to be checked once over 72 cycles at half its step
and reltol 1e-5. The other settings change one thing at a time, from the reference or
from the landed setting, and are judged over the same cycles of the reference run in
96-cycle runs (64 counted). A setting is accepted when its input is within 0.2 % of
full scale of the reference's, its scatter under 1 mV rms and no latch hold is disturbed.
The cheapest accepted setting becomes the whole-circuit setting and is run at all four
corners.

``make convergence`` runs the whole study (several hours on eight cores) and writes its
table to build/convergence/table.md. A bench's own whole-circuit deck, as signoff wrote it
for one corner, runs again with any setting of the study through ``python3
scripts/convergence.py deck --deck RUN_FOLDER/run.sp --setting NAME --folder FOLDER``,
which prints the figures that the bench reads from it.

Results
-------

The runs below are design runs of ``scripts/convergence.py`` on the density deck's netlist
(the schematic first integrator with its schematic ota1 inside, as the whole-circuit deck
benches took it until they moved to the drawn core, doc/layout.rst) at +0.35 of full scale,
and two at +0.25 at tt, with six to eight simulations sharing the machine. Newton
iterations are the measure of cost here, because they do not depend on the machine's load.
Each run is judged over
the 32 counted cycles of its corner's reference (cycles 32 to 63); the latch column counts
over the run's own counted cycles. The table is the output of ``convergence.py table`` on
the runs' result files.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (FS)
     - Setting
     - Cycles
     - Input taken (FS)
     - Against the reference (% FS)
     - Scatter (mV rms)
     - Latch holds disturbed, whole run
     - Ones
     - Points
     - Newton iterations
     - Minutes
   * - ff_cold
     - +0.35
     - step_5ns_reltol_2e-3
     - 96
     - 0.34116
     - -0.537
     - 28.71
     - 2 of 64
     - 21 of 32
     - 26024
     - 134069
     - 9.0
   * - ff_cold
     - +0.35
     - step_5ns_reltol_1e-3
     - 96
     - 0.34478
     - -0.175
     - 2.64
     - 0 of 64
     - 22 of 32
     - 44672
     - 207469
     - 13.9
   * - ff_cold
     - +0.35
     - gear_step_5ns_reltol_2e-3
     - 96
     - 0.34251
     - -0.402
     - 2.44
     - 2 of 64
     - 22 of 32
     - 58595
     - 266180
     - 24.7
   * - ff_cold
     - +0.35
     - gear_step_5ns_reltol_2e-3_bypass
     - 96
     - 0.34326
     - -0.327
     - 2.34
     - 0 of 64
     - 22 of 32
     - 65404
     - 278318
     - 18.0
   * - ff_cold
     - +0.35
     - step_1ns_reltol_1e-3
     - 96
     - 0.34510
     - -0.142
     - 1.67
     - 0 of 64
     - 22 of 32
     - 77457
     - 286646
     - 19.6
   * - ff_cold
     - +0.35
     - step_1ns_reltol_1e-3_gear
     - 96
     - 0.34674
     - +0.021
     - 0.06
     - 0 of 64
     - 22 of 32
     - 146491
     - 483769
     - 29.5
   * - ff_cold
     - +0.35
     - step_1ns_reltol_1e-3_trtol_1
     - 96
     - 0.34658
     - +0.005
     - 0.07
     - 0 of 64
     - 22 of 32
     - 214833
     - 683153
     - 41.6
   * - ff_cold
     - +0.35
     - reference
     - 64
     - 0.34653
     - +0.000
     - 0.06
     - 0 of 32
     - 22 of 32
     - 229084
     - 695421
     - 48.2
   * - ss_cold
     - +0.35
     - reference
     - 64
     - 0.34743
     - +0.000
     - 0.02
     - 0 of 32
     - 22 of 32
     - 219247
     - 653668
     - 56.4
   * - ss_hot
     - +0.35
     - gear_step_5ns_reltol_2e-3
     - 96
     - 0.34690
     - -0.045
     - 0.63
     - 2 of 64
     - 22 of 32
     - 55003
     - 242903
     - 20.9
   * - ss_hot
     - +0.35
     - reference
     - 64
     - 0.34734
     - +0.000
     - 0.03
     - 0 of 32
     - 22 of 32
     - 214428
     - 635461
     - 41.5
   * - tt
     - +0.25
     - step_1ns_reltol_1e-3_gear
     - 96
     - 0.24782
     - +0.001
     - 0.03
     - 0 of 64
     - 20 of 32
     - 140254
     - 473081
     - 37.1
   * - tt
     - +0.25
     - reference
     - 64
     - 0.24781
     - +0.000
     - 0.03
     - 0 of 32
     - 20 of 32
     - 221492
     - 661711
     - 53.2
   * - tt
     - +0.35
     - landed
     - 96
     - 0.35501
     - +0.810
     - 16.26
     - 3 of 64
     - 21 of 32
     - 14687
     - 79463
     - 3.9
   * - tt
     - +0.35
     - step_5ns_reltol_2e-3
     - 96
     - 0.33906
     - -0.785
     - 20.04
     - 0 of 64
     - 21 of 32
     - 27737
     - 128153
     - 8.8
   * - tt
     - +0.35
     - step_5ns_reltol_2e-3_bypass
     - 96
     - 0.34142
     - -0.549
     - 7.85
     - 1 of 64
     - 21 of 32
     - 27862
     - 131152
     - 6.2
   * - tt
     - +0.35
     - gear_step_5ns_reltol_2e-3_chgtol_default
     - 96
     - 0.34219
     - -0.472
     - 1.61
     - 2 of 64
     - 22 of 32
     - 24914
     - 160373
     - 10.0
   * - tt
     - +0.35
     - gear_landed
     - 96
     - 0.34275
     - -0.415
     - 1.29
     - 1 of 64
     - 21 of 32
     - 24899
     - 163113
     - 5.4
   * - tt
     - +0.35
     - step_5ns_reltol_1e-3
     - 96
     - 0.34408
     - -0.283
     - 1.76
     - 0 of 64
     - 21 of 32
     - 44856
     - 194415
     - 13.5
   * - tt
     - +0.35
     - window_200mhz_reltol_2e-3
     - 96
     - 0.34119
     - -0.572
     - 2.13
     - 0 of 64
     - 22 of 32
     - 54650
     - 204984
     - 14.8
   * - tt
     - +0.35
     - step_2ns_reltol_1e-3
     - 96
     - 0.34621
     - -0.070
     - 1.45
     - 0 of 64
     - 22 of 32
     - 57075
     - 225609
     - 14.2
   * - tt
     - +0.35
     - gear_step_5ns_reltol_2e-3_chgtol_1e-15_bypass
     - 96
     - 0.34327
     - -0.364
     - 1.54
     - 0 of 64
     - 21 of 32
     - 41851
     - 232826
     - 13.8
   * - tt
     - +0.35
     - gear_step_5ns_reltol_2e-3_chgtol_1e-15
     - 96
     - 0.34130
     - -0.561
     - 1.70
     - 0 of 64
     - 22 of 32
     - 41203
     - 233037
     - 20.7
   * - tt
     - +0.35
     - step_1ns_reltol_1e-3
     - 96
     - 0.34601
     - -0.090
     - 0.97
     - 0 of 64
     - 22 of 32
     - 75398
     - 269830
     - 18.4
   * - tt
     - +0.35
     - gear_step_5ns_reltol_2e-3
     - 96
     - 0.34681
     - -0.010
     - 0.57
     - 0 of 64
     - 22 of 32
     - 60928
     - 274749
     - 15.8
   * - tt
     - +0.35
     - gear_step_5ns_reltol_2e-3_bypass
     - 96
     - 0.34763
     - +0.072
     - 0.98
     - 0 of 64
     - 22 of 32
     - 61404
     - 275022
     - 13.5
   * - tt
     - +0.35
     - step_5ns_reltol_1e-3_gear
     - 96
     - 0.34651
     - -0.040
     - 0.22
     - 0 of 64
     - 21 of 32
     - 116309
     - 437107
     - 27.0
   * - tt
     - +0.35
     - reltol_2e-3
     - 96
     - 0.34725
     - +0.034
     - 0.47
     - 0 of 64
     - 22 of 32
     - 170220
     - 470220
     - 36.1
   * - tt
     - +0.35
     - step_1ns_reltol_1e-3_gear
     - 96
     - 0.34692
     - +0.001
     - 0.05
     - 0 of 64
     - 22 of 32
     - 139995
     - 473163
     - 35.9
   * - tt
     - +0.35
     - reference
     - 64
     - 0.34691
     - +0.000
     - 0.05
     - 0 of 32
     - 22 of 32
     - 220543
     - 658556
     - 46.2
   * - tt
     - +0.35
     - step_5ns
     - 96
     - 0.34715
     - +0.024
     - 0.09
     - 0 of 64
     - 22 of 32
     - 207981
     - 705221
     - 50.3

At +0.35 of full scale the references take 0.34691, 0.34734 and 0.34653 of full scale at
tt, ss_hot and ff_cold (0.34743 at ss_cold), and at +0.25 0.24781 at tt, with 0.02 to 0.06
mV of scatter and no latch hold disturbed. Their latch nodes stay within 2.2 to 3.1 % of
vdd of their rails through every hold.

The landed setting (5 ns, reltol 2e-3, bypass, trapezoidal) is not converged. It takes
0.81 % of full scale more than the reference at tt and scatters by 16 mV, and 3 of its 64
counted latch holds are disturbed.

Most of that scatter is the trapezoidal rule. It rings after each switch edge, and the
charge that S1 and the DAC's switches leave on the floating plates then depends on where
the steps fall. Tighter tolerances on the trapezoidal rule alone did not cure it: chgtol
1e-16 without bypass left 20 mV at tt and 29 mV at ff_cold, reltol 1e-3 with 5 ns steps
1.8 and 2.6 mV, and only trtol 1 (a truncation-error bound seven times tighter) matched the
reference at ff_cold, at the reference's cost. Gear's second-order rule with nothing else
changed cut the scatter at tt from 16 to 1.3 mV, and with 1 ns steps and reltol 1e-3 it
matched the reference at ff_cold (+0.021 %, 0.06 mV).

With Gear, the charge tolerance sets the input that the loop takes. S1's channel holds
about 50 fC, and chgtol is the charge that the truncation-error test compares a small
node's error against, so ngspice's default of 1e-14 and a tenth of it left the input 0.36
to 0.56 % of full scale low at tt, while 1e-16 brought it within 0.010 % (0.57 mV). That
setting (5 ns, reltol 2e-3, chgtol 1e-16, no bypass, Gear) takes 3.5 times the landed
iterations. It holds the input at ss_hot too (-0.045 %, 0.63 mV), but not at ff_cold
(-0.40 %, 2.4 mV), and it disturbed 2 of 64 holds at ss_hot and at ff_cold. At ff_cold the
latch changed state within half a nanosecond of the strobe's fall, and at ss_hot in one
1.2 ns step as the ph2 drivers switched, about 1.5 ns before ph2 rose. Those changes are
numerical, because the references' latches at the same corners moved by no more than
3.1 % of vdd. Bypass made ff_cold no better
(-0.33 %, 2.3 mV).

Windows of fine steps cost more than they saved. The 200 MHz burst over the first 170 ns
of every cycle missed the bounds at 2.6 times the landed iterations. Bursts gated by the
circuit's own nodes (open while S1's gates, ph1d, ph2 or the strobe were between about 15
and 85 % of vdd, ``gate_source`` in the script) were stopped unfinished after 44 to 60 minutes of
96-cycle runs at tt and ff_cold, about what a 64-cycle reference takes. With Gear at the landed
tolerances, 12-cycle checks of the cost of three such gates and of a 45 ns window around
S1's turn-off were stopped after four to six minutes, against 1.6 minutes for the same
12 cycles without them.

Note that every windowed and edge-gated run above had a fault in its burst: ngspice's pwr
keeps the sign of its base, so the envelope exp(-pwr(x, 8)) grew without bound on one side
of each window (before its centre, or while a gating node sat below mid-rail) and the
source sat at its 1e99 V clamp there. Those runs measured that fault more than the window,
and their figures are void. The script now takes abs() inside pwr (doc/failures.rst). None
of the settings chosen from this study has a window. With the mended window the injection
deck's study found no cheaper setting either, because at its tolerances they and not the
step limit set most of the time points.

The one setting that met every bound where it ran is Gear with 1 ns steps, reltol 1e-3 and
chgtol 1e-16. It takes the reference's input within 0.001 % of full scale at tt at both
+0.25 and +0.35 and within 0.021 % at ff_cold, with 0.03 to 0.06 mV of scatter and no
disturbed hold, at 5.9 times the landed iterations. A landed 288-cycle run takes 12 to
14 minutes of one core (CI run of a967073, where eight simulations sharing the machine
slowed each by well under a tenth: a 31-cycle cut of the density deck took 84 s alone
and 88 to 93 s with eight at once), so at that cost the twenty whole-circuit runs of a CI
run would take about 1,500 core-minutes on their own, three times the budget of 500 for
the whole of CI and past CI's two hours on its eight cores. So no setting within the CI budget holds the study's bounds, the
whole-circuit decks keep the landed setting, and the three latch-hold rows stay open.
Three attempts at an affordable setting are on record here: uniform 1 and 2 ns steps with
reltol 1e-3, windows of fine steps (time-gated and edge-gated), and Gear at 5 ns with the
tolerances relaxed one at a time.

The bench decks at the converged setting
---------------------------------------

The density deck as its bench runs it (``benches/modulator_dc.sp`` with the counter, 288
cycles, the run.sp that signoff wrote in the CI run of a967073) was started again at all
four corners with Gear, 1 ns steps, reltol 1e-3 and chgtol 1e-16 (``convergence.py
deck``). The four runs were stopped unfinished after 106 minutes, with four to eight
simulations sharing the machine, to leave the machine to a CI run, so they gave no
figure. The test-mode deck's runs at ss_cold and ff_cold were stopped after 12 minutes for
the same reason. The density, test-count and agreement figures at the converged setting
are therefore still to be measured, at about 90 to 110 minutes a run under that load.

The start-up deck
-----------------

The start-up deck (``benches/startup.sp``) keeps options of its own, 2 ns steps with
reltol 2e-3 and no bypass, because with bypass its ota1 bias gate stayed outside its 1 mV
band until 25.8 us at tt. Run again at tt with the reference's tolerances (0.25 ns, reltol 1e-4, chgtol
1e-16, no bypass, ``convergence.py deck``), it settles in 7.42 us, against 9.38 us with its
own setting in the CI run of a967073. The final bias gate voltages agree within 0.2 uV
(0.591838 V), but the integrators' final output common modes sit 2.9 and 3.4 mV higher in
the reference (0.9195 and 0.9216 V), which is most of the 5 mV band that the deck
settles them into. So the deck's own setting reads the settling five cycles late, on the
safe side of the 20 us row, and its common-mode levels move by more than half their band at
the tighter setting. The reference took 599,590 Newton iterations and 46 minutes with six
to seven other simulations beside it. It has not been run at the other corners.


Not run yet: the references at +0.25 of full scale at ss_hot and ff_cold (288-cycle references at 0.25 ns took
about six hours each under load and were stopped after 136 minutes), the check of each
reference at half its step and reltol 1e-5 (stopped with them), the density, test-mode
and agreement decks at the converged setting (stopped, above), and the start-up deck's reference at
ss_hot, ss_cold and ff_cold. The settings for them are in the script.


The drawn core
--------------

The runs above are on the first integrator's schematic, which has no wire loads since it
was drawn. Runs of this script on the drawn first integrator on commit d14d7fa (the cells of
the configuration of dff1b33: the merged-finger netlist at tt, Magic's netlist at the other
corners) found that the density deck at the decks' setting takes 3.107 % of full scale less
input than a reference on the same netlist at tt, and scatters by 52.2 mV rms, five times
the schematic's error. Against each corner's reference, and in iterations against the
decks' 79,250 at tt, they gave:

* Gear, 5 ns, reltol 2e-3, bypass (2.2 times): -0.169, -0.057 and +0.139 % of full scale
  at tt, ss_hot and ss_cold, under 0.8 mV, but +0.683 %, 104 mV and 4 disturbed holds at
  ff_cold.
* Gear, 5 ns, reltol 2e-3, chgtol 1e-16, no bypass (4.1 times): -0.000 % and 0.17 mV at
  tt, +0.177 % and 1.21 mV at ff_cold, past the scatter bound.
* Gear, 2 ns, reltol 2e-3, chgtol 1e-16, no bypass (4.2 times): within 0.06 % and 0.7 mV
  at every corner, but 1 of 64 holds disturbed at ss_cold.

The runs below complete the table on Magic's extracted first integrator with its drawn ota1
inside (capacitance only, the cells that ``signoff sim postlayout/modulator_postlayout.toml
phases`` writes), as design runs of ``scripts/convergence.py run`` on commit 6cfb0d7 (eight
simulations sharing the machine,
chgtol 1e-16 and no bypass in every setting). ss_cold came first, where Gear at 2 ns had
disturbed a hold, with three tighter settings, and the cheapest of them then ran at the
other corners and at +0.25 of full scale. Each relaxed run is judged over its reference's
32 counted cycles, and its hold count is over its own 64.

.. list-table::
   :header-rows: 1
   :widths: 10 8 26 14 10 10 12 10

   * - Corner
     - Input (FS)
     - Setting
     - Input taken (FS), or against the reference (% FS)
     - Scatter (mV rms)
     - Holds disturbed
     - Newton iterations
     - Minutes
   * - tt
     - +0.25
     - reference: 0.25 ns, reltol 1e-4
     - 0.24762
     - 0.06
     - 0 of 32
     - 710,020
     - 33.6
   * - tt
     - +0.25
     - Gear, 1 ns, reltol 2e-3
     - -0.000
     - 0.10
     - 0 of 64
     - 387,350
     - 19.5
   * - ss_hot
     - +0.25
     - reference: 0.25 ns, reltol 1e-4
     - 0.24801
     - 0.03
     - 0 of 32
     - 729,328
     - 34.0
   * - ss_hot
     - +0.25
     - Gear, 1 ns, reltol 2e-3
     - +0.003
     - 0.05
     - 0 of 64
     - 380,426
     - 19.9
   * - ss_cold
     - +0.25
     - reference: 0.25 ns, reltol 1e-4
     - 0.24805
     - 0.03
     - 0 of 32
     - 708,737
     - 32.2
   * - ss_cold
     - +0.25
     - Gear, 1 ns, reltol 2e-3
     - -0.002
     - 0.04
     - 0 of 64
     - 411,470
     - 20.7
   * - ff_cold
     - +0.25
     - reference: 0.25 ns, reltol 1e-4
     - 0.24724
     - 0.12
     - 0 of 32
     - 742,440
     - 34.6
   * - ff_cold
     - +0.25
     - Gear, 1 ns, reltol 2e-3
     - +0.041
     - 0.68
     - 0 of 64
     - 368,377
     - 18.8
   * - tt
     - +0.35
     - reference: 0.25 ns, reltol 1e-4
     - 0.34687
     - 0.05
     - 0 of 32
     - 709,034
     - 31.6
   * - tt
     - +0.35
     - Gear, 1 ns, reltol 2e-3
     - +0.002
     - 0.11
     - 0 of 64
     - 393,832
     - 23.0
   * - ss_hot
     - +0.35
     - reference: 0.25 ns, reltol 1e-4
     - 0.34725
     - 0.05
     - 0 of 32
     - 724,419
     - 32.9
   * - ss_hot
     - +0.35
     - Gear, 1 ns, reltol 2e-3
     - +0.000
     - 0.14
     - 0 of 64
     - 376,894
     - 20.9
   * - ss_cold
     - +0.35
     - reference: 0.25 ns, reltol 1e-4
     - 0.34735
     - 0.04
     - 0 of 32
     - 707,596
     - 32.3
   * - ss_cold
     - +0.35
     - Gear, 1 ns, reltol 2e-3
     - +0.002
     - 0.06
     - 0 of 64
     - 415,164
     - 16.6
   * - ss_cold
     - +0.35
     - Gear, 2 ns, reltol 1e-3
     - +0.014
     - 0.03
     - 0 of 64
     - 539,577
     - 20.9
   * - ss_cold
     - +0.35
     - Gear, 1 ns, reltol 1e-3
     - -0.001
     - 0.04
     - 0 of 64
     - 547,942
     - 21.7
   * - ff_cold
     - +0.35
     - reference: 0.25 ns, reltol 1e-4
     - 0.34633
     - 0.13
     - 0 of 32
     - 742,542
     - 34.0
   * - ff_cold
     - +0.35
     - Gear, 1 ns, reltol 2e-3
     - +0.013
     - 0.52
     - 0 of 64
     - 367,156
     - 21.7

Gear with 1 ns steps, reltol 2e-3 and chgtol 1e-16 takes every corner's reference input
within 0.041 % of full scale at both inputs, scatters by 0.68 mV at most (ff_cold) and
disturbed no hold in 512 counted cycles, so it is the sweep's setting. At tt it takes
393,832 iterations for 96 cycles, 4.97 times the decks' 79,250, against 547,942 at ss_cold
for the same step at reltol 1e-3 and 539,577 for 2 ns at reltol 1e-3. Eight at once, a
96-cycle run took 17 to 23 minutes, so a 288-cycle deck takes about an hour of one core
under that load; alone, this machine runs the regression's density deck in 161 s, as fast
as the faster machine measured (169 s).

Each reference was checked over cycles 8 to 19 against a 20-cycle run from the same start
at half its step and reltol 1e-5 (``convergence.py check``), at +0.35 of full scale. Both
runs applied the same DAC signs in every cycle:

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 16 16

   * - Corner
     - Input taken, reference (FS)
     - Half step against it (% FS)
     - Largest step difference (mV at the input)
     - Newton iterations
     - Minutes
   * - tt
     - 0.34681
     - +0.0003
     - 0.013
     - 462,312
     - 21.1
   * - ss_hot
     - 0.34729
     - +0.0005
     - 0.029
     - 470,274
     - 21.6
   * - ss_cold
     - 0.34733
     - -0.0000
     - 0.013
     - 451,206
     - 20.6
   * - ff_cold
     - 0.34631
     - -0.0003
     - 0.020
     - 470,574
     - 22.2

So the references are converged to well inside the study's bounds.

The start-up deck on the drawn core
-----------------------------------

The start-up deck settles on a settling time, the last cycle in which the ota1 bias gate is
outside a 1 mV band or an output common mode outside a 5 mV band of its final value, so a
setting holds when it reads the same cycle and the same final values as a reference at
half its step. Each run below is the sweep's start-up deck on the drawn core (build/drawn,
``signoff sim`` of a throwaway configuration with the sweep's cells and the setting in its
start-up lines, design runs on 6cfb0d7 and 855bff2, four to eight simulations sharing the
machine). The reference is 0.25 ns, reltol 1e-4, chgtol 1e-16, no bypass, trapezoidal:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Setting: settling time, Newton iterations, minutes
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - reference, 0.25 ns, reltol 1e-4
     - 7.42 us
     - 14.45 us, 632,344, 29.5
     - 11.72 us, 658,817, 30.5
     - 7.42 us, 683,946, 25.6
   * - 0.5 ns, reltol 1e-4, chgtol 1e-16, no bypass (the sweep's)
     - in the sweep
     - 14.45 us, 533,582, 25.6
     - 11.72 us, 561,552, 26.9
     - 7.42 us, 582,885, 26.7
   * - the deck's own: 2 ns, reltol 2e-3, no bypass
     - 7.42 us
     - 15.6 us
     - 10.9 us
     - not settled
   * - Gear, 1 ns, reltol 2e-3, chgtol 1e-16 (the long decks' sweep setting)
     - 7.42 us
     - 14.8 us
     - 11.7 us
     - 16.0 us

At 0.5 ns and reltol 1e-4 the deck reads the reference's cycle at ss_hot, ss_cold and
ff_cold, with the final bias gate voltages and common modes equal to the printed digits
(ss_hot 0.53905, 0.82632 and 0.83728 V; ss_cold 0.3257, 0.790 and 0.78869 V; ff_cold
0.62385, 1.0092 and 1.0088 V), so that is the sweep's start-up setting. It costs about
0.85 times the reference's iterations; the reference's cost is set by its reltol more than
by its step. The deck's own setting reads the settling three cycles late at ss_hot and two early at
ss_cold, and not at all at ff_cold, where the common modes were still outside their band in
the final-value window; run to 48 us it settled at 36.7 us, and Gear at 2 ns read 16.8 us.
At tt the reference settles in 7.42 us with the ota1 bias gate at 0.59184 V and the output
common modes at 0.92219 and 0.92258 V; the sweep runs the setting there.

``make convergence-drawn`` runs these runs again (the reference checks print with
``convergence.py check --reference FOLDER --tighter FOLDER``).
