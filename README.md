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
trapezoidal rule elsewhere; the start-up deck takes 2 ns, reltol 2e-4, chgtol 1e-16 and no
bypass, checked against a 0.25 ns reference at every corner). That setting is not converged, and on the drawn core its
error is five times larger (doc/convergence.rst), so the post-layout sweep runs the same
decks on the drawn first integrator at the setting found to hold there (Gear, 1 ns
steps, reltol 2e-3, chgtol 1e-16, no bypass), outside CI. The SNDR is judged on the
behavioural model with the parameters that the model bench (model_sndr in the sweep) measures at each corner on the
tier's own netlist, its injection curve included (doc/model.rst). Rows that are not met
are listed with their reasons in signoff/pending.

### Regression (CI)

The figures below come from `bash .ci/run` on a clean clone of a18357f beside ../shared
on 2026-12-23, with HOME empty and the pyenv python3 (3.11) first on PATH, 8 cores: exit 0
in 2,866 s, 20,963 s of user time, 25,482,911 transient Newton iterations, at most 8
simulations at once (sampled every 15 s). integrator1 SIGNOFF OPEN on offset_chop_drawn,
loop SIGNOFF PASS, modulator SIGNOFF OPEN on offset_chop, both listed in signoff/pending,
417 tests passed, all six planted faults caught. The same run on a clean clone of 65c8a8f,
whose later commits change documents, signoff/pending, comments and the shared main of two
deck posts, ended the same way in 2,457 s (18,328 s of user time) with the same
25,482,911 iterations and the same figures at every corner. In signoff/modulator.toml
ota1 is extracted in ota1_ac and in the model bench, which lists it first in `cell`, so its
characterisation, its injection run and its three agreement decks take the first
integrator's schematic with the drawn ota1 inside. The other decks there, and those of
signoff/loop.toml, take the first integrator's schematic with its schematic ota1.
signoff/integrator1.toml simulates ota1 and the first integrator extracted (capacitance
only). chop_en is low in every row but the chop rows.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.625 | 0.617 | 0.621 | 0.625 | schematic |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | schematic |
| power (at most 1.3 mW, tt) | 0.619 mW | | | | schematic |
| test_count (125 to 131), test_count_agreement (0) | 128, 0 | 128, 0 | 128, 0 | 128, 0 | schematic |
| ota1_dc_gain (at least 60 dB), on the bias block's current, worse chop state | 74.5 dB | 71.3 dB | 75.6 dB | 77.4 dB | extracted |
| ota1_phase_margin (at least 60 deg, worst of both phases and both chop states) | 66.5 | 67.8 | 64.6 | 64.0 | extracted |
| ota1_cm_phase_margin (at least 45 deg) | 91.9 | 90.3 | 95.1 | 93.0 | extracted |
| injection (at most 50 uV; stretch 15 uV), model bench's injection run, first integrator schematic with ota1 extracted | 12.5 uV | 17.5 uV | 12.6 uV | 31.5 uV | schematic, ota1 extracted |
| injection, first integrator extracted | 22.5 uV | 8.6 uV | 16.7 uV | 42.7 uV | extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV), model bench's injection run | 0.117 mV | 0.063 mV | 0.177 mV | 0.187 mV | schematic, ota1 extracted |
| s1_fall_match: S1 gate fall rates apart (at most 5 %) | 0.0012 % | 0 % | 0.0020 % | 0 % | schematic |
| s1_fall_match on the drawn core | 0.78 % | 0.77 % | 0.83 % | 0.87 % | extracted |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt), chop_en low | 2.49 mV | | | | schematic |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 290, 304 ns | 236, 247 ns | 296, 324 ns | 324, 341 ns | schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V) | 11.0, 6.1 ns | 14.1, 8.3 ns | 12.7, 5.6 ns | 9.0, 4.4 ns | schematic |
| ph2_length on the drawn core | 259.8, 280.2 ns | 192.7, 207.2 ns | 266.8, 306.1 ns | 302.2, 326.0 ns | extracted |
| phase_gap on the drawn core | 11.0, 6.1 ns | 14.2, 8.3 ns | 12.6, 5.7 ns | 8.9, 4.5 ns | extracted |
| comparator_decisions (0), comparator_latch_hold (at most 10 % of vdd), at 1.62 and 1.98 V | 0, 2.86 %; 0, 2.97 % | 0, 3.21 %; 0, 3.45 % | 0, 3.35 %; 0, 3.66 % | 0, 2.28 %; 0, 2.36 % | schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg), on the bias block's current | 74.6, 87.3 | 75.7, 86.6 | 73.8, 90.9 | 72.9, 87.9 | schematic |
| integrator1_a1, integrator1_b1 (0.245 to 0.255): first integrator's charge gains, signoff/loop.toml | 0.2477, 0.2500 | 0.2479, 0.2500 | 0.2482, 0.2500 | 0.2470, 0.2500 | schematic |
| integrator2_a2 (0.49 to 0.51), integrator2_b2 (0.245 to 0.255): second integrator's charge gains, signoff/loop.toml | 0.4999, 0.2496 | 0.4998, 0.2496 | 0.4998, 0.2497 | 0.5000, 0.2496 | schematic |
| counter_known_count: count of a 152-ones bitstream minus 152 (0) | 0 | 0 | 0 | 0 | schematic |
| startup (at most 20 us), at 2 ns, reltol 2e-4, chgtol 1e-16, no bypass | 7.42 us | 12.50 us | 12.11 us | 6.64 us | schematic |
| sampled_charge_residual: rms residual of the sampled Cs1 voltage in the running loop (at most 50 uV), 20 cycles, signoff/loop.toml | 3.36 uV | 1.97 uV | 1.12 uV | 9.23 uV | schematic |
| sign term of the previous DAC decision on Cs1 (printed) | 55.3 uV | 38.0 uV | 24.8 uV | 118.0 uV | schematic |
| sndr (at least 78 dB at -6 dBFS, worst of bins 25, 51, 85) | 79.3 dB | 80.5 dB | 80.4 dB | 79.1 dB | model |
| sfdr (stretch, at least 90 dB) | 83.8 dB | 91.2 dB | 85.5 dB | 82.5 dB | model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | 0.0039 | 0.0039 | 0 | 0.0078 | schematic with ota1 extracted, and model |
| agreement ones at -0.45 / +0.05 / +0.35 FS, transistors (model) | 71 / 134 / 172 (70 / 135 / 173) | 71 / 134 / 172 (70 / 135 / 173) | 70 / 135 / 173 (70 / 135 / 173) | 70 / 133 / 173 (70 / 135 / 173) | |
| agreement_unclear_bits: counted agreement bits within 10 % of vdd of the threshold (0) | 0 | 0 | 0 | 0 | schematic with ota1 extracted |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 | | | | Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.065 ns, 0.165 ns | | | | OpenROAD |
| decimator_bench, decimator_reset: failures and unknown outputs (0), 252 / 268 / 260 words checked at R = 32 / 64 / 128 | 0, 0 | | | | Icarus |
| decimator_route, decimator_setup_slack, decimator_hold_slack (0, at least 0 ns) | 0, 302.275 ns, 0.115 ns | | | | OpenROAD |
| decimated_density: last valid word at R = 64 in the density run (0.610 to 0.640) | 0.6220 | 0.6226 | 0.6238 | 0.6273 | schematic, RTL in Icarus |
| decimator_agreement: words unlike the sinc3 convolution of the analog bits (0) | 0 | 0 | 0 | 0 | schematic, RTL in Icarus |
| decimated_sndr: words at R = 64 (at least 78 dB, worst of the three bins) | 80.4 dB | 81.0 dB | 81.5 dB | 80.6 dB | model, RTL in Icarus |
| decimation_loss: bitstream's SNDR minus the words' (at most 0.5 dB) | -0.87 dB | -0.50 dB | -0.93 dB | -0.43 dB | model, RTL in Icarus |
| density_chop: ones density at +0.25 FS with chop_en high (0.610 to 0.640, tt and ss_cold), 128 chop rises at both | 0.625 | | 0.621 | | schematic |
| offset_chop: residual with chop_en high (at most 0.2 mV, abs(mean) + 3 sigma, 30 samples at tt), 14 cycles, open | 0.358 mV | | | | schematic |
| offset_chop at nominal devices (printed) | -0.4 uV | -0.2 uV | -0.3 uV | 0.6 uV | schematic |
| chop_settle: bands regained after chop_en rises and falls (at most 20 us), 84 cycles | 0.05 us | 0.05 us | 0.05 us | 0.05 us | schematic |
| sndr_chop: SNDR with chop_en high (at least 78 dB, worst of the three bins) | 80.1 dB | 80.7 dB | 81.7 dB | 79.4 dB | model |
| SFDR with chop_en high (printed) | 87.5 dB | 89.4 dB | 89.9 dB | 82.6 dB | model |
| chop_divider_toggles: chop toggles missing, extra or out of place, clock generator with its loads, at 1.62 and 1.98 V (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| chopped residual at nominal devices with the drawn ota1, model bench's characterisation (printed) | -50.9 uV | -38.2 uV | -17.8 uV | -29.8 uV | schematic, ota1 extracted |
| offset_chop_drawn: the same on the drawn core (at most 50 uV), open | -0.348 mV | -0.253 mV | -0.192 mV | -0.467 mV | extracted |

The latch holds that the whole-circuit decks disturb are printed and not judged in CI,
because at the regression setting they count numerical flips: 0, 2, 0 and 8 of 256 in
the density deck, 4, 7, 10 and 6 in test mode, 1 and 1 in the chopped density deck (tt and
ss_cold), and 2, 1, 3 and 18 in the agreement's three runs at tt, ss_hot, ss_cold and
ff_cold. The comparator bench judges the latch's real margin. The agreement decks integrate
by Gear's rule as the density deck does and count within one of the post-layout sweep at
every one of the twelve points.

Against the CI run of e87c7c4 the circuit differs in two ways: the chop phase comes from a
register on chop_en and a static divider (doc/support_blocks.rst), and ota1 is drawn
mirror-symmetric (doc/layout.rst). Every figure that moved is in the table. With the static
divider the chopped density deck takes the density deck's own setting, chop_settle has a
figure at ff_cold, the chopped offset fell from 0.450 to 0.358 mV and the chopped residual
with the drawn ota1 in the characterisation from 176, 130, 100 and 229 uV to 51, 38, 18 and
30 uV in magnitude. The drawn core's own chopped residual (a new row of the project's own in
signoff/integrator1.toml) is -0.19 to -0.47 mV against 50 uV, and open. The density at
ss_hot fell from 159 to 158 ones and the test count moved to 128 at every corner, within
their rows and within the scatter that the regression setting leaves (doc/convergence.rst).
The gain rows and the sampled-charge residual moved to signoff/loop.toml with their decks
unchanged.

