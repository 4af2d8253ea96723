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
self-checking bench around the model and goes through the kit's stock OpenROAD flow, and
so does a sinc3 decimator that gives 22-bit words at 80, 40 or 20 kS/s (R = 32, 64 or
128), checked word by word against its own convolution. With the chop_en pin high, ota1 is
chopped at half the clock rate by three choppers inside its cell, at its inputs, its fold
nodes and its pfet loads, which move its offset and flicker noise to fs/2.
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
 chop_en -> clockgen: chop, chopb (ph1 / 2) ---> ota1's input, fold and load choppers
 bit ---> ones_counter (SystemVerilog, production test): 32 settling cycles, count over 256
 bit ---> sinc3_decimator (SystemVerilog): ratio 0/1/2 = R 32/64/128, data 22 bits, valid
```


## Results

The whole-circuit rows are judged in two tiers (doc/postlayout.rst). CI's regression runs
every row of the specification at every corner on each landing, with the long
whole-circuit decks on the first integrator's schematic at the regression setting (5 ns
steps, reltol 2e-3, bypass, Gear's rule in the density and agreement decks and the
trapezoidal rule elsewhere). That setting is not converged, and on the drawn core its
error is five times larger (doc/convergence.rst), so the post-layout sweep runs the same
decks on the drawn first integrator at the setting found to hold there (Gear, 1 ns
steps, reltol 2e-3, chgtol 1e-16, no bypass), outside CI. The SNDR is judged on the
behavioural model with the parameters that model_sndr measures at each corner on the
tier's own netlist, its injection curve included (doc/model.rst). Rows that are not met
are listed with their reasons in signoff/pending.

### Regression (CI)

The figures below come from `bash .ci/run` on a clean clone of c71ca06 beside ../shared
on 2026-12-23, with HOME empty and Debian's system python3 (3.13) first on PATH
(8 cores, exit 0 in 4,154 s, 26,563 s of user time, at most 8 simulations at once sampled
every 15 s; integrator1 SIGNOFF PASS, modulator SIGNOFF OPEN on the two chop rows listed in
signoff/pending, 357 tests passed, all six planted faults caught). ota1 has its three
choppers in this run, with chop_en low in every row but the chop rows. The CI run of c083c0a
before it gave the same analog figures and failed on the counter's testbench and the chop
fault, which c71ca06 mends (doc/failures.rst). In signoff/modulator.toml ota1 is extracted in ota1_ac and in the benches that
list it first in `cell` (model_agreement, model_sndr and the characterisation behind
them); the other decks there take the first integrator's schematic with its schematic
ota1. signoff/integrator1.toml simulates ota1 and the first integrator extracted
(capacitance only).

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.625 | 0.621 | 0.625 | 0.629 | schematic |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | schematic |
| power (at most 1.3 mW, tt) | 0.619 mW | | | | schematic |
| test_count (125 to 131), test_count_agreement (0) | 129, 0 | 128, 0 | 127, 0 | 128, 0 | schematic |
| ota1_dc_gain (at least 60 dB), on the bias block's current, worse chop state | 74.5 dB | 71.3 dB | 75.6 dB | 77.4 dB | extracted |
| ota1_phase_margin (at least 60 deg, worst of both phases and both chop states) | 66.3 | 67.6 | 64.5 | 63.8 | extracted |
| ota1_cm_phase_margin (at least 45 deg) | 91.6 | 90.1 | 94.9 | 92.7 | extracted |
| injection (at most 50 uV; stretch 15 uV), first integrator schematic | 11.3 uV | 17.3 uV | 11.6 uV | 31.0 uV | schematic |
| injection, first integrator extracted | 22.7 uV | 11.5 uV | 17.0 uV | 42.9 uV | extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV) | 0.117 mV | 0.063 mV | 0.177 mV | 0.187 mV | schematic |
| s1_fall_match: S1 gate fall rates apart (at most 5 %) | 0.0012 % | 0.0006 % | 0.0020 % | 0.0029 % | schematic |
| s1_fall_match on the drawn core | 0.78 % | 0.77 % | 0.83 % | 0.87 % | extracted |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt), chop_en low | 2.67 mV | | | | schematic |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 290, 304 ns | 236, 247 ns | 296, 324 ns | 324, 341 ns | schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.7, 5.6 ns | 9.0, 4.4 ns | schematic |
| ph2_length on the drawn core | 259.8, 280.3 ns | 192.7, 207.3 ns | 266.9, 305.9 ns | 302.2, 325.9 ns | extracted |
| phase_gap on the drawn core | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.6, 5.6 ns | 8.9, 4.5 ns | extracted |
| comparator_decisions (0), comparator_latch_hold (at most 10 % of vdd), at 1.62 and 1.98 V | 0, 2.89 %; 0, 3.00 % | 0, 3.25 %; 0, 3.45 % | 0, 3.34 %; 0, 3.64 % | 0, 2.28 %; 0, 2.39 % | schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg), on the bias block's current | 74.6, 87.3 | 75.7, 86.6 | 73.8, 90.9 | 72.9, 87.9 | schematic |
| integrator2_a2 (0.49 to 0.51), integrator2_b2 (0.245 to 0.255): second integrator's charge gains | 0.4999, 0.2496 | 0.4998, 0.2496 | 0.4998, 0.2497 | 0.5000, 0.2496 | schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | schematic |
| startup (at most 20 us) | 7.42 us | 12.1 us | 10.5 us | 19.5 us | schematic |
| sampled_charge_residual: rms residual of the sampled Cs1 voltage in the running loop (at most 50 uV) | 2.89 uV | 2.78 uV | 1.08 uV | 10.19 uV | schematic |
| sign term of the previous DAC decision on Cs1 (printed) | 55.5 uV | 40.1 uV | 25.2 uV | 117.6 uV | schematic |
| sndr (at least 78 dB at -6 dBFS, worst of bins 25, 51, 85) | 79.4 dB | 79.2 dB | 80.3 dB | 79.1 dB | model |
| sfdr (stretch, at least 90 dB) | 84.7 dB | 86.1 dB | 86.8 dB | 83.5 dB | model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | 0.0078 | 0.0039 | 0.0039 | 0.0039 | schematic with ota1 extracted, and model |
| agreement ones at -0.45 / +0.05 / +0.35 FS, transistors (model) | 71 / 134 / 171 (70 / 135 / 173) | 71 / 135 / 172 (70 / 135 / 173) | 70 / 134 / 173 (70 / 135 / 173) | 71 / 135 / 173 (70 / 135 / 173) | |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 | | | | Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.065 ns, 0.165 ns | | | | OpenROAD |
| decimator_bench, decimator_reset: failures and unknown outputs (0), 252 / 268 / 260 words checked at R = 32 / 64 / 128 | 0, 0 | | | | Icarus |
| decimator_route, decimator_setup_slack, decimator_hold_slack (0, at least 0 ns); core 25,036 um^2, 1,319 cells | 0, 302.275 ns, 0.115 ns | | | | OpenROAD |
| decimated_density: last valid word at R = 64 in the density run (0.610 to 0.640) | 0.6222 | 0.6224 | 0.6237 | 0.6240 | schematic, RTL in Icarus |
| decimator_agreement: words unlike the sinc3 convolution of the analog bits (0) | 0 of 2 | 0 of 2 | 0 of 2 | 0 of 2 | schematic, RTL in Icarus |
| decimated_sndr: words at R = 64 (at least 78 dB, worst of the three bins) | 80.5 dB | 80.2 dB | 80.9 dB | 80.1 dB | model, RTL in Icarus |
| decimation_loss: bitstream's SNDR minus the words' (at most 0.5 dB) | -0.93 dB | -0.84 dB | -0.60 dB | -1.03 dB | model, RTL in Icarus |
| density_chop: ones density at +0.25 FS with chop_en high (0.610 to 0.640, tt and ss_cold; not yet checked at a finer step on the mended divider) | 0.621 | | 0.621 | | schematic |
| offset_chop: residual with chop_en high (at most 0.2 mV, abs(mean) + 3 sigma, 30 samples at tt), open | 0.449 mV | | | | schematic |
| offset_chop at nominal devices (printed) | 1.1 uV | -0.1 uV | 0.6 uV | 0.0 uV | schematic |
| chop_settle: bands regained after chop_en rises and falls (at most 20 us), open at ff_cold | 0.05 us | 0.05 us | 0.05 us | no figure | schematic |
| sndr_chop: SNDR with chop_en high (at least 78 dB, worst of the three bins) | 80.1 dB | 80.0 dB | 81.3 dB | 79.8 dB | model |
| SFDR with chop_en high (printed) | 88.7 dB | 88.3 dB | 90.7 dB | 85.6 dB | model |

The latch holds that the whole-circuit decks disturb are printed and not judged in CI,
because at the regression setting they count numerical flips: 2, 4, 0 and 9 of 256 in
the density deck, 2, 3, 11 and 9 in test mode, and 7, 5, 5 and 15 in the agreement's three
runs at tt, ss_hot, ss_cold and ff_cold. The comparator bench judges the latch's real
margin. Against the CI run of 3c3d863 the density deck moved by one count at ss_hot and
ss_cold (160 and 159 against 159 and 160) and the latch counts moved, with no device
changed: the decimator's 23 output bridges, added to the counter's co-simulation, move
the time points, and the count moves within the regression setting's error of a count or
two (doc/convergence.rst). The agreement decks integrate by Gear's rule as the density
deck does. In design runs of that setting on the decks of an earlier CI run they counted
within one count of the sweep at eleven of twelve points, and 136 against the sweep's 134
at ff_cold at +0.05 of full scale, which stands as the regression's numerical error there.

### Post-layout sweep

The whole-circuit figures come from `make postlayout` on a clean clone of 27c7ef5
(8 cores, 180 min 27 s, 24,910,694 transient Newton iterations, `SIGNOFF PASS
modulator_postlayout`); no circuit has changed since. The SNDR rows come from
`signoff sim postlayout/modulator_postlayout.toml model_sndr` at every corner on
b7b5cd1 (design runs). Every figure is on the drawn core: ota1 and integrator1 as
Magic extracts them (capacitance only), the other blocks from their schematics. The
regression's figure from the CI run above stands beside each, and a difference of more
than one count is the regression setting's numerical error or, for the test count,
the circuit's (doc/postlayout.rst).

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Regression, same corners |
|---|---|---|---|---|---|
| density: ones of 256 at +0.25 FS (157 to 163) | 160 | 160 | 160 | 160 | 159, 160, 159, 160 |
| test_count (125 to 131) | 127 | 127 | 127 | 126 | 128 at every corner |
| count_agreement, test_count_agreement (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 at every corner |
| latch_hold, test_latch_hold, agreement_latch_hold (0) | 0 | 0 | 0 | 0 | printed, not judged: 2, 4, 0, 9 (density), 2, 3, 11, 9 (test mode), 7, 5, 5, 15 (agreement) |
| power (at most 1.3 mW, tt) | 0.632 mW | | | | 0.619 mW |
| startup (at most 20 us) | 7.42 us | 14.45 us | 11.72 us | 7.42 us | 9.38, 12.1, 10.9, 9.77 us |
| ph2_length at 1.62, 1.98 V (at least 150 ns) | 259.8, 280.3 | 192.7, 207.3 | 266.9, 305.9 | 302.2, 325.9 | 290, 305; 236, 247; 296, 324; 323, 341 ns |
| agreement ones at -0.45 / +0.05 / +0.35 FS, transistors (model) | 71 / 134 / 172 (70 / 135 / 173) | 71 / 135 / 172 (70 / 134 / 173) | 71 / 134 / 172 (70 / 135 / 173) | 71 / 134 / 173 (70 / 135 / 172) | 72 / 134 / 172, 72 / 134 / 172, 70 / 133 / 172, 72 / 136 / 172 |
| model_agreement (at most 0.012) | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0078 at every corner |
| sndr (at least 78 dB, worst of bins 25, 51, 85) | 79.1 dB | 80.1 dB | 80.2 dB | 78.6 dB | 80.6, 79.0, 81.7, 78.7 dB |
| sfdr (stretch, at least 90 dB) | 83.5 dB | 87.4 dB | 85.0 dB | 81.6 dB | 86.7, 86.1, 87.9, 82.3 dB |

The agreement's model counts in the sweep are those of the sweep on 27c7ef5, whose
characterisation still read the committed injection curves. The sweep's agreement benches
now characterise with their own injection run as well and have not run again. Its
configuration also holds the decimator's rows (the density of the last valid word, the
words' agreement with the analog bits, the decimated SNDR and its loss), which have not
run on the drawn core: the decimator is logic beside the analog circuit, and no analog
circuit has changed.

### Cost

Core-minutes and transient Newton iterations by bench in that run
(`python3 scripts/bench_minutes.py build/signoff/modulator build/signoff/integrator1`;
each run holds one core, fault reruns are folded into their bench, and the AC benches
print no transient iterations). On its one job slot signoff writes the drawn core's next
command file when it queues the run, so the script's spans there (injection and phases)
include the wait.

| Bench | Runs | Core-minutes | Transient Newton iterations |
|---|---|---|---|
| model_agreement (characterisation and three Gear decks a corner) | 4 | 124.6 | 9,081,292 |
| integrator1 injection (extracted), with the queue wait | 4 | 84.8 | 2,096,102 |
| model_sndr (characterisation, nine model runs and the decimator a corner) | 4 | 49.5 | 3,744,405 |
| sampling_instant | 4 | 39.2 | 2,515,045 |
| test_count, with the chop fault's reruns | 8 | 29.8 | 1,718,165 |
| offset_chop (30 samples and four corners) | 34 | 28.4 | 2,702,214 |
| injection (schematic) | 4 | 22.8 | 1,950,306 |
| modulator_dc | 4 | 21.7 | 1,889,782 |
| chop_settle | 4 | 21.4 | 1,243,663 |
| modulator_chop (tt and ss_cold) | 2 | 17.5 | 1,422,256 |
| integrator1 phases (extracted), with the queue wait | 8 | 15.3 | 301,388 |
| integrator2_gain, with the Cs2 fault's reruns | 8 | 10.8 | 708,771 |
| offset | 30 | 9.9 | 897,532 |
| slope, both configurations, with the slope-driver fault's reruns | 12 | 9.4 | 385,193 |
| comparator, phases, startup | 20 | 15.3 | 1,590,563 |
| decimator_flow, counter_flow (one thread each) | 2 | 3.8 | |
| counter_cosim, counter_bench, decimator_bench, ota1_ac (both), ota2_ac, bias_ac | 24 | 7.5 | 691,837 |
| total | 176 | 511.7 | 32,938,514 |

On that machine the trapezoidal density deck alone at tt took 198.9 s of transient
(237,776 iterations, measured in the session before the run), against about 165 s on the
reference machine, so the run scales to about 57 minutes there. That is over the 55 minutes
set for CI with the chop mode and the decimator, and over the 45 set for it before the chop
mode, so the budget is open. The run took 511.7 core-minutes against 375.1 in the CI run
of 269e55c. The chop benches themselves took offset_chop 28.4, chop_settle 21.4 and
modulator_chop 17.5, and the chop fault's test-mode reruns about 17. The modulator's fault
reruns took 663 s after its 3,439 s of spec checks, and the drawn core's spec checks 3,300 s.

## Getting started

The project needs ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, a Python 3 with its venv module,
the sky130A PDK under `$PDK_ROOT` and the sign-off command `signoff`, which is installed
on the design machines and is not part of this repository. The model, the counter, the
decimator and their testbenches build and pass with Icarus 12.0 (Debian's) and 13.0. The
whole-circuit decks co-simulate the counter and the decimator through ngspice's d_cosim,
whose ivlng.so runs them in the libvvp installed beside it, and a libvvp runs only files
compiled by its own Icarus version, so iverilog must be exactly that version (13.0 with the
tools on the design machines). .ci/run checks this and stops with both versions named. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the open
list in signoff/pending. The Makefile makes its own virtual environment in build/venv
from the first python3 on PATH, installs requirements.txt (numpy and pytest) into it, and
runs every Python step there with its bin first on PATH, so the benches' own `python3`
lines reach it too. An externally managed system Python (Debian's) serves as well as
any other. The layout pictures need the klayout module, so `make plots` runs that one
script with the tools' Python (`$PYTHON_EXE`).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make density` | builds the ones counter, the sinc3 decimator and the drawn core, and runs the whole modulator (its first integrator and ota1 from their schematics, the regression setting) at +0.25 of full scale at the typical corner, printing the ones density, the power, the counter's and the decimator's cross-checks, the density of the decimator's last valid word and the latch holds; it exits 0 when the density, power, counter and decimator rows are met (the latch holds are printed, not judged) |
| `make check` | makes the virtual environment, builds everything from source (counter, model and layout), runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

