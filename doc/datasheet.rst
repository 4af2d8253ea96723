highlinear-deltasigma datasheet
===============================

highlinear-deltasigma is a second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator for SKY130. It samples at 2.56 MHz from a 1.8 V supply and is
specified for 78 dB SNDR over a 10 kHz band. Its input switches are nfet_01v8_lvt
devices with slope-controlled gate drivers, which keep signal-dependent charge
injection low without bottom-plate sampling.

Every figure on this page is from the schematic (junction areas and estimated wire
loads) unless it says extracted or model, and names the run that made it. The performance
table comes from the CI run of ``bash .ci/run`` on a clean clone of commit c4be02f on
2026-12-22, which gave every figure of the runs of a967073, b8d702e and a2eeb45 again
apart from the density deck's (now by Gear's rule), and the other tables from earlier
runs as they say. Figures of the drawn first integrator in the whole
circuit come from the post-layout sweep on commit 855bff2 (doc/postlayout.rst) and say so;
its second whole run, on 27c7ef5 with the same circuits and benches, gave every one of them
again and ended SIGNOFF PASS.
In the modulator's configuration ota1 is extracted in the benches that list it first
(model_agreement, model_sndr and the characterisation behind them) and in ota1_ac, while
the whole-circuit deck benches (modulator_dc, test_count, startup, phases) and the injection,
offset and slope decks take the first integrator's schematic with the schematic ota1 inside
it. signoff/integrator1.toml simulates ota1 and the first integrator extracted. Noise
figures are ``.noise`` estimates, because ngspice has no periodic noise analysis.

Pins
----

======== ========= ==================================================================
Pin      Direction Function
======== ========= ==================================================================
vdd      supply    1.62 to 1.98 V
vss      supply    ground
inp, inn input     differential input, ±0.6 V full scale around vcm
vrefp    input     0.75 V reference
vrefn    input     0.15 V reference
vcm      input     0.45 V, input common mode and reference midpoint
clk      input     2.56 MHz clock, 50 % duty
test     input     high: first integrator samples vcm, inputs left unloaded
bit      output    bitstream, high for a one
======== ========= ==================================================================

The ones density is (1 + x)/2 for an input of x times full scale. In production test
the test pin is asserted and the ones counter (rtl/ones_counter.sv) adds 256 bits after
32 settling cycles; the untrimmed count is 128 ± 3.

Operating conditions
--------------------

============================ =================================
Supply                       1.62 to 1.98 V
Temperature                  -40 to 85 C
Clock                        2.56 MHz (390.625 ns)
Input full scale             ±0.6 V differential
Source impedance (benches)   100 ohm per input, 50 ohm on clock and references
============================ =================================

Performance
-----------

=================================== ============ ========= ========= ========= =========
Figure (limit)                      Bench        tt        ss_hot    ss_cold   ff_cold
=================================== ============ ========= ========= ========= =========
Ones density at +0.25 FS            modulator_dc 0.621     0.621     0.625     0.625
(0.610 to 0.640), CI
Counter minus bitstream ones, CI    modulator_dc 0         0         0         0
Power (at most 1.3 mW at tt), CI    modulator_dc 0.619 mW
Test-mode count (125 to 131), CI    test_count   128       128       128       128
Start-up settling (at most 20 us),  startup      9.38 us   12.1 us   10.9 us   9.77 us
CI
Injection deviation (at most        injection    11.6 uV   17.0 uV   11.5 uV   30.0 uV
50 uV), CI
Injection deviation, extracted, CI  injection    23.2 uV   31.0 uV   13.5 uV   45.2 uV
S1 gates apart when S2 opens        injection    0.117 mV  0.063 mV  0.177 mV  0.187 mV
(at most 1 mV), CI
S1 fall rates apart (at most 5 %),  slope        0.001 %   0 %       0 %       0.003 %
CI
Offset, abs(mean) + 3 sigma (at     offset       2.78 mV
most 10 mV), 30 samples, CI
SNDR at -6 dBFS (at least 78 dB),   model_sndr   79.4 dB   79.6 dB   82.0 dB   80.8 dB
model, CI
SFDR at -6 dBFS (stretch 90 dB),    model_sndr   86.3 dB   86.9 dB   90.8 dB   88.3 dB
model, CI
Model against transistors (at most  model_agree- 0.0039    0.0039    0.0117    0.0078
0.012), CI                          ment
=================================== ============ ========= ========= ========= =========

