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
de47b37 on 2026-12-20 (8 cores, both configurations side by side, HOME empty). In
signoff/modulator.toml ota1 is simulated from its extracted layout and every other
block, the first integrator included, from its schematic with junction areas.
signoff/integrator1.toml simulates ota1 and integrator1 extracted (capacitance only).
The SNDR rows come from the behavioural model with the parameters that the model_sndr
bench measures at each corner. Rows that are not met are listed with their reasons in
signoff/pending. Every nfet with fingers wider than 0.42 um is 0.2 um long in this
commit, S1 included (32/0.2 um, drivers starved at a quarter of idrv).

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.629 | 0.625 | 0.633 | 0.633 | CI, schematic |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | CI, schematic |
| power (at most 1.3 mW, tt) | 0.617 mW | 0.312 mW | 0.500 mW | 1.36 mW | CI, schematic; the row holds at tt |
| test_count (125 to 131), test_count_agreement (0) | 127, 0 | 129, 0 | 128, 0 | 129, 0 | CI, schematic |
| ota1_dc_gain (at least 60 dB) | 75.2 dB | 74.8 dB | 77.0 dB | 74.4 dB | CI, extracted |
| ota1_phase_margin (at least 60 deg, worse phase) | 69.7 | 72.0 | 68.7 | 65.5 | CI, extracted |
| ota1_cm_phase_margin (at least 45 deg) | 92.0 | 93.0 | 97.5 | 91.2 | CI, extracted |
| injection (at most 50 uV), first integrator schematic | 11.6 uV | 17.0 uV | 11.5 uV | 30.0 uV | CI, schematic |
| injection, first integrator extracted | 23.2 uV | 31.0 uV | 13.5 uV | 45.2 uV | CI, extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV) | 0.117 mV | 0.063 mV | 0.177 mV | 0.187 mV | CI, schematic |
| s1_fall_match: S1 gate fall rates apart (at most 5 %) | 0.0012 % | 0 % | 0 % | 0.0029 % | CI, schematic |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt) | 2.78 mV | | | | CI, schematic |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 290, 305 ns | 236, 247 ns | 296, 324 ns | 323, 341 ns | CI, schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.1, 6.1 ns | 14.2, 8.2 ns | 12.7, 5.6 ns | 9.0, 4.4 ns | CI, schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | CI, schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg) | 74.6, 87.3 | 76.1, 89.5 | 74.0, 91.9 | 71.8, 85.4 | CI, schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | CI |
| startup (at most 20 us) | 7.42 us | 12.9 us | 10.5 us | 18.0 us | CI, schematic |
| sndr (at least 78 dB at -6 dBFS) | 79.4 dB | 79.6 dB | 82.0 dB | 80.8 dB | CI, model |
| sfdr (stretch, at least 90 dB) | 86.3 dB | 86.9 dB | 90.8 dB | 88.3 dB | CI, model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | no figure | 0.0156 | 0.0078 | 0.0078 | CI, schematic and model; open at tt and ss_hot |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 | | | | CI, Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.065 ns, 0.165 ns | | | | CI, OpenROAD |

