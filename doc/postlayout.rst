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
     - supply ramp with the clock running, 0.5 ns steps, reltol 1e-4
     - startup
   * - phases
     - clock phases at 1.62 and 1.98 V, 0.25 ns steps in windows about the edges
     - ph2_length, phase_gap
   * - modulator_chop
     - density deck with chop_en high from the start, tt and ss_cold, at the sweep's setting
     - density_chop
   * - chop_settle
     - 84 cycles at zero input with chop_en raised and lowered, at the start-up deck's setting
     - chop_settle
   * - offset_chop
     - the regression's chopped offset deck on the extracted first integrator, nominal devices
     - offset_chop_nominal (at most 0.2 mV)

The latch-hold rows are held at 0 here. At the regression setting they count numerical
flips (no reference of the convergence study disturbs a hold), so CI's decks print the count
unjudged and the comparator bench judges the latch's margin there.

The 288-cycle decks read their step and tolerances from two ngspice variables,
``whole_circuit_step`` and ``whole_circuit_options``, which the sweep's configuration sets in
its start-up lines and the regression leaves unset. The sweep's setting is Gear
integration with 1 ns steps, reltol 2e-3, chgtol 1e-16 and no bypass, the cheapest of the
settings run that held on the drawn core at every corner. The start-up deck reads
``startup_step`` and ``startup_options`` the same way: the sweep runs it at 0.5 ns,
reltol 1e-4, chgtol 1e-16 and no bypass, which reads the same settling cycle and final
values as its reference at half the step at ss_hot, ss_cold and ff_cold, where the deck's
own 2 ns and reltol 2e-3 did not (doc/convergence.rst, the start-up deck on the drawn
core). The phase decks keep their own windows of 0.25 ns steps about the edges.

The drawn core's decks are the benches' own decks, written by ``scripts/drawn_decks.py``
into build/drawn with the three start values below the first integrator's instances under
their extracted names (xrefpn_top for xrefpn.top). The extracted integrator1 is flat, and
ngspice stops on a path that does not exist.

The agreement's three inputs are three benches, so that they run side by side in their own
job slots, one simulation a core, each after a characterisation of its own. Time-outs are
twice a run on the slower machine measured.

The first integrator's wiring also moves the clock phases and the S1 slope, which CI judges
on the extracted core in signoff/integrator1.toml (phases at both supply ends, slope).

The sweep
---------

