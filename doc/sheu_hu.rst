Input switch sizing from the Sheu-Hu equation
==============================================

Design
------

Each input switch S1 of the first integrator is an nfet_01v8_lvt of 32/0.2 um in
four fingers, with the three-strip diffusion on the Cs1 side. Its gate is pulled down
by a slope driver (spice/slope_driver.spice), a current-starved inverter whose
pull-down current is a quarter of the idrv that the bias block sources into
integrator1. An eight-unit diode in integrator1 turns idrv into nbias, and each
driver's two-unit starving device mirrors it. The S1 gate therefore falls at a rate U
that follows the bias current, while the rise stays fast. There is no bottom-plate sampling: S1 opens
first, and S2 opens on the fall of ph1d once s1off reports that both S1 gates are at
vss.

Each driver also senses its own gate. A 6/0.2 nfet_01v8 on the gate fights a weak
pull-up that is on only while the gate falls, and trips with the gate at 0.26 V at tt
and 0.25 V at ss_hot, lower in the cold. The driver then turns on a 5.33/0.2 pull-down
that takes the gate to within a millivolt of vss in 0.17 to 0.25 ns, and raises its
done output. Like every nfet of the design with fingers wider than 0.42 um, S1
included, the driver's switches are 0.2 um long, because the kit's 0.15 to 0.18 um
model needs about twice the Newton iterations at ff and -40 C (doc/failures.rst). With
S1 at 0.2 um a 288-cycle whole-circuit run (modulator_dc) took 232,701 Newton iterations
at ff_cold and 240,003 at tt, against 406,927 and 230,867 with the 0.15 um switch. A
sensor of 8/0.2, the same W/L as the first 6/0.15, tripped at 0.19 V and loaded the gate enough to slow the fall by 11 %. s1off is the AND of both done outputs
after three inverters, so it follows the real gates with a few gate delays and has no
lag that grows as 1/U.

The driver bias
---------------

idrv comes from its own beta multiplier in the bias block, a copy of the main core
whose triode resistor takes its gate from vgr instead of vdd. vgr is the top of two
stacked 10/1 diodes fed with 0.6 uA from the same core. A single diode would drop out
of the loop equation, because its overdrive scales with the square root of the current
as the core's does, and leave the current undefined. The vcmi replica takes its
current from this core and its triode gate from vgr too, and its follower sink mirrors
the same core, so vcmi does not follow vdd either. iota1 and iota2 stay on the main
core, whose resistor gate is vdd, so the OTAs are biased as before.

Operating points of the bias block alone (each OTA pin on an 8/2 pfet diode, idrv on
the eight-unit nfet diode of integrator1):

=========  =====  ======  ======  =======
Corner     vdd    idrv    iota1   vcmi
=========  =====  ======  ======  =======
tt         1.62   9.84    7.72    0.188
tt         1.80   10.08   9.90    0.193
tt         1.98   10.26   12.22   0.197
ss_hot     1.62   4.91    5.50    0.163
ss_hot     1.98   5.08    8.24    0.169
ss_cold    1.62   16.27   8.51    0.215
ff_cold    1.98   23.40   19.99   0.244
=========  =====  ======  ======  =======

Currents are in uA and vcmi in V. idrv moves by 4 % and vcmi by 5 % over the supply
range at tt, against 45 % and 23 % with the triode gate at vdd. The price is a wider
spread with temperature. The stacked diodes and the resistor's threshold both rise in
the cold, so idrv is 0.49 of its tt value at ss_hot, 1.6 times at ss_cold and 2.3 times
at ff_cold, against 0.55, 0.85 and 2.0 before. A first version ran iota1 and iota2 from this core as well, and
at ss_cold their 16 uA pushed the first integrator's leakage up four times and the
injection bench's output figure to 697 uV while the plates stayed at 18 uV. So the
OTAs keep the main core. Both cores start from a supply ramp of 10 us at every corner
and at 1.62 and 1.98 V at tt.

The equation
------------

