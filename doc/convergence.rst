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

RESULTS
