First integrator: input-sampling charge injection on DC points across full scale
.include spice/bias.spice
.include spice/clockgen.spice
.include spice/dac.spice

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

* DC points, two cycles each after 4 start-up cycles at zero
* The start-up cycles are not measured, because the core has not settled in them. Four
* start cycles in place of eight read 16.43 / 9.24 / 6.26 / 34.63 uV extracted against
* 16.02 / 9.36 / 6.4 / 34.4 and 12.60 / 18.25 / 12.62 / 31.36 uV on the model bench's
* netlist against 12.57 / 18.06 / 12.75 / 31.49 at tt / ss_hot / ss_cold / ff_cold, within
* 0.41 uV everywhere, against the deck's 0.7 and 4.7 uV from its 0.125 ns reference at tt
* and ff_cold; at ss_hot and ss_cold a 0.125 ns run of the same sequence read 9.19 and
* 6.24 uV. The runs took 452,342 to 462,613 iterations extracted and 414,460 to 435,800 on
* the model bench's netlist, about 12 % fewer (design runs). Two start cycles moved the
* figure by 0.84 uV at tt, so the deck stops at four. Zero
* input is measured twice inside the sequence, after +0.2 V and after -0.2 V, so that
* it is approached from both signs like every other point.
* Each point steps 250 ns after a rising clock edge, inside ph2 at every corner, while
* the top plates sit on the references and the summing nodes on the OTA. The step's
* coupling onto Cs1 then settles before ph2 ends and before the next S1 fall. A step
* at the end of ph2, as the switches open, reached the integrator through the drawn
* coupling from each input to its top plate. At 200 ns the step came before ph2 on the
* extracted core at ss_hot, where ph2 rises 197 to 204 ns after the edge, and coupled
* onto the floating plates. The order alternates in sign to keep the output within 0.3 V.
vinputp inpsrc 0 pwl(0 0.45
+ 1471.875n 0.450
+ 1472.875n 0.750
+ 2253.125n 0.750
+ 2254.125n 0.150
+ 3034.375n 0.150
+ 3035.375n 0.725
+ 3815.625n 0.725
+ 3816.625n 0.175
+ 4596.875n 0.175
+ 4597.875n 0.700
+ 5378.125n 0.700
+ 5379.125n 0.200
+ 6159.375n 0.200
+ 6160.375n 0.650
+ 6940.625n 0.650
+ 6941.625n 0.250
+ 7721.875n 0.250
+ 7722.875n 0.550
+ 8503.125n 0.550
+ 8504.125n 0.450
+ 9284.375n 0.450
+ 9285.375n 0.350
+ 10065.625n 0.350
+ 10066.625n 0.450)
vinputn innsrc 0 pwl(0 0.45
+ 1471.875n 0.450
+ 1472.875n 0.150
+ 2253.125n 0.150
+ 2254.125n 0.750
+ 3034.375n 0.750
+ 3035.375n 0.175
+ 3815.625n 0.175
+ 3816.625n 0.725
+ 4596.875n 0.725
+ 4597.875n 0.200
+ 5378.125n 0.200
+ 5379.125n 0.700
+ 6159.375n 0.700
+ 6160.375n 0.250
+ 6940.625n 0.250
+ 6941.625n 0.650
+ 7721.875n 0.650
+ 7722.875n 0.350
+ 8503.125n 0.350
+ 8504.125n 0.450
+ 9284.375n 0.450
+ 9285.375n 0.550
+ 10065.625n 0.550
+ 10066.625n 0.450)
rinputp inpsrc inp 100
rinputn innsrc inn 100

* DAC decisions, alternating every cycle
* They change 5 ns after a rising clock edge, when ph2 is low, so every point gets one
* ph2 with each sign and the reference level drops out of the pair.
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

* next stage
* Cs2 of the second integrator held on the outputs in both phases, a heavier load
* than the switched one, and the diode that the second OTA puts on iota2
xloadp1 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadp2 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn1 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn2 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmiota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* S1 alone, gate high and 0.75 V on both sides
xs1copy s1copyd s1copyg s1copys 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
vs1copyg s1copyg 0 {vdd}
vs1copyd s1copyd 0 0.75
vs1copys s1copys 0 0.75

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

* The default charge tolerance of 10 fC moved the sampled inputs by about 0.3 mV, so we
* tighten it with the voltage and current tolerances. A time step above 0.5 ns lets the
* integration step over the S1 turn-off and leaves up to 0.3 mV of signal-dependent
* error on Cs1 that grows with U, so the step is held at 0.25 ns.
* KLU moved the extracted deviation by 0.010 uV at tt and 0.005 uV at ff_cold (22.685 and
* 42.883 uV, design runs), against the deck's 0.7 and 4.7 uV from its 0.125 ns reference.
* chgtol 1e-16 took 19 to 21 % fewer iterations and held the extracted figure (16.37 and
* 34.78 uV at tt and ff_cold), but on the model bench's netlist it read 37.49 against
* 31.36 uV at ff_cold, more than 4.7 uV off (design runs), so chgtol stays at 1e-17.
.option reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-17 method=gear klu

.control
tran 0.1n 1n
rusage all
let vcmi_v = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
alterparam sumstart = $&vcmi_v
set vcmistart = $&vcmi_v
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset

save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten) v(xdut.topp) v(xdut.botp) v(xdut.topn) v(xdut.botn) v(s1off)
tran 0.5n 10992.500n 0 0.25n
rusage all
wrdata injection.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten) v(xdut.topp) v(xdut.botp) v(xdut.topn) v(xdut.botn) v(s1off)

* the S1 copy and the bias output are static, so the last time point is their operating point
let s1_overdrive_v = @m.xs1copy.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xs1copy.msky130_fd_pr__nfet_01v8_lvt[vth]
let idrv_ua = abs(@m.xbias.xmpoc.msky130_fd_pr__pfet_01v8[id]) * 1e6
let vcmi_v = $vcmistart
print s1_overdrive_v idrv_ua vcmi_v
.endc
.end