While the gate falls as V_G = V_H - U t, KCL on the holding node (Dei and Valle,
"Modeling charge injection non-linear effects in Sigma-Delta Modulators using
SIMULINK", section II.A, after Sheu and Hu) gives

.. math::

   C_s \frac{dv_L}{dt} = -\beta (V_{HT} - U t) v_L - \frac{C_G}{2} U,
   \qquad V_{HT} = V_H - V_{in} - V_{TE}

with the body-effect threshold

.. math::

   V_{TE} = V_{T0} + g\left(\sqrt{\Phi_B + V_{in}} - \sqrt{\Phi_B}\right)

and beta = mu Cox W/L. Integrated up to the moment the channel vanishes, the error
left on C_s is

.. math::

   v_L = -\frac{C_G}{2 C_s} \sqrt{\frac{\pi U C_s}{2 \beta}}\; \mathrm{erf}(B),
   \qquad B = V_{HT} \sqrt{\frac{\beta}{2 U C_s}}

For B above 2 the error function is within 0.5 % of one, so the error no longer
depends on V_HT and hence on the input. B is smallest where V_HT is, at ss_cold
(1.62 V, -40 C) with 0.75 V on the input.

Device fit
----------

We took operating points of a single kit device at ss_cold, with the bulk at ground,
the drain 5 mV above the source and the source stepped from 0 to 0.8 V in 50 mV steps.
At each source voltage V_GS was swept in 5 mV steps. The channel conductance was
extrapolated linearly from its point of steepest slope, which gives V_TE as the
intercept and beta as that slope. V_TE(V_in) was then fitted with V_T0 and g by least
squares for each Phi_B on a 1 mV grid.

========================== =========== ===========
Parameter, ss_cold          32/0.2 um   32/0.15 um
========================== =========== ===========
V_T0                        0.671 V     0.710 V
g                           0.226 V^0.5 0.172 V^0.5
Phi_B                       0.387 V     0.362 V
largest fit error           0.3 mV      0.3 mV
beta                        58 mA/V^2   76 mA/V^2
V_TE at 0.75 V              0.772 V     0.788 V
V_HT at 0.75 V, V_H 1.62 V  0.098 V     0.082 V
========================== =========== ===========

At ss_cold the 32/0.2 switch falls at 64 V/us (mean slope from 1.3 to 1.0 V in the
injection bench), which gives B = 2.1 at 0.75 V. The 32/0.15 switch fell at 107 V/us
with 3/8 of idrv, which gave B = 1.5. The model must still use the full erf form.

What the deviation depends on
-----------------------------

The first integrator's bench measured 328 uV at tt with the 64 um switch, and halving
U cut it to 95 uV. Most of that was numerical. The deck let ngspice take 2 ns steps,
and the integration stepped over the S1 turn-off, where the switch conductance falls
by decades within one step. The error it left on Cs1 grew with U and had the smooth
odd shape of a real distortion. A deck of S1, its driver, Cs1 and a hold capacitor,
with the input through 100 ohm, gave at tt (64 um switch, driver of the first cut):

=================  ==========
Largest step       Deviation
=================  ==========
2 ns               217 uV
1 ns               73 uV
0.5 ns             6.4 uV
0.25 ns            5.4 uV
0.1 ns             6.7 uV
=================  ==========

Tighter reltol (1e-5) or trtol (1) with 2 ns steps left 57 uV and 84 uV, so only the
step limit helps. The benches now hold the step at 0.25 ns, and with it the first
cut's circuit gave 18 uV on the plates at tt instead of 322 uV.

What remains is physical. An ideal ramp on the 64 um switch gives 21 to 22 uV at
ss_hot for any U from 12.5 to 50 V/us, and 11 uV with the 32 um switch, so the floor
there scales with the overlap charge. The real driver adds to it, because the S1 gate
capacitance drops as the channel goes and the gate speeds up at a moment that depends
on the input. A trip of the strong pull-down above about 0.45 V at ss_hot costs a lot
(143 uV at 0.6 V with U = 25 V/us), because an S1 with 0.15 V on its input still moves
charge there, well below its extrapolated turn-off level of about 0.8 V.

A clamp that pulled the gate quickly down to vrefp plus one lvt threshold before the
slow segment, as the plan proposed, gave 94 uV at tt against 6.5 uV without it. Its weak-inversion tail
keeps sinking gate current while the switches with the highest inputs turn off. A
plain nfet clamp added 5 to 7 uV. The driver has no fast segment above the window.

Deviation against U
-------------------

Deck of S1 (32/0.15), the final driver, Cs1 and a hold capacitor, idrv from an ideal
source into the eight-unit diode, input through 100 ohm, 0.1 ns steps. U is the mean
slope of the gate from 1.3 to 1.0 V over the 25 inputs from 0.15 to 0.75 V, and the
deviation is that of the differential samples at the bench's eleven inputs.

=========  ================  ================  ================
Corner     1/2 of the design  design point      1.5 times
           U, deviation       U, deviation      U, deviation
=========  ================  ================  ================
tt         33 V/us, 12.9 uV   65 V/us, 3.2 uV   97 V/us, 5.1 uV
ss_hot     16 V/us, 9.4 uV    31 V/us, 19.2 uV  47 V/us, 22.3 uV
ss_cold    53 V/us, 8.1 uV    105 V/us, 17.7 uV 157 V/us, 62.0 uV
ff_cold    75 V/us, 18.0 uV   149 V/us, 27.2 uV 221 V/us, 27.8 uV
=========  ================  ================  ================

The deviation grows with U at ss_hot, ss_cold and ff_cold, and at ss_cold it jumps
once B falls to about 1.2. At tt the half rate is worse than the design point because
the sensor then trips near 0.4 V, where an S1 with 0.15 V on its input still moves
some charge. Half the rate would bring the three other corners under 20 uV, but the
ss_hot fall would take about 85 ns, so that switch stayed at 3/8 of idrv.

The 32/0.2 switch has a quarter less beta and a third more gate capacitance. Its drivers
sink a quarter of idrv, and the gate then falls at about 0.6 of the former rate, which
keeps B above 2 at ss_cold. The ss_hot fall to s1off takes 72 ns at 1.62 V and 86 ns
at 1.98 V in the phases bench, and ph2 still lasts 236 and 247 ns there against the
150 ns row (264 and 282 ns with the 0.15 um switch). With three starving units the
32/0.2 switch gave 19.9 uV at ss_cold and 26.8 uV at ff_cold on the schematic (design
runs, U of 97 and 137 V/us), against 11.5 and 30.1 uV with two, so the slower fall
buys ss_cold at a small cost at ff_cold.

Results on the whole first integrator
-------------------------------------

=======  =====  =====  =====  =========  =====  ======  ======  ======  =====  =====
Corner   vdd    idrv   U      deviation  plate  cycle   gates   gate    fall   run
                uA     V/us   uV         uV     spread  at S2   diff    ns     min
                                                uV      mV      mV
=======  =====  =====  =====  =========  =====  ======  ======  ======  =====  =====
tt       1.80   10.07  39.5   11.3       10.6   126     -2.2    0.117   40.0   14
tt       1.62   9.84   38.1   30.7       30.0   111     -2.2    0.114   37.9   12
tt       1.98   10.26  39.3   6.9        7.8    147     -2.0    0.144   43.1   12
ss_hot   1.62   4.91   18.7   16.9       17.0   90      -2.0    0.063   74.0   14
ss_hot   1.98   5.08   18.9   23.4       24.2   112     -1.8    0.195   87.9   12
ss_cold  1.62   16.26  63.8   11.5       11.1   68      -1.7    0.177   27.5   13
ff_cold  1.98   23.39  92.7   30.1       30.0   250     -2.3    0.187   19.3   14
=======  =====  =====  =====  =========  =====  ======  ======  ======  =====  =====

The 32/0.15 switch with 3/8 of idrv gave 5.37, 24.6, 24.2 and 37.9 uV at tt, ss_hot,
ss_cold and ff_cold in the same bench, and a cycle spread of 125 uV at tt, so spreads of
this size belong to the bench and not to the switch. With that switch, and before the
bench stepped its input inside ph2, a tt run with the step held at 0.125 ns instead of
0.25 ns moved deviation_uv by 0.08 uV and plate_deviation_uv by 0.28 uV.

deviation_uv comes from the integrator's output steps, plate_deviation_uv from the Cs1
plates 1 ns before ph2 rises. cycle_spread_uv is the largest difference between the
two measured cycles of one input. The gate columns are the higher of the two S1 gates
and their largest difference at the fall of ph1d. fall_to_s1off_ns runs from the
earlier gate leaving vdd - 50 mV to s1off rising, and s1off rose with both gates
within 3 mV of vss at every point. Run times are wall-clock minutes on one thread
each, with four such runs side by side on an 8-core machine.

The figures are schematic, from ``signoff sim signoff/modulator.toml injection`` with
``--corner`` and ``--at vdd=`` as in the table, run on commit 0760a61. Every point meets
the 50 uV row, and the four corners at their own supply stay under 31 uV. The worst
point is tt at 1.62 V (30.7 uV), where the overdrive of S1 with 0.75 V on its input
falls from 0.39 V to 0.21 V, and the stretch of 15 uV is met at tt, tt at 1.98 V and
ss_cold.

On the extracted core
---------------------

The same bench on the extracted integrator1 (``signoff sim signoff/integrator1.toml
injection`` at each corner, design runs of commit 0760a61, with S1 at 32/0.2 um and the
drivers at a quarter of idrv) gives:

=========  =========  =====  ======  ======  =====
Corner     deviation  plate  cycle   U       fall
           uV         uV     spread  V/us    ns
                             uV
=========  =========  =====  ======  ======  =====
tt         23.2       20.9   175     29.0    63.2
ss_hot     30.9       665    2798    14.1    112.8
ss_cold    13.5       7.3    111     47.1    54.3
ff_cold    45.2       40.4   344     66.0    32.6
=========  =========  =====  ======  ======  =====

Every corner meets the 50 uV row, and ff_cold has 4.8 uV left. The 32/0.15 switch with
3/8 of idrv (commit 5d49fe0) gave 16.0, 33.9, 30.6 and 47.3 uV, and before the other
nfets went to 0.2 um (commit 69b222a) 16.4, 35.3, 33.4 and 44.6 uV. The slower fall
gains most at ss_cold, where B is smallest, and costs at tt, as half the rate did in
the deck of the switch alone above.

The plate figures at ss_hot do not describe the sampled charge. The gates there take
113 ns from the start of the fall to s1off, so ph2 rises 197 to 204 ns after the clock
edge, and the input steps of the bench, 200 ns after the edge, now land after S2 has
opened and before ph2 rises, while both plates float. In the second cycle of each point
the step couples through the drawn input-to-plate capacitance and moves the plate
difference by up to 2.8 mV at the moment the bench reads it. The bottom-plate node keeps
its charge through the step, so the output steps and deviation_uv do not see it. Read
2 ns after ph1d falls, the plates of the same run deviate by 11.3 uV with a cycle spread
of 128 uV. ph2 on the drawn core lasts about 186 ns there.

The drawn gate wiring (27 and 28 fF on the two gates) slows U to about 0.7 of the
schematic's. The charge on Cs1 deviates by 7 to 40 uV (11 uV at ss_hot, read as above). With the two
switches side by side (commit 04504d1) the figures were 27.0, 44.8, 33.9 and 51.1 uV,
and ff_cold missed the row. There the tracks of topn and inn crossed the gate fingers
of s1p and the gatep trunk ran over a topn stripe, which gave gatep 0.31 fF to the other
side's plate and gaten none. Stacked, each gate sees 0.5 fF from its own plate (the
metal1 stripes beside its fingers, which a lone switch shows too) and under 0.003 fF
from the other. The cycle spread is the largest difference between the two cycles of one
point in the plate voltage. It follows the DAC sign of the cycle before (0.13 mV
between the two signs at every input at ss_hot, zero input included), so it drops out
of the fit with the DAC level and is not a numerical floor. Until the bench stepped its input inside ph2, the slow corners gave
277 and 275 uV here (see the failure notes, under Layout).