The power row holds at tt. The model agreement is compared at -0.45, +0.05 and +0.35 of
full scale and is met at every corner, with the bit taken 10 ns before each rising clock
edge, at the end of the ph2 in which the DAC applies it. The density, test-mode and
agreement decks take 5 ns steps, reltol 2e-3 and bypass, the density deck by Gear's rule,
which the convergence study (doc/convergence.rst) shows are not converged: at +0.35 of
full scale at tt the first integrator takes 0.81 % of full scale more than with 0.25 ns
steps and reltol 1e-4 (trapezoidal rule), and in the CI run of c4be02f the comparator's
latch is disturbed in 0 to 3 of 256 counted holds of the density deck and 1 to 11 of the
test-mode deck, so those counts can move by a count or two at the next tighter step
(README, Both tiers). On the drawn first
integrator at the converged setting (post-layout sweep, commit 855bff2, extracted) the
density deck counted 160 ones at every corner, the test mode 127, 127, 127 and 126, the
agreement within 0.0039 of the model at every corner and input, with no latch hold
disturbed, the power at tt was 0.632 mW, and the start-up settled in 7.42, 14.45, 11.72 and 7.42 us at tt, ss_hot, ss_cold and ff_cold
(doc/postlayout.rst). From a 1 us supply
ramp the bias and both output common modes settle within 9.38 us at tt and 12.1 us at the
slowest corner, ss_hot. S1 is 32/0.2 um. On the extracted first
integrator the S1 gates carry about 28 fF of wiring each and fall more slowly than on
the schematic, taking 113 ns from the start of the fall to s1off at ss_hot (design
run). The two switches are stacked so that no plate track of one crosses the gate of
the other, and the output deviates by 13 to 45 uV at the four corners. The SNDR
figures use the measured injection curve of the drawn core at each corner. The
quantisation-only SNDR of the model is 86.2 dB.

The injection error at each point of the injection bench on the extracted first
integrator is plotted below. It is drawn by ``make plots`` (scripts/plot_injection.py)
from the injection waveforms of a sign-off run of signoff/integrator1.toml.

.. image:: injection_deviation.png

Blocks
------

================================= ========= ========= ========= =========
ota1 with its integrator load     tt        ss_hot    ss_cold   ff_cold
================================= ========= ========= ========= =========
DC gain (at least 60 dB)          75.2 dB   74.8 dB   77.0 dB   74.4 dB
Phase margin, integration phase   76.3      78.2      75.6      72.8
Phase margin, hold phase          69.7      72.0      68.7      65.5
(at least 60, worse phase)
CM loop phase margin (at least    92.0      93.0      97.5      91.2
45)
Loop crossover, integration       37.6 MHz  30.9 MHz  42.0 MHz  48.4 MHz
Tail V_SD over V_DSAT             3.31      2.52      1.76      4.34
Supply current                    203 uA    201 uA    199 uA    203 uA
Flicker, 1 Hz to 10 kHz (.noise   5.6e-11   6.3e-11   4.3e-11   4.5e-11
estimate, V^2)
White density (.noise estimate)   12.9 nV/  14.9 nV/  10.2 nV/  10.4 nV/
                                  rtHz      rtHz      rtHz      rtHz
================================= ========= ========= ========= =========

================================= ========= ========= ========= =========
ota2 with its integrator load     tt        ss_hot    ss_cold   ff_cold
================================= ========= ========= ========= =========
DC gain                           72.1 dB   71.6 dB   73.3 dB   71.5 dB
Phase margin, worse phase (at     74.6      76.1      74.0      71.8
least 45)
CM loop phase margin (at least    87.3      89.5      91.9      85.4
45)
Supply current                    93 uA     92 uA     91 uA     93 uA
================================= ========= ========= ========= =========

