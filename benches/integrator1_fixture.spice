* First integrator with its clock generator, bias, DAC and next-stage load, at zero input
* supply and references
vsupply vdd 0 {vdd}
vrefpsource vrefpsrc 0 0.75
rrefp vrefpsrc vrefp 50
vrefnsource vrefnsrc 0 0.15
rrefn vrefnsrc vrefn 50
vcmsource vcmsrc 0 0.45
rcm vcmsrc vcm 50

* clock with 1 ns edges through 50 ohm, rising edges at 50 ns + k T
vclock clksrc 0 pulse(0 {vdd} 50n 1n 1n 194.3125n 390.625n)
rclock clksrc clk 50
vtest testsrc 0 0
rtest testsrc test 50

* chop enable, from the deck's chopsrc
rchopen chopsrc chop_en 50

* zero differential input
vinputp inpsrc 0 0.45
vinputn innsrc 0 0.45
rinputp inpsrc inp 100
rinputn innsrc inn 100

* DAC decisions, alternating every cycle, 5 ns after a rising clock edge while ph2 is low
vdecision decisionsrc 0 pulse(0 {vdd} 55n 1n 1n 389.625n 781.25n)
rdecision decisionsrc q 50
vdecisionb decisionbsrc 0 pulse({vdd} 0 55n 1n 1n 389.625n 781.25n)
rdecisionb decisionbsrc qb 50

xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xclock vdd 0 clk s1off ph1 ph1d ph1db ph2 ph2b strobe chop_en chop chopb clockgen
xdut vdd 0 inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn iota1 idrv
+ outp outn s1off chop chopb integrator1
xdac vdd 0 q qb ph2 dp dn dac

* next stage
* Cs2 of the second integrator held on the outputs in both phases, a heavier load
* than the switched one, and the diode that the second OTA puts on iota2
xloadp1 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadp2 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn1 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn2 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmiota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* start state of the nodes with no DC path
* The summing nodes, the CMFB capacitors and the gates of the boot switches that are
* on at t = 0 float at DC. A short first run finds vcmi, cmref and vocm, and the real run
* starts those nodes there, so that its operating point needs no stepping and never
* falls back to a transient one. The DAC starts with dn high, and the CMFB output
* switches are on in ph2, so those boot switches hold about 0.9 vdd on their gates.
.param sumstart=0.2 cmfbstart=0.16 outstart=0.9
.ic v(xdut.sump)={sumstart} v(xdut.sumn)={sumstart} v(xdut.cmfb)={cmfbstart}
+ v(xdut.xcmfb.refreshtopp)={cmfbstart} v(xdut.xcmfb.refreshtopn)={cmfbstart}
+ v(outp)={outstart} v(outn)={outstart}
+ v(xdut.xrefpn.gate)={0.75+0.9*vdd} v(xdut.xrefpn.top)={0.75+0.9*vdd}
+ v(xdut.xcmfb.xoutp.gate)={outstart+0.9*vdd} v(xdut.xcmfb.xoutp.top)={outstart+0.9*vdd}
+ v(xdut.xcmfb.xoutn.gate)={outstart+0.9*vdd} v(xdut.xcmfb.xoutn.top)={outstart+0.9*vdd}
+ v(xclock.chopq)=0 v(xclock.enabled)=0