The argument at every input on the extracted core
-------------------------------------------------

We took the Sheu-Hu argument of each S1 switch at every point of the injection bench,
from the bench's own waveforms on the extracted core, and set it beside the point's
residual. The switch was fitted at each corner as in the device fit above, at the
corner's process, vdd and temperature and with the kit models as signoff loads them
(``scripts/sheu_hu_fit.py``). The table script (``scripts/sheu_hu_table.py``) takes
the bench's loaders and its solve.

The columns are as follows. The positive switch sees V_in = inp and the negative one
inn. U off is the mean slope of that gate over the point's two measured cycles through
50 mV either side of V_in + V_TE, with the upper end held at vdd - 50 mV where the fall
starts, and U 1.3-1.0 is the bench's usual window. t off is the time from the fall of
ph1 to the gate passing V_in + V_TE. V_H is vdd, and beta is the fitted slope at the
switch's own V_in. B uses U off. C_s is the top plate's capacitance at 10 MHz in an AC
deck of every extracted element on the top plate, the bottom plate and the hold node,
with S1 off, S2 on, the hold node cut from vcmi and every other node held. That is Cs1
with its drawn top-to-bottom wiring, in series with the hold capacitor, plus the wiring
and the junctions on the top plate, which is what the channel sees when it vanishes.
v_L is the Sheu-Hu error with C_G taken as the switch's gate capacitance at
V_GS = 1.2 V less that at 0 V. The residual is the point's sampled input less the
best-fit line, from the bench's own solve, and S-H resid. is what the differences
v_L(p) - v_L(n) alone would leave after the same fit.

=========  =====  ===========  =====  =========  ========  =========  =====  ===========
Corner     V_T0   g            Phi_B  fit error  beta      beta       C_G    C_s at
           V      V^0.5        V      mV         at 0 V    at 0.75 V  fF     0.45 V
                                                 mA/V^2    mA/V^2            pF
=========  =====  ===========  =====  =========  ========  =========  =====  ===========
tt         0.605  0.227        0.466  0.25       43.0      43.2       28.4   1.113
ss_hot     0.600  0.245        0.576  0.18       31.6      31.5       27.3   1.222
ss_cold    0.671  0.226        0.389  0.32       58.1      58.1       29.1   1.221
ff_cold    0.621  0.209        0.360  0.36       65.1      66.1       29.1   1.007
=========  =====  ===========  =====  =========  ========  =========  =====  ===========

At ss_cold the fit repeats the device fit above (Phi_B 0.389 V against 0.387 V, the
rest equal). C_s moves by under 0.5 % over the inputs at every corner, the two sides
agree to 0.1 %, and C_s follows the MIM corner (cap high at both ss corners, low at
ff_cold). The waves are design runs of ``signoff sim signoff/integrator1.toml
injection`` on the extracted core of commit 1229efa, one corner a run, which gave
deviation_uv of 16.02, 9.36, 6.38 and 34.41 uV at tt, ss_hot, ss_cold and ff_cold.

tt
~~

======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
Point   Side  V_in   V_H   U off  U 1.3-1.0  t off  V_TE   V_HT   beta    C_s    B      erf(B)    v_L     Residual  S-H resid.
V             V      V     V/us   V/us       ns     V      V      mA/V^2  pF                      uV      uV        uV
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
+0.600  p     0.750  1.80  28.3   33.5       15.90  0.700  0.350  43.2    1.111  9.18   1.000000  -431.0  +4.20     +0.682
+0.600  n     0.150  1.80  25.1   26.1       42.19  0.628  1.022  43.0    1.117  28.31  1.000000  -406.1  +4.20     +0.682
-0.600  p     0.150  1.80  25.5   26.3       42.46  0.628  1.022  43.0    1.116  28.11  1.000000  -409.3  -1.07     -1.151
-0.600  n     0.750  1.80  28.1   33.3       15.37  0.700  0.350  43.2    1.112  9.21   1.000000  -429.2  -1.07     -1.151
+0.550  p     0.725  1.80  28.3   33.0       16.96  0.698  0.377  43.2    1.111  9.90   1.000000  -431.0  +3.36     -0.095
+0.550  n     0.175  1.80  25.2   26.1       40.96  0.632  0.993  43.0    1.117  27.44  1.000000  -407.3  +3.36     -0.095
-0.550  p     0.175  1.80  25.6   26.4       41.25  0.632  0.993  43.0    1.116  27.26  1.000000  -410.3  -3.09     -0.196
-0.550  n     0.725  1.80  28.1   32.8       16.43  0.698  0.377  43.2    1.112  9.93   1.000000  -429.3  -3.09     -0.196
+0.500  p     0.700  1.80  28.3   32.5       18.02  0.695  0.405  43.2    1.111  10.62  1.000000  -431.0  +2.15     -0.812
+0.500  n     0.200  1.80  25.4   26.2       39.75  0.635  0.965  43.0    1.116  26.58  1.000000  -408.6  +2.15     -0.812
-0.500  p     0.200  1.80  25.7   26.4       40.05  0.635  0.965  43.0    1.115  26.41  1.000000  -411.5  -2.39     +0.599
-0.500  n     0.700  1.80  28.1   32.2       17.50  0.695  0.405  43.2    1.112  10.66  1.000000  -429.3  -2.39     +0.599
+0.400  p     0.650  1.80  28.2   31.4       20.14  0.690  0.460  43.2    1.112  12.07  1.000000  -431.1  -4.41     -1.654
+0.400  n     0.250  1.80  25.8   26.3       37.34  0.642  0.908  43.0    1.116  24.83  1.000000  -411.7  -4.41     -1.654
-0.400  p     0.250  1.80  26.1   26.5       37.68  0.642  0.908  43.0    1.115  24.69  1.000000  -414.5  +3.55     +1.554
-0.400  n     0.650  1.80  28.0   31.1       19.64  0.690  0.460  43.2    1.113  12.11  1.000000  -429.4  +3.55     +1.554
+0.200  p     0.550  1.80  28.2   29.4       24.43  0.679  0.571  43.1    1.112  14.97  1.000000  -431.2  -16.02    +2.313
+0.200  n     0.350  1.80  27.3   26.8       32.71  0.655  0.795  43.0    1.115  21.16  1.000000  -423.5  -16.02    +2.313
+0.000  p     0.450  1.80  28.2   27.9       28.75  0.667  0.683  43.1    1.113  17.88  1.000000  -431.1  +2.28     +0.307
+0.000  n     0.450  1.80  28.0   27.7       28.31  0.667  0.683  43.1    1.114  17.94  1.000000  -429.2  +2.28     +0.307
-0.200  p     0.350  1.80  27.5   27.0       33.11  0.655  0.795  43.0    1.114  21.07  1.000000  -425.7  +12.95    -1.852
-0.200  n     0.550  1.80  28.0   29.1       23.96  0.679  0.571  43.1    1.113  15.02  1.000000  -429.4  +12.95    -1.852
+0.000  p     0.450  1.80  28.2   27.9       28.75  0.667  0.683  43.1    1.113  17.88  1.000000  -431.1  -1.50     +0.306
+0.000  n     0.450  1.80  28.0   27.7       28.31  0.667  0.683  43.1    1.114  17.94  1.000000  -429.2  -1.50     +0.306
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========

