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
the whole circuit: 0.25 ns, reltol 1e-4, chgtol 1e-16, no bypass, trapezoidal. Each
reference is checked once over 72 cycles at half its step and reltol 1e-5. Each other
setting changes one thing from the reference, and is judged over the same cycles of the
reference run: 96-cycle runs (64 counted) for the relaxations, 288 cycles for the
references and the chosen setting. A setting is accepted when its input is within 0.2 % of
full scale of the reference's, its scatter under 1 mV rms and no latch hold is disturbed.
The cheapest accepted setting becomes the whole-circuit setting and is run at all four
corners.

``make convergence`` runs the whole study (several hours on eight cores) and writes its
table to build/convergence/table.md.

Results
-------

The runs below are design runs of ``scripts/convergence.py`` on the schematic core (ota1
extracted, as in the modulator's configuration) at +0.35 of full scale, with eight
simulations sharing the machine, so their minutes are two to three times what one run
alone takes. Each run is judged over the 32 counted cycles of its corner's reference (cycles 32
to 63); the latch column counts over the run's own counted cycles.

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

The reference takes 0.34691 of full scale at tt and 0.34653 at ff_cold, with 0.05 and
0.06 mV of scatter and no latch hold disturbed. The fine injection deck gave 0.347 at tt
on the extracted core, a different netlist from these runs, so it is a rough cross-check
only; the injection deck on the schematic core in the same session printed a DAC level of
0.59998 V and no sampled gain.

The landed setting (5 ns, reltol 2e-3, bypass) is not converged. It takes 0.81 % of full
scale more than the reference at tt and scatters by 16 mV, and 3 of its 64 counted latch
holds are disturbed: twice the latch was off its rails as the strobe began to fall, and once
it landed on its other state inside the one 5 ns step across the strobe's fall.

The tolerances matter more than the step. The reference's tolerances with 5 ns steps stay
within 0.024 % and 0.09 mV of the reference, and 0.25 ns steps with reltol 2e-3 within 0.034 %
and 0.47 mV, but they take 8.9 and 5.9 times the landed setting's Newton iterations, because
reltol 1e-4 puts fine steps everywhere the circuit moves and 0.25 ns steps do so by force.
The cheapest setting that meets all three bounds at tt is 1 ns steps with reltol 1e-3 and no
bypass (-0.090 %, 0.97 mV, no disturbed hold) at 3.4 times the iterations, and at ff_cold
the same setting scatters by 1.67 mV, over the 1 mV bound, as the faster S1 fall there
predicts. 2 ns steps with reltol 1e-3 scatter by 1.45 mV at tt.

A window of fine steps without breakpoints did not help at these tolerances. A 200 MHz
burst on a dummy 10 ohm and 10 pF over the first 170 ns of every cycle (the decision, the S1
fall at every corner, the strobe's fall and ph2's rise), with 5 ns steps elsewhere and reltol
2e-3, took 0.57 % of full scale less than the reference and scattered by 2.1 mV, at 2.6 times
the landed iterations. With reltol 2e-3 each solved point may leave node voltages off by
about a millivolt, and the charge that S1 leaves on Cs1 keeps that error whatever the step.

No setting within the CI budget met the bounds, so the whole-circuit decks keep the landed
setting for now, and the rows that the study shows it cannot hold stay open in
signoff/pending: the three latch-hold rows and the model agreement. Twenty whole-circuit runs
a CI run at 3.4 times the landed iterations would take CI past its two hours.

Not run yet: the references at +0.25 of full scale and at ss_hot (288-cycle references at
0.25 ns took about six hours each under load, and were stopped after 136 minutes), the check
of each reference at half its step and reltol 1e-5 (stopped with them), the one-at-a-time
relaxations of chgtol, bypass and Gear integration, the chosen setting at all four corners,
and the start-up deck against a reference of its own. The settings for them are in the
script.
