Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked from the specification and the plan alone. They worked concrete cases through
it (headroom, range, stability and start-up at the worst corner, the budgets and the
CPU time of the longest run) and reported seven faults, each with its failing case.
The plan was fixed before any circuit was drawn. The table keeps each finding with
its fix and the bench or run that covers it. Figures are from the schematic, from the
CI run of ``signoff run signoff/modulator.toml`` on 2026-12-19, bench and corner as
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 1
     - high
     - ss_cold with 0.75 V on the input: S1's overdrive falls to about 0.09 V at
       L = 0.15 um, the Sheu-Hu argument to 0.5 to 0.9 and the injection deviation
       over 50 uV.
     - S1 and U sized from the simulated deviation of the sampling network inside the
       first integrator at every corner. S1 was 32/0.15 um with 3/8 of idrv per
       driver, which gave B = 1.5 at ss_cold, and is now 32/0.2 um with a quarter
       of idrv, B = 2.1 (M4). The full erf form stays in the model.
     - injection at ss_cold, with points at ±0.50, ±0.55 and ±0.60 V: deviation
       19.5 uV on the schematic (the first cut's 65.6 uV was mostly the simulator's
       time step, see M1 below).
   * - 2
     - high
     - ss_cold: plain nfet and pfet switches do not conduct between about 0.6 and
       1.25 V, so the DAC, Cs2 sampling and the CMFB refresh fail there.
     - Every switch on a node between 0.55 and 1.25 V is a bootstrapped nfet
       (spice/boot_switch.spice).
     - switch_sweep at ss_cold, 0.15 to 1.25 V (``signoff sim``, not part of CI):
       on-resistance at most 263 ohm, gate drive at least 1.50 V. modulator_dc at ss_cold: the bitstream has
       159 ones of 256, while the co-simulated counter miscounts there
       (signoff/pending).
   * - 3
     - high
     - ss_cold: a PMOS input pair at the 0.45 V input common mode leaves 0.02 to
       0.12 V for its tail at 1.62 V.
     - OTA inputs at their own vcmi of about 0.2 V, top plates on vcm.
     - ota1_ac and ota2_ac at ss_cold: tail_vds_over_vdsat = 1.76 and
       1.76, DC gain 77.1 dB.
   * - 4
     - high
     - The noise budget did not add up. An OTA sized for offset gave 77.7 dB, under
       the 78 dB row.
     - Quantisation booked at 1.7e-10 V^2 and ota1 sized for noise (200/0.75 um input
       devices of 150 um^2, long fold sinks).
     - ota1_ac .noise estimates at ss_hot: flicker 6.3e-11 V^2 over 1 Hz to
       10 kHz, about twice its 0.3e-10 budget line; white density times 10 kHz
       2.2e-12 V^2, without noise folding. The SNDR itself comes with the model
       and its model_sndr bench, which are not built yet.
   * - 5
     - high
     - ss_hot, one input at 0.15 V: a logic-level s1off opens S2 while S1 still
       conducts, an error of 0.45 to 1.1 mV.
     - Each driver trips its strong pull-down only with its gate at 0.2 to 0.3 V (lower
       in the cold), because an S1 with 0.15 V on its input still moves charge well
       below its extrapolated turn-off level, and s1off waits for both drivers.
     - injection at ss_hot and tt: gates at -1.3 and -1.4 mV when S2 opens
       (limit 0.3 V).
   * - 6
     - medium
     - Hold phase: the feedback factor rises to about 0.95 and ota1's phase margin
       falls to about 52 degrees.
     - Each phase-margin figure is the worse of the integration and hold phases.
     - ota1_ac and ota2_ac at every corner: ota1 phase margin 67.3 to 74.1 degrees
       (hold sets it), ota2 71.8 to 76.1 degrees. The second integrator's transient
       around the strobe is not built yet.
   * - 7
     - medium
     - ss_hot with cap_high: a bias that follows mobility drops the slew rate to
       about 6.7 V/us, leaving 71 uV of residue after a full-scale step.
     - Slew rate at least 15 V/us at tt and 10 V/us at ss_hot.
     - The ota1 step in the model's characterisation comes with the model and is not
       built yet.


Also checked and found sound in the review: overload recovery, the test-mode pattern
at zero input (exactly 128 of 256), the integrator swings at -6 dBFS (±0.41 V and
±0.31 V differential), the DAC timing at ph2's fall, power-up order, the power
budget, the capacitor area and the CI time once the single-run time is measured.
The single-run time was measured in this cut and is far over the plan's figure (see
the README).

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, gave two
more cases. Both held for the plan. The figures are from the schematic, from
``signoff sim`` runs of the injection bench on the first integrator at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - R1
     - high
     - S2 opens while the two S1 gates are at different, signal-dependent levels.
       At +full scale the inn-side gate holds more channel charge and falls later, so
       with a single sensed level S2 can open with the gates about 0.2 V apart, and
       the overlap leaves about 1 mV differential.
     - Each slope driver senses its own gate and, once the gate is past its trip
       level, turns on a strong pull-down that takes it to vss within about 1 ns.
       s1off is the AND of both drivers' done outputs, so S2 opens only once both
       gates are at vss.
     - injection at every corner and at 1.62 and 1.98 V at tt and ss_hot: both gates
       at -1.1 to -1.5 mV when S2 opens, at most 0.11 mV apart
       (``s1_gate_difference_at_s2_open_mv``).
   * - R2
     - high
     - One row per drawn cell leaves a binding extracted row judged only on the
       schematic. If the analog configuration held only ota1's DC gain, layout
       capacitance on the fold nodes could take the phase margin under 60 degrees
       while the schematic still passes.
     - The analog configuration of the drawn core holds ota1's DC gain, both phase
       margins and the injection rows at all four corners, with the specification's
       limits, and lists ota1 and integrator1 with their layouts. The modulator
       configuration gives both cells their layouts too.
     - ota1_ac on the extracted ota1 at every corner: DC gain 74.4 to 77.0 dB, phase
       margin 65.5 to 72.0 degrees (hold phase), common-mode margin 91.4 to
       97.7 degrees.

Review of the changes after the first cut
-----------------------------------------

The first cut's measurements changed the timing, the bias and the speed budget, and
a review of those changes found three more faults.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 8
     - high
     - ss_hot: a fixed tracking delay sized at ff_cold grows 2.3 to 2.6 times and a
       replica lags the real gates, so with the slower fall that the injection needs
       ph2 shrinks to about 103 ns.
     - The clock generator times every phase from the rising clock edge. T_track is a
       long nfet discharging gate oxide, so it slows like the hold switches it waits
       for (21 ns at ff_cold and 1.98 V, 53 ns at ss_hot and 1.62 V). The slow slope
       ends at a low trip level with a strong pull-down, and s1off follows both real
       gates with a few gate delays.
     - phases at every corner and at 1.62 and 1.98 V (row ph2_length, at least
       150 ns), see the README for the figures of the merged circuit.
   * - 9
     - high
     - ss, 85 C, 1.98 V: with idrv no longer following vdd the gate falls from 1.98 V
       at the ss_hot rate, and ph2 drops to 77 to 119 ns.
     - The driver core no longer follows vdd, the slow slope is short because U is
       set for the window, and the phases row runs at both ends of the supply range.
       The plan's fast segment above the window was tried and dropped, because its
       clamp added injection (94 uV at tt with an lvt clamp).
     - injection at ss_hot and 1.98 V: the fall to s1off takes 51.9 ns, the slowest
       of every point run; phases at ss_hot and 1.98 V.
   * - 10
     - medium
     - CI: nine 288-cycle runs a corner at 6 minutes (12 at ff_cold) exceed the 240
       core-minutes of 30 minutes on 8 cores.
     - Runs of at most 4 minutes at tt and the ss corners and 8 at ff_cold. Not
       reached: the counter's trtol was restored with xtrtol and KLU was selected,
       which cut the rejected points of 40 cycles at tt from 395 to 3, but the
       288-cycle runs still took 8.5 to 9.1 minutes at tt and the ss corners and
       43 at ff_cold with 5 ns steps. The 1 ns step of M9 was dropped again (M10),
       and with bypass the runs took 12.8 to 15.1 minutes in CI at tt and the ss
       corners, while ff_cold needs over an hour.
     - run times in the whole-circuit logs, listed in the README. After the length
       change of M4 (CI run of 2e11e17) modulator_dc took 673 to 830 s at tt and the
       ss corners and 1,432 s at ff_cold, and the whole CI 5,279 s with 602
       core-minutes, so the budget is still not met. With the drawn core in the whole
       circuit (M13), design runs took 615 s at tt and 738 s at ff_cold beside eight or
       nine other simulations, and the CI run of ea58ef4 about two hours on 8 cores, with
       the extracted injection deck in both configurations; option trials in
       doc/failures.rst.

