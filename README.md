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
ea58ef4 on 2026-12-20 (8 cores, both configurations side by side, HOME empty), where it
names CI, and from design runs of the same netlists (`signoff sim`, one bench at a
time) where it says so. In signoff/modulator.toml ota1 and the first integrator are
simulated from their extracted layouts (capacitance only), so every whole-circuit row
runs on the drawn core, and every other block from its schematic with junction areas.
signoff/integrator1.toml simulates ota1 and integrator1 extracted. The SNDR rows come
from the behavioural model with the parameters that the model_sndr bench measures at
each corner on the same netlists. Rows that are not met are listed with their reasons in
signoff/pending. Every nfet with fingers wider than 0.42 um is 0.2 um long, S1 included
(32/0.2 um, drivers starved at a quarter of idrv).

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.625 | 0.637 | 0.621 | 0.617 | CI, extracted core |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | CI, extracted core |
| power (at most 1.3 mW, tt) | 0.626 mW | 0.321 mW | 0.508 mW | 1.38 mW | CI, extracted core; the row holds at tt |
| test_count (125 to 131), test_count_agreement (0) | 128, 0 | 129, 0 | 128, 0 | 128, 0 | CI, extracted core |
| ota1_dc_gain (at least 60 dB) | 75.2 dB | 74.8 dB | 77.0 dB | 74.4 dB | CI, extracted |
| ota1_phase_margin (at least 60 deg, worse phase) | 69.7 | 72.0 | 68.7 | 65.5 | CI, extracted |
| ota1_cm_phase_margin (at least 45 deg) | 92.0 | 93.0 | 97.5 | 91.2 | CI, extracted |
| injection (at most 50 uV), both configurations | 23.2 uV | 31.0 uV | 13.5 uV | 45.2 uV | CI, extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV) | 0.271 mV | 0.284 mV | 0.188 mV | 0.234 mV | CI, extracted |
| s1_fall_match: S1 gate fall rates apart (at most 5 %) | 0.77 to 0.87 % over the four corners | | | | design runs, extracted |
| offset (at most 10 mV, mean ± 3 sigma, 30 samples at tt) | -3.38 to 3.14 mV | | | | design run, extracted |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 260, 280 ns | 193, 207 ns | 267, 306 ns | 302, 326 ns | design runs, extracted |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.6, 5.6 ns | 8.9, 4.5 ns | design runs, extracted |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | CI, schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg) | 74.6, 87.3 | 76.1, 89.5 | 74.0, 91.9 | 71.8, 85.4 | CI, schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | design runs |
| startup (at most 20 us) | 11.7 us | 14.8 us | 15.6 us | 7.03 us | CI, extracted core |
| sndr (at least 78 dB at -6 dBFS) | 80.7 dB | 79.8 dB | 81.7 dB | 81.0 dB | CI, model from the extracted core |
| sfdr (stretch, at least 90 dB) | 91.0 dB | 87.1 dB | 89.0 dB | 87.9 dB | CI, model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | 0.0039 | 0.0078 | 0.0078 | no figure | design runs, extracted core and model; open at ff_cold |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 | | | | CI of de47b37, Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.065 ns, 0.165 ns | | | | CI of de47b37, OpenROAD |

The quantisation-only SNDR of the model, with every block effect off, is 86.2 dB. The
model takes the measured injection curve of the drawn core at each corner
(model/injection/, from the extracted injection runs of commit 0760a61, whose core is
the one in this commit) in place of the erf form of the Sheu-Hu error, and reads S1's
size from the extracted netlist's fingers. The worst SNDR is 79.8 dB at ss_hot. The
SFDR stretch is met at tt only.

The model agreement is open at ff_cold. With the drawn core in the whole circuit the
transistors counted 69, 136 and 174 ones at -0.45, +0.05 and +0.35 of full scale at
tt, against the model's 70, 135 and 173, and 72, 135 and 175 at ss_hot and 72, 136 and
175 at ss_cold, against 70, 134 and 173 and 70, 135 and 173. At ff_cold the bench gave
no figure, because at one counted edge of its +0.35 run the latched bit was near
mid-level: the one 5 ns step across the strobe's fall left the comparator's output latch
at its balance point, where the trapezoidal rule holds it until the next breakpoint.
Tighter truncation or charge tolerances remove it at 1.65 to 1.85 times the run's Newton
iterations (doc/failures.rst).

The density and test-mode decks and the agreement runs take 5 ns steps and ngspice's
bypass. Run times from the ngspice logs of the CI run, with ten to fourteen simulations
sharing eight cores: modulator_dc took about 25 minutes a corner and the extracted
injection bench 41 to 48 minutes. In design runs beside eight or nine other simulations,
a 288-cycle modulator_dc on the extracted core took 615 s at tt and 738 s at ff_cold
(218,014 and 245,731 Newton iterations), against 240,003 and 232,701 iterations on the
schematic core. The plan's 4 minutes at tt and 8 at ff_cold are not met; the option
trials are in doc/failures.rst.

The CI run took about two hours on 8 cores, against the 30-minute aim: the extracted
injection deck now runs in both configurations (eight runs of about 35 processor-minutes
each), and the modulator's benches took six cores, so two stood idle once the drawn
core's configuration had finished. The Makefile now gives the modulator eight. A 2-core
machine cannot run CI within its two hours. integrator1 ended SIGNOFF PASS. The planted
faults were caught in design runs: tests/faults/unstarved_driver.patch (the
positive-side slope driver starved from vdd, now in the layout script too, so the
extracted core carries it) by s1_fall_match at 194.7 % at tt, and
tests/faults/input_well_on_vdd.patch by LVS in CI.

The area of the drawn core as signoff prints it is 135,154 um^2 for integrator1 (598 by
226 um) and 11,676 um^2 for ota1.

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
| `make density` | builds the ones counter and the drawn core, and runs the whole modulator, its first integrator extracted, at +0.25 of full scale at the typical corner, printing the ones density |
| `make check` | installs numpy and pytest if they are missing, builds everything from source (counter, model and layout), runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

CI runs `bash .ci/run`, which installs what it uses and then calls `make check`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the first integrator and ota1 into build/layout |
| `make model` | compiles the behavioural model into build/model |
| `make counter-bench` | runs the counter's self-checking bench and reset test around the ideal model |
| `make counter-flow` | takes the counter through the stock OpenROAD flow (sky130hd) into build/counter_flow |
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
| scripts/ | the generators of the datasheet's pictures and of the measured injection curves |
| doc/ | design notes, the datasheet, the design review table and the failure notes |
| tests/ | tests of the project's own scripts, measurements and model, their inputs, and planted faults |
