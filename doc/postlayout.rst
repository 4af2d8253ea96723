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
integration with 1 ns steps, reltol 2e-3, chgtol 1e-16 and no bypass, the cheapest of the
settings run that held on the drawn core at every corner. The start-up and phase decks
keep their own options, and the start-up deck is checked against a reference of its own.

The drawn core's decks are the benches' own decks, written by ``scripts/drawn_decks.py``
into build/drawn with the three start values below the first integrator's instances under
their extracted names (xrefpn_top for xrefpn.top). The extracted integrator1 is flat, and
ngspice stops on a path that does not exist.

The agreement's three inputs are three benches, so that they run side by side in their own
job slots, one simulation a core, each after a characterisation of its own. Time-outs are
twice a run on the slower machine measured.

The first integrator's wiring also moves the clock phases and the S1 slope, which CI judges
on the extracted core in signoff/integrator1.toml (phases at both supply ends, slope).

The first part of the sweep
---------------------------

The whole sweep has not run yet. Its 288-cycle runs take about 56 minutes of one core each
with eight simulations sharing the machine measured (8 cores, which runs the regression's
density deck in 161 s alone but each of eight simulations about half as fast), so the
twenty long runs, the twelve characterisations and the short decks take about three hours
on eight cores. Its first part ran on commit 6cfb0d7 on 2026-12-22: the density, test-mode,
start-up and phase decks at all four corners, through a throwaway configuration that holds
exactly the sweep's cells, start-up lines and those benches, with the sweep's limits for
their rows (``signoff run -j 8``, 59 minutes, at most 8 simulations at once sampled every
15 s). The agreement's twelve runs are still to run. Every figure is from the whole circuit
with ota1 and integrator1 extracted and the other blocks from their schematics:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - density: ones of 256 at +0.25 of full scale (157 to 163, density 0.610 to 0.640)
     - 160
     - 160
     - 160
     - 160
   * - count_agreement: counter minus bitstream (0)
     - 0
     - 0
     - 0
     - 0
   * - latch_hold: disturbed holds of 256 (0)
     - 0
     - 0
     - 0
     - 0
   * - power (at most 1.3 mW at tt)
     - 0.632 mW
     -
     -
     -
   * - test_count (125 to 131)
     - 127
     - 127
     - 127
     - 126
   * - test_count_agreement (0), test_latch_hold (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - startup (at most 20 us)
     - 7.42 us
     - 15.6 us
     - 10.9 us
     - not settled
   * - ph2_length at 1.62 and 1.98 V (at least 150 ns)
     - 259.8, 280.3 ns
     - 192.7, 207.3 ns
     - 266.9, 305.9 ns
     - 302.2, 325.9 ns
   * - phase_gap at 1.62 and 1.98 V (at least 2 ns)
     - 11.0, 6.1 ns
     - 14.2, 8.3 ns
     - 12.6, 5.6 ns
     - 8.9, 4.5 ns

No latch hold was disturbed in the 2,048 counted cycles of the eight long runs, so the
setting passed this part of its acceptance test, and the latch nodes stayed within 2.4 to
4.3 % of vdd of their rails. The start-up row is the one miss. At ff_cold the output common
modes were still outside their 5 mV band in the deck's final-value window, so the deck
printed no settling time. Run again to 48 us with its own options, the same deck settled at
36.7 us, and with Gear integration in place of the trapezoidal rule at 16.8 us, with the
same final bias gate voltage (0.62385 V) and common modes within 1.6 mV (design runs). The
deck's reference at ff_cold (0.25 ns, reltol 1e-4, chgtol 1e-16, no bypass) settles in
7.42 us, as at tt, where the deck's own options gave the same figure. With the long decks'
sweep setting (Gear, 1 ns, chgtol 1e-16) the deck read 7.42, 14.8, 11.7 and 16.0 us at tt,
ss_hot, ss_cold and ff_cold. So the start-up deck's own setting does not hold on the drawn
core at ff_cold, no cheaper setting run reproduces the reference there, and the row stays
open until the deck's options on the drawn core are chosen against it.

Cost by bench (``python3 scripts/bench_minutes.py`` on the run's folder, each run on one
core):

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 30

   * - Bench
     - Runs
     - Core-minutes
     - Transient Newton iterations
   * - modulator_dc
     - 4
     - 223.3
     - 4,610,755
   * - test_count
     - 4
     - 203.8
     - 4,166,722
   * - phases
     - 8
     - 16.0
     - 302,330
   * - startup
     - 4
     - 14.6
     - 298,719
   * - total
     - 20
     - 457.7
     - 9,378,526

Regression against the sweep
----------------------------

The README gives each whole-circuit figure in both tiers. Against the CI run of a2eeb45 the
density differs by two counts at ss_cold (162 against 160) and the test count by two at
ff_cold (128 against 126), and elsewhere by at most one. Where the tiers differ by more
than one count, that deck's regression setting is to be tightened to the cheapest one that
matches the sweep within one count. One candidate has run, the CI run's own decks again
with Gear integration at the regression's tolerances (``scripts/convergence.py deck``,
design runs on the schematic):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Deck, Gear at 5 ns, reltol 2e-3, bypass
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - modulator_dc: ones, holds disturbed
     - 159, 2
     - 159, 1
     - 160, 0
     - 160, 3
   * - modulator_dc: Newton iterations
     - 506,266
     - 394,662
     - 422,772
     - 567,821
   * - test_count: count, holds disturbed
     -
     - 130, 5
     - 128, 2
     - 128, 4
   * - test_count: Newton iterations
     -
     - 240,782
     - 282,946
     - 359,533

It brings the density deck within one count of the sweep at every corner, at 2.1 times the
regression's iterations at tt (237,998), but not the test-mode deck, which moves the other
way at ss_hot. The regression settings are unchanged until a candidate matches both decks.