A step k sgn(x) in the sampled input fits the residual with k = -23.0 uV and leaves at most 3.8 uV.

ss_hot
~~~~~~

======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
Point   Side  V_in   V_H   U off  U 1.3-1.0  t off  V_TE   V_HT   beta    C_s    B      erf(B)    v_L     Residual  S-H resid.
V             V      V     V/us   V/us       ns     V      V      mA/V^2  pF                      uV      uV        uV
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
+0.600  p     0.750  1.62  13.8   16.1       17.72  0.696  0.174  31.5    1.220  5.33   1.000000  -325.0  -5.94     -2.311
+0.600  n     0.150  1.62  12.6   12.8       70.39  0.622  0.848  31.5    1.227  27.07  1.000000  -309.0  -5.94     -2.311
-0.600  p     0.150  1.62  12.8   12.9       70.93  0.622  0.848  31.5    1.226  26.91  1.000000  -311.1  +8.00     +1.886
-0.600  n     0.750  1.62  13.7   16.0       16.69  0.696  0.174  31.5    1.221  5.34   1.000000  -323.6  +8.00     +1.886
+0.550  p     0.725  1.62  13.8   15.9       19.84  0.693  0.202  31.5    1.220  6.17   1.000000  -325.1  -1.39     -1.542
+0.550  n     0.175  1.62  12.7   12.8       67.95  0.626  0.819  31.5    1.227  26.01  1.000000  -310.9  -1.39     -1.542
-0.550  p     0.175  1.62  12.9   12.9       68.52  0.626  0.819  31.5    1.226  25.86  1.000000  -312.9  +1.35     +1.322
-0.550  n     0.725  1.62  13.7   15.8       18.83  0.693  0.202  31.5    1.221  6.19   1.000000  -323.8  +1.35     +1.322
+0.500  p     0.700  1.62  13.8   15.7       21.98  0.690  0.230  31.5    1.220  7.01   1.000000  -325.2  +1.69     -0.239
+0.500  n     0.200  1.62  12.9   12.9       65.53  0.629  0.791  31.5    1.226  24.92  1.000000  -313.2  +1.69     -0.239
-0.500  p     0.200  1.62  13.1   13.0       66.13  0.629  0.791  31.5    1.225  24.79  1.000000  -315.2  -2.73     +0.164
-0.500  n     0.700  1.62  13.7   15.6       20.98  0.690  0.230  31.5    1.221  7.03   1.000000  -323.9  -2.73     +0.164
+0.400  p     0.650  1.62  13.8   15.2       26.27  0.685  0.285  31.5    1.220  8.70   1.000000  -325.2  +4.71     +3.322
+0.400  n     0.250  1.62  13.4   12.9       60.83  0.636  0.734  31.5    1.226  22.74  1.000000  -318.8  +4.71     +3.322
-0.400  p     0.250  1.62  13.5   13.1       61.49  0.636  0.734  31.5    1.225  22.64  1.000000  -320.5  -5.91     -3.133
-0.400  n     0.650  1.62  13.7   15.1       25.30  0.685  0.285  31.5    1.221  8.73   1.000000  -323.9  -5.91     -3.133
+0.200  p     0.550  1.62  13.8   14.3       34.97  0.674  0.396  31.5    1.221  12.09  1.000000  -325.1  +9.36     +4.401
+0.200  n     0.350  1.62  13.8   13.2       51.83  0.649  0.621  31.5    1.224  18.95  1.000000  -323.9  +9.36     +4.401
+0.000  p     0.450  1.62  13.9   13.7       43.76  0.662  0.508  31.5    1.222  15.48  1.000000  -325.3  -1.60     +0.148
+0.000  n     0.450  1.62  13.8   13.6       42.92  0.662  0.508  31.5    1.223  15.54  1.000000  -323.9  -1.60     +0.148
-0.200  p     0.350  1.62  13.9   13.3       52.58  0.649  0.621  31.5    1.223  18.88  1.000000  -325.5  -7.71     -4.167
-0.200  n     0.550  1.62  13.7   14.2       34.06  0.674  0.396  31.5    1.222  12.13  1.000000  -323.8  -7.71     -4.167
+0.000  p     0.450  1.62  13.9   13.7       43.76  0.662  0.508  31.5    1.222  15.48  1.000000  -325.3  +0.16     +0.148
+0.000  n     0.450  1.62  13.8   13.6       42.92  0.662  0.508  31.5    1.223  15.54  1.000000  -323.9  +0.16     +0.148
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========

A step k sgn(x) in the sampled input fits the residual with k = +17.2 uV and leaves at most 4.3 uV.

ss_cold
~~~~~~~

