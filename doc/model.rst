Behavioural model
=================

The SNDR of the modulator is judged on a real-number SystemVerilog model
(model/modulator.sv) that runs in Icarus, because a transient of the circuit long
enough for a spectrum (65,536 cycles) would take days. The model takes one step a
clock period and walks through the period in the order the circuit does:

1. ph1: Cs1 takes the input with its kT/C noise (the sampling and the vcmi hold
   capacitor), plus the charge that S1 leaves as its gate ramps down.
2. ph1d: Cs2 takes the first integrator's output.
3. ph2: the first integrator moves by a1 times the sampled input less the DAC level,
   with ota1's leakage (finite gain and feedback factor), slew then linear settling over
   the corner's ph2 length, ota1's input noise, and clipping of each output side about
   vocm. The second integrator moves by Cs2/Cint2 times the first integrator's output
   less Cd2/Cint2 times the DAC level, with ota2's leakage and clipping.
4. strobe: the comparator decides with its offset and hysteresis.

Both integrators delay by half a period, as in the circuit, so with a1 = 0.25,
a2 = 0.5 and b2 = 0.25 the noise transfer function is (1 - z^-1)^2. Each effect has its
own switch in the parameter file, and every switch off (or ``+ideal``) gives the
quantisation-only loop.

S1 injection
------------

In its erf form the error of one sample is the Sheu-Hu channel term for the corner's
V_TE(V_in) = V_T0 + g (sqrt(Phi_B + V_in) - sqrt(Phi_B)), beta, C_G and U, with Cs1 as
the load, plus the overlap term -(C_ov / Cs1)(V_in + V_TE - V_L). On the measured
parameters the erf form gives 0.8 to 26 uV of deviation over the four corners, while
the injection bench's transients give 11 to 43 uV. So the model takes the measured
curve instead and interpolates linearly between its points. The characterisation runs
the injection deck (benches/injection.sp) itself, on the run's own netlist at the
corner, and keeps the distance of each sampled input from the best-fit line, so the
linear part, which only scales the signal, is left out. The two zero points of the
sequence are averaged into one. In CI that netlist holds the first integrator's
schematic with ota1 extracted, and in the post-layout sweep the drawn core. The
parameter file names the run.

ota1's white and flicker noise are .noise estimates. The white part enters each sample
as a seeded normal sequence with the density times (pi/2) beta f_u, and the flicker part
as ten first-order sections with corners from 1 Hz upwards in steps of four. Every
noise source has its own seed, derived from ``noise_seed``.

The model has a chop_en input, as the circuit does. With chop_en high a chop sign turns
over at every ph1, starting straight after reset, and ota1's offset and all of its noise
enter each ph2 multiplied by it, so they move to fs/2 as in the chopped ota1. What
chopping leaves is a fixed charge on Cint1 each period (``chop_residual_charge``). The
offset is taken whole from the offset deck with chop_en low at nominal devices, so at
nominal devices it is a few uV and the SNDR with chop_en high differs from the one with
chop_en low mainly through the flicker noise. The SNDR bench runs each of its three bins
again with chop_en high and prints the worst as sndr_chop_db and sfdr_chop_db.

Parameters
----------

benches/characterise.py measures every parameter at the corner of a sign-off run from
the same netlists as the other benches (ota1 extracted, the rest from schematics) and
writes model_CORNER.params, each value with a comment naming the deck it came from.

===============  ====================================================================
Deck             Parameters
===============  ====================================================================
sampling.sp      ph2 length, S1 fall rate U, ota1's closed-loop time constant (from
                 25 mV steps, turned into the OTA's own unity-gain frequency) and its
                 effective slew rate (from 0.3 V steps)
ota1_dc.sp       ota1 DC gain and output swing, from a sweep with its integrator load,
                 and its .noise estimates
ota2_dc.sp       ota2 DC gain and output swing
switch.sp        S1's V_T0, body factor, Phi_B and beta from the kit device, its gate and
                 overlap capacitances, the vcmi hold capacitor and the MIM unit
comparator.sp    offset and hysteresis, from slow ramps in both directions
offset.sp        ota1_offset, the first integrator's offset at zero input with chop_en
                 low, nominal devices
offset_chop.sp   chop_residual_charge, the residual with chop_en high times a1 Cint1
===============  ====================================================================

The swing is half the differential output where the incremental gain has dropped
20 dB below its middle value. The slew rate is an effective one, fitted so that the
model's slew-then-settle step takes as long from 30 to 70 % as the circuit's, because
the real output first kicks the wrong way through Cint1.

SNDR measurement
----------------

