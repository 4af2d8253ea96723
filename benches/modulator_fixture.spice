* Whole-circuit fixture: sources, loads and the ones counter
.include spice/modulator.spice

* supply and references
vsupply vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vrefpsource vrefpsrc 0 0.75
rrefp vrefpsrc vrefp 50
vrefnsource vrefnsrc 0 0.15
rrefn vrefnsrc vrefn 50
vcmsource vcmsrc 0 0.45
rcm vcmsrc vcm 50

* differential input, 100 ohm per side
vinputp inpsrc 0 {0.45 + input_diff/2}
rinputp inpsrc inp 100
vinputn innsrc 0 {0.45 - input_diff/2}
rinputn innsrc inn 100

* clock with 1 ns edges through 50 ohm, first rising edge at 50 ns
vclock clksrc 0 pulse(0 {vdd} 50n 1n 1n 194.3125n 390.625n)
rclock clksrc clk 50

* test pin
vtest testsrc 0 {test_level*vdd}
rtest testsrc test 50

* chop enable, from the deck's chopsrc
rchopen chopsrc chop_en 50

xdut vdd 0 inp inn vrefp vrefn vcm clk test chop_en bit modulator

* output pad and counter input, estimated
cbit bit 0 20f

* tolerances and step
* These are the regression's tolerances, with 5 ns steps in the decks. They are not
* converged (doc/convergence.rst): the trapezoidal rule rings on the switch edges, S1
* often opens inside one step, and at +0.35 of full scale at tt the first integrator
* takes 0.81 % of full scale more than a reference at 0.25 ns and reltol 1e-4, with
* 16 mV of cycle-to-cycle scatter on the schematic core and five times that error on the
* drawn one. Gear integration and chgtol 1e-16 remove most of it, and Gear with 1 ns
* steps, reltol 1e-3, chgtol 1e-16 and no bypass matches the reference at every corner
* measured, at 5.9 times the iterations, so the post-layout sweep takes a setting of that
* kind through the decks' whole_circuit variables and CI keeps this one.
* ngspice never stops Newton before 100 iterations, so itl4 below 100 changes nothing.
.options reltol=2e-3 itl4=40
* ngspice drops trtol to 1 once the counter's XSPICE devices are in, which took about
* 390 rejected time points in 40 cycles, and sets it back to 7 with xtrtol.
.options xtrtol=7 klu
* The decks that count ones add bypass=1, which skips devices whose terminals have not
* moved and takes about a fifth off a run. The start-up deck leaves it off, because
* with it the ota1 bias gate stayed outside its 1 mV band until 25.8 us at tt.

* defined start
* The clock is low at t = 0, so ph2 is high, the bit is low and dn is high. The
* integrators are open loop in DC and their summing nodes, CMFB nodes and refresh
* plates have no DC path, nor do the gates of the bootstrapped switches that are on, so
* the operating point holds each of them, the integrator outputs and the output latch
* at the level of a settled cycle (vocm is close to vdd/2). Every level is scaled by
* supply_start, so a start-up deck that ramps the supply from 0 V starts them at 0 V.
.ic v(xdut.xint1.sump)={0.2*supply_start} v(xdut.xint1.sumn)={0.2*supply_start}
+ v(xdut.xint2.sump)={0.2*supply_start} v(xdut.xint2.sumn)={0.2*supply_start}
+ v(xdut.out1p)={0.5*vdd*supply_start} v(xdut.out1n)={0.5*vdd*supply_start}
+ v(xdut.out2p)={0.5*vdd*supply_start} v(xdut.out2n)={0.5*vdd*supply_start}
+ v(xdut.xint1.cmfb)={0.17*supply_start} v(xdut.xint2.cmfb)={0.17*supply_start}
+ v(xdut.xint1.xrefpn.top)={(vdd + 0.75)*supply_start}
+ v(xdut.xint2.xrefpn.top)={(vdd + 0.75)*supply_start}
+ v(xdut.xint1.xcmfb.xoutp.top)={1.5*vdd*supply_start}
+ v(xdut.xint1.xcmfb.xoutn.top)={1.5*vdd*supply_start}
+ v(xdut.xint2.xcmfb.xoutp.top)={1.5*vdd*supply_start}
+ v(xdut.xint2.xcmfb.xoutn.top)={1.5*vdd*supply_start}
+ v(xdut.xint2.xreturnp.top)={1.5*vdd*supply_start}
+ v(xdut.xint2.xreturnn.top)={1.5*vdd*supply_start}
+ v(bit)=0 v(xdut.bitb)={vdd*supply_start}
+ v(xdut.xcomp.ql)=0 v(xdut.xcomp.qbl)={vdd*supply_start}
+ v(xdut.xclock.chopq)=0 v(xdut.xclock.enabled)=0
