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
device generators (doc/layout.rst). ota1 meets its rows on the extracted layout. The
injection row is met on the schematic at every corner but not yet on the extracted
first integrator, and the whole-circuit runs at ff_cold take longer than CI can carry.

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
186b1b7 on 2026-12-19 (8 cores, both configurations side by side), except where a
row names a design run (`signoff sim`) instead. In signoff/modulator.toml ota1 is
simulated from its extracted layout and every other block, the first integrator
included, from its schematic with junction areas. signoff/integrator1.toml simulates
ota1 and integrator1 extracted (capacitance only). Rows that are not met are listed
with their reasons in signoff/pending.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.613 | 0.625 | 0.621 | stopped at 25 min | CI, schematic; ff_cold open |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | stopped | CI, schematic |
| power (at most 1.3 mW, tt) | 0.616 mW | 0.312 mW | 0.499 mW | | CI, schematic |
| test_count (125 to 131), test_count_agreement (0) | 128, 0 | 127, 0 | 127, 0 | stopped | CI, schematic; ff_cold open |
| ota1_dc_gain (at least 60 dB) | 75.2 dB | 74.8 dB | 77.0 dB | 74.4 dB | CI, extracted |
| ota1_phase_margin (at least 60 deg, worse phase) | 69.7 | 72.0 | 68.7 | 65.5 | CI, extracted |
| ota1_cm_phase_margin (at least 45 deg) | 92.2 | 93.2 | 97.7 | 91.4 | CI, extracted |
| injection (at most 50 uV), first integrator schematic | 2.64 uV | 23.9 uV | 16.8 uV | 39.7 uV | CI, schematic |
| injection, first integrator extracted | 21.0 uV | 399 uV (plates 18.2 uV) | 444 uV (plates 45.9 uV) | 36.7 uV | CI, extracted; open |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV) | 0.122 mV | 0.105 mV | 0.172 mV | 0.168 mV | CI, schematic |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt) | 2.59 mV | | | | CI, schematic (mean 0.21 mV) |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 304, 323 ns | 267, 286 ns | 305, 335 ns | 330, 348 ns | CI, schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.1, 6.2 ns | 14.1, 8.4 ns | 12.6, 5.7 ns | 9.0, 4.6 ns | CI, schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | CI, schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg) | 74.6, 87.4 | 76.1, 89.3 | 74.0, 90.7 | 71.8, 85.5 | CI, schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | CI |
| startup (at most 20 us) | 7.03 us | 10.9 us | 10.9 us | 7.03 us | design runs, schematic |
| sndr, sfdr, model_agreement (model) | | | | | model not built |
| counter_bench, counter_reset, counter_route, counter_setup_slack, counter_hold_slack | | | | | not built |

The design runs are `signoff sim signoff/modulator.toml BENCH --corner C` on the
merged circuit of this commit or its direct parents (injection on the schematic with
the step-limited deck; phases with `--at vdd=1.62,1.98`; offset with 30 samples), and
the extracted injection figure is `signoff sim signoff/integrator1.toml injection
--corner tt` on the layout drawn just before the test-mode gate was added to s1off. The
CI run was still running its ff_cold start-up and the planted fault when these lines
were written.

On the extracted first integrator the S1 gate falls more slowly than on the
schematic: the 73 to 77 fF of gate wiring roughly doubles the driver's load, so U at
tt is 30 V/us instead of 72 and the fall from ph1 to s1off takes 104 ns instead of 23
(CI). At ss_hot U is 14.9 V/us and the fall takes 180 ns (132 ns at ss_cold), which
shortens ph2 until the integration no longer settles: the charge on the Cs1 plates
deviates by 18.2 uV (45.9 at ss_cold), but the integrator output by 399 uV (444). The phases row runs on the schematic, so it does not
see this yet. The drawn driver must be resized for its wiring.

Run times, from the ngspice logs of the CI run (ten simulations sharing eight cores):
modulator_dc took 934 s at tt, 813 s at ss_hot and 1,032 s at ss_cold, and test_count
841 s and 822 s at tt and ss_hot. Alone on one thread modulator_dc took 9.1 minutes at
tt, 8.5 at ss_hot and 8.9 at ss_cold, against the plan's 4 minutes, and at ff_cold it
had not finished after 48 minutes, so the benches stop it at 25. The injection deck
takes about 14 minutes on the schematic and 2.3 times as long extracted, because it
holds its time step at 0.25 ns.

The area of the drawn core as signoff prints it is 127,601 um^2 for integrator1
(594 by 215 um) and 11,676 um^2 for ota1, with 4,654 fF and 891 fF of extracted
wiring capacitance.

## Getting started

The project needs ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with
pytest, the sky130A PDK under `$PDK_ROOT` and the sign-off command `signoff`, which is
installed on the design machines and is not part of this repository. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
the open list in signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make density` | builds the ones counter and runs the whole modulator at +0.25 of full scale at the typical corner, printing the ones density |
| `make check` | installs pytest if it is missing, builds everything from source (counter and layout), runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

CI runs `bash .ci/run`, which installs what it uses and then calls `make check`.
`make layout` draws the first integrator into build/layout. `make plots` redraws the
datasheet's injection curve (doc/injection_deviation.png) from the last `signoff run`
and the layout pictures (doc/ota1_layout.png, doc/integrator1_layout.png) from
build/layout, installing matplotlib if it is missing.

The design is described in doc/datasheet.rst, doc/sheu_hu.rst (the input switch, its
slope driver and the driver bias), doc/ota.rst, doc/support_blocks.rst and
doc/layout.rst. doc/design_review.rst keeps the reviews of the plan and
doc/failures.rst the design failures met so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level modulator.spice |
| benches/ | plain ngspice decks, one a bench, and their measurement scripts |
| layout/ | the Magic Tcl script that draws the first integrator and ota1 |
| rtl/ | the ones counter and its d_cosim top level |
| signoff/ | the two sign-off configurations, the locked limits and the open list |
| scripts/ | the generators of the datasheet's pictures |
| doc/ | design notes, the datasheet, the design review table and the failure notes |
| tests/ | tests of the project's own measurement scripts, and planted faults |