Faults measured in the first cut
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - M1
     - high
     - The injection bench gave 328 uV at tt, 44.5 at ss_hot, 65.6 at ss_cold and
       213 at ff_cold, growing about as U^1.8.
     - Most of it was numerical. With 2 ns steps the integration stepped over the S1
       turn-off. A deck of S1, its driver, Cs1 and a hold capacitor gave 217 uV at
       2 ns, 73 at 1 ns, 6.4 at 0.5 ns and 5.4 at 0.25 ns. The injection and offset
       decks now hold the step at 0.25 ns and 1 ns. S1 was then 32/0.15 um with
       3/8 of idrv per driver.
     - injection, schematic: 3.4 uV at tt, 22.6 at ss_hot, 19.5 at ss_cold,
       31.7 at ff_cold; a run at 0.125 ns moved tt by 0.08 uV; the spread between
       the two cycles of a point is at most 2.5 uV.
   * - M2
     - high
     - idrv followed vdd (0.55 of tt at ss_hot, 2.04 times at ff_cold) because the
       bias block's triode resistor had its gate at vdd, and the vcmi replica's did
       too.
     - A second beta multiplier, whose triode gate sits on two stacked diodes, sets
       idrv and vcmi.
     - Bias operating points: idrv 9.84 to 10.26 uA and vcmi 0.188 to 0.197 V over
       1.62 to 1.98 V at tt.
   * - M3
     - high
     - The co-simulated counter gave 171 ones at ss_cold where the bitstream of the
       same run had 159.
     - The input bridges have one threshold, so no clock edge passes through an
       unknown state, and the reset starts high, falls and rises, so Icarus sees it.
       The bitstream is counted once, by a script after each whole-circuit run.
     - count_agreement and test_count_agreement (count minus bitstream ones, 0) at
       tt, ss_hot and ss_cold; counter_cosim, 152 ones counted from a known
       bitstream at tt and ss_cold.
   * - M4
     - high
     - The ff_cold whole-circuit run took 34 to 36 minutes, so CI passed or failed
       with the machine's speed against the 40-minute time-out.
     - Fixed. At ff and -40 C the kit's nfet_01v8 model of 0.15 to 0.18 um and widths
       above 0.42 um fails Newton whenever the device conducts with little drain
       voltage (a single 0.84/0.15 nfet swept at its gate took 26,331 iterations at
       -40 C and 1,809 at 0 C). Every nfet_01v8 with fingers wider than 0.42 um is now
       0.2 um long at the same W/L, in every block and in the drawn core. S1 (an
       nfet_01v8_lvt) followed later at 32/0.2 um in the same four fingers, with its
       drivers starved at a quarter of idrv in place of 3/8, because its beta fell
       from 76 to 58 mA/V^2 (doc/sheu_hu.rst).
     - modulator_dc in the CI run of 2e11e17: 1,432 s at ff_cold against 830 s at tt
       (count error 0, density 0.621), with every ff_cold whole-circuit row met. With
       S1 at 0.2 um, design runs side by side: 232,701 Newton iterations at ff_cold
       against 240,003 at tt (406,927 and 230,867 with S1 at 0.15 um).
   * - M5
     - medium
     - Operating points of the test-count and injection decks converged only through
       ngspice's silent fallback to a transient operating point.
     - The whole-circuit fixture sets the summing nodes, CMFB nodes, outputs, the
       gates of the bootstrapped switches that are on at t = 0 and the output latch
       with ``.ic``. The injection deck seeds its start state from a short run and
       fails if its measured run falls back.
     - Every whole-circuit log shows dynamic gmin stepping completed and no
       transient fallback.
   * - M6
     - high
     - On the extracted first integrator the S1 gates fell at half the schematic's
       rate (75 to 79 fF of gate wiring and 53 to 60 fF on each sensor node), and the
       fall from its start to s1off took 180 ns at ss_hot.
     - The input network's inner nets take their trunks among their own vias, the
       drivers sit beside S1 and the gate tracks lose their vss shields.
     - Extraction: 28 and 27 fF on the gates, 14 fF on each sensor node. injection,
       extracted: fall to s1off 76 ns at ss_hot and 42 ns at ss_cold, U 24.5 and
       81 V/us.
   * - M7
     - high
     - Start-up settled in 25.4 us at tt and never at ss_cold after the clock was
       retimed. Between ph1d and ph2 the CMFB refresh capacitors floated on a few fF
       of junction, the bootstrapped switches' feedthrough took their top plates
       0.6 V below ground, where the cmfb-side nfets conduct, and ota2's cmref had
       not settled by the end of the shorter ph1d.
     - A 4/3 pfet gate on each refresh bottom plate (drawn in the cmfb cell too) and
       a 10/10 pfet gate on ota2's cmref.
     - startup, design runs: 7.03 us at tt and ff_cold, 10.9 us at ss_hot and
       ss_cold.
   * - M8
     - high
     - The injection row on the extracted first integrator gave 467 uV at ss_hot
       and 496 uV at ss_cold (CI), while the Cs1 plates deviated by 28.6 and 38.2 uV. The
       error was even in the input and entered just after ph2.
     - Fixed in the bench. The deck stepped its input 1 ns after the rising clock
       edge, while the summing-node switches of the slow corners still conducted, and
       the drawn coupling from each input to its top plate carried the step into the
       integrator. The input now steps 200 ns after the edge, inside ph2. The coupling
       itself was also cut from 16 fF to 8.5 and 9.2 fF by spreading the trunks.
     - injection, extracted, design runs (``signoff sim signoff/integrator1.toml
       injection``): 27.0 / 44.8 / 33.9 / 51.1 uV at tt / ss_hot / ss_cold / ff_cold;
       ff_cold missed by 1.1 uV, with the plates at 47.4 uV (M11).
   * - M9
     - high
     - The whole circuit at tt counted 68, 128 and 187 ones at -0.5, 0 and +0.5 of
       full scale, about 6 % short of the input, so the model missed the agreement row
       (0.0195 against 0.012).
     - Numerical. With 5 ns steps and chgtol at 1e-12 the S1 turn-off got two or
       three solved points and Cs1 kept 17 mV less than a 0.3 V input. The fixture
       keeps chgtol at its default. With that, 5 ns steps leave the mean within 1 mV
       of 0.25 ns steps, so the 1 ns step of the first fix was dropped again (M10).
     - 288-cycle design runs at tt: 62, 128, 161 and 194 ones at -0.5, 0, +0.25 and
       +0.5 of full scale with 5 ns steps, 64 and 192 at -0.5 and +0.5 with 3 ns,
       against the model's 64, 127, 160 and 192; model_agreement and modulator_dc
       in CI.
   * - M10
     - high
     - CI took 9,306 s on eight cores against the 7,200 s at which it is stopped.
     - The density, test-mode and agreement decks take 5 ns steps, the decks that
       count ones use ngspice's bypass, the whole-circuit benches stop at 20 or 25
       minutes, the unstarved-driver fault fails a short slope bench in place of the
       30 offset samples, and the phases, offset and OTA sweep decks
       take coarser steps that moved their figures by at most 0.25 ns, 4 uV and
       0.002 dB.
     - CI time printed by .ci/run: 4,515 s for 21b43b3.
   * - M11
     - high
     - The extracted injection row missed at ff_cold by 1.1 uV (51.1 uV).
     - Layout. One S1 gate coupled 0.31 fF to the other side's plate where the
       plate tracks of one switch crossed the gate fingers of the other. The two
       switches are stacked, so only the gate tracks lie between them and the cross
       couplings fall under 0.006 fF. The cell grows by 11 um in height.
     - injection, extracted: 16.4 / 35.3 / 33.4 / 44.6 uV at tt / ss_hot / ss_cold /
       ff_cold (design runs); with the redrawn 0.2 um switches 16.0 / 33.9 / 30.6 /
       47.3 uV (CI run of 2e11e17).
   * - M12
     - high
     - After the length change of M4 the model agreement failed at tt and ss_hot. At
       tt the latched bit stayed near mid-level from 70 to 129 ns after one counted
       clock edge of the -0.5 FS run, alternating from one 5 ns step to the next, so
       the bench could not count it. At ss_hot the transistors counted 68, 127 and
       194 ones against the model's 64, 128 and 192 (0.0156 against 0.012).
     - Not fixed. The inputs at -0.5, 0 and +0.5 of full scale held the loop in
       the periodic patterns of 1/4, 1/2 and 3/4 and could not tell a wrong model
       from a right one, so the bench now compares at -0.45, +0.05 and +0.35 of
       full scale, fixed before any run at them. The hang came back at tt at
       +0.35, so it is not a property of those patterns alone. A gridded run
       through the decision is the next attempt.
     - model_agreement in the CI run of 2e11e17: no figure at tt, 0.0156 at ss_hot,
       0.0039 at ss_cold, 0.0078 at ff_cold. At the new inputs with S1 at 32/0.15,
       design runs: 0.0039 / 0.0117 / 0.0039 / 0.0078 at tt / ss_hot / ss_cold /
       ff_cold. With S1 at 32/0.2, CI run of de47b37: no figure at tt (the bit
       hung at one counted edge of the +0.35 run), 0.0156 at ss_hot, 0.0078 at
       ss_cold and ff_cold. With the drawn core in the whole circuit (M13), design
       runs and CI of ea58ef4: 0.0039 / 0.0078 / 0.0078 at tt / ss_hot / ss_cold and
       no figure at ff_cold (M14). Open in signoff/pending.
   * - M13
     - high
     - The density, test-count, agreement, start-up and phases rows ran on the
       schematic of the first integrator, so no whole-circuit row judged the drawn
       core. With its layout key the whole-circuit decks stopped on '.ic syntax error',
       because the fixture named the boot capacitors inside the extracted core by
       their schematic paths.
     - Not kept yet. With integrator1's layout key in signoff/modulator.toml, the
       fixture naming those nodes as the flat extracted netlist does (xrefpn_top), the
       characterisation reading S1's fingers and its start nodes from the netlist and
       the slope-driver fault patching the layout script too, the rows were met but
       CI ran past its two hours, so the key was taken out again; the
       characterisation and the fault serve either netlist.
     - CI run of ea58ef4, extracted core: density 0.625 / 0.637 / 0.621 / 0.617,
       test_count 128 / 129 / 128 / 128, count errors 0, start-up 11.7 / 14.8 / 15.6 /
       7.03 us at tt / ss_hot / ss_cold / ff_cold, sndr 80.7 / 79.8 / 81.7 / 81.0 dB,
       over two hours and 872 processor-minutes; the fault by
       s1_fall_match at 194.7 % at tt (design run).
   * - M14
     - high
     - ff_cold, +0.35 FS agreement run on the drawn core: the latched bit stayed near
       mid-level at one counted edge, so the bench gave no figure.
     - Not fixed. Numerical: the one 5 ns step across the strobe's fall left the
       comparator's NAND latch at its balance point, where the trapezoidal rule holds
       it, after a clean decision; the latch returned to its held high at the next
       breakpoint. A truncation-error tolerance of 3 or a charge tolerance of 1e-16
       removes it at 1.85 and 1.65 times the Newton iterations; damped trapezoidal
       integration made it worse.
     - the same deck rerun with the comparator's nodes saved (design runs,
       doc/failures.rst). Open in signoff/pending.