On a clean clone of 855bff2, with HOME empty and four other simulations running on the
8-core machine measured, `make density` took 8 min 12 s and exited 0, printing count 159,
density 0.62109, power_mw 0.61882, count_error 0 and latch_disturbed 2, with one line for
each judged row. Its deck has since taken the decimator beside the counter, and `make
density` has not been run again on a clean clone; the same bench at tt in the CI run above
counted 159, drew 0.619 mW and read 0.6223 from the decimator's last valid word. It
integrates by Gear's rule in the regression (doc/postlayout.rst). With the trapezoidal
rule the deck of 855bff2 is the measure of a machine's speed for CI's budget: 198.9 s of
transient alone at tt on the machine of the CI run above (237,776 Newton iterations),
against about 165 s on the reference machine.
CI runs `bash .ci/run`, which installs what it uses and then calls `make check`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the first integrator and ota1 into build/layout |
| `make merged` | draws the core, extracts the first integrator with `signoff extract` into build/extracted, and writes the same netlist with its parallel fingers merged into build/merged (doc/layout.rst), which no configuration simulates yet |
| `make model` | compiles the behavioural model into build/model |
| `make counter-bench` | runs the counter's self-checking bench and reset test around the ideal model |
| `make counter-flow` | takes the counter through the stock OpenROAD flow (sky130hd) into build/counter_flow |
| `make decimator-flow` | takes the sinc3 decimator through the same flow into build/decimator_flow |
| `make convergence` | runs the convergence study of the whole-circuit density deck on the schematic core (doc/convergence.rst) into build/convergence, several hours on eight cores |
| `make convergence-drawn` | runs the study's runs on the drawn first integrator into build/convergence_drawn, about an hour and a half on eight cores |
| `make decks` | writes the whole-circuit decks for the drawn first integrator into build/drawn |
| `make postlayout` | the post-layout sweep: every whole-circuit deck at every corner on the drawn first integrator at the converged setting, through postlayout/modulator_postlayout.toml (doc/postlayout.rst), about three hours on the eight cores measured; not part of CI |
| `make plots` | redraws the datasheet's curves from the last `signoff run` in build/signoff, and the layout pictures, installing matplotlib into the virtual environment if it is missing |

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
| model/ | the behavioural model, its runner and the spectrum measurement |
| rtl/ | the ones counter and the sinc3 decimator, their shared d_cosim top level and their self-checking benches |
| flow/ | the OpenROAD flow configurations and constraints of the counter and the decimator, and their shared driver and timing script |
| signoff/ | the two sign-off configurations, the locked limits and the open list |
| postlayout/ | the post-layout sweep's configuration and its own limits file |
| scripts/ | the generators of the datasheet's pictures, the convergence study and the run-cost summary |
| doc/ | design notes, the datasheet, the design review table and the failure notes |
| tests/ | tests of the project's own scripts, measurements and model, their inputs, and planted faults |
