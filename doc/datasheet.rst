highlinear-deltasigma datasheet
===============================

highlinear-deltasigma is a second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator for SKY130. It samples at 2.56 MHz from a 1.8 V supply and is
specified for 78 dB SNDR over a 10 kHz band. Its input switches are nfet_01v8_lvt
devices with slope-controlled gate drivers, which keep signal-dependent charge
injection low without bottom-plate sampling.

Every figure on this page is from the schematic (junction areas and estimated wire
loads) unless it says extracted or model, and names the run that made it. The performance
table, the decimator's and the chop mode's figures come from the CI run of ``bash .ci/run``
on a clean clone of commit 156b853 on 2026-12-24, but for the density, count and power rows, which the model
bench's density deck now gives with the drawn ota1 inside the first integrator's schematic, from a clean-clone
CI rehearsal of commit b6818be on 2026-12-25 (README, Cost), and for the injection, SNDR and SFDR rows,
which the injection deck's four start cycles moved, from the clean-clone CI rehearsal of commit da557a4 on
2026-12-25 (README, Cost), as those rows say. Figures of the drawn first integrator in the whole circuit come from the
post-layout sweep on the same commit (doc/postlayout.rst), its SNDR from the sweep's
model_sndr, and say so. In the modulator's configuration ota1 is
extracted in the model bench, which lists it first (its characterisation, injection run
and agreement decks), and in ota1_ac, while the whole-circuit deck benches
(test_count, startup, phases, sampling_instant, and modulator_dc in the run of 156b853) and
the offset, slope and gain decks take the first integrator's schematic with the schematic ota1
inside it.
signoff/integrator1.toml simulates ota1 and the first integrator extracted. Noise figures
are ``.noise`` estimates, because ngspice has no periodic noise analysis.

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
chop_en  input     high: ota1 chopped at half the clock rate; low: not chopped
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
Ones density at +0.25 FS            model        0.621     0.625     0.629     0.633
(0.610 to 0.640), ota1
extracted, CI rehearsal of b6818be
Counter minus bitstream ones, CI    model        0         0         0         0
rehearsal of b6818be
Power (at most 1.3 mW at tt), CI    model        0.619 mW
rehearsal of b6818be
Test-mode count (125 to 131), CI    test_count   128       128       128       128
Start-up settling (at most 20 us),  startup      7.42 us   12.5 us   12.1 us   6.64 us
CI
Injection deviation (at most        model        12.6 uV   18.2 uV   12.6 uV   31.4 uV
50 uV), ota1 extracted, CI
rehearsal of da557a4
Injection deviation, extracted, CI  injection    16.4 uV   9.2 uV    6.3 uV    34.6 uV
rehearsal of da557a4
S1 gates apart when S2 opens        model        0.117 mV  0.063 mV  0.177 mV  0.187 mV
(at most 1 mV), CI
S1 fall rates apart (at most 5 %),  slope        0.001 %   0 %       0.002 %   0 %
CI
Sampled Cs1 residual in the         sampling_    3.36 uV   1.97 uV   1.12 uV   9.23 uV
running loop (at most 50 uV), CI    instant
Offset, abs(mean) + 3 sigma (at     offset       2.49 mV
most 10 mV), 30 samples, CI
SNDR at -6 dBFS (at least 78 dB),   model        80.1 dB   80.0 dB   81.0 dB   78.2 dB
model, CI rehearsal of da557a4
SFDR at -6 dBFS (stretch 90 dB),    model        85.7 dB   87.4 dB   87.6 dB   80.7 dB
model, CI rehearsal of da557a4
SNDR, model on the drawn core       model_sndr   79.3 dB   80.2 dB   81.7 dB   78.4 dB
(post-layout sweep)
Model against transistors (at most  model        0.0078    0.0078    0.0039    0.0039
0.012), CI
First integrator's a1 and b1        integrator1_ 0.2477    0.2479    0.2482    0.2470
(0.245 to 0.255), CI                gain         0.2500    0.2500    0.2500    0.2500
Second integrator's a2 (0.49 to     integrator2_ 0.4999    0.4998    0.4998    0.5000
0.51) and b2 (0.245 to 0.255), CI   gain         0.2496    0.2496    0.2497    0.2496
=================================== ============ ========= ========= ========= =========

