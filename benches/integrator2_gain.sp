Second integrator: charge gains of Cs2 and Cd2 over Cint2 beside the clock generator and the DAC

* The loop's noise transfer function is (1 - z^-1)^2 only while b2 = 2 a1 a2, and the model
* takes a2 and b2 from the capacitors that the schematics count. This deck measures them on
* the transistors: the second integrator alone, its input from a source that steps between
* +-0.1 V about vocm in ph2, and the DAC alternating every cycle, so that each cycle's output
* step is a2 times the sampled input plus b2 times the reference step, fitted by
* benches/integrator2_gain.py.

* supply, clock and the clock generator with its phase loads and an s1off that follows ph1
.include benches/clock_fixture.spice

* references
vrefpsource vrefpsrc 0 0.75
rrefp vrefpsrc vrefp 50
vrefnsource vrefnsrc 0 0.15
rrefn vrefnsrc vrefn 50
vcmsource vcmsrc 0 0.45
rcm vcmsrc vcm 50

* input about vocm, where the first integrator's outputs sit, through 100 ohm per side
* Its differential level is +0.2, +0.2, -0.2, -0.2 V in turn, one level a cycle, each
* changed 300 ns after a rising clock edge, inside ph2 while Cs2 does not sample. With the
* DAC's alternation every cycle the two patterns are orthogonal over four cycles, and the
* output wanders by less than 0.3 V differential.
binputp inpsrc 0 v = v(vocm) + 0.1*v(inputsign)
binputn innsrc 0 v = v(vocm) - 0.1*v(inputsign)
vinputsign inputsign 0 pulse(-1 1 350.625n 1n 1n 780.25n 1562.5n)
rinputp inpsrc inp 100
rinputn innsrc inn 100

* DAC decisions, alternating every cycle, 5 ns after a rising clock edge while ph2 is low
vdecision decisionsrc 0 pulse(0 {vdd} 55n 1n 1n 389.625n 781.25n)
rdecision decisionsrc q 50
vdecisionb decisionbsrc 0 pulse({vdd} 0 55n 1n 1n 389.625n 781.25n)
rdecisionb decisionbsrc qb 50

xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi vocm ph1d ph1db ph2 ph2b dp dn iota2 outp outn integrator2
xdac vdd 0 q qb ph2 dp dn dac

* the loads of the bias outputs that this deck does not use, as in the modulator: ota1's
* input diode and the slope drivers' diode
xmiota1 iota1 iota1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmdrivers idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* the comparator's input pair on the outputs
xcomparatorp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparatorn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* defined start, as the whole-circuit fixture sets the second integrator: the summing
* nodes, CMFB nodes and the gates of the bootstrapped switches that are on at t = 0 have
* no DC path
.ic v(xdut.sump)=0.2 v(xdut.sumn)=0.2 v(outp)={0.5*vdd} v(outn)={0.5*vdd}
+ v(xdut.cmfb)=0.17 v(xdut.xrefpn.top)={vdd + 0.75}
+ v(xdut.xcmfb.xoutp.top)={1.5*vdd} v(xdut.xcmfb.xoutn.top)={1.5*vdd}
+ v(xdut.xreturnp.top)={1.5*vdd} v(xdut.xreturnn.top)={1.5*vdd}

* A gain is a ratio of charges, so the tolerances are tighter than the whole circuit's:
* at reltol 1e-3 a 0.1 V step carries about 0.1 mV of error, 0.1 % of a2.
.option reltol=1e-4 method=gear klu

.control
save v(outp) v(outn) v(inp) v(inn) v(dp) v(dn) v(ph1d) v(ph2)
* 12 cycles: four to settle the common-mode loop, eight fitted
tran 0.5n 4757.5n 0 2n
rusage all
wrdata integrator2_gain.txt v(outp) v(outn) v(inp) v(inn) v(dp) v(dn) v(ph1d) v(ph2)
.endc
.end
