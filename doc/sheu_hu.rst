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