The density deck counted 160, 158, 159 and 160 ones with the static chop divider and
chop_en low, against 160, 159, 160 and 161 with the ratioed divider and 159, 160, 159 and 160
before the choppers, within the regression setting's error of a count or two. The start-up deck runs at 2 ns, reltol 2e-4, chgtol 1e-16 and no
bypass, which stays within 0.79 mV of a 0.25 ns, reltol 1e-5 reference on both output
common modes from 2.3 to 19.9 us at every corner and reads the reference's own start-up
times (design runs, doc/failures.rst). At the earlier 2 ns and reltol 2e-3 it read 19.5 us
at ff_cold, three times the circuit's figure, on numerical scatter.

The power row holds at tt. The model agreement is compared at -0.45, +0.05 and +0.25 of
full scale and is met at every corner, with the bit taken 10 ns before each rising clock
edge, at the end of the ph2 in which the DAC applies it. The density, test-mode and
agreement decks take 5 ns steps, reltol 2e-3 and bypass, the density and agreement decks
by Gear's rule, which the convergence study (doc/convergence.rst) shows are not
converged, so those counts can move by a count or two at the next tighter step. On the
drawn first integrator at the converged setting (post-layout sweep, commit 156b853,
extracted) the density deck counted 160, 160, 159 and 160 ones, the test mode 128 at every
corner, the agreement within 0.0078 of the model at -0.45 and +0.05 of full scale (+0.35
was not run on this drawing), with no latch hold disturbed, the power at tt was 0.632 mW,
and the start-up settled in 7.81, 14.45, 11.72 and 6.64 us at tt, ss_hot, ss_cold and
ff_cold (doc/postlayout.rst). From a
1 us supply ramp the bias and both output common modes settle within 7.42 us at tt and
12.5 us at the slowest corner, ss_hot (startup, in the same CI run as the table above). S1 is 32/0.2 um. On the extracted first
integrator the S1 gates carry about 28 fF of wiring each and fall more slowly than on
the schematic, taking 113 ns from the start of the fall to s1off at ss_hot. The two
switches are stacked so that no plate track of one crosses the gate of the other, and
the output deviates by 6.3 to 34.6 uV at the four corners, extracted (CI rehearsal of da557a4). Every injection point,
zero included, is measured after the start-up cycles, and zero is approached from both
signs. The SNDR figures use the injection curve that the characterisation measures at
each corner on its own netlist, and are the worst of three signal bins (25, 51 and 85 of
65,536). The quantisation-only SNDR of the model is 86.3, 83.4 and 84.7 dB at those bins.
In the running loop the charge on Cs1 also keeps a memory of the previous DAC decision,
24.8 to 118.0 uV at the four corners (sampling_instant, the same CI run), a linear
two-level term that a 1-bit
loop tolerates, and what is left after it is fitted is the residual above.

The injection error at each point of the injection bench on the extracted first
integrator is plotted below. It is drawn by ``make plots`` (scripts/plot_injection.py)
from the injection waveforms of signoff/integrator1.toml in the CI run of 156b853.

.. image:: injection_deviation.png

Blocks
------

================================= ========= ========= ========= =========
ota1 with its integrator load     tt        ss_hot    ss_cold   ff_cold
================================= ========= ========= ========= =========
Bias from the bias block          9.90 uA   5.50 uA   8.54 uA   19.99 uA
DC gain (at least 60 dB)          75.1 dB   71.9 dB   76.3 dB   78.0 dB
Phase margin, integration phase   76.3      77.2      75.2      74.8
Phase margin, hold phase          69.6      70.3      68.1      68.2
(at least 60, worse phase)
CM loop phase margin (at least    92.0      90.5      95.4      93.0
45)
Loop crossover, integration       37.2 MHz  17.9 MHz  36.5 MHz  86.0 MHz
Tail V_SD over V_DSAT             3.33      3.51      1.94      2.99
Supply current                    201 uA    112 uA    171 uA    405 uA
Flicker, 1 Hz to 10 kHz (.noise   5.7e-11   7.7e-11   4.5e-11   3.9e-11
estimate, V^2)
White density (.noise estimate)   13.0 nV/  20.7 nV/  11.0 nV/  7.8 nV/
                                  rtHz      rtHz      rtHz      rtHz