model/spectrum.py reads a bitstream file (a header line with the cycle count and the
sampling rate, then one bit a line) and fails on a missing header, a wrong count or any
other character. It takes a four-term Blackman-Harris window, sums the power of the
signal bin and four bins either side, and counts every other bin from bin 5 to the
10 kHz edge (256 bins at 65,536 points) as noise and distortion. SFDR is the signal
against the largest in-band spur. The SNDR benches (model in the regression, model_sndr in the
post-layout sweep) run a coherent -6 dBFS sine for 65,536 cycles after 1,024
settling cycles in each of three bins fixed by a rule, the odd bins nearest 1, 2 and
3.3 kHz (25, 51 and 85, that is 977, 1992 and 3320 Hz), so that the third harmonic of
each stays in band. Each bin is an odd number, so the record holds every phase of the
sine. The sndr and sfdr figures are the worst of the three. One bin alone would not do,
because the undithered loop's quantisation floor moves by about 3 dB between bins. The
quantisation-only loop gives 86.3, 83.4 and 84.7 dB of SNDR and 94.0, 90.6 and 89.5 dB
of SFDR at the three bins, so the 90 dB SFDR stretch cannot be met at bin 85 even by
the ideal loop.

The same bench passes each bin's bitstream through the sinc3 decimator's RTL at R = 64.
The model writes a second file with the 1,024 settling cycles ahead of the record, the
RTL takes it in Icarus (benches/decimate.sv), and benches/decimation.py checks every
valid word against the sinc3 convolution of its own bits and measures the last 1,024
words, whose first bit is the 897th of the settling cycles, with the same spectrum code at
40 kS/s. The tone keeps its bin, since 1,024 words of 64 bits span the record's length.
The bench prints each bin's decimated SNDR and SFDR and the loss, the bitstream's SNDR
minus the words', and the rows read the worst SNDR and the largest loss of the three
bins. Its droop figures at 10 kHz are computed from the sinc3 weights of each ratio.

Figures
-------

Design runs of model_sndr at every corner (``signoff sim``, up to eight simulations on
the machine), each characterisation with its own injection run, SNDR / SFDR in dB:

=============================  ===============  ===============  ===============  ===============
Tier, bin                      tt               ss_hot           ss_cold          ff_cold
=============================  ===============  ===============  ===============  ===============
regression, bin 25             81.0 / 90.5      79.8 / 88.7      82.1 / 92.2      80.4 / 88.5
regression, bin 51             81.2 / 89.2      80.0 / 89.0      81.9 / 93.8      81.0 / 86.9
regression, bin 85             80.6 / 86.7      79.0 / 86.1      81.7 / 87.9      78.7 / 82.3
post-layout, bin 25            81.5 / 90.7      81.5 / 89.5      82.3 / 91.2      80.4 / 87.1
post-layout, bin 51            80.7 / 89.3      80.7 / 90.5      81.5 / 89.7      80.5 / 85.0
post-layout, bin 85            79.1 / 83.5      80.1 / 87.4      80.2 / 85.0      78.6 / 81.6
=============================  ===============  ===============  ===============  ===============

The regression row takes signoff/modulator.toml (first integrator schematic, ota1
extracted) and the post-layout row postlayout/modulator_postlayout.toml (the drawn core
extracted). Bin 85 sets the worst SNDR at every corner. At ff_cold the figure is within
1 dB of the row and moves with the injection curve by a few tenths of a dB: with the
injection deck at 0.125 ns the regression's ff_cold curve moved by about 5 uV at
±0.2 V and the worst SNDR read 78.55 dB, and at 0.0625 ns and reltol 2.5e-5 78.95 dB
(design runs on the 28-cycle deck). Every setting tried kept it above 78 dB.

The agreement runs the whole transistor circuit and the model at three DC inputs over the
counter's window (32 settling and 256 counted cycles) and prints the largest difference of
the ones densities. In the regression the inputs are -0.45, +0.05 and +0.25 of full scale,
and the deck at +0.25 is the density deck itself, with the counter and the decimator
co-simulated and the supply and reference currents measured, so the same run gives the
density, power, count and decimator rows. The model bench runs its decks in two lanes
(benches/lanes.py). The first characterises the corner, runs the model and then the deck at
+0.05. The second starts with the bench, on a core token of its own from the pool that the
Makefile makes, and runs the deck at +0.25 and then the one at -0.45. Without a token by
the time the first lane is through its own deck, the first lane runs both after it. A
failed or hung deck fails the bench with its lane and deck named, since each deck stops at
the bench's own end less two minutes. In the post-layout sweep the inputs stay at -0.45,
+0.05 and +0.35, and each is a bench of its own (model_agreement with ``--input``),
because there a deck takes about an hour. A counted bit that lies within
10 % of vdd of the threshold is read both ways in the model bench, the density error
takes the worse reading, and agreement_unclear_bits counts such bits and is held at 0,
so that one such bit voids none of the corner's other rows. These inputs are no
simple fractions of full scale, where a second-order 1-bit loop falls into periodic
patterns and counts the same almost whatever its non-idealities. In the regression the
transistor runs integrate by Gear's rule at 5 ns steps, and in the post-layout sweep at
the sweep's setting (doc/postlayout.rst).
