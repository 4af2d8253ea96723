Support blocks
==============

The bias, the clock generator, the comparator and the DAC logic serve the two integrators. They are hand-written SPICE in ``spice/bias.spice``, ``spice/clockgen.spice``, ``spice/comparator.spice`` and ``spice/dac.spice``. Every figure below is a schematic figure from ngspice through ``signoff sim`` at the named corner. The unit testbenches are scratch decks (``bias_op``, ``bias_tran``, ``clock_tb``, ``comp_tb``) and are not part of the committed benches.

Ports
-----

=========== ============================================ ==========================================================
Cell        Ports, in order                              Levels
=========== ============================================ ==========================================================
bias        vdd vss vocm vcmi iota1 iota2 idrv           iota1 and iota2 sink, idrv sources, 10 uA each at tt
clockgen    vdd vss clk s1off ph1 ph1d ph1db ph2 ph2b    full-swing logic, high closes a switch
            strobe
comparator  vdd vss inp inn strobe q qb                  q high when inp was above inn at the strobe's rising edge
dac         vdd vss q qb ph2 dp dn                       dp = ph2 and q, dn = ph2 and qb
=========== ============================================ ==========================================================

Bias
----

The core is a beta multiplier. ``xm1`` is the diode and ``xm2`` is four of its fingers with its source on ``r``. The resistor is ``xmres``, an nfet_01v8 in triode with its gate at vdd, so the current is set by the beta of the resistor device and follows mobility. Each core branch carries 2.5 uA and every output is a four-unit copy. This core biases the two OTAs (iota1, iota2) and the sinks. idrv and vcmi come from a second beta multiplier whose triode gate sits on a level made from two stacked diodes, so they follow the process but not vdd (doc/sheu_hu.rst, The driver bias).

::

            vdd ----+-----------+--------------------- ...
                    |           |
                  xm3 <--vp-- xm4 (diode)          xm5, xm6, xm7, xmpo: copies of vp
                    |           |
            vn ---- +           + ---- vp
            (diode) xm1       xm2 (4 fingers)
                    |           |
                   vss          r ---- xmres (triode, gate at vdd) ---- vss

            start-up: xmsup (0.42/10 pull-up, gate vn) and xmsdn form an inverter on vn;
            its output "sense" turns on xmkick, which pulls vp down until vn rises

The start-up inverter senses ``vn``. With the core off, ``sense`` is high and ``xmkick`` pulls ``vp`` low, so current flows into ``xm1``. Once ``vn`` is up, ``sense`` sits near ground and the only current left is the leakage of the 0.42/10 pull-up (18 nA at tt and ff_cold, 9 nA at ss_hot). There is no second stable point because ``sense`` stays high for as long as ``vn`` is below the nfet threshold.

The sinks mirror a separate reference (``xmref``, ``xmrefc``) built for 0.1 V of overdrive, with its cascode gate ``vcn`` from a long diode. This lets iota1 and iota2 work down to a pin voltage of about 0.2 V, which matters at ss_cold where a pfet_01v8 diode needs more than 1.2 V. The driver source ``idrv`` is a cascoded pfet copy of ``vp`` with its cascode gate ``vcp`` from a long pfet diode.

vcmi is the drop of 2.5 uA across a second triode device (``xmresc``), copied by an nfet follower whose replica sits in the same branch. vocm comes from a two-nfet divider at about half of vdd, whose top device is wider to cancel its body effect, and a regulator. The regulator is an nfet pair driving a pfet pass device, with a 5 uA sink on the output. A diode beside the mirror output keeps the first-stage gain low, so the 7.3 pF on vocm sets the dominant pole. We chose the pass device because the boot switches draw their charge from vocm, which needs sourcing more than sinking.

The decoupling is 7.3 pF on vocm (four 30 um by 30 um MIM plates, 3,640 um^2), 3.6 pF on vcmi (1,820 um^2) and 0.5 pF on the divider midpoint (250 um^2).

Operating points (``bias_op``, each OTA pin loaded by a diode-connected 8/1 pfet and idrv by a 4/1 nfet diode, iota2 by a weaker 2/1 pfet to find the lowest pin voltage):

=========== ======= ======= ======= ======= ======= ======= ========= ===========
Corner      iota1   iota2   idrv    vocm    vcmi    iota1   iota2 pin idrv pin
            (uA)    (uA)    (uA)    (V)     (V)     pin (V) (V)       (V)