================================= ========= ========= ========= =========

================================= ========= ========= ========= =========
ota2 with its integrator load     tt        ss_hot    ss_cold   ff_cold
================================= ========= ========= ========= =========
Bias from the bias block          9.91 uA   5.50 uA   8.54 uA   19.99 uA
DC gain                           72.1 dB   70.0 dB   72.9 dB   73.6 dB
Phase margin, worse phase (at     74.6      75.7      73.8      72.9
least 45)
CM loop phase margin (at least    87.3      86.6      90.9      87.9
45)
Supply current                    92 uA     51 uA     78 uA     186 uA
================================= ========= ========= ========= =========

Both amplifiers take their bias from a bias block at the corner in their benches
(benches/bias_fixture.spice), as in the modulator, so their currents follow the
block's beta multiplier: about half of tt at ss_hot and twice at ff_cold. The figures
are from the ota1_ac and ota2_ac benches as ``signoff sim`` design runs of 6517d05
(ota1 extracted in both configurations, ota2 schematic), the same benches as in the
CI run of 3c3d863. The flicker estimate of ota1 is about twice the 3e-11 V^2 line of the
noise budget at tt, and the white figure is the input-referred density alone,
without the noise folding of the sampled circuit.
The bootstrapped switch keeps at least 1.50 V of gate drive and at most 263 ohm of
on-resistance from 0.15 to 1.25 V at ss_cold. That figure is from ``signoff sim
signoff/modulator.toml switch_sweep --corner ss_cold``, because the sweep has no row
and CI does not run it.


Behavioural model
-----------------

The SNDR rows are judged on the behavioural model with the parameters that the
model bench measures at each corner (doc/model.rst). Its curves below are drawn
by the generators of ``make plots``: the spectrum of the worst corner and bin (ff_cold, bin
85, 78.2 dB) from the CI run of 156b853, and the SNDR against level with each corner's
parameters from the CI run of de47b37.

.. image:: model_spectrum_6dbfs.png

.. image:: model_sndr_vs_level.png