The quantisation-only SNDR of the model, with every block effect off, is 86.2 dB. The
model takes the measured injection curve of the drawn core at each corner
(model/injection/, from the extracted injection runs of commit 0760a61, whose core is
the one in this commit; those runs stepped the bench's inputs 200 ns after the clock
edge instead of 250 ns, and gave output deviations within 0.03 uV of the CI's) in place
of the erf form of the Sheu-Hu error. The worst SNDR is 79.4 dB at tt. The SFDR stretch
is met at ss_cold only, and tt lost it (92.0 dB with the 0.15 um S1), because the
extracted injection at tt grew from 16.0 to 23.2 uV.

The model agreement is open at tt and ss_hot. Its inputs moved from -0.5, 0 and +0.5
of full scale to -0.45, +0.05 and +0.35, where the loop does not fall into the short
periodic patterns that count the same whatever the model says. At tt the bench gave no
figure, because at one counted edge of its +0.35 run the latched bit was near mid-level
and the bench does not count an undecided bit. At ss_hot the transistors counted 70,
133 and 177 ones against the model's 70, 134 and 173. With S1 at 32/0.15 um the same
inputs met the row at every corner in design runs, ss_hot by 0.0117 (doc/failures.rst).

The start-up figure at ff_cold grew from 6.64 us to 18.0 us with the 0.2 um S1, within
the 20 us row. The CI log does not say which of the three settling signals set it.

The density and test-mode decks and the agreement runs take 5 ns steps and ngspice's
bypass. Run times, from the ngspice logs of the CI run (many simulations sharing eight
cores): modulator_dc took 815, 711, 773 and 824 s at tt, ss_hot, ss_cold and ff_cold
(240,003, 204,614, 222,828 and 232,701 Newton iterations), test_count 628 to 886 s,
start-up 227 to 350 s, counter_cosim 67 to 114 s (with the whole-circuit decks'
tolerances, against 426 to 603 s before), and the agreement bench's transistor runs
1,021 to 1,074 s at ss_hot, ss_cold and ff_cold, with twelve of them running at once.
With S1 at 0.2 um a 288-cycle run at ff_cold costs what one at tt does; with the 0.15
um switch it took 1.7 times as long. The plan's 4 minutes at tt and 8 at ff_cold are
not met. The model's 65,536-cycle record took 9.1 s at tt in CI (model_sndr), against
815 s for a 288-cycle transistor run of modulator_dc. The characterisation of a corner
took 1.8 to 4.2 minutes in model_sndr and 4.1 to 6.3 minutes in model_agreement, where
it shares the machine with the transistor runs.

The whole CI run took 3,599 s (60 minutes on 8 cores, against the 30-minute aim) and
27,491 s of processor time (458 core-minutes, counted by `/usr/bin/time` around
`.ci/run`), so a 2-core machine could not run it within CI's two hours. integrator1
ended SIGNOFF PASS and modulator SIGNOFF OPEN, with model_agreement its one open row.
The planted faults were caught: tests/faults/unstarved_driver.patch (the positive-side
slope driver starved from vdd) by s1_fall_match at 190.5 to 195.8 %,
tests/faults/input_well_on_vdd.patch by LVS, tests/faults/double_cs2.patch (Cs2 of four
units) by the sndr row at 51.5 to 51.6 dB, and tests/faults/late_settling.patch (the
counter's settling compare one cycle late) by counter_bench with 67 failures.

The area of the drawn core as signoff prints it is 135,154 um^2 for integrator1
(598 by 226 um) and 11,676 um^2 for ota1, with 4,711 fF and 891 fF of extracted
wiring capacitance.

### The whole circuit on the drawn core

The CI run of ea58ef4 (2026-12-20, clean clone, 8 cores, HOME empty) gave integrator1
its layout key in signoff/modulator.toml as well, so every whole-circuit row ran on the
extracted first integrator. The rows were met there, apart from the model agreement at
ff_cold: density 0.625 / 0.637 / 0.621 / 0.617 at tt / ss_hot / ss_cold / ff_cold,
count errors 0, power 0.626 mW at tt, test_count 128 / 129 / 128 / 128, injection
23.2 / 31.0 / 13.5 / 45.2 uV, S1 gates 0.271 / 0.284 / 0.188 / 0.234 mV apart when S2
opens, start-up 11.7 / 14.8 / 15.6 / 7.03 us, sndr 80.7 / 79.8 / 81.7 / 81.0 dB (model, with
the parameters measured on the extracted core), the offset's mean ± 3 sigma at -3.38
to 3.14 mV (30 samples at tt) and
model_agreement 0.0039 / 0.0078 / 0.0078 with no figure at ff_cold, where the
comparator's output latch hung at its balance point across one 5 ns step
(doc/failures.rst). Design runs of the same netlists gave ph2 of 193 to 326 ns, phase
gaps of 4.5 to 14.2 ns, s1_fall_match 0.77 to 0.87 % and the slope-driver fault caught
at 194.7 % at tt.
But the extracted injection deck then runs in both configurations and the offset
samples on the extracted core, and that CI run took 7,879 s on 8 cores and 872
processor-minutes (52,297 s by `/usr/bin/time`), past CI's two hours. It ended exit 0:
integrator1 SIGNOFF PASS, modulator SIGNOFF OPEN with 26 of 27 rows, and the three
planted faults of the modulator caught, the slope-driver one on the extracted core. So the whole-circuit rows above still
run on the schematic of the first integrator, and the layout key goes in once the
injection deck is cheaper. The fixture then names the start nodes inside the extracted
core by their flat names (xint1.xrefpn_top), and the characterisation and the planted
slope-driver fault already serve either netlist. The Makefile now gives the modulator's
benches eight cores in place of six.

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
| `make density` | builds the ones counter and the drawn core, and runs the whole modulator (its first integrator and ota1 from their schematics) at +0.25 of full scale at the typical corner, printing the ones density, the counter's cross-check and the latch holds |
| `make check` | installs numpy and pytest if they are missing, builds everything from source (counter, model and layout), runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

CI runs `bash .ci/run`, which installs what it uses and then calls `make check`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the first integrator and ota1 into build/layout |
| `make model` | compiles the behavioural model into build/model |
| `make counter-bench` | runs the counter's self-checking bench and reset test around the ideal model |
| `make counter-flow` | takes the counter through the stock OpenROAD flow (sky130hd) into build/counter_flow |
| `make convergence` | runs the convergence study of the whole-circuit density deck (doc/convergence.rst) into build/convergence, several hours on eight cores |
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