======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
Point   Side  V_in   V_H   U off  U 1.3-1.0  t off  V_TE   V_HT   beta    C_s    B      erf(B)    v_L     Residual  S-H resid.
V             V      V     V/us   V/us       ns     V      V      mA/V^2  pF                      uV      uV        uV
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
+0.600  p     0.750  1.62  41.0   56.1       5.09   0.772  0.098  58.1    1.219  2.37   0.999201  -438.0  +0.22     +5.165
+0.600  n     0.150  1.62  43.5   40.8       21.41  0.696  0.774  58.1    1.226  18.05  1.000000  -450.4  +0.22     +5.165
-0.600  p     0.150  1.62  43.9   41.2       21.65  0.696  0.774  58.1    1.225  17.98  1.000000  -452.5  +3.61     -10.712
-0.600  n     0.750  1.62  39.2   55.7       4.68   0.772  0.098  58.1    1.220  2.42   0.999387  -428.4  +3.61     -10.712
+0.550  p     0.725  1.62  42.5   55.4       5.77   0.769  0.126  58.1    1.219  2.98   0.999975  -446.5  -0.44     -1.784
+0.550  n     0.175  1.62  43.6   40.9       20.70  0.700  0.745  58.0    1.225  17.36  1.000000  -451.1  -0.44     -1.784
-0.550  p     0.175  1.62  44.0   41.3       20.95  0.700  0.745  58.0    1.224  17.29  1.000000  -453.2  +1.92     +0.364
-0.550  n     0.725  1.62  41.5   55.0       5.38   0.769  0.126  58.1    1.220  3.02   0.999980  -441.0  +1.92     +0.364
+0.500  p     0.700  1.62  43.2   54.6       6.45   0.766  0.154  58.1    1.219  3.61   1.000000  -449.9  +0.74     -3.859
+0.500  n     0.200  1.62  43.7   41.0       19.99  0.704  0.716  58.0    1.225  16.68  1.000000  -451.6  +0.74     -3.859
-0.500  p     0.200  1.62  44.0   41.4       20.25  0.704  0.716  58.0    1.224  16.61  1.000000  -453.7  +0.93     +4.751
-0.500  n     0.700  1.62  42.6   54.1       6.07   0.766  0.154  58.1    1.220  3.63   1.000000  -446.8  +0.93     +4.751
+0.400  p     0.650  1.62  43.5   52.6       7.81   0.761  0.209  58.1    1.220  4.89   1.000000  -451.5  +2.73     -3.279
+0.400  n     0.250  1.62  43.7   41.3       18.59  0.711  0.659  58.0    1.224  15.34  1.000000  -452.1  +2.73     -3.279
-0.400  p     0.250  1.62  44.2   41.7       18.85  0.711  0.659  58.0    1.223  15.27  1.000000  -454.4  -2.16     +5.201
-0.400  n     0.650  1.62  43.2   52.2       7.43   0.761  0.209  58.1    1.221  4.91   1.000000  -449.6  -2.16     +5.201
+0.200  p     0.550  1.62  43.5   48.5       10.55  0.749  0.321  58.0    1.221  7.49   1.000000  -451.7  +1.03     -0.633
+0.200  n     0.350  1.62  43.6   42.4       15.79  0.725  0.545  58.0    1.223  12.72  1.000000  -451.5  +1.03     -0.633
+0.000  p     0.450  1.62  43.6   44.9       13.32  0.737  0.433  58.0    1.221  10.09  1.000000  -452.1  +1.95     +1.081
+0.000  n     0.450  1.62  43.3   44.6       12.99  0.737  0.433  58.0    1.222  10.13  1.000000  -450.1  +1.95     +1.081
-0.200  p     0.350  1.62  44.0   42.8       16.09  0.725  0.545  58.0    1.222  12.66  1.000000  -453.8  -6.38     +2.603
-0.200  n     0.550  1.62  43.2   48.1       10.19  0.749  0.321  58.0    1.222  7.51   1.000000  -449.9  -6.38     +2.603
+0.000  p     0.450  1.62  43.6   44.9       13.32  0.737  0.433  58.0    1.221  10.09  1.000000  -452.1  -4.14     +1.103
+0.000  n     0.450  1.62  43.3   44.6       12.99  0.737  0.433  58.0    1.222  10.13  1.000000  -450.2  -4.14     +1.103
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========

A step k sgn(x) in the sampled input fits the residual with k = +7.1 uV and leaves at most 4.1 uV.

ff_cold
~~~~~~~

======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
Point   Side  V_in   V_H   U off  U 1.3-1.0  t off  V_TE   V_HT   beta    C_s    B      erf(B)    v_L     Residual  S-H resid.
V             V      V     V/us   V/us       ns     V      V      mA/V^2  pF                      uV      uV        uV
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========
+0.600  p     0.750  1.98  64.6   77.7       10.06  0.716  0.514  66.1    1.005  11.60  1.000000  -569.4  +8.72     +3.378
+0.600  n     0.150  1.98  57.1   58.7       21.62  0.645  1.185  65.2    1.010  28.19  1.000000  -536.9  +8.72     +3.378
-0.600  p     0.150  1.98  58.0   59.3       21.74  0.645  1.185  65.2    1.009  27.99  1.000000  -541.4  -12.91    -3.960
-0.600  n     0.750  1.98  64.2   77.0       9.81   0.716  0.514  66.1    1.006  11.63  1.000000  -567.0  -12.91    -3.960
+0.550  p     0.725  1.98  64.6   76.4       10.52  0.713  0.542  66.0    1.005  12.21  1.000000  -569.5  +5.14     +1.544
+0.550  n     0.175  1.98  57.3   58.8       21.08  0.648  1.157  65.3    1.010  27.46  1.000000  -537.9  +5.14     +1.544
-0.550  p     0.175  1.98  58.1   59.4       21.21  0.648  1.157  65.3    1.009  27.28  1.000000  -542.2  -7.82     -1.913
-0.550  n     0.725  1.98  64.2   75.7       10.27  0.713  0.542  66.0    1.006  12.25  1.000000  -567.2  -7.82     -1.913
+0.500  p     0.700  1.98  64.6   75.1       10.98  0.711  0.569  66.0    1.005  12.83  1.000000  -569.6  +0.44     -0.199
+0.500  n     0.200  1.98  57.5   58.9       20.55  0.652  1.128  65.3    1.010  26.74  1.000000  -539.0  +0.44     -0.199
-0.500  p     0.200  1.98  58.3   59.5       20.69  0.652  1.128  65.3    1.009  26.57  1.000000  -543.0  -1.58     +0.039
-0.500  n     0.700  1.98  64.2   74.4       10.74  0.711  0.569  66.0    1.007  12.87  1.000000  -567.2  -1.58     +0.039
+0.400  p     0.650  1.98  64.6   72.2       11.90  0.706  0.624  65.9    1.006  14.06  1.000000  -569.7  -9.13     -3.664
+0.400  n     0.250  1.98  58.0   59.2       19.50  0.659  1.071  65.3    1.009  25.30  1.000000  -541.1  -9.13     -3.664
-0.400  p     0.250  1.98  58.8   59.7       19.65  0.659  1.071  65.3    1.008  25.15  1.000000  -545.0  +10.32    +3.615
-0.400  n     0.650  1.98  64.1   71.6       11.67  0.706  0.624  65.9    1.007  14.11  1.000000  -567.4  +10.32    +3.615
+0.200  p     0.550  1.98  64.5   66.8       13.77  0.695  0.735  65.7    1.006  16.55  1.000000  -569.6  -32.26    -8.088
+0.200  n     0.350  1.98  59.5   60.2       17.43  0.672  0.958  65.5    1.009  22.39  1.000000  -547.5  -32.26    -8.088
+0.000  p     0.450  1.98  63.3   62.9       15.65  0.684  0.846  65.6    1.007  19.20  1.000000  -564.9  +2.11     +0.487
+0.000  n     0.450  1.98  62.8   62.3       15.45  0.684  0.846  65.6    1.008  19.27  1.000000  -562.2  +2.11     +0.487
-0.200  p     0.350  1.98  60.2   60.7       17.61  0.672  0.958  65.5    1.007  22.27  1.000000  -551.1  +34.41    +8.277
-0.200  n     0.550  1.98  64.0   66.2       13.55  0.695  0.735  65.7    1.007  16.60  1.000000  -567.2  +34.41    +8.277
+0.000  p     0.450  1.98  63.3   62.9       15.65  0.684  0.846  65.6    1.007  19.20  1.000000  -564.9  +2.57     +0.486
+0.000  n     0.450  1.98  62.8   62.3       15.45  0.684  0.846  65.6    1.008  19.27  1.000000  -562.3  +2.57     +0.486
======  ====  =====  ====  =====  =========  =====  =====  =====  ======  =====  =====  ========  ======  ========  ==========

