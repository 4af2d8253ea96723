First integrator with the clock generator and bias: phases, S1 fall and output steps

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

* inputs step 1 ns after each rising edge, once ph2 has fallen
vinputp inpsrc 0 pwl(0 0.45
+ 50.000n 0.4500
+ 51.000n 0.4500
+ 440.625n 0.4500
+ 441.625n 0.4500
+ 831.250n 0.4500
+ 832.250n 0.1500
+ 1221.875n 0.1500
+ 1222.875n 0.7500
+ 1612.500n 0.7500
+ 1613.500n 0.7000
+ 2003.125n 0.7000
+ 2004.125n 0.2000)
vinputn innsrc 0 pwl(0 0.45
+ 50.000n 0.4500
+ 51.000n 0.4500
+ 440.625n 0.4500
+ 441.625n 0.4500
+ 831.250n 0.4500
+ 832.250n 0.7500
+ 1221.875n 0.7500
+ 1222.875n 0.1500
+ 1612.500n 0.1500
+ 1613.500n 0.2000
+ 2003.125n 0.2000
+ 2004.125n 0.7000)
rinputp inpsrc inp 100
rinputn innsrc inn 100

* DAC decisions, +0.6 V in even cycles
vdecision decisionsrc 0 pulse(0 {vdd} 55n 1n 1n 389.625n 781.25n)
rdecision decisionsrc q 50
vdecisionb decisionbsrc 0 pulse({vdd} 0 55n 1n 1n 389.625n 781.25n)
rdecisionb decisionbsrc qb 50

* chop_en low
vchopen chop_en 0 0

xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xclock vdd 0 clk s1off ph1 ph1d ph1db ph2 ph2b strobe chop_en chop chopb clockgen
xdut vdd 0 inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn iota1 idrv
+ outp outn s1off chop chopb integrator1
xdac vdd 0 q qb ph2 dp dn dac

* next stage, Cs2 held on the outputs, and the second OTA's diode on iota2
xloadp1 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadp2 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn1 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn2 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmiota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* start state of the nodes with no DC path, found by a 1 ns seeding run as in the injection bench
.param sumstart=0.2 cmfbstart=0.16 outstart=0.9
.ic v(xdut.sump)={sumstart} v(xdut.sumn)={sumstart} v(xdut.cmfb)={cmfbstart}
+ v(xdut.xcmfb.refreshtopp)={cmfbstart} v(xdut.xcmfb.refreshtopn)={cmfbstart}
+ v(outp)={outstart} v(outn)={outstart}
+ v(xdut.xrefpn.gate)={0.75+0.9*vdd} v(xdut.xrefpn.top)={0.75+0.9*vdd}
+ v(xdut.xcmfb.xoutp.gate)={outstart+0.9*vdd} v(xdut.xcmfb.xoutp.top)={outstart+0.9*vdd}
+ v(xdut.xcmfb.xoutn.gate)={outstart+0.9*vdd} v(xdut.xcmfb.xoutn.top)={outstart+0.9*vdd}
+ v(xclock.chopq)=0 v(xclock.enabled)=0

.option reltol=1e-4 method=gear

.control
tran 0.1n 1n
rusage all
let vcmi_v = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
alterparam sumstart = $&vcmi_v
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset

save v(clk) v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten) v(vocm)
tran 0.5n 2398.750n 0 0.5n
rusage all
wrdata sampling.txt v(clk) v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten) v(vocm)
.endc
.end