All from the ota1_ac and ota2_ac benches of the CI run of de47b37 in
signoff/modulator.toml, ota1 extracted and ota2 schematic. The flicker estimate of
ota1 is about twice the 3e-11 V^2 budget line of the plan, and the white figure is
the input-referred density alone, without the noise folding of the sampled circuit.
The bootstrapped switch keeps at least 1.50 V of gate drive and at most 263 ohm of
on-resistance from 0.15 to 1.25 V at ss_cold. That figure is from ``signoff sim
signoff/modulator.toml switch_sweep --corner ss_cold``, because the sweep has no row
and CI does not run it.


Behavioural model
-----------------

The SNDR rows are judged on the behavioural model with the parameters that the
model_sndr bench measures at each corner (doc/model.rst). Its curves below are drawn
by the generators of ``make plots`` from the CI run of de47b37: the spectrum of the
worst corner (tt) and the SNDR against level with each corner's parameters.

.. image:: model_spectrum_6dbfs.png

.. image:: model_sndr_vs_level.png

The ones density against a DC input, from the model over the counter's window and
from the transistors (model_agreement at -0.45, +0.05 and +0.35 of full scale and
modulator_dc at +0.25), is below, from the CI run of a967073 at every corner (drawn
by scripts/plot_density.py from that run's folders).

.. image:: ones_density_vs_dc.png

ota1's loop gain in both phases at the four corners, on the extracted layout (ota1_ac
bench of signoff/integrator1.toml in the CI run of de47b37):

.. image:: ota1_loop_gain.png

Ones counter
------------

The counter (rtl/ones_counter.sv, 101 cells and 1,075 um^2 after synthesis) goes
through the kit's stock OpenROAD flow on sky130hd at the 390.625 ns clock, with its
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners and a 5 % derate. These
are the nearest views the kit ships to 1.62 V at 85 C and 1.98 V at -40 C. A design
run (``signoff sim signoff/modulator.toml counter_flow``) gave no routing violation,
309.065 ns of setup slack and 0.165 ns of hold slack. The self-checking bench feeds
the counter from the model's bitstream at -0.5, 0, +0.25 and +0.9 of full scale with
restarts and resets, and the reset test finds no unknown output.

Timing at tt
------------

=========================================== ========== ==========
Interval, phases bench                      1.62 V     1.98 V
=========================================== ========== ==========
rising edge to ph2 rising                   101.6 ns   86.3 ns
T_track, ph1 rising to ph1 falling          40.5 ns    30.4 ns
ph1 fall to s1off                           37.2 ns    42.5 ns
ph2 width                                   290 ns     305 ns
shorter gap between phases                  11.1 ns    6.1 ns
=========================================== ========== ==========

Every phase is timed from the rising clock edge (doc/support_blocks.rst). The figures
are from the phases bench in the CI run of de47b37, on the schematic. Over every corner and
both supply ends ph2 stays between 236 ns (ss_hot, 1.62 V) and 341 ns (ff_cold, 1.98 V),
and the shortest gap is 4.4 ns (ff_cold, 1.98 V). On the drawn first integrator, whose S1
gates fall more slowly, ph2 is 259.8 and 280.3 ns at tt and between 192.7 ns (ss_hot,
1.62 V) and 325.9 ns (ff_cold, 1.98 V) over the corners, with the shortest gap 4.5 ns
(ff_cold, 1.98 V), extracted, in the post-layout sweep on commit 855bff2
(doc/postlayout.rst).

Power at tt
-----------

=========================================== ==========
Block, from its own testbench (schematic)    Current
=========================================== ==========
ota1, with its 10 uA bias input             198 uA
ota2, with its 10 uA bias input             93 uA
bias, own supply pin (with the 10 uA idrv)  40 uA
clock generator with its phase loads        13 uA
comparator and DAC logic                    0.6 uA
whole modulator, modulator_dc at tt         336 uA, 0.605 mW
=========================================== ==========

The whole-modulator figure is the mean over the 256 counted cycles of the CI run,
with the reference inputs (about 1 uW) included. The block figures are from the OTA
benches of the same run and from the bias and clock testbenches of the design notes.

