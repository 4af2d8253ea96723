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

xdut vdd 0 inp inn vrefp vrefn vcm clk test bit modulator

* output pad and counter input, estimated
cbit bit 0 20f

* tolerances and step
* The S1 gates fall along a straight ramp, which the truncation error does not see, so
* the step through the turn-off is the decks' maximum step. With 5 ns steps and
* chgtol=1e-12 S1 opened within two steps, Cs1 kept 17 mV less than a 0.3 V input at
* tt and the counts fell 3 to 5 short at 0.5 of full scale. With chgtol at 1e-13 or
* 1e-14 the truncation error shortened the steps elsewhere, and in 9 to 25 of 40 cycles
* the gates fell, ph1d fell and ph2 rose inside one 5 ns step, which put up to 5 % too
* much on Cs1. So chgtol stays at its default and the decks hold the step at 1 ns, which
* takes 5.3 mV off a 0.3 V input against 2.6 mV with 0.25 ns steps.
* ngspice never stops Newton before 100 iterations, so itl4 below 100 changes nothing.
.options reltol=2e-3 itl4=40
* ngspice drops trtol to 1 once the counter's XSPICE devices are in, which took about
* 390 rejected time points in 40 cycles, and sets it back to 7 with xtrtol.
.options xtrtol=7 klu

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