### Post-layout sweep

The whole-circuit figures come from `make postlayout` on a clean clone of 27c7ef5
(8 cores, 180 min 27 s, 24,910,694 transient Newton iterations, `SIGNOFF PASS
modulator_postlayout`). The choppers have been added to ota1 since, and the sweep has not
run with them (signoff/pending), nor with the static divider and the mirror-symmetric ota1 that came after. Its configuration now holds the chopped density, chop settling and chopped offset decks on the drawn core, which have not run. The sampling-instant deck that the sweep shares has also
been cut to 20 cycles since; on the drawn core it read 4.22 and 8.89 uV at tt and ff_cold
against 4.16 and 9.69 uV for the 40-cycle deck (design runs, extracted), and the sweep has
not run it. The SNDR rows come from
`signoff sim postlayout/modulator_postlayout.toml model_sndr` at every corner on
b7b5cd1 (design runs). Every figure is on the drawn core: ota1 and integrator1 as
Magic extracts them (capacitance only), the other blocks from their schematics. The
regression's figure from the CI run of a18357f above stands beside each, and a difference of more
than one count is the regression setting's numerical error or, for the test count,
the circuit's (doc/postlayout.rst).

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Regression, same corners |
|---|---|---|---|---|---|
| density: ones of 256 at +0.25 FS (157 to 163) | 160 | 160 | 160 | 160 | 160, 158, 159, 160 |
| test_count (125 to 131) | 127 | 127 | 127 | 126 | 128, 128, 128, 128 |
| count_agreement, test_count_agreement (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 at every corner |
| latch_hold, test_latch_hold, agreement_latch_hold (0) | 0 | 0 | 0 | 0 | printed, not judged: 0, 2, 0, 8 (density), 4, 7, 10, 6 (test mode), 2, 1, 3, 18 (agreement) |
| power (at most 1.3 mW, tt) | 0.632 mW | | | | 0.619 mW |
| startup (at most 20 us) | 7.42 us | 14.45 us | 11.72 us | 7.42 us | 7.42, 12.50, 12.11, 6.64 us |
| ph2_length at 1.62, 1.98 V (at least 150 ns) | 259.8, 280.3 | 192.7, 207.3 | 266.9, 305.9 | 302.2, 325.9 | 290, 304; 236, 247; 296, 324; 323, 341 ns |
| agreement ones at -0.45 / +0.05 / +0.35 FS, transistors (model) | 71 / 134 / 172 (70 / 135 / 173) | 71 / 135 / 172 (70 / 134 / 173) | 71 / 134 / 172 (70 / 135 / 173) | 71 / 134 / 173 (70 / 135 / 172) | 71 / 134 / 172, 71 / 134 / 172, 70 / 135 / 173, 70 / 133 / 173 |
| model_agreement (at most 0.012) | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0039, 0.0039, 0, 0.0078 |
| sndr (at least 78 dB, worst of bins 25, 51, 85) | 79.1 dB | 80.1 dB | 80.2 dB | 78.6 dB | 79.3, 80.5, 80.4, 79.1 dB |
| sfdr (stretch, at least 90 dB) | 83.5 dB | 87.4 dB | 85.0 dB | 81.6 dB | 83.8, 91.2, 85.5, 82.5 dB |

The agreement's model counts in the sweep are those of the sweep on 27c7ef5, whose
characterisation still read the committed injection curves. The sweep's agreement benches
now characterise with their own injection run as well and have not run again. Its
configuration also holds the decimator's rows (the density of the last valid word, the
words' agreement with the analog bits, the decimated SNDR and its loss), which have not
run on the drawn core: the decimator is logic beside the analog circuit, and no analog
circuit has changed.

### Cost

Core-minutes and transient Newton iterations by bench in that run
(`python3 scripts/bench_minutes.py build/signoff/modulator build/signoff/integrator1 build/signoff/loop`).
Core-minutes are ngspice's own elapsed times from the logs, so a wait in signoff's queue
does not count, and runs whose logs print none (the AC decks, the flows and Icarus) are
timed by their files. Each run holds one core, and fault reruns are folded into their bench.
The machine ran slower than in the CI run of e87c7c4 for much of this run (below), so the
minutes are high for the same iterations.

| Bench | Runs | Core-minutes | Transient Newton iterations |
|---|---|---|---|
| model (characterisation, model runs, three Gear decks a corner) | 4 | 126.8 | 9,020,822 |
| integrator1 injection (extracted, KLU) | 4 | 47.8 | 2,089,635 |
| startup | 4 | 37.8 | 1,385,380 |
| offset_chop (30 samples and four corners) | 34 | 23.9 | 2,174,376 |
| modulator_dc | 4 | 15.1 | 1,891,840 |
| modulator_chop (tt and ss_cold), at the density deck's setting | 2 | 14.2 | 971,664 |
| sampling_instant (loop) | 4 | 12.6 | 745,593 |
| chop_settle | 4 | 11.4 | 534,596 |
| integrator1_gain (loop), with the chop fault's reruns | 8 | 8.3 | 812,152 |
| offset | 30 | 7.8 | 903,351 |
| test_count | 4 | 7.6 | 866,468 |
| integrator2_gain (loop), with the Cs2 fault's reruns | 8 | 7.1 | 707,713 |
| phases, both configurations | 16 | 9.3 | 594,015 |
| comparator | 8 | 4.8 | 1,033,685 |
| slope, both configurations, with the slope-driver fault's reruns | 12 | 4.4 | 385,514 |
| offset_chop on the drawn core (integrator1) | 4 | 3.4 | 264,658 |
| decimator_flow, counter_flow (one thread each) | 2 | 3.6 | |
| chop_divider | 8 | 1.8 | 407,768 |
| counter_cosim, counter_bench, decimator_bench, ota1_ac (both), ota2_ac, bias_ac | 24 | 4.1 | 693,681 |
| total | 184 | 352.0 | 25,482,911 |

The model bench split a corner as follows (ngspice's seconds, transient iterations):

| Corner | Characterisation | of it, the injection deck | Model runs | Three agreement decks |
|---|---|---|---|---|
| tt | 751.5 s, 921,541 | 628.1 s, 489,707 | 33.3 s | 1,126.3 s, 1,466,020 |
| ss_hot | 880.1 s, 909,257 | 744.0 s, 486,363 | 32.7 s | 751.8 s, 995,828 |
| ss_cold | 950.7 s, 914,551 | 778.9 s, 471,681 | 31.1 s | 902.7 s, 1,240,825 |
| ff_cold | 1,006.8 s, 936,694 | 857.5 s, 495,534 | 31.3 s | 1,251.4 s, 1,636,106 |

The drawn core's configuration took its two job slots until its spec checks ended after
1,803 s, and the loop's configuration followed in the same slots (spec 565 s, the chop and
Cs2 faults 305 s). The modulator's spec checks took 2,769 s on six slots, followed by 57 s
of fault reruns. Eight simulations ran at once in 152 of the 191 samples taken every 15 s, from 60 s to 2,570 s into the run, and never more.

The machine was not the same machine throughout. The trapezoidal density deck alone at tt
took 99.8 s of transient (235,010 Newton iterations) earlier in the day, and 202.6 and
128.5 s (237,376) in two runs just after this one. Inside the run the same decks ran at half
their usual rate for about a quarter of an hour: the start-up decks at tt and ss_hot took
883 and 840 s against 200 and 190 s in the CI run of e87c7c4 with the same iterations, while
those at ss_cold and ff_cold, which started after that window, took 291 and 254 s, and the
first agreement deck at tt ran at 854 iterations a second against 1,885 for the next one.
The user time was 20,963 s for 25.5 million iterations, against 11,548 s for 25.2 million
in the CI run of e87c7c4. Scaled by the density deck just after the run, 2,866 s is about
2,810 s on the 198.9 s machine, and scaled by the user time per iteration about 3,190 s;
either way it is over the 2,700 s set for CI. The run of 65c8a8f took 2,457 s with 18,328 s
of user time for the same iterations, and the density deck alone took 219.1 s just after
it, which scales it to about 2,230 s, while its user time per iteration scales it to about
3,120 s. With the machine's speed moving by a factor of two within the session, neither run
shows the budget met, and it stays open in signoff/pending.

Against the CI run of e87c7c4 the work is the same to 1 % in iterations. The loop's gain
and sampling decks and the two faults that rerun the gain decks left the modulator's six
slots for the drawn core's two, which had sat idle for the second half of that run, and the
chopped density deck, at the density deck's own setting with the static divider, took 32 %
fewer iterations. The drawn core gained its chopped residual deck (3.4 core-minutes) and
the modulator the divider's deck (1.8). The agreement decks stayed at reltol 2e-3: reltol
3e-3 took 18 % off them and held on the netlist of e87c7c4, but left counted bits at the
threshold at ss_cold on the present one (doc/failures.rst).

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
counted 160, drew 0.619 mW and read 0.6222 from the decimator's last valid word. It
integrates by Gear's rule in the regression (doc/postlayout.rst). With the trapezoidal
rule the same deck is the measure of a machine's speed for CI's budget: 99.8 s of
transient alone at tt on the machine of the CI run above (235,010 Newton iterations),
against 198.9 s (237,776 iterations) on the machine of the earlier CI runs and about 165 s
on the reference machine.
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
| signoff/ | the three sign-off configurations (the modulator, the drawn first integrator and the loop's gain and sampling decks), the locked limits and the open list |
| postlayout/ | the post-layout sweep's configuration and its own limits file |
| scripts/ | the generators of the datasheet's pictures, the convergence study and the run-cost summary |
| doc/ | design notes, the datasheet, the design review table and the failure notes |
| tests/ | tests of the project's own scripts, measurements and model, their inputs, and planted faults |