Review of the changes after the drawn core
------------------------------------------

The drawn core and the model had landed, and the plan changed again: nfet lengths off
the kit's slow short-channel bin, a window of fine steps for the sampling instant, the
model's parameters from its own run, then the sinc3 decimator and the chopped first
integrator. A reviewer with no part in the plan read it with the netlists and worked
cases by hand and in short Python calculations, with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 11
     - high
     - A grid of fine steps over the whole S1 fall window in the 288-cycle decks would
       add about 590 points a cycle on an extracted core of 330 devices, runs of 40 to
       60 minutes past their time-outs.
     - The 288-cycle decks keep their setting. A short whole-circuit deck of about 40
       cycles a corner resolves the sampling instant, with its window placed by a
       first run in the same deck, and its cost is measured before a time-out is set.
     - sampling_instant at every corner (CI run of 3c3d863: residual 2.99, 2.81, 1.12 and 10.47 uV at tt, ss_hot, ss_cold and ff_cold; at tt 2.87 uV with the window's step halved and 2.97 uV at reltol 5e-5, design runs)
   * - 12
     - high
     - chop_en low, ff_cold, hold phase: the input chopper's straight switches in series
       with ota1's pair put a pole near 250 MHz and take about 19 degrees of margin.
     - Both choppers inside ota1's cell, sized from the margin: 6/0.2 input switches, where
       3/0.2 cost 6 degrees at ff_cold on the schematic and 6/0.2 costs 4. ota1_ac runs
       both chop states in both phases and takes the worst. A third chopper at the pfet
       loads, added for the offset, moved the margins by under 0.05 degree.
     - ota1_ac at every corner, extracted (CI run of c71ca06): worst margin 66.3, 67.6, 64.5
       and 63.8 degrees at tt, ss_hot, ss_cold and ff_cold, always the crossed state in the
       hold phase, against 69.6, 70.3, 68.1 and 68.2 before the choppers
   * - 13
     - medium
     - A spread check of the Cs1 charge held under 50 uV cannot pass, because the charge
       keeps a linear memory of the previous DAC sign (0.22 mV at ss_hot on the extracted
       core).
     - Fit each cycle's charge to the input and the previous DAC sign, print the sign
       term alone and hold the rms residual under the injection limit.
     - sampling_instant at every corner: sign term and residual (CI run of 3c3d863: residual 2.99, 2.81, 1.12 and 10.47 uV at tt, ss_hot, ss_cold and ff_cold; at tt 2.87 uV with the window's step halved and 2.97 uV at reltol 5e-5, design runs)
   * - 14
     - medium
     - model_sndr and model_agreement read injection curves committed from design runs of
       an older layout, picked by corner name and checked against nothing in the run.
     - The characterisation runs the injection deck itself on the run's netlist at the
       corner and takes its curve from that run.
     - model_sndr and model_agreement: each log names its injection run and prints the
       curve's deviation (CI run of 3c3d863: 11.6, 17.3, 11.7 and 30.8 uV at tt, ss_hot, ss_cold
       and ff_cold on the schematic first integrator with ota1 extracted)
   * - 15
     - medium
     - sinc3 decimator: a ratio change from 64 to 32 with all ones gives two words of
       110 and 107 times full scale, and after reset two words of densities 0.17 and
       0.84, with valid high.
     - Ratio registered and applied at an output boundary, valid low for two words after
       each reset, ratio change and exit from ratio 3.
     - decimator_bench (CI run of 269e55c: 0 failures and 0 unknown outputs, with 252, 268
       and 260 valid words checked against their own convolution at R = 32, 64 and 128,
       and 84 flushed words across resets, every change between the three ratios in both
       directions and ratio 3 entered and left); the comb-delay fault is caught there


Review of the landed drawn core and model
-----------------------------------------

Measured on the landed circuit (commit 6e33621) by running the project's own decks with
one change each. Each is a fault of the verification, not of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 16
     - high
     - The injection deck took its zero point from the cycles right after its start. On
       the extracted core a zero point taken after the sequence sampled 26 uV away at
       ss_hot, and the early one set the injection figure there (35.3 uV) and, through
       the model's curve, cost 1.6 dB of SNDR.
     - Every point, zero included, is measured after the start-up cycles, and zero is
       approached from both signs (32 cycles).
     - injection, extracted, design runs of 0d12d67: 22.7, 11.1, 16.3 and 42.9 uV at tt,
       ss_hot, ss_cold and ff_cold, against 23.2, 31.0, 13.5 and 45.2 before. At ss_hot
       and ss_cold the zero point approached from below sets the figure.
   * - 17
     - medium
     - ota1_ac and ota2_ac biased with an ideal 10 uA, while the bias block gives 9.90,
       5.50, 8.51 and 19.99 uA at tt, ss_hot, ss_cold and ff_cold.
     - The amplifier benches take their current from a bias block at the corner
       (benches/bias_fixture.spice) and print it.
     - ota1_ac extracted (CI run of 3c3d863): bias 9.90, 5.50, 8.54 and 19.99 uA, DC gain 75.1,
       71.9, 76.3 and 78.0 dB, phase margin 69.6, 70.3, 68.1 and 68.2 degrees
   * - 18
     - medium
     - model_agreement compared at -0.5, 0 and +0.5 of full scale, where the loop counts
       64, 128 and 192 almost whatever its non-idealities.
     - Three inputs that are no simple fraction (-0.45, +0.05, +0.35), fixed before any
       run.
     - model_agreement at every corner (CI run of 3c3d863): 0.0078 at every corner
   * - 19
     - medium
     - model_sndr measured one signal bin, chosen for its SFDR, while the quantisation
       floor alone spans 83.5 to 86.3 dB over the odd bins 23 to 53.
     - Three bins fixed by a rule written in the bench, the odd bins nearest 1, 2 and
       3.3 kHz (25, 51 and 85), and the worst of the three.
     - model_sndr (CI run of 3c3d863): quantisation-only SNDR 86.3, 83.4 and 84.7 dB at the three
       bins; sndr 80.6, 79.0, 81.7 and 78.7 dB at tt, ss_hot, ss_cold and ff_cold, set by
       bin 85 at every corner


Review of the whole circuit's time step
---------------------------------------

The whole-circuit decks were run again with one change each (time step, source corners,
saved nodes) on commit e2f3ce9, and the fix in the plan was read by a reviewer with no part
in it. Findings 20 to 24 are faults in the landed benches, 25 to 28 in the plan's fix.
Figures are from design runs of the named benches and of ``scripts/convergence.py``
(doc/convergence.rst), on the density deck's netlist (the schematic first integrator with
its schematic ota1 inside), unless the last column names a CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 20
     - high
     - ss_hot: in 5 (5 ns steps) to 14 (1 ns) of 255 counted cycles the bit that the
       counter sampled 100 ns after the edge was not the decision that the DAC applied.
       The latch changed again as ph2 rose and the DAC's NAND gate coupled its falling
       output into the latch node, held by one 1 um pfet. With 1 ns steps the counter
       saw 166 ones at +0.25 of full scale, outside the density row.
     - The counter and the agreement bench take the bit 10 ns before the next rising
       edge, at the end of the ph2 in which the DAC applies it. Rows of the project's
       own (latch_hold, test_latch_hold, agreement_latch_hold) count the counted holds
       in which a latch node leaves its rail by more than 10 % of vdd. The latch drives
       two small inverters, which drive the DAC and the pin.
     - comparator bench at every corner and both supply ends: no wrong decision, the
       latch nodes at most 3.66 % of vdd off their rails against a trip margin of 44.1 %
       or more, 0.1 mV at ph2's rise (the earlier latch: 29 to 44 mV at ss_hot). The
       latch rows stay open: with the landed 5 ns setting the density deck disturbed 6,
       3, 15 and 8 of 256 holds at tt, ss_hot, ss_cold and ff_cold (CI run of a967073);
       the convergence study's references disturbed none.
   * - 21
     - high
     - Where no bit changes, the step still moves the input that the loop takes (at tt,
       +0.35 of full scale: 0.3599 with 5 ns, 0.3445 with 1 ns, 0.297 with source
       corners every 0.5 ns after each edge; the fine injection deck gives 0.347).
     - A convergence study against a reference at the injection deck's tolerances,
       judged by the first integrator's cycle account, before any whole-circuit figure
       counts. Not closed: no setting within the CI budget met its bounds.
     - doc/convergence.rst: reference 0.34691 (tt), 0.34734 (ss_hot) and 0.34653
       (ff_cold), 0.03 to 0.06 mV; landed setting +0.81 % of full scale and 16 mV; 1 ns
       with reltol 1e-3 -0.09 % and 0.97 mV at tt, 1.67 mV at ff_cold, at 3.4 times the
       iterations. Most of the scatter is the trapezoidal rule's ringing: Gear at 5 ns,
       reltol 2e-3 and chgtol 1e-16 -0.010 % and 0.57 mV at tt (3.5 times), but -0.40 %,
       2.4 mV and 2 disturbed holds at ff_cold; Gear at 1 ns and reltol 1e-3 +0.001 % and
       0.05 mV at tt, +0.021 % and 0.06 mV at ff_cold, at 5.9 times, past the CI budget.
   * - 22
     - medium
     - A listed parent hides its child's layout, so the deck benches of the modulator's
       configuration ran ota1 from its schematic, while the README and ``make density``
       said it was extracted there.
     - integrator1's layout key in the modulator's configuration, on Magic's netlist with
       the parallel fingers merged (``scripts/merge_fingers.py``, 330 transistors as 179).
       Tried and taken out again: on the drawn core the model agreement missed at tt, and
       the merged fingers take the kit's corner threshold shift for their summed width, so
       they match Magic's fingers only at tt (doc/layout.rst). The README says which
       benches take which cells extracted.
     - CI run of dff1b33 with the key: every row met on the drawn core but the agreement at
       tt (0.0156; 67 and 177 ones at -0.45 and +0.35 against 70 and 173) and the three
       latch rows, 103 minutes and 660 core-minutes. Design runs: the injection bench gives
       23.202 uV at tt on Magic's netlist and on the merged one, in 38.6 and 24.3 minutes.
   * - 23
     - medium
     - CI ran 20 to 30 simulations on 8 cores: both configurations at -j 8 and -j 4,
       and each command bench's own three transistor runs and three characterisation
       decks.
     - The Makefile gives the configurations -j values that add up to ``nproc`` (a
       quarter to the drawn core), and every bench runs one simulation in its job slot.
       ``scripts/bench_minutes.py`` gives core-minutes and Newton iterations by bench from
       a run's folders. The spare-core lending between the configurations
       (``benches/cores.py``) was tried and removed, because in the CI run of b8d702e it
       took no core.
     - CI runs of dff1b33 and b8d702e: at most 8 simulations at once (sampled every
       15 s); b8d702e took 83 minutes and 517 core-minutes, core-minutes by bench in the
       README.
   * - 24
     - medium
     - The model's injection table is each point's distance from the best-fit line, so
       the sampled gain (0.989 at tt) and the DAC level (0.5983 V) of the same run are
       not in the model.
     - Built on the branch characterised-injection (the characterisation runs the
       injection bench's deck itself, and the model takes sampled_input_gain and
       sampled_dac_level beside the curve) but not used: that run took 19.5 minutes
       at tt with eight simulations sharing the machine, twelve times a CI run.
     - tests of the branch. The agreement row is met without it in the CI run of
       a967073 (0.0039 / 0.0039 / 0.0117 / 0.0078 at tt / ss_hot / ss_cold / ff_cold),
       on the 5 ns setting.
   * - 25
     - high
     - The counter sampled 100 ns after the edge, before ph2 only at ss_hot, so a
       counter-against-DAC comparison shows nothing elsewhere.
     - The latch rows count any disturbed hold from the strobe's fall to the next
       strobe, at every corner, and the counted bit is taken at the end of ph2.
     - latch_hold, test_latch_hold and agreement_latch_hold at every corner; the
       comparator bench at every corner and both supply ends.
   * - 26
     - high
     - The first budget was about a third of the cost of converged runs.
     - First the converged figure, then its cost. The study shows the cost: the
       cheapest setting that met the bounds at tt takes 3.4 times the landed
       iterations and missed the scatter bound at ff_cold; the one setting that met
       them wherever it ran (Gear, 1 ns, reltol 1e-3) takes 5.9 times; the references
       took 8.9 times.
     - doc/convergence.rst; CI runs on the landed setting: a967073, 579 core-minutes
       against the 500 of the budget; dff1b33 with the drawn core in every whole-circuit
       row (merged fingers), 660 core-minutes and 103 minutes, past the 90-minute bound
       even before any converged setting.
   * - 27
     - medium
     - The study's references sat at tt and ss_hot, the slowest S1 falls, and the
       reference itself was not checked at a tighter setting.
     - A reference at ff_cold too, and each reference checked at half its step and
       reltol 1e-5. References ran at all four corners; the half-step checks were
       stopped unfinished with the 288-cycle references, and are still to run.
     - doc/convergence.rst: at ff_cold 1 ns with reltol 1e-3 scattered by 1.67 mV
       against 0.97 at tt, as the finding predicted.
   * - 28
     - medium
     - With bypass the ota1 bias gate of the start-up deck stayed outside its 1 mV band
       until 25.8 us at tt, past the 20 us row.
     - The start-up deck keeps options of its own (no bypass, 2 ns steps) in the
       regression, judged against a reference of its own (0.25 ns, reltol 1e-4, chgtol
       1e-16). On the drawn core that setting left ff_cold unsettled, so the deck reads a
       step and tolerances from the configuration, and the sweep runs it at 0.5 ns and
       reltol 1e-4, which reads the reference's cycle at every corner. The schematic's
       references at ss_hot, ss_cold and ff_cold have not run.
     - startup at tt: 9.38 us (CI run of a967073), 7.42 us at the reference (design
       run), with the output common modes 2.9 and 3.4 mV apart; on the drawn core the
       sweep (855bff2) read 7.42, 14.45, 11.72 and 7.42 us at tt, ss_hot, ss_cold and
       ff_cold, the references' figures to the cycle; doc/convergence.rst.