=========== ======= ======= ======= ======= ======= ======= ========= ===========
tt          9.91    9.90    9.78    0.904   0.200   0.626   0.445     0.727
ss_hot      5.50    5.49    5.37    0.808   0.179   0.571   0.419     0.670
ss_cold     8.54    8.45    8.30    0.782   0.164   0.357   0.206     0.773
ff_cold     19.99   19.98   19.94   0.998   0.233   0.660   0.428     0.798
=========== ======= ======= ======= ======= ======= ======= ========= ===========

The table was taken with both triode gates at vdd, before idrv and vcmi moved to the second core, and was not run again since. The OTA currents still follow beta and the overdrive of the triode device, which is vdd less a threshold. The second core's figures (idrv 4.91 uA at ss_hot, 16.27 at ss_cold and 23.40 at ff_cold, and 9.84 to 10.26 uA over 1.62 to 1.98 V at tt) are in doc/sheu_hu.rst.

The vocm regulator is a subcircuit of its own (``vocm_regulator``) with a separate sense input, which the bias block ties to its output. The ``bias_ac`` bench opens the loop at that input in two copies of the regulator, fed from the block's own reference and sink bias. One copy carries only its decoupling and its sink, the other every switched capacitor that draws from vocm closed at once (four CMFB refresh units and the two Cs2 returns, each through its bootstrapped switch) and the 3.5 uA that the bootstrap capacitors take on average. The row is the worse of the two.

=========== ============ ============ ============ ============ ==============
Corner      margin,      crossover,   margin,      crossover,   DC loop gain
            light (deg)  light (MHz)  heavy (deg)  heavy (MHz)  (dB)
=========== ============ ============ ============ ============ ==============
tt          65.4         5.39         73.8         4.30         53.9
ss_hot      71.9         2.48         80.3         1.86         51.5
ss_cold     67.6         4.78         72.0         4.68         52.9
ff_cold     57.0         12.5         65.9         10.3         55.5
=========== ============ ============ ============ ============ ==============

These are schematic figures from ``signoff sim signoff/modulator.toml bias_ac --corner C`` on the bias block with both cores. The second core, for idrv and vcmi, does not enter this loop. The lightly loaded regulator is the worse case at every corner, because the switched capacitors add to the output pole.

Start-up and switched loads (``bias_tran``): the supply ramps from 0 to vdd between 1 us and 6 us, and from 8 us a 2.56 MHz bench clock drives three boot switches from vocm into 250 fF plates reset to ground (1.35 pC a cycle, 3.5 uA on average) and two nfet switches from vcmi into 0.5 pF plates reset to 0.45 V and to ground.

=========== ============ ============= ============== ============= ===========
Corner      iota1 within vocm dip      vocm at phase  vcmi ripple   bias supply
            5 % at (us)  (mV)          ends (V)       (mV p-p)      (uA)
=========== ============ ============= ============== ============= ===========
tt          5.95         95            0.904, 0.905   9.3           42.0
ss_hot      5.98         83            0.808, 0.805   12.8          24.0
ss_cold     5.94         81            0.782, 0.783   15.9          34.9
ff_cold     5.90         106           0.998, 0.998   7.9           83.1
=========== ============ ============= ============== ============= ===========

The bias current is within 5 % before the ramp ends at every corner. The dip on vocm is the charge of the switches against the decoupling, and it recovers well inside a half period, so vocm at the end of each phase is within 4 mV of its unloaded value.

At tt the bias block draws 40 uA from its own supply pin, which includes the 10 uA of idrv, and the two OTA pins carry another 19.8 uA. The 60 uA total is above the 50 uA budget. The vocm regulator takes 10 uA of it because it must source the boot switches' 3 uA at ss_hot with margin.

Clock generator
---------------

Every phase is timed from the rising edge of the bench clock, so its duty cycle does not reach the modulator. The sequence of one cycle is:

============================== =====================================================================
From the rising clock edge      Event
============================== =====================================================================
0                               ph2 falls and strobe rises, so the comparator decides on ph2's fall
gap                             ph1 and ph1d rise: S1 and S2 close and Cs1 tracks the input
T_track after ph1 rises         ph1 falls and the slope drivers start the S1 gate fall
when s1off rises                ph1d falls, S2 opens and strobe falls
gap                             ph2 rises: integration and DAC
next rising edge                ph2 falls
============================== =====================================================================

