Input switch sizing from the Sheu-Hu equation
==============================================

Design
------

Each input switch S1 of the first integrator is an nfet_01v8_lvt of 32/0.15 um in
four fingers, with the three-strip diffusion on the Cs1 side. Its gate is pulled down
by a slope driver (spice/slope_driver.spice), a current-starved inverter whose
pull-down current is 3/8 of the idrv that the bias block sources into integrator1. An
eight-unit diode in integrator1 turns idrv into nbias, and each driver's three-unit
starving device mirrors it. The S1 gate therefore falls at a rate U that follows the
bias current, while the rise stays fast. There is no bottom-plate sampling: S1 opens
first, and S2 opens on the fall of ph1d once s1off reports that both S1 gates are at
vss.

Each driver also senses its own gate. A 6/0.2 nfet_01v8 on the gate fights a weak
pull-up that is on only while the gate falls, and trips with the gate at 0.26 V at tt
and 0.25 V at ss_hot, lower in the cold. The driver then turns on a 5.33/0.2 pull-down
that takes the gate to within a millivolt of vss in 0.17 to 0.25 ns, and raises its
done output. Like every nfet_01v8 of the design with fingers wider than 0.42 um, the
driver's switches are 0.2 um long, because the kit's 0.15 to 0.18 um model fails Newton
at ff and -40 C (doc/failures.rst). A sensor of 8/0.2, the same W/L as the first
6/0.15, tripped at 0.19 V and loaded the gate enough to slow the fall by 11 %. s1off is the AND of both done outputs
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

========================== ==================
Parameter, ss_cold          Value
========================== ==================
V_T0                        0.710 V
g                           0.172 V^0.5
Phi_B                       0.362 V
largest fit error           0.3 mV
beta, 32/0.15 um            76 mA/V^2
V_TE at 0.75 V              0.788 V
V_HT at 0.75 V, V_H 1.62 V  0.082 V
========================== ==================

At ss_cold the 32 um switch falls at 107 V/us (mean slope from 1.3 to 1.0 V), which
gives B = 1.5 at 0.75 V, under the plan's B of 2. The injection deviation there is
20 uV, the second lowest of the four corners, so the erf form's input dependence near
B = 2 is not what limits the design. The model must still use the full erf form.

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
ss_hot fall would take about 85 ns, which the ph2 budget cannot carry. So the design
point stays at 3/8 of idrv.

Results on the whole first integrator
-------------------------------------

=======  =====  =====  =====  =========  =====  ======  ======  ======  =====  =====
Corner   vdd    idrv   U      deviation  plate  cycle   gates   gate    fall   run
                uA     V/us   uV         uV     spread  at S2   diff    ns     min
                                                uV      mV      mV
=======  =====  =====  =====  =========  =====  ======  ======  ======  =====  =====
tt       1.80   10.07  66.0   3.4        3.0    0.05    -1.4    0.067   25.0   14
tt       1.62   9.84   63.6   24.0       23.5   0.05    -1.4    0.069   24.9   13
tt       1.98   10.26  65.9   12.1       11.5   0.11    -1.4    0.071   26.3   14
ss_hot   1.62   4.91   31.8   22.6       21.0   0.03    -1.3    0.054   45.5   15
ss_hot   1.98   5.08   32.4   13.1       12.2   0.01    -1.3    0.061   51.9   14
ss_cold  1.62   16.27  106.7  19.5       19.1   0.49    -1.1    0.090   19.6   14
ff_cold  1.98   23.39  150.9  31.7       31.6   2.48    -1.4    0.102   12.5   14
=======  =====  =====  =====  =========  =====  ======  ======  ======  =====  =====

With the step held at 0.125 ns instead of 0.25 ns the tt run gave deviation_uv 3.30
instead of 3.38 and plate_deviation_uv 2.77 instead of 3.05, a change of 0.08 and
0.28 uV, in 14 minutes. That check was run at tt only. Together with cycle spreads of
0.01 to 2.5 uV it puts the numerical floor well under the limit.

