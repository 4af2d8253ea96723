# highlinear-deltasigma

highlinear-deltasigma is a second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator in SKY130 for a sensor interface. It samples at 2.56 MHz from 1.8 V
and is specified for 78 dB SNDR in a 10 kHz band. Full scale is ±0.6 V differential around
a 0.45 V input common mode, and the bitstream's ones density is (1 + x)/2 for an input of
x times full scale.

The input sampling switches are nfet_01v8_lvt devices whose gates are pulled down by
current-starved inverters. Their fall rate is chosen from the Sheu-Hu error-voltage
equation with the body-effect threshold, so the channel charge drains back into the
low-impedance input and the signal-dependent charge injection is kept below the noise
floor without bottom-plate sampling. The starving current comes from its own bias core,
which follows the process but not the supply, so the rate tracks the corners
(doc/sheu_hu.rst). Each driver senses its own gate and finishes the fall with a strong
pull-down, and S2 opens only once both gates are at ground. The phases are timed from
the rising clock edge alone.

The first integrator, with ota1 as its own cell, is drawn in Magic Tcl from the kit's
device generators (doc/layout.rst), and its rows are signed off on the extracted
layout. The SNDR is judged on a real-number SystemVerilog model whose parameters are
measured at each corner from the same netlists (doc/model.rst). The ones counter has a
self-checking bench around the model and goes through the kit's stock OpenROAD flow.
Every nfet with fingers wider than 0.42 um is 0.2 um long, S1 included, because the
kit's shorter model fails Newton at ff and -40 C, and with it a whole-circuit run at
ff_cold costs what one at tt does.

```
                 test    vrefp vrefn vcm             vcmi vocm (bias)
                  |            |                           |
 inp --+---------+------------+----------------------------+
 inn --+  integrator1                    integrator2                |
          S1 (lvt) + slope drivers       Cs2, Cd2, Cint2            |
          Cs1 1 pF, Cint1 4 pF   ----->  ota2 + SC CMFB  ----> comparator ---> bit
          ota1 + SC CMFB                                     StrongARM + SR latch
             ^ dp/dn                         ^ dp/dn                |
             +------------------------ dac <------------------------+
 clk ---> clockgen: ph1, ph1d, ph2, strobe      bias: iota1, iota2, idrv, vcmi, vocm
 bit ---> ones_counter (SystemVerilog, production test): 32 settling cycles, count over 256
```

## Results

The whole-circuit rows are judged in two tiers (doc/postlayout.rst). CI's regression runs
every row of the specification at every corner on each landing, with the long
whole-circuit decks on the first integrator's schematic at the regression setting (5 ns
steps, reltol 2e-3, bypass, the trapezoidal rule, and Gear's rule in the density deck).
The post-layout sweep runs the same
decks on the drawn first integrator, Magic's extracted netlist with the drawn ota1 inside,
at the setting that the convergence study found to hold there at every corner (Gear, 1 ns
steps, reltol 2e-3, chgtol 1e-16, no bypass; doc/convergence.rst). The regression setting
is not converged. On the schematic at +0.35 of full scale at tt its first integrator takes
0.81 % of full scale more input than a reference at 0.25 ns and reltol 1e-4, about one
count in 256, and the agreement decks at ss_cold counted up to three ones away from the
same decks at Gear and 1 ns. On the drawn core its error is five times larger, so the
regression keeps the schematic and the sweep runs outside CI.

### Regression (CI)

