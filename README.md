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

### How CI runs

CI runs four configurations of signoff: signoff/modulator.toml (the specification's
locked rows, with the model bench, the test-mode, start-up, offset, slope, phase, AC and
logic benches and the chopped offset), signoff/integrator1.toml (the drawn core, extracted),
signoff/loop.toml (the loop's coefficients, the sampled charge and the comparator) and
signoff/chop.toml (the chopped density, the chop divider and chop settling). The model
bench is the longest chain, so it starts alone with every core (Makefile, target
`signoff`). The modulator's configuration takes half the cores as job slots, and the model
bench's four corners take them first. The other half are core tokens under
build/model_tokens, one for each corner's second lane. Each corner's first lane
characterises, runs the model and then the agreement deck at +0.05 of full scale. Its second
lane runs the density deck at +0.25, which is also the agreement's third input and gives the
density, power, count and decimator rows, and then the deck at -0.45 (doc/model.rst). A
second lane marks the pool once its token is back. The drawn core's configuration starts
on a quarter of the cores once two corners have marked it, and the loop's and then the chop
configuration on the last quarter once all four have, so no more simulations than cores run
at once. Each planted circuit fault fails a row of the typical corner alone that stands
beside its row at every corner (s1_fall_match_typical, integrator1_a1_typical,
integrator2_a2_typical), so it reruns one deck and not four.

### Regression (CI)

The figures below come from `bash .ci/run` on a clean clone of c73fe5c beside ../shared on
2026-12-26, with HOME empty, CI=true and 8 cores (its time and iterations are under Cost):
exit 0, 463 tests passed, integrator1, loop and chop SIGNOFF PASS, modulator SIGNOFF
OPEN on offset_chop alone, listed in signoff/pending, and all six planted faults caught.
In signoff/modulator.toml ota1 is extracted in ota1_ac and in the model bench, which lists
it first in `cell`, so its characterisation, its injection run and its three agreement
decks take the first integrator's schematic with the drawn ota1 inside. The other decks
there, and those of signoff/loop.toml, take the first integrator's schematic with its
schematic ota1, as do the decks of signoff/chop.toml.
signoff/integrator1.toml simulates ota1 and the first integrator extracted (capacitance
only). chop_en is low in every row but the chop rows.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| density_typical, density: ones density at +0.25 FS (0.610 to 0.640) | 0.6211 | 0.6250 | 0.6289 | 0.6328 | schematic, ota1 extracted |
| count_agreement: counter minus bitstream ones (0) | 0 | 0 | 0 | 0 | schematic, ota1 extracted |
| power (at most 1.3 mW, tt) | 0.619 mW |  |  |  | schematic, ota1 extracted |
| test_count (125 to 131), test_count_agreement (0) | 128, 0 | 128, 0 | 129, 0 | 128, 0 | schematic |
| counter_known_count: second counter of the test-mode run on a 152-ones bitstream, minus 152 (0) | 0 | 0 | 0 | 0 | schematic |
| ota1_dc_gain (at least 60 dB), on the bias block's current, worse chop state | 74.5 dB | 71.3 dB | 75.6 dB | 77.4 dB | extracted |
| ota1_phase_margin (at least 60 deg, worst of both phases and both chop states) | 66.4 | 67.7 | 64.6 | 63.9 | extracted |
| ota1_cm_phase_margin (at least 45 deg) | 91.9 | 90.3 | 95.1 | 93.0 | extracted |
| injection (at most 50 uV; stretch 15 uV), model bench's injection run, first integrator schematic with ota1 extracted | 12.6 uV | 18.2 uV | 12.6 uV | 31.4 uV | schematic, ota1 extracted |
| injection, first integrator extracted, signoff/integrator1.toml | 16.4 uV | 9.2 uV | 6.3 uV | 34.6 uV | extracted |
| s1_gates_at_s2_open: gate difference when S2 opens (at most 1 mV), model bench's injection run | 0.117 mV | 0.063 mV | 0.177 mV | 0.187 mV | schematic, ota1 extracted |
| s1_fall_match: S1 gate fall rates apart (at most 5 %), 0.25 ns steps | 0.0012 % | 0.0006 % | 0.0020 % | 0.0000 % | schematic |
| s1_fall_match on the drawn core | 0.78 % | 0.77 % | 0.82 % | 0.87 % | extracted |
| S1 fall rate from 1.3 to 1.0 V (printed) | 37.1 V/us | 17.8 V/us | 58.8 V/us | 85.6 V/us | schematic |
| S1 fall rate on the drawn core (printed) | 27.9 V/us | 13.7 V/us | 44.9 V/us | 62.9 V/us | extracted |
| offset (at most 10 mV, abs(mean) + 3 sigma, 30 samples at tt), chop_en low, ten cycles (known to about 0.3 mV) | -2.455785 mV |  |  |  | schematic |
| ph2_length (at least 150 ns, at 1.62 and 1.98 V) | 290 ns, 305 ns | 236 ns, 247 ns | 295 ns, 324 ns | 323 ns, 341 ns | schematic |
| phase_gap (at least 2 ns, at 1.62 and 1.98 V), known to about 0.2 ns | 11.2 ns, 6.2 ns | 14.2 ns, 8.3 ns | 12.6 ns, 5.6 ns | 8.9 ns, 4.4 ns | schematic |
| ph2_length on the drawn core | 259.8 ns, 280.3 ns | 192.6 ns, 207.1 ns | 266.9 ns, 305.9 ns | 302.2 ns, 325.8 ns | extracted |
| phase_gap on the drawn core | 11.0 ns, 6.2 ns | 14.2 ns, 8.3 ns | 12.7 ns, 5.7 ns | 8.9 ns, 4.6 ns | extracted |
| comparator_decisions (0), comparator_latch_hold (at most 10 % of vdd, known to about 0.3 %), at 1.62 and 1.98 V | 0, 2.82 %; 0, 3.02 % | 0, 3.11 %; 0, 3.44 % | 0, 3.36 %; 0, 3.64 % | 0, 2.31 %; 0, 2.38 % | schematic |
| vocm_phase_margin (at least 45 deg) | 65.4 | 71.9 | 67.6 | 57.0 | schematic |
| ota2_phase_margin, ota2_cm_phase_margin (at least 45 deg), on the bias block's current | 74.6, 87.3 | 75.7, 86.6 | 73.8, 90.9 | 72.9, 87.9 | schematic |
| integrator1_a1, integrator1_b1 (0.245 to 0.255): first integrator's charge gains, signoff/loop.toml | 0.2477, 0.2500 | 0.2479, 0.2500 | 0.2482, 0.2500 | 0.2471, 0.2500 | schematic |
| integrator2_a2 (0.49 to 0.51), integrator2_b2 (0.245 to 0.255): second integrator's charge gains, signoff/loop.toml | 0.4999, 0.2496 | 0.4998, 0.2496 | 0.4998, 0.2497 | 0.5000, 0.2496 | schematic |
| startup (at most 20 us), at 2 ns, reltol 2e-4, chgtol 1e-16, no bypass | 7.42 us | 12.50 us | 12.11 us | 6.64 us | schematic |
| sampled_charge_residual: rms residual of the sampled Cs1 voltage in the running loop (at most 50 uV), 20 cycles, signoff/loop.toml | 3.36 uV | 1.97 uV | 1.12 uV | 9.23 uV | schematic |
| sign term of the previous DAC decision on Cs1 (printed) | 55.3 uV | 38.0 uV | 24.8 uV | 118.0 uV | schematic |
| sndr (at least 78 dB at -6 dBFS, worst of bins 25, 51, 85) | 79.6 dB | 80.0 dB | 80.6 dB | 79.2 dB | model |
| sfdr (stretch, at least 90 dB) | 86.6 dB | 89.6 dB | 89.5 dB | 83.9 dB | model |
| SFDR at bins 25 / 51 / 85 (quantisation-only model 94.0 / 90.6 / 89.5 dB) | 91.1 / 90.3 / 86.6 | 92.0 / 90.7 / 89.6 | 90.0 / 89.5 / 89.8 | 88.2 / 86.8 / 83.9 | model |
| model_agreement: largest abs(model - transistors) density (at most 0.012) | 0.0078 | 0.0078 | 0.0039 | 0.0039 | schematic with ota1 extracted, and model |
| agreement ones at -0.45 / +0.05 / +0.25 FS, transistors (model) | 72 / 134 / 159 (70 / 135 / 160) | 72 / 134 / 160 (70 / 135 / 159) | 71 / 134 / 161 (70 / 135 / 161) | 71 / 134 / 162 (70 / 135 / 161) |  |
| agreement_unclear_bits: counted agreement bits within 10 % of vdd of the threshold (0) | 0 | 0 | 0 | 0 | schematic with ota1 extracted |
| counter_bench, counter_reset: failures and unknown outputs (0) | 0, 0 |  |  |  | Icarus |
| counter_route, counter_setup_slack, counter_hold_slack (0, at least 0 ns) | 0, 309.065 ns, 0.165 ns |  |  |  | OpenROAD |
| decimator_bench, decimator_reset: failures and unknown outputs (0) | 0, 0 |  |  |  | Icarus |
| decimator_route, decimator_setup_slack, decimator_hold_slack (0, at least 0 ns) | 0, 302.275 ns, 0.115 ns |  |  |  | OpenROAD |
| decimated_density: last valid word at R = 64 in the density run (0.610 to 0.640) | 0.6220 | 0.6281 | 0.6236 | 0.6269 | schematic, RTL in Icarus |
| decimator_agreement: words unlike the sinc3 convolution of the analog bits (0) | 0 | 0 | 0 | 0 | schematic, RTL in Icarus |
| decimated_sndr: words at R = 64 (at least 78 dB, worst of the three bins) | 80.7 dB | 80.9 dB | 81.5 dB | 80.4 dB | model, RTL in Icarus |
| decimation_loss: bitstream's SNDR minus the words' (at most 0.5 dB) | -0.76 dB | -0.93 dB | -0.62 dB | -0.96 dB | model, RTL in Icarus |
| density_chop: ones density at +0.25 FS with chop_en high (0.610 to 0.640, tt and ss_cold) | 0.6250 |  | 0.6211 |  | schematic |
| offset_chop: residual with chop_en high (at most 0.2 mV, abs(mean) + 3 sigma, 30 samples at tt), open, twelve cycles | -0.357248 mV |  |  |  | schematic |
| offset_chop at nominal devices (printed) | +0.3 uV | -0.1 uV | -0.4 uV | 0.0 uV | schematic |
| chop_settle: bands regained after chop_en rises and falls (at most 20 us), 60 cycles | 0.05 us | 0.05 us | 0.05 us | 0.05 us | schematic |
| sndr_chop: SNDR with chop_en high (at least 78 dB, worst of the three bins) | 80.2 dB | 80.3 dB | 81.4 dB | 79.5 dB | model |
| SFDR with chop_en high (printed) | 86.5 dB | 88.6 dB | 87.4 dB | 83.9 dB | model |
| chop_divider_toggles: chop toggles missing, extra or out of place, clock generator with its loads, at 1.62 and 1.98 V (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| chopped residual at nominal devices with the drawn ota1, model bench's characterisation (printed) | -44.9 uV | -33.4 uV | -17.5 uV | -31.2 uV | schematic, ota1 extracted |
| offset_chop_drawn: the same on the drawn core (at most 50 uV), signoff/integrator1.toml | -28.8 uV | -39.4 uV | +0.8 uV | -36.6 uV | extracted |

The latch holds that the whole-circuit decks disturb are printed and not judged in CI,
because at the regression setting they count numerical flips: 0, 5, 0 and 16 of 256 in
the density deck, 10, 7, 12 and 3 in test mode, 1 and 1 in the chopped density deck (tt and
ss_cold), and 3, 7, 3 and 30 in the agreement's three runs, the density deck's among them, at tt, ss_hot, ss_cold and
ff_cold (clean-clone rehearsal of ee1b676). The comparator bench judges the latch's real margin. The agreement decks integrate
by Gear's rule as the density deck does and count within one of the post-layout sweep at
each of the eight points that the sweep ran on this drawing.

The SFDR stretch is read against the quantisation-only model at each bin, because the
1-bit loop itself puts a third harmonic near -89 dBc at bin 85: that model gives 94.0, 90.6
and 89.5 dB at bins 25, 51 and 85, so the target is 90 dB at bins 25 and 51 and 89.5 dB at
bin 85. The model bench's SFDR at bins 25, 51 and 85 is 91.1, 90.3 and 86.6 dB at tt, 92.0,
90.7 and 89.6 dB at ss_hot, 90.0, 89.5 and 89.8 dB at ss_cold and 88.2, 86.8 and 83.9 dB at
ff_cold (clean-clone rehearsal of c73fe5c). So the target is missed at bin 85 at tt, at bin
51 at ss_cold and at every bin at ff_cold, and met at ss_hot. What sets the injection curve
behind it is traced in doc/sheu_hu.rst (What moves the error).

The model's SNDR and SFDR move with small changes of its parameters, because the bitstream
and its noise record change with them. The offset deck's cut from 14 to 10 cycles moved
the model's ota1 offset at nominal devices from 20.6, 24.3, 16.4 and 8.1 uV to 22.3, 29.8,
15.7 and 14.1 uV at tt, ss_hot, ss_cold and ff_cold. The 14-cycle deck itself read 16.5,
20.9, 14.3 and 16.7 uV at 1 ns, 4.1, 3.4, 2.1 and 8.6 uV from its 2 ns figures, so the
cut's moves (1.7, 5.5, 0.7 and 6.0 uV) are of the deck's own size, though larger than its
step's at ss_hot (design runs on the rehearsal's netlists). With the cut the SNDR went from 80.1, 80.0, 81.0 and 78.2 dB (rehearsal of ee1b676) to 79.6,
80.0, 80.6 and 79.2 dB, and the SFDR at bin 85 at ff_cold from 80.7 to 83.9 dB. No other
parameter of the model moved between the two rehearsals but the chopped residual (by 0.2 uV
at most). So a parameter change of a few uV, about the size of its deck's own scatter, can move the
SNDR by up to 1 dB, and the 1.2 dB over the row at ff_cold is no firmer than that.

### Post-layout sweep

The sweep was not run again after the decks were fitted: `make decks` now writes its
start-up deck with 56 cycles, its chop-settling deck with 60 and its phases deck over cycles
3 to 5 with 0.25 ns steps only while ph2 is low and around the rising clock edge, its
characterisation's injection deck now takes four start cycles and its offset decks ten and
twelve cycles, and no circuit or drawing changed, so the figures below are those of the
earlier, longer decks on the same drawing, the injection, phase, sndr and sfdr rows
included (eight start cycles, 0.25 ns steps throughout in the phases deck). The
regression's phases deck on the drawn core (signoff/integrator1.toml, rehearsal of
c73fe5c) gives the windowed deck's figures there.