The ones density against a DC input, from the model over the counter's window and
from the transistors (the agreement decks at -0.45, +0.05 and +0.35 of full scale and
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

sinc3 decimator
---------------

The sinc3 decimator (rtl/sinc3_decimator.sv) turns the bitstream into 22-bit words at
one of three output rates. It is a Hogenauer cascade of three integrators at the
modulator clock and three combs at the output rate, 22 bits wide at every ratio in
modulo arithmetic, so its output is the sum of the last 3R - 2 bits weighted by the
coefficients of (1 + z^-1 + ... + z^-(R-1))^3. All ones give R^3, so the ones density
is data / R^3.

======== ========= ==================================================================
Port     Direction Function
======== ========= ==================================================================
clk      input     modulator clock, the edge on which the counter samples the bit
rst_n    input     asynchronous reset, active low
bit_in   input     bitstream
ratio    input     2 bits: 0, 1 (after reset) and 2 select R = 32, 64 and 128; 3 holds
                   the output
data     output    22 bits, unsigned, 0 to R^3
valid    output    high for one clock cycle with each new word
======== ========= ==================================================================

===== ========== ============ ==================
ratio R          Output rate  Droop at 10 kHz
===== ========== ============ ==================
0     32         80 kS/s      -0.67 dB
1     64         40 kS/s      -2.74 dB
2     128        20 kS/s      -11.77 dB
===== ========== ============ ==================

The word that comes with valid at clock edge e covers the bits sampled at edges
e - 3R + 1 to e - 2. The ratio input is registered and takes effect at the next output
boundary, where the output counter restarts. The first two words after a reset, a ratio
change or leaving ratio 3 do not yet hold 3R - 2 bits that all follow the event, so valid
stays low for them and data holds its last word. At R = 128 the 10 kHz band reaches the output's Nyquist
frequency, so R = 64 is the ratio for the full band.

============================== ========= ========= ========= =========
Words at R = 64, model         tt        ss_hot    ss_cold   ff_cold
============================== ========= ========= ========= =========
SNDR, worst of three bins      80.7 dB   80.6 dB   82.0 dB   80.1 dB
(at least 78 dB)
Bitstream's SNDR minus the     -0.70 dB  -0.71 dB  -0.43 dB  -0.87 dB
words' (at most 0.5 dB)
Density of the last valid      0.6222    0.6224    0.6237    0.6240
word, density run (0.610 to
0.640), schematic
============================== ========= ========= ========= =========

The decimated SNDR is measured by the model bench on the model's -6 dBFS bitstream at each
corner's parameters: each bin's bits, with the settling cycles ahead of the record, go
through the RTL in Icarus at R = 64, every valid word is checked against the sinc3
convolution of its own bits, and the last 1,024 words are measured with the same
spectrum code over 10 kHz. The words read 0.4 to 1.1 dB better than the bitstream at
every corner and bin, so the loss is negative: the droop takes the shaped noise near
10 kHz down by up to 2.7 dB, and the signal at the three bins by 0.03 to 0.3 dB. In the
density deck the decimator runs in
Icarus beside the counter on the analog bitstream (modulator_dc), and each of its valid
words equals the sinc3 convolution of the analog bits at its own clock edges.

The decimator goes through the same stock OpenROAD flow as the counter (sky130hd, the
slow and fast Liberty corners, a 5 % derate, one thread) at the 390.625 ns clock: no
routing violation, 302.275 ns of setup slack and 0.115 ns of hold slack, 1,319 cells
(166 flip-flops, tap cells and buffers included) with 11,577 um^2 of cells in a
25,036 um^2 core. The self-checking bench (benches/decimator_bench.sh) checks 252, 268
and 260 valid words at R = 32, 64 and 128 against the direct convolution of their bits,
across random bitstreams, runs of ones and zeros, resets and ratio changes in mid-stream
and ratio 3, and finds no failure and no unknown output. These figures are from the CI
run named above. The spectrum of the words at the worst corner and bin is below, drawn by
``make plots`` (scripts/plot_decimated_spectrum.py) from the model bench's run folders of a
sign-off run.

.. image:: decimated_spectrum_r64.png

Chop mode
---------

With chop_en high, ota1 is chopped at half the clock rate. Three choppers inside its
cell swap the two sides together: one between its input pins and its input pair, one
between its fold nodes and the nfet cascodes' sources, and one between its pfet loads
and the pfet cascodes' sources. ota1's gain keeps its sign, while the offset and flicker
noise of its pair, sinks and loads reach the first integrator with a sign that turns
over every period. They move to fs/2, where the sinc3 decimator and the counter's
256-cycle window have zeros. No switch is in series with ota1's outputs or inside the
bootstrapped range. The input chopper's switches are 6/0.2 nfets at vcmi, the output
chopper's 6/0.2 nfets below 0.55 V, and the load chopper's 12/0.15 pfets about 0.35 V
under vdd.

The clock generator makes chop and chopb with a divide-by-two behind a register on
chop_en. The register takes chop_en when ph2 falls and passes it on while ph1 is high, so
chop_en may change at any time and the mode changes at the second ph1 after the ph2 fall
that took it. The divider's latches are static and unratioed, and chop changes 0.40 to
0.55 ns after ph1 rises, while the first integrator holds. With chop_en low the choppers
rest in the straight state. Capacitors on the divider's held nodes start it in the
straight state while the supply ramps (doc/support_blocks.rst).

The nfet cascodes, which sit between the fold chopper and the outputs, and the slope
drivers' starving devices are outside the choppers, so what is left of the first
integrator's offset with chop_en high is mainly theirs. The chopped offset row of 0.2 mV is
not met (signoff/pending).

================================ ============ ========= ========= ========= =========
Figure (limit), source           Bench        tt        ss_hot    ss_cold   ff_cold
================================ ============ ========= ========= ========= =========
ota1 phase margin, worst of both ota1_ac      66.4      67.7      64.6      63.9
chop states and phases (at least
60 deg), extracted
ota1 DC gain, worse chop state   ota1_ac      74.5 dB   71.3 dB   75.6 dB   77.4 dB
(at least 60 dB), extracted
Offset, abs(mean) + 3 sigma over offset       2.49 mV
30 samples, chop_en low
Residual, abs(mean) + 3 sigma    offset_chop  0.358 mV
over the same samples, chop_en
high (at most 0.2 mV), not met
Residual at nominal devices,     offset_chop  -0.4 uV   -0.2 uV   -0.3 uV   0.6 uV
chop_en high
Residual at nominal devices with model        -45.0 uV  -33.4 uV  -17.5 uV  -31.0 uV
the drawn ota1, chop_en high
Residual at nominal devices on   offset_chop  -29.6 uV  -40.8 uV  +1.0 uV   -35.7 uV
the drawn core (at most 50 uV),
extracted
Chop toggle errors at 1.62 and   chop_        0, 0      0, 0      0, 0      0, 0
1.98 V (0)                       divider
Ones density at +0.25 FS,        modulator_   0.625               0.621
chop_en high (0.610 to 0.640)    chop
Bands regained after chop_en     chop_settle  0.05 us   0.05 us   0.05 us   0.05 us
rises and falls (at most 20 us)
SNDR at -6 dBFS, chop_en low,    model        80.1 dB   80.0 dB   81.0 dB   78.2 dB
CI rehearsal of da557a4
SNDR at -6 dBFS, chop_en high    model        80.6 dB   80.2 dB   81.0 dB   79.8 dB
(at least 78 dB), CI rehearsal
of da557a4
SFDR at -6 dBFS, chop_en high,   model        89.2 dB   87.6 dB   86.0 dB   85.0 dB
CI rehearsal of da557a4
================================ ============ ========= ========= ========= =========

Every figure in the table is from the CI run named at the top of this page, or from the rehearsal that its row names. The SNDR
figures are the worst of the three signal bins. The chopped offset row is open: the load
chopper took it from 2.57 to 0.449 mV and the static divider to 0.358 mV, and sensitivity
runs put most of what is left on the nfet cascodes, the slope drivers' starving devices and
the input chopper's switches (doc/failures.rst). With the drawn ota1 in the schematic first
integrator, as the model bench's characterisation runs it, the residual at nominal devices
is 18 to 51 uV in magnitude, against 100 to 229 uV with the ratioed divider and the earlier
drawing. On the drawn core, with the first integrator's wiring extracted too, it was 0.19
to 0.47 mV until the wiring of the two halves was matched (doc/layout.rst), since a few
clock couplings of single nets outside ota1 set it, and it is now within 41 uV at every
corner. The chopped density deck runs at the
density deck's own setting, and chop rose 128 times in its counted window at both corners.

On the drawn core at the post-layout sweep's setting (sweep on commit 156b853,
doc/postlayout.rst), chopped from the start, the density deck counted 159 ones at tt and
160 at ss_cold (0.621 and 0.625, 128 chop rises in the counted window at both, no latch hold
disturbed). The settling deck regained its bands 0.05 us after chop_en rose and after it
fell at every corner, with the ota1 bias gate moving by at most 2.6 uV and the output common
modes by at most 0.68 mV. The chopped residual at nominal devices there is -29.6, -40.8,
+1.0 and -35.7 uV at tt, ss_hot, ss_cold and ff_cold. On the drawn core's own parameters the
model gives 80.1, 80.7, 81.3 and 79.8 dB with chop_en high and 79.3, 80.2, 81.7 and 78.4 dB
with it low, the worst of the three bins.

The spectrum below is the model's worst chopped bin (ff_cold, bin 85, 79.0 dB, drawn by
``scripts/plot_spectrum.py --chop`` from the model folders of the CI run of 156b853), with
the same bin at chop_en low behind it.

.. image:: model_spectrum_6dbfs_chop.png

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
1.62 V) and 325.8 ns (ff_cold, 1.98 V) over the corners, with the shortest gap 4.5 ns
(ff_cold, 1.98 V), extracted, in the post-layout sweep on commit 156b853
(doc/postlayout.rst).

Power at tt
-----------

=========================================== ==========
Block, from its own testbench (schematic)    Current
=========================================== ==========
ota1, on 9.90 uA from the bias block        201 uA
ota2, on 9.91 uA from the bias block        92 uA
bias, own supply pin (with the 10 uA idrv)  40 uA
clock generator with its phase loads        13 uA
comparator and DAC logic                    0.6 uA
whole modulator, modulator_dc at tt         344 uA, 0.619 mW
=========================================== ==========

The whole-modulator figure is the mean over the 256 counted cycles of the CI run,
with the reference inputs (about 1 uW) included. The block figures are from the OTA
benches of the same run and from the bias and clock testbenches of the design notes.