A step k sgn(x) in the sampled input fits the residual with k = -55.1 uV and leaves at most 3.0 uV.


B is smallest at ss_cold on the switch with 0.75 V on its input (2.37 and 2.42 at
+-0.6 V), then at ss_hot (5.3), tt (9.2) and ff_cold (11.6) at the same input. It is
largest on the switch with 0.15 V (28.3 at tt, 28.2 at ff_cold, 27.1 at ss_hot and
18.1 at ss_cold). erf(B) is 0.9992 or more at every point, so 1 - erf(B) moves v_L by
at most 0.4 uV (ss_cold, +-0.6 V) and by under 0.01 uV elsewhere. erf(B) therefore
explains the residual's shape at no corner. At ss_cold the switch with 0.75 V turns off
5 ns after ph1 falls, while its gate is still leaving the rail (U off 39 to 41 V/us
against 56 V/us from 1.3 to 1.0 V). With the latter U its B would be about 2.0, where
the error function is still within 0.5 % of one.

The input dependence that the equation does give comes through the factor
sqrt(U C_s / beta) of v_L, because U off itself depends on the input (at ff_cold
64.5 V/us at 0.55 V and above, 57 V/us at 0.15 V). The S-H resid. column carries it. It
has the residual's sign at ss_hot (about half its size) and at ff_cold (about a
quarter, +-8 uV against +-33 uV at +-0.2 V), the opposite sign at +-0.2 V at tt, and no
likeness at ss_cold, where U off of the high-input switch is taken at the top of the
fall.

What the residual does follow is the sign of the input. A step k sgn(x) in the sampled
input, with the line fitted again, leaves at most 3.8, 4.3, 4.1 and 3.0 uV of the
residual at tt, ss_hot, ss_cold and ff_cold, with k = -23.0, +17.2, +7.1 and -55.1 uV.
At ss_cold that is close to the floor of the bench, whose two zero points differ by
6.1 uV there (3.8, 1.8 and 0.5 uV at the other corners). The step does not grow with
the size of x from 0.2 to 0.6 V, while the time between the two turn-offs grows from 8
to 27 ns at tt, and the switch with the higher input always opens first. Taken side by
side, each plate's own sample is a smooth bowl against its own input at ff_cold (+56 uV
at 0.15 V, -60 uV at 0.5 V and +72 uV at 0.75 V from a line, the mean of the two cycles
of each point), the same on both sides within 6 uV, and the differential residual is
the part of that bowl that is odd about the 0.45 V input common mode. That part turns
over between 0.35 and 0.55 V like a step, so the points at +-0.2 V set the figure. The
drawn couplings between the sides are too small to make the step. topn and topp couple
by 3.1 fF, so the later switch's own error of about 550 uV at ff_cold moves the other,
floating, plate by about 1.7 uV, a thirtieth of k. The tables are printed by
``scripts/sheu_hu_table.py`` from the waves of these runs and the fits of
``scripts/sheu_hu_fit.py``.

What moves the error
--------------------

We then changed one thing at a time in the extracted injection bench at ff_cold. These
are design runs on the extracted core of commit 1229efa, each the deck that signoff
writes with one line added or one device changed. The starving current was scaled by a
DC source on idrv that takes from or adds to the bias block's 23.4 uA, so both drivers
see the change through their shared diode. The sensor's trip level was moved through its
weak pull-up (0.42/2 and 0.42/20 instead of 0.42/8). S2 was opened later by taking s1off
to the clock generator through 20 kohm and 1 pF, which moved the fall of ph1d from
34.8 to 45.8 ns after the fall of ph1.

===========================  =========  =========  =========  ============
Change at ff_cold            U          fall to    deviation  residual at
                             V/us       s1off ns   uV         -0.2, +0.2 V
===========================  =========  =========  =========  ============
none                         65.8       32.5       34.4       +34.4, -32.3
starving current x 0.25      16.8       95.5       39.4       +29.1, -24.1
starving current x 0.5       33.2       54.0       28.7       +28.7, -26.1
starving current x 2         130.6      21.7       24.7       +24.7, -19.5
starving current x 4         259.6      16.0       17.6       -6.7, +10.1
pull-up 0.42/2, trip higher  65.7       24.9       41.8       +41.8, -35.2
pull-up 0.42/20, trip lower  65.8       45.8       35.0       +35.0, -33.5
S2 opened 11 ns later        65.8       32.5       34.3       +34.3, -32.4
===========================  =========  =========  =========  ============

Of these changes the starving current moves the figure most. The step shrinks as the fall gets
faster and changes sign between two and four times today's current, while at a quarter
of it the figure grows to 39.4 uV and is set by the +-0.6 V points. The higher trip costs
7.4 uV, because the strong pull-down then starts at 0.53 to 0.72 V, while a switch with
0.15 V on its input is still turning off. The lower trip and the later S2 move the figure
by 0.6 uV or less, so neither the end of the fall nor the wait for S2 sets the error.