The sweep ran on commit 156b853, the first whose drawing holds ota1's three choppers, the
static chop divider, the mirror-symmetric ota1 and the first integrator's wiring matched
between its halves: ``make postlayout`` on a clean clone on 2026-12-24, 8 cores, at most 8
simulations at once (``pgrep`` every 15 s, with one sample of 9 in its first minute, while
a design run of the earlier drawing was still ending). It was not a whole sweep. To leave
the machine to CI, the four agreement runs at +0.35 of full scale were stopped in their
transistor decks, so that bench gave no figure and the run ended without a verdict. Every
other bench ran at every corner of its rows. The agreement at +0.35 of full scale has not
run on this drawing.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - density: ones of 256 at +0.25 of full scale (157 to 163)
     - 160
     - 160
     - 159
     - 160
   * - count_agreement (0), latch_hold (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - power (at most 1.3 mW at tt)
     - 0.632 mW
     -
     -
     -
   * - decimated_density (0.610 to 0.640), decimator_agreement (0)
     - 0.6239, 0
     - 0.6241, 0
     - 0.6241, 0
     - 0.6238, 0
   * - test_count (125 to 131), test_count_agreement (0), test_latch_hold (0)
     - 128, 0, 0
     - 128, 0, 0
     - 128, 0, 0
     - 128, 0, 0
   * - agreement: transistor ones at -0.45 and +0.05 of full scale (the model's)
     - 72 / 135 (70 / 135)
     - 71 / 134 (70 / 134)
     - 71 / 134 (70 / 135)
     - 71 / 135 (70 / 135)
   * - model_agreement_minus_0p45, _plus_0p05 (at most 0.012 each), latch holds (0)
     - 0.0078, 0, 0
     - 0.0039, 0, 0
     - 0.0039, 0.0039, 0
     - 0.0039, 0, 0
   * - startup (at most 20 us)
     - 7.81 us
     - 14.45 us
     - 11.72 us
     - 6.64 us
   * - ph2_length at 1.62 and 1.98 V (at least 150 ns)
     - 259.8, 280.3 ns
     - 192.7, 207.3 ns
     - 266.9, 306.1 ns
     - 302.1, 325.8 ns
   * - phase_gap at 1.62 and 1.98 V (at least 2 ns)
     - 11.0, 6.1 ns
     - 14.1, 8.3 ns
     - 12.7, 5.6 ns
     - 8.9, 4.5 ns
   * - sampled_charge_residual (at most 50 uV)
     - 3.54 uV
     - 1.45 uV
     - 1.07 uV
     - 7.74 uV
   * - sndr, worst of bins 25, 51 and 85 (at least 78 dB), chop_en low and high
     - 79.3, 80.1 dB
     - 80.2, 80.7 dB
     - 81.7, 81.3 dB
     - 78.4, 79.8 dB
   * - sfdr (stretch, at least 90 dB), chop_en low and high
     - 83.4, 85.9 dB
     - 88.5, 89.0 dB
     - 89.6, 90.0 dB
     - 82.1, 84.5 dB
   * - decimated_sndr at R = 64 (at least 78 dB), decimation_loss (at most 0.5 dB)
     - 80.5 dB, -0.84 dB
     - 80.7 dB, -0.52 dB
     - 82.6 dB, -0.85 dB
     - 79.8 dB, -1.11 dB
   * - injection in the characterisation (the model's curve; stretch 15 uV)
     - 16.0 uV
     - 9.4 uV
     - 6.4 uV
     - 34.4 uV
   * - density_chop: ones with chop_en high from the start (0.610 to 0.640, tt and ss_cold), chop rises in the counted window
     - 159 (0.621), 128
     -
     - 160 (0.625), 128
     -
   * - chop_settle: bands regained after chop_en rises and falls (at most 20 us)
     - 0.05 us
     - 0.05 us
     - 0.05 us
     - 0.05 us
   * - offset_chop_nominal: chopped residual at nominal devices (at most 0.2 mV)
     - -29.6 uV
     - -40.8 uV
     - +1.0 uV
     - -35.7 uV

No latch hold was disturbed in the chopped density runs either, and the settling deck kept
the ota1 bias gate within 2.6 uV and the output common modes within 0.68 mV of their values
before each chop_en edge. The run took 102 minutes for its spec checks, 718.6 core-minutes and
42,697,631 transient Newton iterations (``scripts/bench_minutes.py``), 40.6 core-minutes of
them in the stopped agreement runs. The model's rows are characterised on the drawn core at
each corner (model_sndr's own characterisation), so the SNDR is the drawn core's. Its worst figure, 78.4 dB at ff_cold,
is 0.4 dB over the row, at the corner with the largest injection (the SFDR stretch is missed at every
corner). Against the sweep of 27c7ef5 below, the density moved by one count at ss_cold and
the test count by one at every corner, both within a count of the regression, and the
start-up at tt read 7.81 against 7.42 us.

Earlier sweeps
--------------

The whole sweep ran once, ``make postlayout`` on a clean clone of commit 855bff2 on
2026-12-22, on the machine measured (8 cores, which runs the regression setting's density
deck in 161 s alone, the faster machine's speed, but each of eight simulations at about
half that speed): ``signoff run -j 8``, 186 minutes, at most 8
simulations at once (``pgrep`` every 15 s). It ended with every one of its 17 rows met at every corner, and SIGNOFF FAIL on the three rows of signoff/pending that it found stale: the start-up, agreement and agreement latch-hold rows were still listed as open from the first part, and signoff fails a pending row under which nothing fails. Those rows were removed.

It ran again, whole, on a clean clone of commit 27c7ef5 on 2026-12-22, whose circuits,
benches, configurations and tests are those of 855bff2 (only documents and signoff/pending
changed between them): ``make postlayout``, ``signoff run -j 8``, 180 minutes 27 s of wall
time and 76,399 s of user time, exit 0, ending ``SIGNOFF PASS modulator_postlayout``. At
most 8 simulations ran at once (``pgrep`` every 15 s); in its last 40 minutes, once all of
its runs had started and fewer than eight were left, four design runs of the regression
study below ran beside it. Every figure of the table below came out the same to the last
printed digit as in the first run. signoff's table and values.csv label these rows "met on
the schematic", as they are rows of the whole modulator, which has no layout of its own;
the run folders' cells.spice hold Magic's extracted integrator1 (1,074 capacitors in the
density run at tt, 1,197 in the agreement run at +0.35), so the figures are the drawn
core's. Every figure is from
the whole circuit with ota1 and integrator1 extracted and the other blocks from their
schematics, at the sweep's settings:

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
   * - agreement: transistor ones at -0.45, +0.05 and +0.35 of full scale (the model's)
     - 71 / 134 / 172 (70 / 135 / 173)
     - 71 / 135 / 172 (70 / 134 / 173)
     - 71 / 134 / 172 (70 / 135 / 173)
     - 71 / 134 / 173 (70 / 135 / 172)
   * - model_agreement_minus_0p45, _plus_0p05, _plus_0p35 (at most 0.012 each)
     - 0.0039, 0.0039, 0.0039
     - 0.0039, 0.0039, 0.0039
     - 0.0039, 0.0039, 0.0039
     - 0.0039, 0.0039, 0.0039
   * - agreement_latch_hold_* (0)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - startup (at most 20 us)
     - 7.42 us
     - 14.45 us
     - 11.72 us
     - 7.42 us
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

No latch hold was disturbed in the 5,120 counted cycles of the twenty 288-cycle runs, so
the sweep's setting passed its acceptance test, and the latch nodes stayed within
2.4 to 4.3 % of vdd of their rails. The start-up deck at its sweep setting
read each corner's reference to the cycle (doc/convergence.rst). The density, test-mode
and phase figures equal those of the sweep's first part, which ran on commit 6cfb0d7
through a throwaway configuration with the same cells and the start-up deck at its own
options (59 minutes, 457.7 core-minutes); there the start-up deck read 7.42, 15.6 and
10.9 us at tt, ss_hot and ss_cold and gave no figure at ff_cold.

The model in the agreement is characterised on the same drawn core at each corner, so
its counts can differ from the regression's model by a count.

Cost by bench (``python3 scripts/bench_minutes.py build/signoff/modulator_postlayout``
after the run, each run on one core):

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 30

   * - Bench
     - Runs
     - Core-minutes
     - Transient Newton iterations
   * - model_agreement_minus_0p45
     - 4
     - 262.1
     - 4,551,956
   * - model_agreement_plus_0p05
     - 4
     - 253.5
     - 4,488,470
   * - model_agreement_plus_0p35
     - 4
     - 222.1
     - 4,558,033
   * - modulator_dc
     - 4
     - 245.9
     - 4,610,755
   * - test_count
     - 4
     - 220.1
     - 4,166,722
   * - startup
     - 4
     - 114.5
     - 2,232,428
   * - phases
     - 8
     - 15.5
     - 302,330
   * - total
     - 32
     - 1,333.8
     - 24,910,694

The agreement's core-minutes hold its characterisation too. The run took 79,648 s of user
time, and its longest bench run was an agreement run at tt, 66 minutes.

Regression against the sweep
----------------------------

The README gives each whole-circuit figure in both tiers. Against the CI run of a2eeb45 the
density differed by two counts at ss_cold (162 against 160) and the test count by two at
ff_cold (128 against 126), and elsewhere by at most one. Where the tiers differ by more
than one count, that deck's regression setting is tightened to the cheapest one that
matches the sweep within one count. The candidates ran on the CI run's own decks
again (``scripts/convergence.py deck``, design runs on the schematic, up to eight
simulations at once):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Deck and setting: ones, holds disturbed, Newton iterations
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - modulator_dc, the regression's (trapezoidal, 5 ns, reltol 2e-3, bypass)
     - 160, 6, 237,998
     - 159, 3
     - 162, 15
     - 160, 8
   * - modulator_dc, Gear at the regression's tolerances
     - 159, 2, 506,266
     - 159, 1, 394,662
     - 160, 0, 422,772
     - 160, 3, 567,821
   * - test_count, the regression's
     - 128, 1
     - 128, 3
     - 128, 9
     - 128, 11
   * - test_count, Gear at the regression's tolerances
     -
     - 130, 5, 240,782
     - 128, 2, 282,946
     - 128, 4, 359,533
   * - test_count, Gear at 5 ns, reltol 2e-3, chgtol 1e-16, no bypass
     - 128, 0, 510,422
     - 128, 0, 493,246
     -
     - 130, 6, 561,400
   * - test_count, the sweep's setting (Gear, 1 ns, reltol 2e-3, chgtol 1e-16, no bypass)
     -
     -
     -
     - 128, 6, 751,924
   * - test_count, Gear, 1 ns, reltol 1e-3, chgtol 1e-16, no bypass
     -
     -
     -
     - 128, 0, 1,267,267
   * - the sweep on the drawn core: density, test mode
     - 160, 127
     - 160, 127
     - 160, 127
     - 160, 126

Gear at the regression's tolerances brings the density deck within one count of the sweep
at every corner, at 2.1 times the regression's iterations at tt, so the density deck now
integrates by Gear's rule when no configuration sets its options (the regression and
``make density``). Neither candidate brings the test-mode deck within one count at
ff_cold (two and four counts from the sweep's 126), and Gear at the regression's
tolerances moves it three counts away at ss_hot, so the test-mode deck keeps the
regression setting, and its difference at ff_cold stands in the README as the
regression's. The schematic's own test-mode deck at ff_cold at the sweep's setting, a
third run (24 minutes with up to seven other simulations beside it), counted 128 as the
regression does, two counts from the drawn core's 126, so the difference there looks like
the circuit's (the schematic first integrator against the drawn one) rather than the
setting's. The same run disturbed 6 of its 256 latch holds, the worst of them across the
whole supply, where the sweep on the drawn core disturbed none. A fourth run, at the
schematic's converged setting of the convergence study (Gear, 1 ns, reltol 1e-3, chgtol
1e-16, no bypass; 1,267,267 iterations, 37 minutes beside the sweep's last runs), counted
128 again and disturbed no hold (latch nodes within 2.9 % of vdd of their rails). So at
ff_cold the schematic counts 128 once converged and the drawn core 126: the two counts are
the circuit's, the extracted first integrator against its schematic, and a converged
schematic deck does not match the sweep there. The six disturbed holds at reltol 2e-3 were
numerical.

The agreement decks differ between the tiers by more than one count at four places: at tt
at +0.35 (174 in the regression against the sweep's 172), at ss_cold at -0.45 (69 against
71) and at +0.35 (176 against 172), and at ff_cold at +0.05 (136 against 134); elsewhere
by at most one. Two settings ran on the regression's own agreement decks of the CI run of
c4be02f (``scripts/convergence.py deck``, design runs on the schematic with ota1
extracted, up to eight simulations at once): Gear at the regression's tolerances at all
twelve, and the sweep's setting at two of the four places. Each cell gives the ones at
-0.45, +0.05 and +0.35 of full scale, the holds disturbed in the three runs, and the
three runs' Newton iterations:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - the regression's (trapezoidal, 5 ns, reltol 2e-3, bypass), CI run of c4be02f
     - 70 / 135 / 174, 15, 658,788
     - 71 / 134 / 173, 14, 567,759
     - 69 / 134 / 176, 15, 618,919
     - 72 / 136 / 173, 29, 651,912
   * - Gear at the regression's tolerances
     - 72 / 134 / 172, 7, 1,453,241
     - 72 / 134 / 172, 5, 1,008,259
     - 70 / 133 / 172, 5, 1,213,096
     - 72 / 136 / 172, 15, 1,600,058
   * - the sweep's setting (Gear, 1 ns, reltol 2e-3, chgtol 1e-16, no bypass)
     - +0.35: 172, 0, 925,192
     -
     -
     - +0.05: 134, 1, 904,014
   * - Gear, 1 ns, reltol 1e-3, chgtol 1e-16, no bypass (the convergence study)
     -
     -
     - 71 / 134 / 173
     -
   * - the sweep on the drawn core
     - 71 / 134 / 172
     - 71 / 135 / 172
     - 71 / 134 / 172
     - 71 / 134 / 173
   * - the model
     - 70 / 135 / 173
     - 70 / 134 / 173
     - 70 / 135 / 173
     - 70 / 135 / 172

At the sweep's setting the schematic's decks count what the drawn core counts at the two
places run, and at ss_cold so does the convergence study's run, so the differences there
are the regression setting's. Gear at the regression's tolerances comes within one count
of the sweep at eleven of the twelve points and counts 136 against 134 at ff_cold at
+0.05, where the regression also counts 136 and the sweep's setting on the schematic 134;
its agreement with the model would be 0.0078 at every corner. It takes 2.11 times the
regression's iterations (5,274,654 against 2,497,378), which would add about 77
core-minutes to a CI run already over the plan's time on the slower machine (the README's
CI section), and it still misses one point. No setting that matches within one count at
every point and fits CI's time has been found. Since CI read 0.0117 at ss_cold against the
0.012 row, inside its own numerical error, the agreement decks now integrate by Gear's rule
in the regression as the density deck does, CI's figure is held at or under 0.008 at every
corner, and the ff_cold point at +0.05 of full scale (136 against the sweep's 134) stands as
the regression's error.

SNDR on the drawn core
----------------------

model_sndr is among the sweep's benches, so the SNDR is also judged on the drawn core's
own parameters. Its characterisation runs the injection deck on the drawn core at the
corner, and the other block decks on the drawn ota1 and the schematics of the rest. The
four corners ran as ``signoff sim postlayout/modulator_postlayout.toml model_sndr`` on
commit b7b5cd1 (design runs, four at once), with the whole-circuit decks of the sweep not
run again, since no circuit has changed since the sweep on 27c7ef5. SNDR / SFDR in dB,
worst of the three signal bins (doc/model.rst gives each bin):

=============================  ===============  ===============  ===============  ===============
Tier                           tt               ss_hot           ss_cold          ff_cold
=============================  ===============  ===============  ===============  ===============
regression (CI's netlist)      80.6 / 86.7      79.0 / 86.1      81.7 / 87.9      78.7 / 82.3
post-layout (drawn core)       79.1 / 83.5      80.1 / 87.4      80.2 / 85.0      78.6 / 81.6
injection curve, drawn, uV     22.7             11.1             16.3             42.9
=============================  ===============  ===============  ===============  ===============

Bin 85 sets every figure. The characterisation took 12.4 to 13.1 minutes a corner, 10 to 11
of them in the extracted injection deck. The sweep's agreement benches take the same
characterisation, so their model densities move with the new curve too. They have not run
again, and the agreement figures above are those of the sweep on 27c7ef5.

CI's time
---------

CI's budget is set in Newton iterations and in wall time scaled by the regression's density
deck run alone at tt with the trapezoidal rule, about 165 s on the reference machine. What
was measured toward it on earlier commits, with no change taken from it:

- The two configurations' spec checks ended within a minute of each other in the CI run of
  c4be02f (integrator1 on 2 job slots in 2,382 s, modulator on 6 in 2,416 s), with 7.4
  simulations at once on average, and the modulator's fault reruns then took 262 s with
  about two at once.
- On the extracted injection deck's first 2 us at tt the KLU solver took 139 s against
  134 s with Sparse, so the device models, not the matrix solver, set its time.
- The schematic injection deck at tt took 312 s as CI ran it and gave 11.552 uV. chgtol
  1e-16 in place of 1e-17 took 237 s and gave 11.049 uV, and vntol 1e-7 in place of 1e-8
  306 s and 11.461 uV (design runs with up to seven simulations beside them).
- A window of fine steps from each S1 fall to s1off, with 2 ns elsewhere, does not make the
  injection deck cheaper at its tolerances (doc/failures.rst), so the deck keeps 0.25 ns.
- In the CI run of 269e55c the drawn core's configuration took one job slot and the
  modulator's seven, and their spec checks took 3,426 and 3,386 s, with the modulator's
  fault reruns 234 s after them. The run took 3,675 s, about 51 minutes scaled by the
  trapezoidal density deck (198.9 s alone on that machine).
- On the schematic injection deck at tt, KLU took 275.5 s against 302.8 s with Sparse (the
  same iterations within 0.1 %) and moved the deviation from 11.306 to 11.092 uV.
- Gear's rule at reltol 3e-3 took 18 to 24 % fewer iterations in the agreement decks, but
  left the bit within 0.162 V of the threshold at one counted edge at ss_cold and +0.35 of
  full scale (doc/failures.rst).
- The chop decks ran in the sweep on 156b853 (above). Before the first integrator's wiring
  was matched between its halves, the chopped offset deck on the drawn core read -0.348,
  -0.253, -0.192 and -0.467 mV (CI run of a18357f), so offset_chop_nominal (0.2 mV) would
  have been missed at tt, ss_hot and ff_cold.