Review of the convergence study and the drawn core in the whole circuit
------------------------------------------------------------------------

The landed verification (commit d14d7fa) was measured again with the study script on the
drawn first integrator's netlist, with a clean-clone CI run and with ``make density`` as a
newcomer runs it, and the plan's fix was read by a reviewer with no part in it. Findings 29
to 33 are faults of the landed verification, 34 to 38 faults in the plan's fix. Figures
are from design runs of ``scripts/convergence.py`` on Magic's extracted first integrator
(doc/convergence.rst, the drawn core's table) unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 29
     - high
     - The drawn core at the decks' setting (5 ns, reltol 2e-3, bypass, trapezoidal), tt,
       +0.35 of full scale: the first integrator takes 3.1 % of full scale less than a
       reference on the same netlist and scatters by 52 mV rms, five times the schematic's
       error, so the agreement miss on the drawn core at tt (67 and 177 ones against 70 and
       173) was the setting's, not the layout's.
     - The drawn core's whole-circuit runs take a setting shown to hold on the drawn core
       at every corner: Gear, 1 ns, reltol 2e-3, chgtol 1e-16, no bypass.
     - the drawn core's table: +0.002, +0.000, +0.002 and +0.013 % of full scale against
       the references at tt, ss_hot, ss_cold and ff_cold at +0.35, 0.11 to 0.52 mV, no
       hold disturbed in 64; at +0.25 -0.000, +0.003, -0.002 and +0.041 %, 0.04 to 0.68 mV
   * - 30
     - high
     - No setting that holds on the drawn core fits CI: twenty 288-cycle runs at four
       corners at about five times the decks' iterations, beside CI's own runs.
     - Two tiers. CI stays the regression on the schematic core, and a recorded
       post-layout sweep (``make postlayout``) runs every whole-circuit deck at every
       corner on the drawn core at the sweep's setting. Costs are given in Newton
       iterations beside minutes.
     - doc/postlayout.rst: the first part of the sweep on 6cfb0d7 (density, test mode,
       start-up and phases at every corner), 457.7 core-minutes and 9.38 million Newton
       iterations, 59 minutes on eight cores; the whole sweep on 855bff2, 186 minutes on
       eight cores, 1,333.8 core-minutes and 24.9 million Newton iterations, every row met
       at every corner.
   * - 31
     - medium
     - A setting chosen where it is cheapest fails at ff_cold (Gear at 5 ns with bypass:
       4 of 64 holds disturbed and 104 mV of scatter there, under 0.8 mV elsewhere).
     - The setting is chosen on the drawn core at every corner, with each reference
       checked at half its step and reltol 1e-5.
     - the drawn core's table: Gear at 2 ns and reltol 2e-3 disturbed a hold at ss_cold
       and was not taken; Gear at 1 ns and reltol 2e-3 gave +0.013 % and 0.52 mV at
       ff_cold. Each reference against a run at half its step and reltol 1e-5 over
       cycles 8 to 19: within 0.0005 % of full scale and 0.03 mV a cycle at every corner.
   * - 32
     - medium
     - ``make density``, the README's main job, exited with Error 1 on a clean clone
       because the latch-hold row counted 6 disturbed holds at the decks' setting.
     - The latch-hold rows left the regression's configuration (finding 34), so the main
       job judges the density, power and counter rows, and the README says what it
       prints and what its exit status means.
     - ``make density`` on a clean clone: exit 0 after 268 s on a clean clone of 6cfb0d7, with seven other
       simulations on the machine: density 0.625, power 0.617 mW, count error 0, 6 latch
       holds printed
   * - 33
     - low
     - The study's deck mode stopped at once on an agreement deck, which could not find
       spice/modulator.spice, and the fixture's comments on tolerances contradicted the
       study.
     - The deck mode puts the project on ngspice's source path in its folder, as
       signoff's run folders have it, and passes the setting through the decks' own
       variables. The agreement bench writes its fixture with the top level's whole
       path. The fixture's comments say what the study found.
     - test_convergence: an agreement deck prepared again with a setting
   * - 34
     - high
     - The three latch-hold rows could never be met in CI at the regression setting,
       where they count numerical flips, and an open row bars every release.
     - The latch-hold rows moved to the sweep's configuration, held at 0 at every corner.
       CI's decks print the count unjudged, and the comparator bench judges the latch's
       margin in CI.
     - the sweep's first part: no hold disturbed in the 2,048 counted cycles of
       the density and test-mode runs at four corners; the comparator bench in CI
       (CI run of a2eeb45): no wrong decision, the latch nodes at most
       3.66 % of vdd off their rails
   * - 35
     - high
     - Costs were priced on the faster machine, so the sweep's runs would pass the
       benches' time-outs on the slower one, and a sweep on a configuration with the
       locked limits would run every locked row too.
     - The sweep runs on a configuration outside signoff/ with its own limits file,
       time-outs twice a run on the slower machine, the agreement's three inputs as three
       benches side by side. CI is kept under 120 minutes on the slower machine.
     - the sweep's first part: 56 minutes a 288-cycle run with eight at once on
       the machine measured, which alone runs the regression's density deck in 161 s, the
       faster machine's speed, but each of eight simulations at about half speed. The
       288-cycle benches stop at 300 minutes. The CI run of a2eeb45 took 2,215 s and 253 core-minutes on that machine, about 93
       minutes scaled to the slower machine by the density deck's time alone; that of
       c4be02f, with the density deck by Gear's rule, 2,706 s and 311.9 core-minutes,
       about 113 minutes scaled, under CI's 120 but over the plan's 100, which is open
   * - 36
     - high
     - The regression's agreement verdict sits inside the regression setting's numerical
       error, about three counts on the schematic (69, 134 and 176 ones at ss_cold
       against 71, 134 and 173 at Gear and 1 ns).
     - The README gives each regression figure beside the sweep's, with the regression's
       numerical error, and a deck whose figures differ by more than one count gets a
       tighter regression setting.
     - README, Both tiers, and doc/postlayout.rst: against the sweep on 855bff2 the
       density deck differed by two counts at ss_cold (162 against 160), and Gear at the
       regression's tolerances brought it within one count at every corner (159, 159, 160
       and 160, 2.1 times the iterations), so the regression's density deck now
       integrates by Gear's rule. The test-mode deck (128 against 126 at ff_cold) matched
       with neither candidate run, and the schematic's own deck counted 128 at the
       sweep's setting and again at its own converged setting (Gear, 1 ns, reltol 1e-3,
       no hold disturbed), so that difference is the circuit's, the extracted first
       integrator against its schematic. The agreement decks differ by two to four
       counts at four of twelve points; at the sweep's setting the schematic's decks match
       the drawn core there, and Gear at the regression's tolerances matched at eleven of
       twelve (136 against 134 at ff_cold at +0.05) at 2.11 times the iterations, about 77
       core-minutes more than CI has. This finding stays open for the agreement decks.
   * - 37
     - medium
     - Neither tier judged ph2 on the drawn core, where the extracted S1 falls more slowly
       (ph2 at ss_hot 236 ns on the schematic, 190 ns on the drawn core).
     - phases at both supply ends and slope run on the extracted core in
       signoff/integrator1.toml, and phases is among the sweep's decks.
     - signoff/integrator1.toml in the CI run of a2eeb45: ph2 at least 192.7 ns (ss_hot,
       1.62 V) on the drawn core against 236.4 ns on the schematic, gaps at least
       4.46 ns, s1_fall_match 0.77 to 0.87 %
   * - 38
     - medium
     - 64 clean holds a corner bound a setting's flip rate only to about 1 % a hold, while
       a sweep judges about 1,300 holds a corner.
     - The first full sweep is the setting's acceptance test: a disturbed hold reopens the
       study at that corner and input.
     - the sweep on 855bff2: 0 of 5,120 counted holds disturbed (density, test mode and
       the agreement's three inputs at four corners), latch nodes within 2.4 to 4.3 % of
       vdd of their rails; the same again in its second run on 27c7ef5 (SIGNOFF PASS).

Review of the post-layout sweep
-------------------------------

Measured on the landed circuit (commit a0b0843) by a clean-clone CI run, by ``make
density`` and .ci/run as a newcomer runs them, and by the project's own decks on the drawn
core with one change each. Findings 39 to 42 are faults of the landed verification. A
reviewer with no part in the plan then read the plan's fix and found 43 to 48.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 39
     - high
     - CI read model_agreement at ss_cold as 0.0117 against the 0.012 row, where the sweep
       reads 0.0039 at every corner, so a change that moves no device could turn CI red.
     - The agreement decks integrate by Gear's rule in the regression, as the density
       deck does. CI's figure must stay at or under 0.008, and the ff_cold point at +0.05
       of full scale (136 against the sweep's 134 in design runs) is the regression's
       error.
     - model_agreement in the CI run of 3c3d863: 0.0078 at every corner, transistors 72 / 134 / 172, 72 / 134 / 172, 70 / 133 / 172 and 72 / 136 / 172 against the model's 70 / 134 / 173, 70 / 134 / 173, 70 / 135 / 173 and 70 / 134 / 173
   * - 40
     - medium
     - The two injection decks take 0.25 ns steps over their whole run and cost 75 of
       CI's 269 core-minutes.
     - A window of fine steps from each S1 fall to s1off was tried and measured. It does
       not pay at the deck's tolerances, which set about three quarters of the time
       points, so the deck keeps 0.25 ns (doc/failures.rst).
     - design runs on the extracted core, 28 cycles: the cheapest window took 465,526
       iterations against about 457,000 for the 0.25 ns deck and sat 2.6 uV off a
       0.125 ns reference at tt. Open.
   * - 41
     - medium
     - Neither tier's SNDR came from the same corner's runs, and the sweep had no SNDR.
     - The characterisation runs the injection deck on the run's own netlist, and
       model_sndr is in the sweep's configuration with the sndr and sfdr rows.
     - model_sndr: regression 80.6, 79.0, 81.7 and 78.7 dB (CI run of 3c3d863), post-layout 79.1, 80.1, 80.2 and 78.6 dB (design runs of b7b5cd1) at tt, ss_hot, ss_cold and ff_cold
   * - 42
     - medium
     - .ci/run and ``make check`` stopped after 0.5 s where the first python3 on PATH is
       Debian's externally managed system Python.
     - The Makefile makes a virtual environment under build/venv from the first python3
       and runs every Python step in it, with its bin first on PATH.
     - .ci/run on a clean clone of 3c3d863 with Debian's system python3 (3.13) first on
       PATH and HOME empty: exit 0 in 4,996 s, 266 tests passed, both configurations
       SIGNOFF PASS
   * - 43
     - high
     - The characterisations' twelve injection runs, the longer sequence and Gear in the
       agreement decks could not be paid for by the window within 269 core-minutes.
     - The budget books every added run and is set in iterations and in wall time scaled
       by the trapezoidal density deck.
     - CI's time and iterations by bench in the README: the CI run of 3c3d863 took 4,996 s and
       28,351,209 iterations, about 68 minutes scaled to the reference machine. Open.
   * - 44
     - high
     - "Within one count of the sweep at every point" fails for the only setting CI can
       afford (Gear counts 136 against 134 at ff_cold and +0.05).
     - The rule is what Gear meets: at most 0.008 at every corner, the ff_cold point
       recorded as the regression's error.
     - model_agreement in the CI run of 3c3d863: 0.0078 at every corner, transistors 72 / 134 / 172, 72 / 134 / 172, 70 / 133 / 172 and 72 / 136 / 172 against the model's 70 / 134 / 173, 70 / 134 / 173, 70 / 135 / 173 and 70 / 134 / 173
   * - 45
     - medium
     - A ceiling in core-minutes is a reading of the machine, and the injection and
       characterisation decks printed no iterations.
     - Every deck prints its iterations with ``rusage all`` and the characterisation sums
       them by deck; the budget is in iterations and scaled wall time.
     - the README's cost table, from the CI run of 3c3d863
   * - 46
     - medium
     - The window's 1 uV acceptance against today's deck would reject the zero-point
       repair, which moves the zero point by 8.9 to 21.9 uV however exact the steps.
     - Accept the window on today's sequence first, then take a 0.25 ns run of the new
       sequence as its reference.
     - design runs, extracted: no window met 1 uV at an acceptable cost on the old
       sequence, so the new sequence's 0.25 ns deck is the deck itself; it lies within
       0.7 uV of 0.125 ns at tt and 4.7 uV at ff_cold, its deviation within 0.06 uV
   * - 47
     - medium
     - The characterisation stopped every deck at 1,200 s and model_sndr at 20 minutes,
       which an injection run inside would pass on a slower machine.
     - Each deck's time-out follows from its bench's limit, which the bench passes on;
       model_sndr stops at 50 minutes in CI and 120 in the sweep.
     - model_sndr in both tiers: the characterisation took 544 to 591 s in CI's
       configuration with seven simulations on the machine (design runs)
   * - 48
     - low
     - ``make plots`` in the virtual environment would stop at scripts/plot_layout.py,
       which imports klayout.
     - That script runs with the tools' Python ($PYTHON_EXE).
     - the Makefile's plots target (not run in CI)

Review of the chop mode
-----------------------

Measured on the landed circuit (commit 9e0ef10) by a clean-clone CI run, by the start-up
deck on that run's ff_cold netlist with one change each, and by .ci/run with Debian's tools
first on PATH. Findings 49 to 55 are faults of the landed design and its verification. A
reviewer with no part in the plan then read the plan's fix and found 56 to 60. Findings
53 to 55 and 57 concern the chop divider, the chopped offset and the injection stretch.
The divider's fix and the symmetric ota1 are built and covered by the CI run of a18357f;
the injection stretch's fix is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 49
     - high
     - Start-up at ff_cold read 19.53 us against the 20 us row in CI, where a run at 0.5 ns,
       reltol 1e-4, chgtol 1e-16 and no bypass reads 6.64 us. At the deck's 2 ns and
       reltol 2e-3 the output common modes scatter by 1.73 mV rms and up to 4.8 mV, so the
       5 mV band is crossed at random.
     - The deck at 2 ns, reltol 2e-4, chgtol 1e-16 and no bypass, accepted on its largest
       common-mode difference from a 0.25 ns, reltol 1e-5 reference (0.79 mV at ss_cold,
       from 2.34 to 19.92 us).
     - startup: 7.42, 12.50, 12.11 and 6.64 us in the CI run of e87c7c4 (13.4 core-minutes).. Design runs at every corner: 7.42, 12.50, 12.11 and 6.64 us,
       the reference's own figures, against 7.42, 12.11, 10.55 and 19.53 us at the old setting
   * - 50
     - high
     - CI took 3,844 to 4,401 s on 8 cores (512 core-minutes), about 2.8 hours on the
       slowest machine seen, and each corner ran the schematic injection deck three times.
     - One model bench a corner, faults on short decks, the own decks cut to their rows,
       KLU in the injection deck, two job slots for the drawn core.
     - CI run of e87c7c4: 1,868 s on 8 cores, 190.8 core-minutes of ngspice, 25.2 million iterations; the density deck alone takes 99.8 s there, so about 3,720 s on the machine of the earlier runs. CI run of a18357f, with the loop's configuration in the drawn core's idle slots: 2,866 s for 25.5 million iterations on a machine that slowed down during the run (the density deck alone 202.6 and 128.5 s just after it), about 2,810 to 3,190 s scaled, over the budget (open)
   * - 51
     - medium
     - The chop fault reran the 288-cycle test-mode deck at every corner (about 17
       core-minutes).
     - A 24-cycle gain deck of the first integrator gives a1 and b1, held within 2 % of 0.25
       by integrator1_a1 and integrator1_b1, and the fault names integrator1_a1.
     - integrator1_gain: a1 = 0.2477, 0.2479, 0.2482 and 0.2469 and b1 = 0.2500 at every corner in the CI run of e87c7c4, the fault caught there. Under the fault a1 = -1.415, -1.695, -1.291 and -1.562
       (design runs, 2.7 core-minutes for the four reruns)
   * - 52
     - medium
     - With Debian's directories first on PATH, Icarus 12.0 stopped on the model's break
       statements, and 34 tests failed and 14 errored.
     - The model and the logic testbenches within what Icarus 12 compiles; .ci/run compares
       iverilog with the version of ngspice's libvvp, which the co-simulation needs, and
       stops with both named.
     - ``make model rtl``, the tests and both logic benches with Debian's iverilog first on
       PATH and with Icarus 13 (design runs, every test passed under both); counter_cosim
       with a 12.0 file stopped at once with "VVP input file 12.0 can not be run with run
       time version 13.0"
   * - 53
     - medium
     - The chop divider's toggle count changes with the time step, and each latch is a
       ratioed fight against a keeper, with chop_en unregistered.
     - Static, unratioed latches on ph1 and ph2, chop_en registered, and a short deck that
       counts missing and extra toggles.
     - chop_divider: 0 toggle errors at every corner and both supply ends in the CI run of
       a18357f (0 at 5, 2.5 and 1 ns in design runs); chop_settle 0.05 us at all four
       corners and modulator_chop 128 rises at tt and ss_cold at the density deck's own
       setting there
   * - 54
     - medium
     - With nominal devices the drawn ota1 leaves a chopped residual of 100 to 229 uV
       against about 1 uV on the schematic, cause not found, and the chopped offset with
       mismatch is 0.449 mV against 0.2 mV.
     - Couplings read pair by pair, a mirror-symmetric ota1, a row at 50 uV on the drawn
       residual, a third attempt at the chopped offset.
     - Couplings: three pairs (outn and outp to chop and chopb, gatep to chop) set the drawn
       ota1's residual, scripts/chopper_couplings.py (design runs). CI run of a18357f with the
       symmetric ota1 and the static divider: the drawn ota1 in the characterisation -50.9,
       -38.2, -17.8 and -29.8 uV; offset_chop_drawn on the drawn core -0.348 to -0.467 mV
       against 50 uV and offset_chop 0.358 mV against 0.2 mV, both open. Couplings of the
       whole first integrator beside their twins (scripts/half_couplings.py) and one at a
       time: clock couplings of single nets outside ota1 set the drawn core's residual, and
       with every coupling set to the mean of itself and its mirror it read +0.5 uV (design
       runs). After the redraw of the integrator's wiring, offset_chop_drawn -29.6, -40.8,
       +1.0 and -35.7 uV (signoff/integrator1.toml, design run of d69e940)
   * - 55
     - medium
     - The extracted injection at ff_cold is 42.9 uV against the 15 uV stretch, and what
       sets it is not known.
     - The Sheu-Hu argument by corner and input, one-change runs at ff_cold, then a driver
       bias change.
     - The argument by corner and input on the extracted core of 1229efa (scripts/sheu_hu_table.py,
       design runs): B at least 2.37 and erf(B) at least 0.9992 at every point, and the residual a
       step in the sign of the input (k = -23.0, +17.2, +7.1 and -55.1 uV at tt, ss_hot, ss_cold and
       ff_cold). One change at a time at ff_cold: a quarter, half, twice and four times the starving
       current gave 39.4, 28.7, 24.7 and 17.6 uV against 34.4, a higher trip 41.8, a lower trip
       35.0 and an 11 ns later S2 34.3 uV. Twice the current gave 3.1, 22.4 and 26.9 uV at tt,
       ss_hot and ss_cold (doc/sheu_hu.rst). Separate diodes for the two drivers left it within
       0.8 uV at ff_cold, tt and ss_hot, and without the 3.6 fF between the gates it grew by 3 to
       5 uV. The schematic, with no wiring, gave 30.6 uV at ff_cold with the same step. A
       four times wider driver cascode gave 81.5 uV at ff_cold and 72.7 uV at tt, and one half
       as wide 18.6 and 4.7 uV at the same fall rate. The cascode at 2.0, 1.33, 0.84 and
       0.42 um at every corner where run: ss_hot 13.4, 17.5 and 18.6 uV at the first three
       against 9.4, ff_cold 27.1, 18.6, 12.6 and 8.7 uV, so the width shifts the step the
       same way at every corner and no width holds both ss_hot and ff_cold; with 0.84 um and
       1.5 times the starving current at ff_cold alone, 3.7 uV there (design runs,
       doc/sheu_hu.rst). The 2.0 um cascode with two to three times the current at ff_cold
       alone gave 9.6 to 4.4 uV there, and 5.1 uV at ss_cold with today's current. The reading
       that fits the runs is the cascode's knee (it leaves the width's 8 uV at ss_hot unexplained): with its gate at vdd it leaves saturation about a threshold under
       vdd, among the turn-off levels of the inputs near mid-scale at 1.98 V. With the
       starving device above the switch (drain on the S1 gate) the step is gone: 12.3, 15.0,
       4.3 and 8.6 uV at tt, ss_hot, ss_cold and ff_cold, and 12.1, 14.1, 6.3 and 8.2 uV with the
       starving devices resized for matching, at today's bias (design runs on the extracted
       core of 1229efa, doc/sheu_hu.rst). The driver change is not built yet
   * - 56
     - high
     - The budget was set at 40 minutes on the reference machine, 116 minutes on the
       slowest machine seen, and the named cuts did not reach it.
     - CI within 2,700 s on 8 cores of the machine of the last CI runs, scaled by the
       trapezoidal density deck, with two slots for the drawn core and the agreement decks
       next.
     - CI run of e87c7c4: the drawn core ended after 14.5 minutes on two slots and the modulator's spec checks after 1,671 s on six; 1,868 s in all, about 3,720 s scaled. trtol 14 and 10 and reltol 3e-3 in the agreement decks left bits at the threshold at ss_cold (design runs). CI run of a18357f: 2,866 s on a machine slower than before, about 2,810 to 3,190 s scaled. CI run of 156b853: 2,310 s for the same work, with the deck alone at 117.3 s just before and 172.1 s just after it (about 3,920 and 2,670 s scaled), so the budget is open in signoff/pending. Clean-clone run of df16346 on a machine whose trapezoidal density deck alone took 522.0 s: 9,260 s for the same 25,495,543 iterations, 1.31 times the scaled 7,086 s and past CI's 7,200 s, with the model bench's chain at ff_cold 7,569 s. A second clean-clone run on that machine, of dc278d7: 8,863 s for the same iterations, the model bench's chain at ff_cold 7,450 s
   * - 57
     - medium
     - A lower chop rate cannot meet offset_chop, because 0.21 mV of the chopped offset comes
       from devices outside ota1, and fs/64 is no zero of the sinc3 at R = 32.
     - The third attempt at the S1 drivers' starving nfets; a lower rate, if ever, at fs/32.
     - Sensitivity runs with the first cut of the static divider: 0.430 mV as measured,
       0.163 mV with every ota1 device ideal, 0.392 mV with the starving nfets ideal and
       0.104 mV with both, the nfet cascodes the largest part (0.113 mV of sigma), so the
       third attempt at the starving nfets alone cannot meet the row (doc/failures.rst).
       Not built yet
   * - 58
     - medium
     - The plan wrote the Sheu-Hu argument without its factor 2, and a replica bias from vdd
       would speed ff_cold up and follow the supply.
     - The argument with its factor 2 (as doc/sheu_hu.rst has it); no replica; any new bias
       from vgr.
     - The argument is tabulated with its factor 2 at every corner and input (doc/sheu_hu.rst).
       A slower ff_cold raised the extracted error (39.4 uV at a quarter of the current against
       34.4), so a new bias would have to speed ff_cold up rather than slow it, and the driver's
       cascode moves the error more than the bias (finding 55). A cascode of about 2/0.2 with a
       fall two to three times faster at ff_cold alone holds every corner in design runs, and
       so does the starving device moved above its switch at today's bias, which needs no new
       bias (finding 55). Not built yet
   * - 59
     - medium
     - Scatter under a fifth of the band and settling within a cycle of the reference do not
       bound the start-up figure, and the reference was never checked at half its step.
     - The reference checked against 0.25 ns and reltol 1e-5 at ff_cold over the first
       12 us; a setting accepted on its largest common-mode difference from the reference.
     - The 0.5 ns reference missed the finer run by up to 2.5 mV on the bias gate and
       1.6 mV on cm1 during the bias start-up and by 0.585 mV on cm2 at ss_cold, so the
       0.25 ns, reltol 1e-5 run at every corner became the reference (design runs, 1.00 to
       1.08 million iterations a corner)
   * - 60
     - low
     - In one merged model bench a counted bit too near the threshold would void every row
       of its corner.
     - The density error takes the worse of the bit's two readings, and
       agreement_unclear_bits counts such bits and is held at 0.
     - model: 0 at every corner in the CI run of e87c7c4; tests/test_model_bench.py