The same doubling of the starving current at the other corners (again a DC source on
idrv equal to the bias block's own current there) gave the following.

=========  ==============  ==============  ================================
Corner     today           twice idrv      step at +0.2 V, today and twice
           U, deviation    U, deviation
=========  ==============  ==============  ================================
tt         28.9, 16.0 uV   57.1, 3.1 uV    -16.0, -0.3 uV
ss_hot     14.1, 9.4 uV    27.8, 22.4 uV   +9.4, +20.9 uV
ss_cold    46.9, 6.4 uV    93.1, 26.9 uV   +1.0, -3.9 uV (set by -0.6 V)
ff_cold    65.8, 34.4 uV   130.6, 24.7 uV  -32.3, -19.5 uV
=========  ==============  ==============  ================================

U is in V/us, and the last column is the residual at +0.2 V, which carries the step at
tt, ss_hot and ff_cold. There it moves towards positive values as the fall gets faster, and
it would vanish at about 57 V/us at tt, between 130 and 260 V/us at ff_cold, and below
today's 14 V/us at ss_hot, where it is already positive. At ss_cold the step is small at
either rate, and the doubled rate's figure is set by the -0.6 V point (+26.9 uV), where
the switch with 0.75 V on its input turns off while its gate is still leaving the rail.
So the stretch row asks for fall rates that spread over the corners more than today's
(14 to 66 V/us), with ff_cold the fastest and ss_hot and ss_cold no faster than today,
which is the opposite of a bias that slows ff_cold. A uniform change of the starving
units helps tt and ff_cold and costs ss_hot and ss_cold, and a doubled current puts
ss_cold over the stretch at 26.9 uV. The step's cause is still to be found. Two things that the drivers share were ruled out in
the same kind of run. With each driver's starving device on its own four-unit diode, fed
by its own ideal half of idrv, the figure was 33.7 uV at ff_cold, 15.4 uV at tt and
10.2 uV at ss_hot, within 0.8 uV of the shared diode's. With the 3.6 fF between the two
gates taken out of the extracted netlist it grew to 39.0 uV at ff_cold and 19.3 uV at tt,
so that coupling makes the step a little smaller, not larger. On the schematic, with no
wiring at all, the same deck at ff_cold gave 30.6 uV with the same step (+30.6 and
-29.5 uV at -0.2 and +0.2 V) and the same bowl on each side, so the step belongs to each
switch's own curve and not to a coupling between the halves. The bowl rises most steeply
at the highest inputs, whose switches turn off within about 10 ns of the fall's start,
while the gate is still leaving the rail and before the fall has reached its steady rate.
The driver's output cascode, which sits between the S1 gate and the
starving device, moves the step more than anything else tried. Made four times wider
(10.68/0.2 instead of 2.67/0.2, in the extracted netlist) it took the figure from 34.4
to 81.5 uV at ff_cold and from 16.0 to 72.7 uV at tt, with the same step shape and the
fall rate within 14 %. Its drain junction and overlap sit on the S1 gate, and with the
wider device the fall slows as it goes (from 69 to 54 V/us between 1.3 and 0.3 V with
0.75 V on the input) and the strong pull-down starts higher (0.19 to 0.36 V against 0.07
to 0.12 V), so the switches at the two ends of the range turn off under different
conditions. Made half as wide (1.33/0.2) it took the figure to 18.6 uV at ff_cold and
4.7 uV at tt, with the fall rate and the time to s1off as before (67.2 and 29.2 V/us,
32.2 and 62.3 ns).

The cascode's width was then run at every corner in the same way (design runs on the
extracted core of commit 1229efa, both drivers' cascodes changed in the extracted netlist,
their junction areas scaled with the width, nothing else changed). Each cell gives the
deviation and, in brackets, the residual at +0.2 V, which carries the step.

==========  ==============  ==============  ==============  ==============
Cascode     tt              ss_hot          ss_cold         ff_cold
W/L um      uV              uV              uV              uV
==========  ==============  ==============  ==============  ==============
10.68/0.2   72.7            not run         not run         81.5
2.67/0.2    16.0 (-16.0)    9.4 (+9.4)      6.4 (+1.0)      34.4 (-32.3)
2.0/0.2     9.2 (-9.2)      13.4 (+13.4)    5.1 (-0.2)      27.1 (-25.0)
1.33/0.2    4.7 (-1.1)      17.5 (+17.5)    4.2 (-1.4)      18.6 (-16.4)
0.84/0.2    6.9 (+3.6)      18.6 (+18.6)    5.0 (-1.8)      12.6 (-10.0)
0.42/0.2    8.8 (+6.5)      not run         not run         8.7 (-6.6)
==========  ==============  ==============  ==============  ==============

The fall rate stays within 3 % of today's at every width (29.3, 14.2, 47.3 and 67.6 V/us
at tt, ss_hot, ss_cold and ff_cold with 0.84/0.2), and the time to s1off at ff_cold was
32.0 ns against 32.5, so the cascode moves the step by itself: narrowing
it from 2.67 to 1.33 um adds +15 to +16 uV at tt and ff_cold and +8 uV at ss_hot. The
step moves the same way at every corner, while today's steps spread from -32 uV at ff_cold
to +9 uV at ss_hot. So none of these widths holds both ss_hot and ff_cold. ss_hot meets
the 15 uV stretch only at about 1.8 um or wider, and ff_cold only at about 1 um or
narrower. At 2.0/0.2 tt, ss_hot and ss_cold meet it and ff_cold does not (27.1 uV).

The rate is the other lever, and it moves the step the same way (above). At ff_cold alone
it brings the step to zero: with the 0.84/0.2 cascode and 1.5 times the starving current
(a DC source on idrv, 100.7 V/us, 25.0 ns to s1off) the figure was 3.7 uV, against 12.6 at
today's current. With 2.67/0.2, twice and four times the current moved the step at ff_cold
by +12.8 and +42.4 uV (above), so the 2.0/0.2 cascode's -25.0 uV there would take a fall
about two to three times faster. So the stretch at every corner points to a cascode of
about 2/0.2 and a fall about two to three times faster at ff_cold alone, with ss_hot, tt
and ss_cold near today's rates. That is a bias whose current grows more from ss to ff than idrv's does today
(4.8 times between ss_hot and ff_cold). The plan's earlier reading, a bias that slows
ff_cold, would move the step the wrong way there.

The starving devices resized for matching (one 4/2 unit each against a diode of four 4/2
units, which halves their part of the chopped offset) move the step too. With the
1.33/0.2 cascode they gave 24.9 uV at ff_cold (step -22.4 uV) against 18.6, and 4.9 uV at
tt against 4.7, at the same rate (67.2 and 29.0 V/us). The longer starving device takes
about 6 uV of step at ff_cold, which the faster fall there would have to cover as well.

The two were then run together, the 2.0/0.2 cascode with a DC source on idrv that adds a
set fraction of the bias block's own current (design runs on the extracted core of
1229efa). U is the mean slope of both gates from 1.3 to 1.0 V.

=======================================  =======  ==========  ============
Change                                   U        deviation   residual at
                                         V/us     uV          +0.2 V, uV
=======================================  =======  ==========  ============
tt, current x 1.25                       36.2     5.1         -5.1
ff_cold, current x 2                     131.9    9.6         -7.3
ff_cold, current x 2.5                   164.4    8.7         -1.6
ff_cold, current x 3                     196.9    4.4         +1.3
resized starving devices, ss_hot         13.9     11.0        +11.0
resized starving devices, tt             28.8     14.2        -14.2
resized starving devices, ff_cold x 2.5  164.6    11.6        -7.4
=======================================  =======  ==========  ============

With today's current at ss_hot (13.4 uV) and ss_cold (5.1 uV), a 2.0/0.2 cascode and a
bias that gives today's current at the ss corners, up to 1.25 times at tt and two to three
times at ff_cold would hold the stretch at every corner, and with the resized starving
devices tt would be left 0.8 uV under it.

The cascode's knee
~~~~~~~~~~~~~~~~~~