The drawn core's whole-circuit figures come from `make postlayout` on a clean clone of
156b853 (8 cores, doc/postlayout.rst), the drawing with ota1's choppers, the static divider,
the mirror-symmetric ota1 and the first integrator's wiring matched between its halves. It
was not a whole sweep: the agreement runs at +0.35 of full scale were stopped to leave the
machine to CI, so that input has not run on this drawing, and the run gave no verdict.
Every figure is on the drawn core: ota1 and integrator1 as Magic extracts them
(capacitance only), the other blocks from their schematics. The SNDR rows are the model
with the parameters that the sweep's model_sndr measures on that netlist. The regression's
figure beside each is from the CI run of 156b853 or the rehearsal of b6818be, as the
regression table gave it before the injection deck's cut; the rehearsal of da557a4 moved
the regression's injection, sndr, sfdr, sndr_chop and decimated rows, which the regression
table gives.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Regression, same corners |
|---|---|---|---|---|---|
| density: ones of 256 at +0.25 FS (157 to 163) | 160 | 160 | 159 | 160 | 160, 158, 159, 160 |
| test_count (125 to 131) | 128 | 128 | 128 | 128 | 128, 128, 128, 128 |
| count_agreement, test_count_agreement (0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 at every corner |
| latch_hold, test_latch_hold, agreement_latch_hold (0) | 0 | 0 | 0 | 0 | printed, not judged |
| power (at most 1.3 mW, tt) | 0.632 mW | | | | 0.619 mW |
| startup (at most 20 us) | 7.81 us | 14.45 us | 11.72 us | 6.64 us | 7.42, 12.50, 12.11, 6.64 us |
| ph2_length at 1.62, 1.98 V (at least 150 ns) | 259.8, 280.3 | 192.7, 207.3 | 266.9, 306.1 | 302.1, 325.8 | 290, 304; 236, 247; 296, 324; 323, 341 ns |
| sampled_charge_residual (at most 50 uV) | 3.54 uV | 1.45 uV | 1.07 uV | 7.74 uV | 3.36, 1.97, 1.12, 9.23 uV |
| agreement ones at -0.45 / +0.05 FS, transistors (model) | 72 / 135 (70 / 135) | 71 / 134 (70 / 134) | 71 / 134 (70 / 135) | 71 / 135 (70 / 135) | |
| model_agreement at -0.45 and +0.05 FS (at most 0.012) | 0.0078, 0 | 0.0039, 0 | 0.0039, 0.0039 | 0.0039, 0 | |
| sndr (at least 78 dB, worst of bins 25, 51, 85) | 79.3 dB | 80.2 dB | 81.7 dB | 78.4 dB | 79.4, 80.1, 81.4, 78.2 dB |
| sfdr (stretch, at least 90 dB) | 83.4 dB | 88.5 dB | 89.6 dB | 82.1 dB | 85.1, 86.9, 88.6, 81.9 dB |
| sndr_chop (at least 78 dB) | 80.1 dB | 80.7 dB | 81.3 dB | 79.8 dB | 80.5, 80.5, 81.3, 79.0 dB |
| decimated_sndr (at least 78 dB), decimation_loss (at most 0.5 dB) | 80.5, -0.84 dB | 80.7, -0.52 dB | 82.6, -0.85 dB | 79.8, -1.11 dB | |
| density_chop: ones at +0.25 FS with chop_en high (0.610 to 0.640, tt and ss_cold), 128 chop rises at both | 159 | | 160 | | 160, 159 |
| chop_settle (at most 20 us) | 0.05 us | 0.05 us | 0.05 us | 0.05 us | 0.05 us at every corner |
| offset_chop_nominal: chopped residual at nominal devices (at most 0.2 mV) | -29.6 uV | -40.8 uV | +1.0 uV | -35.7 uV | -29.6, -40.8, +1.0, -35.7 uV (signoff/integrator1.toml) |

### Cost

CI's budget is at most 17.5 million transient Newton iterations (16 the aim), and no
bench's chain of simulations one after another over 1.4 million, because the iterations
are exact across machines while the minutes are not. The work of c73fe5c took 18,270,212
in its clean-clone CI rehearsal, against 19,528,018 for ee1b676, 20,361,301 for da557a4 and
25,495,543 in the CI run of 156b853, so the budget is still not met (signoff/pending,
ci_time). Since ee1b676 the comparator deck takes 0.09 ns steps only in windows through
its edges (372,754 fewer), the phases deck 0.25 ns steps only while ph2 is low and around
the rising clock edge (215,322 fewer), the offset deck ten cycles (258,410 fewer) and the
chopped offset deck twelve (307,430 fewer here, 37,159 on the drawn core, and 66,731 in the
model bench's characterisation, which runs both decks). The table gives the transient
iterations and ngspice's core-minutes by bench in that rehearsal (`python3
scripts/bench_minutes.py build/signoff/modulator build/signoff/integrator1
build/signoff/loop build/signoff/chop`), fault reruns folded into their bench.

| Bench | 156b853 | da557a4 | ee1b676 | c73fe5c | Core-minutes, c73fe5c |
|---|---|---|---|---|---|
| model (characterisation, model runs, three agreement decks a corner, the deck at +0.25 being the density deck) | 9,032,244 | 7,902,435 | 7,902,435 | 7,835,704 | 185.1 |
| modulator_dc | 1,891,840 | | | | now the model bench's deck at +0.25 |
| integrator1 injection (extracted, four start cycles) | 2,091,324 | 1,835,425 | 1,835,425 | 1,835,425 | 53.5 |
| offset_chop (30 samples and four corners) | 2,174,376 | 2,174,376 | 2,174,376 | 1,866,946 | 37.5 |
| startup (56 cycles) | 1,385,380 | 1,247,554 | 1,247,554 | 1,247,554 | 39.2 |
| modulator_chop (chop) | 971,664 | 971,664 | 971,664 | 971,664 | 22.1 |
| offset | 903,351 | 903,351 | 903,351 | 644,941 | 11.0 |
| test_count, with the known-count counter from ee1b676 | 866,468 | 866,468 | 871,085 | 871,085 | 19.6 |
| comparator (ten cycles, loop) | 1,033,685 | 863,201 | 863,201 | 490,447 | 4.9 |
| sampling_instant (loop) | 745,593 | 745,593 | 745,593 | 745,593 | 18.2 |
| counter_cosim | | 693,681 | | | now inside test_count |
| phases, both configurations (cycles 3 to 5) | 594,716 | 452,226 | 452,226 | 236,904 | 14.7 |
| chop_settle (chop, 60 cycles) | 534,596 | 385,328 | 385,328 | 385,328 | 11.7 |
| slope, both configurations, with the slope-driver fault's one rerun (0.25 ns from ee1b676) | 386,299 | 290,979 | 146,760 | 146,760 | 3.7 |
| chop_divider (chop, 62 cycles) | 407,768 | 277,685 | 277,685 | 277,685 | 1.8 |
| offset_chop on the drawn core | 262,693 | 262,693 | 262,693 | 225,534 | 7.9 |
| integrator1_gain (loop, 12 cycles), with the chop fault's one rerun | 812,152 | 259,999 | 259,999 | 259,999 | 4.7 |
| integrator2_gain (loop, 12 cycles), with the Cs2 fault's one rerun | 707,713 | 228,643 | 228,643 | 228,643 | 3.4 |
| AC decks, flows and Icarus benches | | 0 | 0 | 0 | 13.8 |
| total | 25,495,543 | 20,361,301 | 19,528,018 | 18,270,212 | 453.0 |

In the CI run of 156b853 counter_cosim is inside "the rest" (693,681 with the AC decks).

The model bench's lanes took the same iterations in the rehearsals of da557a4 and
ee1b676 (transient iterations, and ngspice's seconds with eight simulations on the machine
in the rehearsal of da557a4). In the rehearsal of c73fe5c the second lanes took the same
and the first lanes 1,119,792, 920,991, 1,021,346 and 1,148,954 at tt, ss_hot, ss_cold and
ff_cold (characterisation 609,102, 600,777, 597,854 and 618,121), the offset decks being
shorter:

| Corner | First lane: characterisation, model, +0.05 | Second lane: +0.25, -0.45 |
|---|---|---|
| tt | 1,136,419 (625,729; 1,976 s, 55 s, 1,606 s) | 971,773 (1,686 s, 1,548 s) |
| ss_hot | 937,052 (616,838; 2,094 s, 55 s, 1,043 s) | 711,889 (1,416 s, 1,111 s) |
| ss_cold | 1,037,665 (614,173; 2,191 s, 107 s, 1,446 s) | 831,958 (1,559 s, 1,324 s) |
| ff_cold | 1,166,678 (635,845; 2,088 s, 64 s, 1,700 s) | 1,109,001 (2,091 s, 1,807 s) |

Every lane is under the 1.4 million cap. The characterisation takes 614,173 to 635,845
iterations a corner, of it the injection deck with four start cycles 414,460 to 435,800.

The rehearsal of c73fe5c was `bash .ci/run` on a clean clone beside ../shared on
2026-12-26 from 00:54 to 01:57 UTC, with HOME empty, CI=true and nothing else running on 8
cores (8 x AMD EPYC). The trapezoidal density deck alone at tt took 300.6 s of ngspice time
(237,376 iterations, 160 ones) just before it, and 246.2 s two hours earlier. It ended with
exit 0 after 3,770 s: 463 tests passed, integrator1, loop and chop SIGNOFF PASS, modulator
SIGNOFF OPEN on offset_chop alone, every planted fault caught, 453.0 core-minutes of
ngspice, at most 8 ngspice processes at once (8 in 162 of 251 samples taken every 15 s).
The modulator's spec checks took 3,543 s on four slots and its faults 30 s, the drawn core's
2,380 s, the loop's 909 s (faults 62 s) and the chop configuration's 1,085 s, the last two
one after the other in the second side lane, which ended last with two simulations on the
machine for its last six minutes. On this machine the run is well inside CI's two hours.
Scaled by the density deck alone to the slowest machine seen (780.9 s there) it would take
about 9,800 s, past them, though the deck alone has been a rough guide to a loaded machine.

A second clean-clone run, of 53e2f87 (documents and signoff/pending changed since c73fe5c),
from 02:13 to 03:13 UTC the same night, ended with exit 0 after 3,597 s with every figure and
all 18,270,212 iterations the same, 435.2 core-minutes and at most 8 ngspice processes at once.

The rehearsal of ee1b676 was `bash .ci/run` on a clean clone beside ../shared on
2026-12-25 from 19:13 to 22:06 UTC, with HOME empty, CI=true and nothing else running on 8
cores. The trapezoidal density deck alone at tt took 780.9 s of ngspice time (237,376
iterations, 160 ones) just before it, the slowest yet on this machine. It ended with exit 0
after 10,335 s: 463 tests passed, integrator1, loop and chop SIGNOFF PASS, modulator SIGNOFF
OPEN on offset_chop alone, every planted fault caught (three in modulator, two in loop, one
in integrator1), 1,267.4 core-minutes of ngspice, at most 8 ngspice processes at once (8 in
498 of 687 samples taken every 15 s). That is 3,135 s over CI's two hours. The rehearsal of
da557a4 on the same machine, whose density deck then took 670.1 s alone, ended after 8,018 s
with 986.2 core-minutes.

Core-minutes and transient Newton iterations by bench in the CI run of 156b853
(`python3 scripts/bench_minutes.py build/signoff/modulator build/signoff/integrator1 build/signoff/loop`).
Core-minutes are ngspice's own elapsed times from the logs, so a wait in signoff's queue
does not count, and runs whose logs print none (the AC decks, the flows and Icarus) are
timed by their files. Each run holds one core, and fault reruns are folded into their bench.

| Bench | Runs | Core-minutes | Transient Newton iterations |
|---|---|---|---|
| model (characterisation, model runs, three Gear decks a corner) | 4 | 101.0 | 9,032,244 |
| integrator1 injection (extracted, KLU) | 4 | 28.5 | 2,091,324 |
| startup | 4 | 22.0 | 1,385,380 |
| offset_chop (30 samples and four corners) | 34 | 21.6 | 2,174,376 |
| modulator_dc | 4 | 15.1 | 1,891,840 |
| sampling_instant (loop) | 4 | 10.4 | 745,593 |
| modulator_chop (tt and ss_cold), at the density deck's setting | 2 | 10.0 | 971,664 |
| integrator1_gain (loop), with the chop fault's reruns | 8 | 7.9 | 812,152 |
| offset | 30 | 7.6 | 903,351 |
| chop_settle | 4 | 7.6 | 534,596 |
| test_count | 4 | 7.5 | 866,468 |
| phases, both configurations | 16 | 12.4 | 594,716 |
| integrator2_gain (loop), with the Cs2 fault's reruns | 8 | 6.4 | 707,713 |
| comparator | 8 | 5.1 | 1,033,685 |
| slope, both configurations, with the slope-driver fault's reruns | 12 | 4.9 | 386,299 |
| offset_chop on the drawn core (integrator1) | 4 | 4.3 | 262,693 |
| decimator_flow, counter_flow (one thread each) | 2 | 3.4 | |
| chop_divider | 8 | 1.5 | 407,768 |
| counter_cosim, counter_bench, decimator_bench, ota1_ac (both), ota2_ac, bias_ac | 24 | 5.1 | 693,681 |
| total | 184 | 282.1 | 25,495,543 |

The model bench split a corner as follows (ngspice's seconds, transient iterations):

| Corner | Characterisation | of it, the injection deck | Model runs | Three agreement decks |
|---|---|---|---|---|
| tt | 489.7 s, 921,937 | 364.4 s, 489,651 | 26.5 s | 1,085.4 s, 1,488,557 |
| ss_hot | 511.4 s, 909,631 | 373.8 s, 486,619 | 26.5 s | 755.8 s, 1,002,537 |
| ss_cold | 530.8 s, 912,274 | 359.8 s, 471,131 | 22.5 s | 941.8 s, 1,236,802 |
| ff_cold | 526.3 s, 936,066 | 373.0 s, 495,600 | 24.7 s | 1,227.6 s, 1,624,440 |

The drawn core's configuration took its two job slots until its spec checks ended after
1,334 s, and the loop's configuration followed in the same slots (spec 524 s, the chop and
Cs2 faults 233 s). The modulator's spec checks took 2,218 s on six slots, followed by 48 s
of fault reruns. Eight simulations ran at once in 125 of the 154 samples taken every 15 s,
from 75 s to 2,104 s into the run, and never more.

CI's budget is 2,700 s on the machine on which the trapezoidal density deck alone at tt
takes 198.9 s, scaled by that deck. On this machine the deck's own time moves more than
CI's does. Alone, it took 117.3 s just before this run and 172.1 s just after it, which
scale the run's 2,310 s to about 3,920 and 2,670 s; with six of the post-layout sweep's
simulations beside it, a quarter of an hour earlier, it took 162.4 s. Eight copies of it at once, just after the single run that followed CI, took 145.5 to 161.1 s each (153.3 s on average), which scales the run to about 3,000 s. The
three runs of the same work on this machine took 2,866, 2,457 and 2,310 s of wall time,
while the deck alone took between 99.8 and 219.1 s. So the deck alone does not tell this
machine's speed under eight simulations, the budget is not shown met, and it stays open in
signoff/pending.

Against the CI run of a18357f the work is the same to 0.1 % in iterations. The redrawn
first integrator added nothing that CI runs, and the minutes are lower because the machine
was faster.

On a slower machine (8 x Xeon at 2.0 GHz, 2026-12-24), `bash .ci/run` on a clean clone of
df16346 (the same circuits and decks, with the start-up bench's time-out raised from 20 to 45
minutes; HOME empty, CI=true, 8 cores) exited 0 in 9,260 s, past CI's 7,200 s, with the same
25,495,543 transient iterations and 1,177.2 core-minutes of ngspice's own time. There the
trapezoidal density deck alone at tt took 522.0 s, which scales the 2,700 s budget to 7,086 s,
so CI ran at 1.31 times its scaled budget. integrator1 SIGNOFF PASS (spec 6,242 s on two
slots), loop SIGNOFF PASS (spec 1,931 s, faults 716 s), modulator SIGNOFF OPEN on offset_chop
alone (spec 9,044 s on six slots, faults 114 s), 432 tests passed, every figure equal to the
run above, at most 8 simulations at once (8 in 532 of 616 samples). The model bench's chain
took 6,877, 5,528, 6,432 and 7,569 s at tt, ss_hot, ss_cold and ff_cold (characterisation
1,923 to 2,077 s, the agreement decks 3,508 to 5,399 s), and each start-up run's transient 1,467 to
1,569 s, over the former 20-minute time-out. Its largest benches in core-minutes: model
434.0, the extracted injection 144.3, startup 100.6, modulator_dc 76.3, offset_chop 71.5,
sampling_instant 40.2, test_count 38.9, modulator_chop 36.2, chop_settle 32.5. On such a
machine CI lands only once the model bench's chain is split and its work is about a
quarter smaller (signoff/pending, ci_time).

A second clean-clone run on the same machine, of dc278d7 (the same circuits and decks;
HOME empty, CI=true, 8 cores) in the evening of 2026-12-24, exited 0 in 8,863 s, again
past 7,200 s, with the same 25,495,543 transient iterations and 1,132.2 core-minutes:
integrator1 SIGNOFF PASS (spec 5,816 s on two slots), loop SIGNOFF PASS (spec 1,980 s,
faults 740 s), modulator SIGNOFF OPEN on offset_chop alone (spec 8,654 s on six slots,
faults 111 s), 432 tests passed, every figure equal to the run above, at most 8 simulations
at once (8 in 508 of 590 samples). The trapezoidal density deck alone at tt had taken
387.6 s about an hour and a quarter before, which scales the budget to 5,262 s, yet the run
took only 4 % less than the afternoon's. The model bench's chain took 6,753, 5,371, 6,231 and 7,450 s at tt, ss_hot,
ss_cold and ff_cold (characterisation 2,145 to 2,264 s, the agreement decks 3,138 to
5,135 s), starting 1,060 to 1,148 s into the run, so at ff_cold it alone ran past CI's
limit.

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
| `make density` | builds the ones counter, the sinc3 decimator and the drawn core, and runs the whole modulator (its first integrator and ota1 from their schematics, the regression setting) at +0.25 of full scale at the typical corner, through density/modulator_density.toml, printing the ones density, the power, the counter's and the decimator's cross-checks, the density of the decimator's last valid word and the latch holds; it exits 0 when the density, power, counter and decimator rows are met (the latch holds are printed, not judged). In CI the same deck runs inside the model bench as the agreement's input at +0.25, with the drawn ota1 (159 ones at tt there, in a design run, against 160 here in the CI run of 156b853) |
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