The clock is buffered into ``ck`` and ``ckb``. ``r1`` is the AND of ``ck`` and ``pending``, a latch node that is set while the clock is low and cleared when the tracking delay runs out. So ``r1`` rises with the clock edge and falls T_track after ph1, whatever the clock's high time. ph1 is the NOR of ``r1b`` and a delayed ph2, ph2 is the NOR of ``r1`` and a delayed ph1d, and ph1d is a latch that ph1 sets and that is cleared only once ph1 is low and s1off is high. strobe is high while ph2 is low and either ``r1`` or ph1d is high, so it falls with ph1d, one gap before ph2 rises, and the SR latch in the comparator holds the bit through ph2.

T_track is set by a 0.42/7 um nfet that discharges 36 um^2 of gate oxide from vdd once ph1 is up, and a strong pfet restores the node when ph1 falls. Its current follows the nfet drive that sets how fast the vcmi hold capacitors in integrator1 recover (a time constant of 2 to 5 ns), so T_track is about 20 ns at ff_cold and grows at the slow corners with the devices it waits for. Each gap delays one edge only: a 0.42/2 um pfet charges 9 um^2 of gate oxide after ph2 (or ph1d) falls, while the opposite edge passes at once.

Both latches (``pending`` and ``held``, behind ph1d) are a node that strong devices set and clear, held by a keeper with 1 um channels. A cross-coupled latch regenerates well inside one 5 ns step of the whole-circuit decks, and at ff_cold a NAND latch alone took twice the Newton iterations of tt (20,287 against 10,331 over 10 us, 89 points rejected). The keeper latch takes 9,840 against 9,290, with no rejected point.

The figures below come from the phases testbench (``benches/phases.sp``) in the CI run of 2e11e17, which runs the whole circuit at +0.25 of full scale for eight cycles with the time step held to 0.25 ns, so every load is the real one and s1off comes from integrator1. Each figure is the worst of cycles 3 to 7. ph2 is measured at half of vdd from its rise to its fall, the gaps between the outputs themselves at 10 % of vdd, and the S1 fall from ph1's fall to s1off's rise.

======= ======= ======== ================ ============ ============ =================== ==================== ================
Corner  vdd (V) ph2 (ns) edge to ph2 (ns) T_track (ns) S1 fall (ns) ph2 to ph1 gap (ns) ph1d to ph2 gap (ns) strobe high (ns)
======= ======= ======== ================ ============ ============ =================== ==================== ================
tt      1.62    302.2    89.0             40.5         24.6         11.09               11.28                76.9
tt      1.98    321.3    69.6             30.4         25.8         6.06                6.13                 62.7
ss_hot  1.62    263.6    127.8            53.1         44.4         14.12               14.22                112.4
ss_hot  1.98    281.9    109.0            40.8         50.2         8.22                8.35                 99.6
ss_cold 1.62    302.8    88.6             41.0         20.1         12.66               12.86                74.7
ss_cold 1.98    333.6    57.3             28.2         16.5         5.57                5.70                 50.8
ff_cold 1.62    328.7    62.3             28.4         14.4         9.01                9.20                 52.2
ff_cold 1.98    347.4    43.3             20.8         12.4         4.38                4.60                 38.2
======= ======= ======== ================ ============ ============ =================== ==================== ================

The time from the rising edge to ph2 rising stays far under 240 ns at every corner and at both ends of the supply range, so ph2 keeps more than 150 ns. The S1 fall comes from the integrator1 of this cut, and a slower driver adds its extra fall time to the same figure one for one.

S1 is now 32/0.2 um and its drivers sink a quarter of idrv, so its gates fall more slowly. The same bench on that schematic (commit 0760a61, design runs) gives:

======= ======= ======== ================ ============ ===================
Corner  vdd (V) ph2 (ns) edge to ph2 (ns) S1 fall (ns) shorter gap (ns)
======= ======= ======== ================ ============ ===================
tt      1.62    289.6    101.6            37.2         11.10
tt      1.98    304.5    86.3             42.5         6.06
ss_hot  1.62    236.0    155.3            71.8         14.16
ss_hot  1.98    246.6    144.3            85.5         8.25
ss_cold 1.62    295.5    95.8             27.3         12.66
ss_cold 1.98    324.2    66.7             26.0         5.57
ff_cold 1.62    323.4    67.5             19.7         9.01
ff_cold 1.98    340.7    50.0             19.2         4.38
======= ======= ======== ================ ============ ===================

Chop phase
~~~~~~~~~~

