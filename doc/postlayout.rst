Post-layout sweep
=================

The whole-circuit rows are judged in two tiers. CI runs every locked row at every corner
on each landing, with the long whole-circuit decks (density, test mode, the agreement's
three inputs) on the first integrator's schematic at the regression setting: 5 ns steps,
reltol 2e-3, bypass and the trapezoidal rule. That setting is not converged, and on the
extracted first integrator it is five times worse than on the schematic
(doc/convergence.rst), while a setting that holds on the drawn core costs about five times
the iterations. So the drawn core's whole-circuit figures come from a sweep that runs
outside CI and is recorded here, misses included.

What it runs
------------

``make postlayout`` draws the core, writes the drawn core's decks (``make decks``) and runs
``signoff run -j $(nproc)`` on postlayout/modulator_postlayout.toml. That configuration
lists the same cells as the regression's, with ota1 and integrator1 taken from their
layouts as Magic extracts them (capacitance only), and its own limits file repeats the
specification's limits for the rows it judges:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Deck
     - Rows
   * - modulator_dc
     - density deck with the co-simulated counter, +0.25 of full scale
     - density_typical, density, power, count_agreement, latch_hold
   * - test_count
     - test mode, inputs shorted to common mode
     - test_count, test_count_agreement, test_latch_hold
   * - model_agreement_minus_0p45, _plus_0p05, _plus_0p35
     - one agreement input each, after the corner's characterisation
     - model_agreement_* (0.012 each), agreement_latch_hold_*
   * - startup
     - supply ramp with the clock running, its own options
     - startup
   * - phases
     - clock phases at 1.62 and 1.98 V, 0.25 ns steps
     - ph2_length, phase_gap

The latch-hold rows are held at 0 here. At the regression setting they count numerical
flips (no reference of the convergence study disturbs a hold), so CI's decks print the count
unjudged and the comparator bench judges the latch's margin there.

The 288-cycle decks read their step and tolerances from two ngspice variables,
``whole_circuit_step`` and ``whole_circuit_options``, which the sweep's configuration sets in
its start-up lines and the regression leaves unset. The sweep's setting is Gear
integration with 1 ns steps, reltol 2e-3, chgtol 1e-16 and no bypass, the cheapest setting
that held on the drawn core at every corner. The start-up and phase decks keep their own
options, and the start-up deck is checked against a reference of its own.

The drawn core's decks are the benches' own decks, written by ``scripts/drawn_decks.py``
into build/drawn with the three start values below the first integrator's instances under
their extracted names (xrefpn_top for xrefpn.top). The extracted integrator1 is flat, and
ngspice stops on a path that does not exist.

The agreement's three inputs are three benches, so that they run side by side in their own
job slots, one simulation a core, each after a characterisation of its own. Time-outs are
twice a run on the slower machine measured.

The first integrator's wiring also moves the clock phases and the S1 slope, which CI judges
on the extracted core in signoff/integrator1.toml (phases at both supply ends, slope).
