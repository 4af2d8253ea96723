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
the injection bench's transients give 27 to 51 uV on the drawn core. Where a measured
curve of a corner is committed (model/injection/CORNER.txt), the model takes it instead
and interpolates linearly between its points. Those files are written by
scripts/injection_table.py from the injection bench on the extracted first integrator
and name the run they came from. They hold the distance of each sampled input from the
best-fit line, so the linear part, which only scales the signal, is left out.

ota1's white and flicker noise are .noise estimates. The white part enters each sample
as a seeded normal sequence with the density times (pi/2) beta f_u, and the flicker part
as ten first-order sections with corners from 1 Hz upwards in steps of four. Every
noise source has its own seed, derived from ``noise_seed``.

Parameters
----------

benches/characterise.py measures every parameter at the corner of a sign-off run from
the same netlists as the other benches (ota1 extracted, the rest from schematics) and
writes model_CORNER.params, each value with a comment naming the deck it came from.

=============  ====================================================================
Deck           Parameters
=============  ====================================================================
sampling.sp    ph2 length, S1 fall rate U, ota1's closed-loop time constant (from
               25 mV steps, turned into the OTA's own unity-gain frequency) and its
               effective slew rate (from 0.3 V steps)
ota1_dc.sp     ota1 DC gain and output swing, from a sweep with its integrator load,
               and its .noise estimates
ota2_dc.sp     ota2 DC gain and output swing
switch.sp      S1's V_T0, body factor, Phi_B and beta from the kit device, its gate and
               overlap capacitances, the vcmi hold capacitor and the MIM unit
comparator.sp  offset and hysteresis, from slow ramps in both directions
=============  ====================================================================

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
against the largest in-band spur. The model_sndr bench runs a coherent -6 dBFS sine in
bin 35 (1367 Hz) for 65,536 cycles after 1,024 settling cycles. Bin 35 was chosen from
a scan of bins 9 to 85 on the ideal loop, where the SFDR ranged from 86.2 to 96.0 dB
with idle tones; it gave 94.6 dB and keeps the 3rd, 5th and 7th harmonics in band.

Figures
-------

From the CI run of commit 21b43b3 (model_sndr, with the measured injection curves of
the stacked S1 layout); the erf form gave 81.1, 80.7, 81.1 and 80.7 dB in design runs
before the curves were committed. The model times were taken with many simulations
sharing the machine.

=========  ========  =========  ==================  ==============
Corner     SNDR dB   SFDR dB    quantisation only   model time, s
=========  ========  =========  ==================  ==============
tt         81.5      91.9       86.2                11.2
ss_hot     79.1      86.0       86.2                13.0
ss_cold    81.7      90.4       86.2                25.4
ff_cold    80.1      87.2       86.2                22.9
=========  ========  =========  ==================  ==============

With the curves of the 0.2 um S1 (extracted injection runs of commit 0760a61), design
runs of model_sndr gave an SNDR of 79.4, 79.6, 82.0 and 80.8 dB and an SFDR of 86.3,
86.9, 90.8 and 88.3 dB at tt, ss_hot, ss_cold and ff_cold. The tt curve's largest point
grew from 16.0 to 23.2 uV, and the SFDR stretch is now met at ss_cold only.

With the erf form the largest spur where the SFDR stretch was missed was shaped
quantisation noise near the band edge (bins 226 to 254), and the 2nd, 3rd and 5th
harmonics lay 92 to 100 dB below the signal. The measured curves are piecewise linear
with their largest point at zero input, and they bring the SFDR down to 86.0 dB at
ss_hot. Which spur sets it there has not been read from the spectrum.

The model_agreement bench runs the whole transistor circuit and the model at -0.5, 0
and +0.5 of full scale over the counter's window (32 settling and 256 counted cycles)
and prints the largest difference of the ones densities. The transistor runs take 5 ns
steps. An early version of the fixture (chgtol at 1e-12, 5 ns steps) counted 68, 128 and
187 ones at tt against the model's 64, 128 and 192, a numerical loss of the input (see
the failure notes, under Whole circuit). With the fixture as it is, 288-cycle design
runs at tt count 64 and 192 ones at -0.5 and +0.5 of full scale with 3 ns steps, and 62
and 194 with 5 ns.