The clock generator makes chop and chopb with a divide-by-two behind a register on chop_en. The register's first latch follows chop_en while ph2 is high and holds it from the ph2 fall, and its second latch passes it to the divider while ph1 is high, so chop_en may change at any time and the divider sees it change only in ph1. The divider's master takes the next state (enabled and not chopq) while ph2 is high, and its slave takes the master while ph1 is high. A chop_en change that a ph2 fall takes reaches chop at the ph1 one period later, and with chop_en low the next ph1 takes chop to the straight state and keeps it there. For example, chop_en rising in the middle of a ph2 makes chop rise at the second ph1 after it.

Every latch is a clocked inverter that writes its node while its feedback inverter is clocked off, so no device fights another. The feedback is weak (0.42/4) and each held node carries a 5 um by 5 um MIM capacitor (about 50 fF) to the rail of the disabled state, which sets the power-up state while the supply ramps and keeps the simulator from flipping a held latch when a long time step crosses a clock edge. chop and chopb are driven from an output stage that ph1 writes directly and that copies the slave while ph1 is low, because chop taken from the slave's 50 fF node changed a nanosecond later and moved the chopped density. chop changes 0.40 to 0.55 ns after ph1 rises at tt and 1.8 V. A change of chop_en within about 0.5 ns of the ph2 fall can be taken either way at ss and 1.62 V, which delays the mode change by one period. On the start-up deck at tt with chop saved (design runs, schematic) chop never rose with chop_en low and stayed under 0.235 V during the 1 us supply ramp, and with chop_en high from the start it first rose at 1.23 us and then every 781.25 ns, 30 times to 23.9 us.

The clock generator testbench (``benches/chop_divider.sp``) runs the clock generator with the loads that the integrators put on its phases (``benches/clock_loads.spice``) for 94 cycles and changes chop_en at forty times across the clock period, either side of the ph2 fall that the register takes and of the rise of ph2 among them. Its post (``benches/chop_divider.py``) counts chop toggles that are missing, extra, outside ph1 or without their complement on chopb, against one toggle at every ph1 from one period after the ph2 fall that took chop_en high, and none once chop is straight with chop_en low. It counted none at every corner and both ends of the supply range, at its 5 ns steps and at 2.5 and 1 ns (design runs, schematic). CI's figures are in the README's regression table.


Comparator and DAC
------------------

The comparator is a StrongARM latch with a 2.67/0.2 nfet pair, a strobe-driven tail and reset pfets on all four inner nodes. Each output node drives one inverter pair into a NAND SR latch, which holds the bit while the latch resets. Each latch node drives one small inverter (0.84/0.2 and 1.68/0.15 um), and those inverters, not the latch, drive the DAC and the output pin. The DAC is two NAND gates with inverters sized for 60 fF.

The bench (``comp_tb``) drives each input through 5 kohm into 1 pF, standing in for the second integrator's output, at a common mode of 0.48 vdd (0.78 V at 1.62 V, close to vocm there). The input takes the sequence +1 mV, -1 mV, +0.6 V, -1 mV, +0.6 V, -0.6 V, +1 mV, -0.6 V, +1 mV, -1 mV, so every decision flips the bit and every 1 mV decision but the first follows a large one of the other sign. q starts low from an initial condition. q and qb carry 30 fF each on top of the DAC, and dp and dn carry 60 fF each.

=========== ========= ========= ========== ========== ========= ========= ========= =========
Corner      strobe    wrong     kickback,  kickback,  DAC edge  ph2 to dp DAC       comparator
            to bit,   decisions diff (mV)  common     10-90 %   (ns)      overlap   and DAC
            worst     (of 10)              mode (mV)  (ns)                (V)       (uA)
            (ns)
=========== ========= ========= ========== ========== ========= ========= ========= =========
tt          0.81      0         1.47       1.45       0.38      0.31      2e-5      0.63
ss_hot      1.50      0         1.27       1.15       0.48      0.45      3e-5      0.57
ss_cold     3.07      0         1.21       0.89       0.56      0.51      2e-5      0.53
ff_cold     0.52      0         1.66       1.75       0.33      0.22      2e-5      0.71
=========== ========= ========= ========== ========== ========= ========= ========= =========

The kickback is the largest step of the inputs against their sources within 30 ns of the strobe. On 1 pF it comes to about 1.7 fC at most. The slowest decision is 3.1 ns at ss_cold, against the 20 ns budget.