The figures below come from the run of `bash .ci/run` on a clean clone of commit
c4be02f on 2026-12-22 (8 cores, both configurations side by side, HOME empty,
`/usr/bin/time` around it). In signoff/modulator.toml ota1 is extracted in the benches
that list it first in `cell` (model_agreement and model_sndr, and the characterisation
behind them) and in ota1_ac. The whole-circuit deck benches (modulator_dc, test_count,
startup, phases) and the injection, offset and slope decks there take the first
integrator's schematic, with its schematic ota1 inside. signoff/integrator1.toml
simulates ota1 and integrator1 extracted (capacitance only), and runs the phases and the
S1 slope on the drawn core as well. The SNDR rows come from the behavioural model with the
parameters that model_sndr measures at each corner. Rows that are not met are listed with
their reasons in signoff/pending.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.621 | 0.621 | 0.625 | 0.625 | CI, schematic |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | CI, schematic |
| power (at most 1.3 mW, tt) | 0.619 mW | | | | CI, schematic |
| test_count (125 to 131), test_count_agreement (0) | 128, 0 | 128, 0 | 128, 0 | 128, 0 | CI, schematic |
| ota1_dc_gain (at least 60 dB) | 75.2 dB | 74.8 dB | 77.0 dB | 74.4 dB | CI, extracted |
| ota1_phase_margin (at least 60 deg, worse phase) | 69.7 | 72.0 | 68.7 | 65.5 | CI, extracted |
| ota1_cm_phase_margin (at least 45 deg) | 92.0 | 93.0 | 97.5 | 91.2 | CI, extracted |
| injection (at most 50 uV), first integrator schematic | 11.6 uV | 17.0 uV | 11.5 uV | 30.0 uV | CI, schematic |
| injection, first integrator extracted | 23.2 uV | 31.0 uV | 13.5 uV | 45.2 uV | CI, extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV) | 0.117 mV | 0.063 mV | 0.177 mV | 0.187 mV | CI, schematic |
| s1_fall_match: S1 gate fall rates apart (at most 5 %) | 0.0012 % | 0 % | 0 % | 0.0029 % | CI, schematic |
| s1_fall_match on the drawn core (at most 5 %) | 0.78 % | 0.77 % | 0.83 % | 0.87 % | CI, extracted |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt) | -2.47 to 2.78 mV | | | | CI, schematic |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 290, 305 ns | 236, 247 ns | 296, 324 ns | 323, 341 ns | CI, schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.7, 5.6 ns | 9.0, 4.4 ns | CI, schematic |
| ph2_length on the drawn core (at least 150 ns, at 1.62 and 1.98 V) | 259.8, 280.3 ns | 192.7, 207.3 ns | 266.9, 305.9 ns | 302.2, 325.9 ns | CI, extracted |
| phase_gap on the drawn core (at least 2 ns, at 1.62 and 1.98 V) | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.6, 5.6 ns | 8.9, 4.5 ns | CI, extracted |
| comparator_decisions (0), comparator_latch_hold (at most 10 % of vdd), at 1.62 and 1.98 V | 0, 2.86 %; 0, 2.99 % | 0, 3.21 %; 0, 3.46 % | 0, 3.43 %; 0, 3.66 % | 0, 2.26 %; 0, 2.38 % | CI, schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | CI, schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg) | 74.6, 87.3 | 76.1, 89.5 | 74.0, 91.9 | 71.8, 85.4 | CI, schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | CI |
| startup (at most 20 us) | 9.38 us | 12.1 us | 10.9 us | 9.77 us | CI, schematic |
| sndr (at least 78 dB at -6 dBFS) | 79.4 dB | 79.6 dB | 82.0 dB | 80.8 dB | CI, model |
| sfdr (stretch, at least 90 dB) | 86.3 dB | 86.9 dB | 90.8 dB | 88.3 dB | CI, model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | 0.0039 | 0.0039 | 0.0117 | 0.0078 | CI, schematic with ota1 extracted, and model |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 | | | | CI, Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.06 ns, 0.165 ns | | | | CI, OpenROAD |


The latch-hold counts of the whole-circuit decks are printed in CI and not judged there.
At the regression setting they count numerical flips, which none of the convergence
study's references shows, and the comparator bench judges the latch's margin in CI (at
most 3.66 % of vdd off the rails against a trip margin of 44 % or more). The sweep holds
them at 0.