Why the cascode sets a step at mid-scale shows in the fall itself. With today's driver the
gate whose switch has 0.15 V on its input falls at 59.8 V/us at ff_cold down to 1.2 V,
slows to 55.9 V/us between 1.0 and 0.9 V and speeds up again to 67 V/us below 0.5 V, and at
tt it slows from 26.1 to 24.9 V/us between 1.1 and 0.8 V (the CI run of df16346's extracted
injection waves, rates over 0.1 V steps). The cascode's gate is the inverter's output, at
vdd, so its source sits about a threshold under vdd. Once the S1 gate comes down to that
level the cascode leaves saturation, the starving node follows the gate, and the same
current now discharges both. At ff_cold (1.98 V) that knee lies at about 0.9 to 1.1 V,
which is where the switches with about 0.3 to 0.45 V on their inputs turn off (V_in +
V_TE is 1.02 V at 0.35 V), so the switches on the two sides of mid-scale open at rates a few
per cent apart, and v_L, which goes as the square root of U, steps between them. A wider
cascode needs less gate drive for the same current, so its knee is higher and further into
the range (81.5 uV at 10.68/0.2); more current needs more drive and takes the knee down (the
step shrinks and turns over between two and four times today's current). At 1.62 V the knee
lies under the turn-off of every input, and the steps at ss_hot and ss_cold are small. The
knee does not explain why the width still moves ss_hot's step by 8 uV.

The test of that reading is a driver with no knee above the trip level. In the same design
runs each driver's starving device was put above its switch: the starving device's drain on
the S1 gate, and the 2.67/0.2 device that was the cascode, still gated by inb, between the
starving device's source and vss, where it works as a switch with a few millivolts across
it. The starving device should then stay in saturation down to about its own saturation
voltage (not measured in these runs). The fall at ff_cold with 0.15 V on the input is 59.8
to 58.8 V/us from 1.7 to 0.9 V and then speeds up as the channel turns off, with no dip.

=========  ==========  ==============  ==============
Corner     today       above, 1/1      above, 4/2
           uV          U, uV           U, uV
=========  ==========  ==============  ==============
tt         16.0        28.8, 12.3      27.9, 12.1
ss_hot     9.4         14.3, 15.0      13.6, 14.1
ss_cold    6.4         47.4, 4.3       45.5, 6.3
ff_cold    34.4        66.1, 8.6       65.0, 8.2
=========  ==========  ==============  ==============

"above, 1/1" is the starving device above the switch as it is today (two 1/1 units against
the eight-unit diode), "above, 4/2" the same with the starving devices resized for matching
(one 4/2 unit each against a diode of four 4/2 units). U is in V/us, the mean slope of both
gates from 1.3 to 1.0 V, as before. The step at mid-scale is gone at every corner. What is left is a smooth odd curve of the same shape at
tt, ss_hot and ff_cold, largest at ss_hot (+14.1, -12.7, +12.0 and -11.2 uV at -0.6, -0.4,
+0.4 and +0.6 V with the resized devices). With the resized starving devices the driver
meets the 15 uV stretch at every corner at today's bias, ss_hot by 0.9 uV. The rate is
within 4 % of today's at every corner. The fall to s1off at ss_hot is 109.0 ns with today's
starving devices above the switch and 112.9 ns with the resized ones, against 112.7 ns with
today's driver (the extracted injection bench in the CI run of b54d632), so the resized
devices would need a little more current to keep the fall no longer than today's there. This driver is not in the circuit yet: its
schematic, its drawing, the whole-circuit rows and the sweep on it are still to run.

Gate levels when S2 opens
-------------------------

At +full scale the inn-side switch holds more channel charge and its gate falls
later, so the two gates reach the trip level several ns apart (up to 7 ns at ss_hot in
the deck of the switch alone). S2
must not open until both are down, or the overlap would turn the difference into
differential charge (5 fF/1 pF x 0.2 V = 1 mV). Each gate is pulled to vss by its own
strong pull-down before its done output rises, and s1off waits for both. The bench
records both gates at the fall of ph1d at every measured cycle. They sit at -1.7 to
-2.3 mV, and the largest difference between them is 0.06 to 0.19 mV at every corner,
which is below a nanovolt on Cs1.

Bottom-plate reference
----------------------

The slow ramp opens the two S1 switches several ns apart, the higher input first.
With both S2 switches on the shared vcmi, the charge that the first switch leaves on
its capacitor moves vcmi before the second switch opens. In a transient of the
sampling network alone with the bias block's vcmi at tt, this made 218 uV of
differential deviation, against 9 uV with an ideal vcmi. Each bottom plate therefore
sits on its own 10 pF hold capacitor (pfet gate oxide, well on vdd), which is cut from
vcmi from the fall of ph1 until ph1d has fallen. Note that each hold capacitor adds its
own kT/C of about 20 uV rms to its side's sample.

Fall-rate bench
---------------

The slope bench (``benches/slope.sp``) runs the first integrator with its clock
generator, bias and DAC for three cycles at zero input and prints the mean slope of
each S1 gate from 1.3 to 1.0 V in cycles 2 and 3, and the difference between the two
sides against their mean. The project's row s1_fall_match holds that difference at
5 % or less, so a driver that falls at the wrong rate on one side is caught in a
minute at each corner. Design runs on the schematic of commit 0760a61 (32/0.2 switch)
gave 37.1, 17.8, 58.8 and 85.6 V/us at tt, ss_hot, ss_cold and ff_cold, with the two
sides within 0.003 %. The 32/0.15 switch with 3/8 of idrv gave 64.8, 31.4, 103.8 and
146.3 V/us.

Bench notes
-----------

The inputs and the DAC decisions change 1 ns and 5 ns after a rising clock edge,
once ph2 has fallen, so S1 is open during a step whatever the clock generator's
timing. The summing nodes, the CMFB capacitors, the outputs and the gates of the boot
switches that are on at t = 0 have no DC path. A 1 ns seeding run finds vcmi, cmref and
vocm, and the measured run starts those nodes there. Its operating point still needs
gmin or source stepping. The post script reads the simulator log, fails if the
measured run fell back to a transient operating point, and prints how the start was
reached (at ss_cold the seeding run itself needs the fallback, which is reported).

Test mode
---------

With test high the drivers never rise, so both done outputs stay high and s1off
would open S2 as soon as ph1 falls, 44 ps after the test switches at tt. s1off is
therefore also gated by the complement of teston, so S2 opens only after the test
switches have opened (0.46 ns after them at tt in a 4-cycle test-mode run), as it
does after S1 in normal operation. It is a third input of the s1off NAND that stays
high in normal operation. With the 32/0.15 switch, adding it moved the injection figure
by under 0.1 uV and the fall to s1off by under 0.05 ns at tt and ss_hot.

Offset
------

The offset bench (zero input, 30 mismatch samples at tt, schematic) gives
|mean| + 3 sigma = 2.78 mV against the 10 mV row, with samples from -2.22 to 1.78 mV
and a sigma of 0.87 mV. With the 32/0.15 switch the planted fault that feeds the
positive driver's starving gate from vdd moved two samples to -53.4 and -13.4 mV, so
the row catches it.

References
----------

- B. J. Sheu and C. Hu, "Switch-induced error voltage on a switched capacitor", IEEE
  Journal of Solid-State Circuits, vol. SC-19, pp. 519-525, August 1984.
- A. Dei and M. Valle, "Modeling charge injection non-linear effects in Sigma-Delta
  Modulators using SIMULINK", section II.A (the equation in the form used here).