deviation_uv comes from the integrator's output steps, plate_deviation_uv from the Cs1
plates 1 ns before ph2 rises. cycle_spread_uv is the largest difference between the
two measured cycles of one input. The gate columns are the lower of the two S1 gates
and their largest difference at the fall of ph1d. fall_to_s1off_ns runs from the
earlier gate leaving vdd - 50 mV to s1off rising, and s1off rose with both gates
within 2 mV of vss at every point. Run times are wall-clock minutes on one thread
each, with three such runs and other work on an 8-core machine.

The figures are schematic, from ``signoff sim signoff/modulator.toml injection`` with
``--corner`` and ``--at vdd=`` as in the table. Every point meets the 50 uV row. The
design point of 25 uV is met everywhere except ff_cold (31.7 uV), and tt at 1.62 V
(24.0 uV) and ss_hot (22.6 uV) are close to it, so extraction has little room at low
supply and none at ff_cold. The stretch of 15 uV is met at tt, tt at 1.98 V and ss_hot
at 1.98 V only. The lower supply costs more than the process, because the overdrive of
S1 with 0.75 V on its input falls from 0.39 V to 0.21 V at tt.

On the extracted core
---------------------

The same bench on the extracted integrator1 (``signoff sim signoff/integrator1.toml
injection`` at each corner, design runs of commit 5d49fe0, with every nfet but S1 at
0.2 um and the two S1 switches stacked) gives:

=========  =========  =====  ======  ======  =====
Corner     deviation  plate  cycle   U       fall
           uV         uV     spread  V/us    ns
                             uV
=========  =========  =====  ======  ======  =====
tt         16.0       13.4   174     47.4    44.1
ss_hot     33.9       20.1   127     23.2    78.8
ss_cold    30.6       36.9   110     76.5    42.6
ff_cold    47.3       43.1   342     106.8   22.9
=========  =========  =====  ======  ======  =====

Before the length change (commit 69b222a, 0.15 um switches and a 6/0.15 sensor) the
figures were 16.4, 35.3, 33.4 and 44.6 uV, so ff_cold now has 2.7 uV left to the row.

The drawn gate wiring (28 fF on each gate) slows U to about 0.7 of the schematic's.
The charge on Cs1 deviates by 13 to 43 uV, more than on the schematic. With the two
switches side by side (commit 04504d1) the figures were 27.0, 44.8, 33.9 and 51.1 uV,
and ff_cold missed the row. There the tracks of topn and inn crossed the gate fingers
of s1p and the gatep trunk ran over a topn stripe, which gave gatep 0.31 fF to the other
side's plate and gaten none. Stacked, each gate sees 0.5 fF from its own plate (the
metal1 stripes beside its fingers, which a lone switch shows too) and under 0.003 fF
from the other. The cycle spread is the largest difference between the two cycles of one
point in the plate voltage. It follows the DAC sign of the cycle before (0.22 mV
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
records both gates at the fall of ph1d at every measured cycle. They sit at -1.1 to
-1.5 mV, and the largest difference between them is 0.05 to 0.11 mV at every corner,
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
minute at each corner. Design runs on the schematic of commit fc43e66 gave 64.8, 31.4,
103.8 and 146.3 V/us at tt, ss_hot, ss_cold and ff_cold, with the two sides within
0.003 %, about 6 % slower than with the 6/0.15 sensor, whose gate loaded the S1 gate
less.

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
does after S1 in normal operation. The injection and offset figures above were taken
before this gate was added. It is a third input of the s1off NAND that stays high in
normal operation. The injection bench rerun after the change gave 3.47 uV at tt and
22.69 uV at ss_hot (fall to s1off 25.05 and 45.54 ns), within 0.1 uV and 0.05 ns of
the table.

Offset
------

The offset bench (zero input, 30 mismatch samples at tt, schematic) gives
|mean| + 3 sigma = 3.82 mV against the 10 mV row, with samples from -3.78 to 1.51 mV
and a sigma of 1.26 mV. The planted fault that feeds the positive driver's starving
gate from vdd moves two samples to -53.4 and -13.4 mV, so the row catches it.

References
----------

- B. J. Sheu and C. Hu, "Switch-induced error voltage on a switched capacitor", IEEE
  Journal of Solid-State Circuits, vol. SC-19, pp. 519-525, August 1984.
- A. Dei and M. Valle, "Modeling charge injection non-linear effects in Sigma-Delta
  Modulators using SIMULINK", section II.A (the equation in the form used here).
