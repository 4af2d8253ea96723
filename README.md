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

The figures below come from the run of `bash .ci/run` on a clean clone of commit
b8d702e on 2026-12-21 (8 cores, both configurations side by side, HOME empty,
`/usr/bin/time` around it), which gave every figure of the run of a967073 again to the
last digit. In signoff/modulator.toml ota1 is extracted in the benches
that list it first in `cell` (model_agreement and model_sndr, and the characterisation
behind them) and in ota1_ac. The whole-circuit deck benches (modulator_dc, test_count,
startup, phases) and the injection, offset and slope decks take the first integrator's
schematic, with its schematic ota1 inside. signoff/integrator1.toml simulates ota1 and
integrator1 extracted (capacitance only). The SNDR rows come from the behavioural model
with the parameters that model_sndr measures at each corner. Rows that are not met are
listed with their reasons in signoff/pending.

The whole-circuit decks take 5 ns steps, reltol 2e-3, ngspice's bypass and the
trapezoidal rule. The convergence study (doc/convergence.rst) shows that this setting is
not converged: at +0.35 of full scale at tt its first integrator takes 0.81 % of full
scale more than a reference at 0.25 ns and reltol 1e-4, with 16 mV of cycle-to-cycle
scatter, and its comparator latch is disturbed in some counted holds. Gear integration
with 1 ns steps, reltol 1e-3 and chgtol 1e-16 matches the references (within 0.001 % of
full scale at tt and 0.021 % at ff_cold, design runs), but at 5.9 times the landed
iterations it does not fit CI's budget, and the density deck at that setting was stopped
unfinished. So the density, test-count and agreement figures below are met on a setting
whose counts can move by a one or so at the next tighter step, and the latch-hold rows
that show it are open.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.625 | 0.621 | 0.633 | 0.625 | CI, schematic |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | CI, schematic |
| latch_hold: disturbed latch holds of 256 (0) | 6 | 3 | 15 | 8 | CI, schematic; open |
| power (at most 1.3 mW, tt) | 0.617 mW | | | | CI, schematic |
| test_count (125 to 131), test_count_agreement (0) | 128, 0 | 128, 0 | 128, 0 | 128, 0 | CI, schematic |
| test_latch_hold: disturbed latch holds of 256 (0) | 1 | 3 | 9 | 11 | CI, schematic; open |
| ota1_dc_gain (at least 60 dB) | 75.2 dB | 74.8 dB | 77.0 dB | 74.4 dB | CI, extracted |
| ota1_phase_margin (at least 60 deg, worse phase) | 69.7 | 72.0 | 68.7 | 65.5 | CI, extracted |
| ota1_cm_phase_margin (at least 45 deg) | 92.0 | 93.0 | 97.5 | 91.2 | CI, extracted |
| injection (at most 50 uV), first integrator schematic | 11.6 uV | 17.0 uV | 11.5 uV | 30.0 uV | CI, schematic |
| injection, first integrator extracted | 23.2 uV | 31.0 uV | 13.5 uV | 45.2 uV | CI, extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV) | 0.117 mV | 0.063 mV | 0.177 mV | 0.187 mV | CI, schematic |
| s1_fall_match: S1 gate fall rates apart (at most 5 %) | 0.0012 % | 0 % | 0 % | 0.0029 % | CI, schematic |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt) | -2.47 to 2.78 mV | | | | CI, schematic |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 290, 305 ns | 236, 247 ns | 296, 324 ns | 323, 341 ns | CI, schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.7, 5.6 ns | 9.0, 4.4 ns | CI, schematic |
| comparator_decisions (0), comparator_latch_hold (at most 10 % of vdd), at 1.62 and 1.98 V | 0, 2.86 %; 0, 2.99 % | 0, 3.21 %; 0, 3.46 % | 0, 3.43 %; 0, 3.66 % | 0, 2.26 %; 0, 2.38 % | CI, schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | CI, schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg) | 74.6, 87.3 | 76.1, 89.5 | 74.0, 91.9 | 71.8, 85.4 | CI, schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | CI |
| startup (at most 20 us) | 9.38 us | 12.1 us | 10.9 us | 9.77 us | CI, schematic |
| sndr (at least 78 dB at -6 dBFS) | 79.4 dB | 79.6 dB | 82.0 dB | 80.8 dB | CI, model |
| sfdr (stretch, at least 90 dB) | 86.3 dB | 86.9 dB | 90.8 dB | 88.3 dB | CI, model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | 0.0039 | 0.0039 | 0.0117 | 0.0078 | CI, schematic with ota1 extracted, and model |
| agreement_latch_hold: disturbed holds of the three runs' 768 (0) | 15 | 14 | 15 | 29 | CI, schematic; open |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 | | | | CI, Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.06 ns, 0.165 ns | | | | CI, OpenROAD |

The comparator's latch now drives two small output inverters, which drive the DAC and
the output pin, and the counter takes the bit 10 ns before each rising clock edge, at the
end of the ph2 in which the DAC applies it. With both, the model agreement is met at
every corner for the first time: the transistors counted 70, 135 and 174 ones at -0.45,
+0.05 and +0.35 of full scale at tt against the model's 70, 135 and 173, and 72, 136
and 173 at ff_cold against 70, 135 and 172 (the density row's setting, so the same
caveat holds). The comparator bench shows no wrong decision and at most 3.66 % of vdd
on the latch nodes at every corner and both supply ends, against a trip margin of 44 %
or more, and the study's references (0.25 ns, reltol 1e-4) disturbed no hold, so the
disturbed holds of the whole-circuit decks come from their 5 ns, reltol 2e-3 setting. The model
still takes the committed injection curves of the drawn core (model/injection/, from
the extracted injection runs of commit 0760a61). The characterisation's own injection
run, with the sampled gain and DAC level it gives the model, is built on the branch
characterised-injection but not used, because it took 19.5 minutes at tt with eight
simulations sharing the machine and would run twelve times in a CI run.