The table is from the comparator of 2/0.15 um nfets. Its nfets are now 0.2 um long at the same W/L, like every nfet of the design with fingers wider than 0.42 um. The same deck on the new sizes, at 1.62 and 1.98 V with ±2 mV decisions (design runs), gave a slowest decision of 2.83 ns at ss_cold and 1.62 V (3.45 ns for ±0.1 mV), no wrong decision at any corner, the bit held until the next strobe, and a largest differential kickback of 2.6 mV at ff_cold and 1.98 V. The clock generator's inverters keep their trip points within 4 mV of the 0.16 um ones, with nfets at 5/8 of their pfets' widths.

The latch through the strobe and ph2 edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When ph2 rises, the DAC's NAND gate on the high side pulls its output down, and the
gate-drain overlap of its stacked nfet couples that fall back into its input. With the
latch nodes driving the DAC directly, that input was the latch node itself, held up by one
1 um pfet. The comparator bench (``benches/comparator.sp``) measures how far the latch
nodes move between the strobe's fall and the next strobe, with the comparator, the clock
generator and the DAC together, at reltol 1e-4 with steps of about 0.09 ns through the clock
edges, the strobe's fall, ph2's rise and the input step and 1 ns between them. Its figure is
known to about 0.3 % of vdd, because the latch node's swing is steep enough that its peak
moves with the time grid (Design failures). Its input steps inside ph2
through 2 kohm into 0.5 pF a side, over nine decisions from ±150 mV down to ±0.15 mV. It
also sweeps one latch gate on its own for its trip point, the input at which its output
equals it.

With the latch driving the DAC, at ss_hot and 1.62 V, the held-high node dipped by 29 to
44 mV at ph2's rise and by about 53 mV at the strobe's fall, against a trip point of
0.776 V, 47.9 % of vdd from either rail (design runs of the bench on the earlier
comparator). So the circuit's margin against the DAC's kick is more than ten times the
kick. The flips that the whole-circuit decks showed at ss_hot are the 5 ns and 1 ns steps
acting on that kick with loose tolerances, and they went away with tighter tolerances
alone. The output inverters still take the kick off the latch: with them the latch
nodes move by 0.1 mV at ph2's rise, the inverter outputs by 21 to 30 mV, and what is left
on the latch is the strobe's fall, where the StrongARM's outputs return high. That leaves
the held bit independent of how the simulator resolves the DAC's edge.

=========== ====== ============= ============= =========== ============ =========
Corner      vdd    wrong         latch nodes   outputs     trip point   trip
            (V)    decisions     off rail      off rail    (V)          margin
                   (of 9)        (% of vdd)    (% of vdd)               (% of vdd)
=========== ====== ============= ============= =========== ============ =========
tt          1.62   0             2.86          2.09        0.765        47.2
tt          1.98   0             2.99          2.34        0.888        44.8
ss_hot      1.62   0             3.21          1.87        0.776        47.9
ss_hot      1.98   0             3.46          2.09        0.899        45.4
ss_cold     1.62   0             3.43          2.15        0.731        45.2
ss_cold     1.98   0             3.66          2.46        0.872        44.1
ff_cold     1.62   0             2.26          2.39        0.757        46.7
ff_cold     1.98   0             2.38          2.67        0.877        44.3
=========== ====== ============= ============= =========== ============ =========

The figures are from ``signoff sim signoff/modulator.toml comparator`` at each corner
(design runs, schematic). The bench's rows hold the wrong decisions at 0 and the latch
excursion under 10 % of vdd at both supply ends.

Power at tt
-----------

============================================ ===========
Block                                        Current
============================================ ===========
bias, own supply (idrv included)             40.0 uA
bias, iota1 and iota2 through the OTA diodes 19.8 uA
clock generator with its phase loads         13.2 uA
comparator                                   0.30 uA
DAC with 60 fF loads                         0.33 uA
============================================ ===========

Notes
-----

The first comparator had its NAND latch directly on the StrongARM nodes. Each NAND input loads its node differently depending on the stored bit, and a 1 mV input was resolved towards the previous decision. One identical inverter on each side fixed it.

The first vocm reference was a pair of pfet diodes, each in its own well. At ss_cold each sees about 0.8 V against a threshold near 1.05 V, so the midpoint was left so weak that the regulator's own gate coupling pulled it 60 mV low. The nfet divider with a wider top device replaced it.

The vocm buffer was first a five-transistor amplifier in unity gain. Its output error is the load current over the input gm, and 3.5 uA of switch charge moved vocm 40 mV at ss_hot. The pass-device regulator holds it within 4 mV.