The figures equal those of the CI run of a2eeb45 to the last digit, apart from the density
deck's, which now integrates by Gear's rule (Both tiers, below): its counts went from 160,
159, 162 and 160 to 159, 159, 160 and 160, and its power at tt from 0.617 to 0.619 mW. The
whole CI run took 2,706 s (45 minutes on 8 cores) and 18,663 s of user time (311.9
core-minutes), by `/usr/bin/time`. On the same machine the regression's density deck took
161 s alone at tt with the trapezoidal rule, against 169 s on the faster machine measured
and about 405 s (2.4 times) on the slower, so the run scales to about 113 minutes there:
under CI's 120, but over the plan's 100 minutes. The CI run of a2eeb45 took 2,215 s on the
same machine (93 minutes scaled) and that of 18501b4 2,724 s with the same iterations, so
about 20 core-minutes of the difference are the density deck's Gear rule (1,891,521
iterations against 924,430) and the rest is the machine's spread. Bringing CI back under
100 minutes on the slower machine is open. What was measured toward it: the two
configurations' spec checks ended within a minute of each other (integrator1 on 2 job
slots in 2,382 s, modulator on 6 in 2,416 s), with 7.4 simulations at once on average over
that time, so the split between them is not where the time goes; the modulator's fault
reruns then took 262 s with about two simulations at once, as the Cs2 fault's model_sndr
reruns went two corners at a time. On the extracted first integrator's injection deck (its
first 2 us at tt, with one other simulation beside it) the KLU solver took 139 s against
134 s with Sparse, so the device models, not the matrix solver, set the time. The
schematic injection deck at tt (design runs with up to seven simulations beside them) took
312 s as CI runs it and gave CI's 11.552 uV; with chgtol 1e-16 in place of 1e-17 it took
237 s and gave 11.049 uV, and with vntol 1e-7 in place of 1e-8 306 s and 11.461 uV. The
looser charge tolerance would take about a quarter off the two injection benches (some 20
of CI's 312 core-minutes) and moves the figure by 0.5 uV; it is not taken, since that is
not enough alone and the deck's zero-input point is still to be settled (Design review
of the plan, section Review of the landed drawn core and model, finding 16).
The landing's own CI of 9727492, the same work as c4be02f, reported 2,372 s. CI ran again
on a clean clone of 7ee07cd (documents only since c4be02f) with HOME empty: exit 0 in
2,639 s (43 min 58 s by `/usr/bin/time`), 17,957 s of user time, 305.2 core-minutes and
the same 7,826,666 transient Newton iterations, at most 8 simulations at once, both
configurations SIGNOFF PASS, 221 tests passed and every planted fault caught; scaled the
same way, about 111 minutes on the slower machine. The Makefile gives the two configurations
-j 2 and -j 6 on 8 cores, and every bench runs one simulation in its job slot, so at most
8 simulations ran at once (sampled every 15 s with `pgrep`). integrator1 and modulator
both ended SIGNOFF PASS; signoff/pending holds the two later blocks. The planted faults
were caught: tests/faults/unstarved_driver.patch by s1_fall_match,
tests/faults/input_well_on_vdd.patch by LVS, tests/faults/double_cs2.patch by the sndr row
and tests/faults/late_settling.patch by counter_bench. 221 tests passed.

Core-minutes and Newton iterations by bench, from the run folders
(`python3 scripts/bench_minutes.py build/signoff/modulator build/signoff/integrator1`
after that run, fault reruns folded into their bench; each run holds one core; decks that
print no `rusage` show no iterations):

| Bench | Runs | Core-minutes | Transient Newton iterations |
|---|---|---|---|
| model_agreement | 4 | 77.5 | 2,497,378 |
| integrator1 injection (extracted) | 4 | 58.9 | |
| modulator_dc (Gear) | 4 | 42.8 | 1,891,521 |
| injection (schematic) | 4 | 27.7 | |
| test_count | 4 | 22.6 | 857,570 |
| model_sndr, with the Cs2 fault's reruns | 8 | 17.7 | |
| integrator1 phases (extracted) | 8 | 16.5 | 302,330 |
| offset | 30 | 13.7 | |
| phases | 8 | 10.4 | 293,555 |
| startup | 4 | 8.8 | 273,645 |
| comparator | 8 | 4.6 | 1,034,177 |
| integrator1 slope (extracted), slope with the slope-driver fault's reruns | 12 | 6.3 | |
| counter_flow, counter_cosim, ota1_ac (both), bias_ac, ota2_ac, counter_bench | 23 | 3.6 | 676,490 |
| total | 121 | 311.9 | 7,826,666 |

The model agreement's three transistor runs go one after another in the bench's own job
slot after its characterisation. At tt they counted 70, 135 and 174 ones at -0.45, +0.05
and +0.35 of full scale against the model's 70, 135 and 173, and at ss_cold 69, 134 and
176 against 70, 135 and 173.

The area of the drawn core as signoff prints it is 135,154 um^2 for integrator1
(598 by 226 um) and 11,676 um^2 for ota1, with 4,711 fF and 891 fF of extracted
wiring capacitance.

### Both tiers