The whole CI run took 5,000 s (83 minutes on 8 cores, against the 90-minute limit and
the 30-minute aim) and 31,021 s of user time (517 core-minutes, against the plan's 500),
by `/usr/bin/time`. The Makefile gives the two configurations -j 2 and -j 6 on 8 cores,
and every bench runs one simulation in its job slot, so at most 8 simulations ran at once
(sampled every 15 s with `pgrep`). integrator1 ended SIGNOFF PASS and modulator SIGNOFF
OPEN with the three latch-hold rows. The planted faults were caught:
tests/faults/unstarved_driver.patch by s1_fall_match, tests/faults/input_well_on_vdd.patch
by LVS, tests/faults/double_cs2.patch by the sndr row and tests/faults/late_settling.patch
by counter_bench. 214 tests passed.

Core-minutes by bench, from the times of the files in each run folder
(`python3 scripts/bench_minutes.py build/signoff/modulator build/signoff/integrator1`
after that run, fault reruns folded into their bench; each run holds one core):

| Bench | Runs | Core-minutes |
|---|---|---|
| model_agreement | 4 | 156.2 |
| integrator1 injection (extracted) | 4 | 114.2 |
| injection (schematic) | 4 | 49.2 |
| model_sndr, with the Cs2 fault's reruns | 8 | 43.4 |
| modulator_dc | 4 | 37.7 |
| test_count | 4 | 35.2 |
| offset | 30 | 26.8 |
| startup | 4 | 19.9 |
| phases | 8 | 19.0 |
| comparator | 8 | 11.0 |
| slope, with the slope-driver fault's reruns | 8 | 7.3 |
| counter_cosim, counter_flow, ota1_ac (both), bias_ac, ota2_ac, counter_bench | 24 | 9.0 |
| total | 109 | 529.0 |

model_agreement runs its characterisation and then its three transistor runs in its own
job slot. The drawn core's configuration holds a lock file for each of its two cores
while it runs, and once it has finished the agreement takes one of them for a second run
beside its own while two of its runs still wait (benches/cores.py). In this run the
drawn core's configuration finished 59 minutes in, when every agreement bench had one run
left, so no spare core was taken; in the CI run of dff1b33, where it finished as the
agreement benches started, the tt and ss_hot benches ran two decks side by side.

The area of the drawn core as signoff prints it is 135,154 um^2 for integrator1
(598 by 226 um) and 11,676 um^2 for ota1, with 4,711 fF and 891 fF of extracted
wiring capacitance.

### The whole circuit on the drawn core

The CI run of dff1b33 (2026-12-21, clean clone, 8 cores, HOME empty) gave integrator1 its
layout key in signoff/modulator.toml, on Magic's netlist with the parallel fingers merged
(doc/layout.rst), so every whole-circuit row ran on the drawn first integrator with the
drawn ota1 inside. The rows were met there but the model agreement at tt and the three
latch-hold rows (extracted, tt / ss_hot / ss_cold / ff_cold): density 0.633 / 0.621 /
0.625 / 0.633, count errors 0, power 0.626 mW at tt, test_count 128 / 129 / 128 / 127,
injection 23.2 / 20.9 / 15.3 / 42.1 uV, S1 gates 0.271 / 0.284 / 0.188 / 0.234 mV apart
when S2 opens, s1_fall_match 0.78 / 0.77 / 0.83 / 0.87 %, offset -2.02 to 2.14 mV (30
samples at tt), ph2 190 to 326 ns, phase gaps 4.5 to 14.1 ns, start-up 7.81 / 14.8 / 11.7
/ 14.8 us, sndr 80.9 / 79.5 / 81.8 / 80.3 dB (model, with the parameters measured on the
drawn core), latch holds disturbed 1 / 1 / 6 / 15, 1 / 4 / 9 / 8 and 6 / 5 / 13 / 19.
model_agreement came to 0.0156 / 0.0039 / 0.0039 / 0.0078: at tt the transistors counted
67, 135 and 177 ones at -0.45, +0.05 and +0.35 of full scale against the model's 70, 135
and 173. integrator1 ended SIGNOFF PASS and every planted fault was caught, but the
modulator ended SIGNOFF FAIL on the agreement, in 103 minutes and 660 core-minutes
(39,590 s of user time). The merged fingers also turned out to match Magic's fingers only
at tt, because the kit scales its corner threshold shift with the instance's width, so the
figures at the other corners are those of the merged netlist, not of Magic's. So the
whole-circuit benches take the schematic first integrator again, and signoff/integrator1.toml
Magic's netlist.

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
| `make convergence-drawn` | runs the same study's runs on the drawn first integrator into build/convergence_drawn, about three hours on eight cores |
| `make decks` | writes the whole-circuit decks for the drawn first integrator into build/drawn |
| `make postlayout` | the post-layout sweep: every whole-circuit deck at every corner on the drawn first integrator at the converged setting, through postlayout/modulator_postlayout.toml (doc/postlayout.rst), about three and a half hours on the eight cores measured; not part of CI |
| `make plots` | redraws the datasheet's curves from the last `signoff run` in build/signoff, and the layout pictures, installing matplotlib if it is missing |

The design is described in doc/datasheet.rst, doc/sheu_hu.rst (the input switch, its
slope driver and the driver bias), doc/ota.rst, doc/support_blocks.rst, doc/layout.rst
and doc/model.rst. doc/design_review.rst keeps the reviews of the plan and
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