Review of the chop finish and the plan for the slowest machine
---------------------------------------------------------------

The review of the landed chop finish (commit 1229efa) found 61 to 64, a reviewer with no
part in the plan found 65 to 69 in its fix, and 70 was found from the CI run's own model
figures. A second review of the plan for the slowest machine, after two clean-clone runs
of 1229efa's work took 8,863 and 9,260 s, found 71 to 75, and a measurement of the damped
trapezoidal rule added 76. Findings 71 to 76 are built where this table says so. The
injection stretch (61, 70), the chop edge (62, 67), the chopped offset's third attempt
(63, 68) and the second integrator's drawing (66, 69) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering bench or run, and its figure
   * - 61
     - high
     - CI's worst SNDR was 78.2 dB at ff_cold and the sweep's 78.4 dB, 0.2 and 0.4 dB over
       the row, with the SFDR at 81.9 dB there: the injection curve's odd-order part sets
       the figure, and a layout change of the same size can fail the headline row.
     - The injection stretch with a target of 2 dB over the row at every corner on the
       drawn core's own parameters; until then no change to ota1 or the first integrator
       lands without the model bench's SNDR at every corner.
     - Not built yet; no circuit changed. sndr in the model bench: 79.4, 80.1, 81.4 and 78.2 dB at tt, ss_hot, ss_cold and ff_cold in the CI rehearsal of b6818be, as in the CI run of 156b853
   * - 62
     - medium
     - A 1 ns later chop edge moved the chopped density at tt from 159 to 154 ones, for a
       cause not found, and the edge spreads 2.2 ns over the corners and supply ends while
       density_chop runs at tt and ss_cold alone.
     - The event found from runs that move the edge, the edge placed with a margin to it, an
       edge row at every corner and supply end, and density_chop at every corner.
     - Not built yet
   * - 63
     - medium
     - The drivers' resizing cannot meet the chopped offset (0.392 mV with the starving nfets
       ideal); the largest part is ota1's nfet cascodes.
     - The third attempt inside ota1 at its measured parts; the drivers' resizing counts
       toward the row but is not that attempt.
     - Not built yet. offset_chop 0.358 mV in the CI run of 156b853, open in signoff/pending
   * - 64
     - medium
     - The 2,700 s budget scaled by the deck alone could be neither shown nor refuted, since
       the deck alone moved by a factor of two on one machine.
     - The budget held in transient iterations.
     - The README's cost table, iterations by bench
   * - 65
     - high
     - A ceiling of 27 million stops growth but does not meet CI's 120 minutes on the
       slowest machine.
     - Withdrawn for the ceiling of 17.5 million (finding 73).
     - ci_time in signoff/pending
   * - 66
     - medium
     - The chopped density's two new corners and an extracted second integrator would break
       the ceiling, and a second integrator's configuration would run beside the
       modulator's at its job count.
     - The chopped density's new corners wait unless they fit; the second integrator's
       configuration gets a lane of its own.
     - density_chop stays at tt and ss_cold (signoff/chop.toml); the second integrator is
       not drawn yet
   * - 67
     - medium
     - The clock-generator deck cannot see S1's closing and loads chop with 60 fF against
       about 185 fF drawn.
     - The edge row from the whole circuit's phases deck with chop_en high, in both
       configurations.
     - Not built yet
   * - 68
     - medium
     - The plan's mechanism for the cascodes' part of the chopped offset would average to
       fs/2.
     - The sensitivity repeated on today's divider and the mechanism shown with a gate-drain
       capacitor added, before a third attempt.
     - Not built yet
   * - 69
     - medium
     - With ota2 given a layout key, the model bench would still take the schematic ota2.
     - ota2 listed ahead of integrator2 in the model bench's cell, and a check of which
       definition was taken.
     - Not built yet (the second integrator is not drawn)
   * - 70
     - medium
     - The quantisation-only model itself gives 89.5 dB of SFDR at bin 85, so no injection fix
       reaches 90 dB there.
     - The SFDR target read against the ideal loop's own figure at each bin.
     - The model bench's quantisation-only SFDR: 94.0, 90.6 and 89.5 dB at bins 25, 51 and 85 at tt in the CI rehearsal of b6818be; the README reads the target against them
   * - 71
     - high
     - signoff's job slots count runs, so two lanes in the model bench would make up to twelve
       ngspice processes on eight cores.
     - The second lane takes a core token from a pool under build/ with flock, and without
       one its decks run in the first lane after it.
     - benches/lanes.py, tests/test_lanes.py, the Makefile's token pool and side lanes; at most 8 ngspice processes at once on 8 cores in the CI rehearsal of b6818be, sampled every 15 s
   * - 72
     - high
     - The first lane at ff_cold was 1.48 million iterations, over a 1.4 million cap.
     - The chain booked lane by lane at every corner, the cheapest deck last in the first lane.
     - The model bench's lane1_transient_iterations and lane2_transient_iterations in the CI rehearsal of b6818be: first lanes 1.20, 1.00, 1.09 and 1.23 million and second lanes 0.97, 0.71, 0.83 and 1.11 million at tt, ss_hot, ss_cold and ff_cold
   * - 73
     - high
     - A 16 million ceiling closes only with every cut at its upper bound, and without the
       damped rule the cuts leave about 18.5 million.
     - A ceiling of 17.5 million with 16 the aim; the chopped density's new corners wait.
     - CI's transient iterations: 20,361,301 in the clean-clone CI rehearsal of da557a4, 19,528,018 in that of ee1b676, with the known-count counter inside the test-mode deck and the slope deck at 0.25 ns, and 18,270,212 in that of c73fe5c, with windows of fine steps in the comparator and phases decks and the offset decks at ten and twelve cycles (README, Cost), over the ceiling, so ci_time stays open; coarser steps in the comparator, phases and chop settling decks and windowed steps in the offset and chop settling decks did not hold (doc/failures.rst)
   * - 74
     - medium
     - With the density deck inside the model bench, a failed or hung deck fails every row of
       its corner, and the decks had no time-out of their own inside a 200-minute bench.
     - The density deck first in the second lane, each deck stopped at the bench's end less
       two minutes, the bench at 105 minutes, and `make density` from a configuration of
       its own.
     - tests/test_lanes.py (a deck past its deadline is killed, a failure names its lane and
       deck); density/modulator_density.toml
   * - 75
     - medium
     - The injection deck's cut was to be accepted at tt and ff_cold alone, while the start
       cycles set ss_hot's figure most.
     - Accepted at every corner, with references of the new sequence at ss_hot and ss_cold.
     - Two start cycles missed at tt and ss_hot. Four start cycles held at every corner in
       both tiers, within 0.41 uV, with 0.125 ns references of the new sequence at ss_hot
       and ss_cold (9.19 and 6.24 uV against 9.24 and 6.26), and the deck takes them
       (design runs on fc7b90c, doc/failures.rst); the CI rehearsal of da557a4 gave the
       SNDR beside it at every corner (80.1, 80.0, 81.0 and 78.2 dB)
   * - 76
     - medium
     - The damped trapezoidal rule carries about two counts of numerical scatter at 5 ns.
     - The whole-circuit decks keep Gear's rule.
     - Unchanged: every whole-circuit deck that counts ones integrates by Gear's rule but the
       test-mode deck