The post-layout sweep first ran whole as `make postlayout` on a clean clone of commit 855bff2
on 2026-12-22 (8 cores, `signoff run -j 8`, 186 minutes, at most 8
simulations at once sampled every 15 s; doc/postlayout.rst, with its cost by bench). It
ended with all 17 of its rows met at every corner, and SIGNOFF FAIL only on the three rows
of signoff/pending that named rows it now met (start-up, agreement, agreement latch holds);
those rows were removed. It ran again on a clean clone of 27c7ef5, the same circuits,
benches and configurations, on 2026-12-22: 180 minutes 27 s, 76,399 s of user time,
1,278.5 core-minutes and 24,910,694 transient Newton iterations (scripts/bench_minutes.py), at most 8
simulations at once, every figure the same to the last digit, and `SIGNOFF PASS
modulator_postlayout`. Each whole-circuit figure in both tiers, the regression's from the
CI run named above (its density deck by Gear's rule), the sweep's on the drawn core (ota1 and integrator1 extracted, the
other blocks from their schematics):

| Row (limit) | Tier | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| density: ones of 256 at +0.25 FS (157 to 163) | regression, schematic | 159 | 159 | 160 | 160 |
| | post-layout, extracted | 160 | 160 | 160 | 160 |
| test_count (125 to 131) | regression, schematic | 128 | 128 | 128 | 128 |
| | post-layout, extracted | 127 | 127 | 127 | 126 |
| count_agreement, test_count_agreement (0) | both | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| latch holds disturbed of 256, density and test mode | regression (printed) | 2, 1 | 1, 3 | 0, 9 | 3, 11 |
| latch_hold, test_latch_hold (0) | post-layout, extracted | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| power (at most 1.3 mW, tt) | regression / post-layout | 0.619 / 0.632 mW | | | |
| startup (at most 20 us) | regression, schematic | 9.38 us | 12.1 us | 10.9 us | 9.77 us |
| | post-layout, extracted | 7.42 us | 14.45 us | 11.72 us | 7.42 us |
| ph2_length at 1.62, 1.98 V (at least 150 ns) | regression, schematic | 290, 305 | 236, 247 | 296, 324 | 323, 341 |
| | post-layout, extracted | 259.8, 280.3 | 192.7, 207.3 | 266.9, 305.9 | 302.2, 325.9 |
| agreement ones at -0.45 / +0.05 / +0.35 FS, transistors (model) | regression, schematic with ota1 extracted | 70 / 135 / 174 (70 / 135 / 173) | 71 / 134 / 173 (70 / 134 / 173) | 69 / 134 / 176 (70 / 135 / 173) | 72 / 136 / 173 (70 / 135 / 172) |
| | post-layout, extracted | 71 / 134 / 172 (70 / 135 / 173) | 71 / 135 / 172 (70 / 134 / 173) | 71 / 134 / 172 (70 / 135 / 173) | 71 / 134 / 173 (70 / 135 / 172) |
| model_agreement (at most 0.012) | regression | 0.0039 | 0.0039 | 0.0117 | 0.0078 |
| | post-layout | 0.0039 | 0.0039 | 0.0039 | 0.0039 |
| latch holds disturbed in the agreement's three runs; agreement_latch_hold (0) | regression (printed) / post-layout | 15 / 0 | 14 / 0 | 15 / 0 | 29 / 0 |

No latch hold was disturbed in any of the sweep's 5,120 counted cycles, so the sweep's
setting passed its acceptance test. The regression's numerical error is about one count
at tt and up to three measured. Where the tiers differ by more than one count the plan
asks for the cheapest regression setting that matches the sweep within one count:

- Density: the CI run of a2eeb45 counted 162 at ss_cold against the sweep's 160. With
  Gear's rule at the regression's tolerances the same decks counted 159, 159, 160 and 160
  (design runs), within one count everywhere, at 2.1 times the iterations, so the density
  deck now integrates by Gear's rule in the regression and in `make density`.
- Test mode: 128 against 126 at ff_cold. Neither candidate run matched there (Gear at the
  regression's tolerances 128, and with chgtol 1e-16 and no bypass 130; doc/postlayout.rst).
  The schematic's own deck at the sweep's setting (Gear, 1 ns, reltol 2e-3, chgtol 1e-16,
  no bypass; a design run of 751,924 iterations, 24 minutes) also counted 128, so at
  ff_cold the two counts look like the circuit's rather than the regression setting's.
  At the schematic's own converged setting (Gear, 1 ns, reltol 1e-3, chgtol 1e-16, no
  bypass; 1,267,267 iterations, 37 minutes) it counted 128 again and disturbed no latch
  hold, where the run at the sweep's setting had disturbed 6. So the two counts at ff_cold
  are the extracted first integrator's against its schematic, a converged schematic deck
  counts 128 there too, and the deck keeps the regression setting.
- Agreement: the transistor counts differ by more than one count at tt at +0.35 (174
  against 172), at ss_cold at -0.45 and +0.35 (69 and 176 against 71 and 172) and at
  ff_cold at +0.05 (136 against 134). At the sweep's setting the schematic's own decks
  counted 172 at tt at +0.35 and 134 at ff_cold at +0.05 (design runs of 925,192 and
  904,014 iterations), and in the convergence study 71, 134 and 173 at ss_cold, so those
  differences are the regression setting's. Gear at the regression's tolerances, run on
  all twelve of the CI run's agreement decks (design runs, doc/postlayout.rst), counted
  within one count of the sweep at eleven of them and 136 against 134 at ff_cold at +0.05,
  at 2.11 times the regression's iterations (5,274,654 against 2,497,378). That would
  add about 77 core-minutes to a CI run already over the plan's time on the slower
  machine, so the agreement decks keep the regression setting.

So the regression's agreement figures carry up to four counts of numerical error against
the drawn core at the sweep's setting, while its test-mode figure differs from the sweep
by two counts at ff_cold that the schematic keeps once converged: there the tiers differ
by the circuit, not by the setting. For the agreement decks no setting within one count at
every point has been found, and the one that comes closest costs more than CI's time
allows, so their tightening stays open.

## Getting started

The project needs ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy and pytest,
the sky130A PDK under `$PDK_ROOT` and the sign-off command `signoff`, which is installed
on the design machines and is not part of this repository. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the open
list in signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make density` | builds the ones counter and the drawn core, and runs the whole modulator (its first integrator and ota1 from their schematics, the regression setting) at +0.25 of full scale at the typical corner, printing the ones density, the power, the counter's cross-check and the latch holds; it exits 0 when the density, power and counter rows are met (the latch holds are printed, not judged) |
| `make check` | installs numpy and pytest if they are missing, builds everything from source (counter, model and layout), runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

On a clean clone of 855bff2, with HOME empty and four other simulations running on the
8-core machine measured, `make density` took 8 min 12 s and exited 0. It prints the run's
figures (count 159, density 0.62109, power_mw 0.61882, count_error 0, latch_disturbed 2)
and one line for each judged row. The deck integrates by Gear's rule in the regression
(Both tiers, below): on that machine its transient took 407 s (506,266 Newton
iterations) with two other simulations beside it for its first two minutes and none
after, where with the trapezoidal rule it took 161 s alone (237,998 iterations).
CI runs `bash .ci/run`, which installs what it uses and then calls `make check`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the first integrator and ota1 into build/layout |
| `make merged` | draws the core, extracts the first integrator with `signoff extract` into build/extracted, and writes the same netlist with its parallel fingers merged into build/merged (doc/layout.rst), which no configuration simulates yet |
| `make model` | compiles the behavioural model into build/model |
| `make counter-bench` | runs the counter's self-checking bench and reset test around the ideal model |
| `make counter-flow` | takes the counter through the stock OpenROAD flow (sky130hd) into build/counter_flow |
| `make convergence` | runs the convergence study of the whole-circuit density deck on the schematic core (doc/convergence.rst) into build/convergence, several hours on eight cores |
| `make convergence-drawn` | runs the study's runs on the drawn first integrator into build/convergence_drawn, about an hour and a half on eight cores |
| `make decks` | writes the whole-circuit decks for the drawn first integrator into build/drawn |
| `make postlayout` | the post-layout sweep: every whole-circuit deck at every corner on the drawn first integrator at the converged setting, through postlayout/modulator_postlayout.toml (doc/postlayout.rst), about three hours on the eight cores measured; not part of CI |
| `make plots` | redraws the datasheet's curves from the last `signoff run` in build/signoff, and the layout pictures, installing matplotlib if it is missing |

The design is described in doc/datasheet.rst, doc/sheu_hu.rst (the input switch, its
slope driver and the driver bias), doc/ota.rst, doc/support_blocks.rst, doc/layout.rst
and doc/model.rst, and its whole-circuit verification in doc/convergence.rst and
doc/postlayout.rst. doc/design_review.rst keeps the reviews of the plan and
doc/failures.rst the design failures met so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level modulator.spice |
| benches/ | plain ngspice decks, one a bench, the command benches of the model and the counter, and their measurement scripts |
| layout/ | the Magic Tcl script that draws the first integrator and ota1 |
| model/ | the behavioural model, its runner, the spectrum measurement and the measured injection curves |
| rtl/ | the ones counter, its d_cosim top level and its self-checking bench |
| flow/ | the counter's OpenROAD flow configuration, constraints and timing script |
| signoff/ | the two sign-off configurations, the locked limits and the open list |
| postlayout/ | the post-layout sweep's configuration and its own limits file |
| scripts/ | the generators of the datasheet's pictures and of the measured injection curves |
| doc/ | design notes, the datasheet, the design review table and the failure notes |
| tests/ | tests of the project's own scripts, measurements and model, their inputs, and planted faults |
