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

* DC points, two cycles each after 8 start-up cycles at zero
* Each point steps 20 ns into ph1, while S1 is closed, so its first cycle already
* samples it. The order alternates in sign to keep the output within 0.3 V.
vinputp inpsrc 0 pwl(0 0.45
+ 3195.000n 0.450
+ 3196.000n 0.750
+ 3976.250n 0.750
+ 3977.250n 0.150
+ 4757.500n 0.150
+ 4758.500n 0.725
+ 5538.750n 0.725
+ 5539.750n 0.175
+ 6320.000n 0.175
+ 6321.000n 0.700
+ 7101.250n 0.700
+ 7102.250n 0.200
+ 7882.500n 0.200
+ 7883.500n 0.650
+ 8663.750n 0.650
+ 8664.750n 0.250
+ 9445.000n 0.250
+ 9446.000n 0.550
+ 10226.250n 0.550
+ 10227.250n 0.350)
vinputn innsrc 0 pwl(0 0.45
+ 3195.000n 0.450
+ 3196.000n 0.150
+ 3976.250n 0.150
+ 3977.250n 0.750
+ 4757.500n 0.750
+ 4758.500n 0.175
+ 5538.750n 0.175
+ 5539.750n 0.725
+ 6320.000n 0.725
+ 6321.000n 0.200
+ 7101.250n 0.200
+ 7102.250n 0.700
+ 7882.500n 0.700
+ 7883.500n 0.250
+ 8663.750n 0.250
+ 8664.750n 0.650
+ 9445.000n 0.650
+ 9446.000n 0.350
+ 10226.250n 0.350
+ 10227.250n 0.550)
rinputp inpsrc inp 100
rinputn innsrc inn 100

* DAC decisions, alternating every cycle
* They change in mid ph1, when dp and dn are low, so every point gets one ph2 with
* each sign and the reference level drops out of the pair.
vdecision decisionsrc 0 pulse(0 {vdd} 150n 1n 1n 389.625n 781.25n)
rdecision decisionsrc q 50
vdecisionb decisionbsrc 0 pulse({vdd} 0 150n 1n 1n 389.625n 781.25n)
rdecisionb decisionbsrc qb 50

xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xclock vdd 0 clk s1off ph1 ph1d ph1db ph2 ph2b strobe clockgen
xdut vdd 0 inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn iota1 idrv
+ outp outn s1off integrator1
xdac vdd 0 q qb ph2 dp dn dac

* next stage
* Cs2 of the second integrator held on the outputs in both phases, a heavier load
* than the switched one, and the diode that the second OTA puts on iota2
xloadp1 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadp2 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn1 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn2 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmiota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S1 alone, gate high and 0.75 V on both sides
xs1copy s1copyd s1copyg s1copys 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
vs1copyg s1copyg 0 {vdd}
vs1copyd s1copyd 0 0.75
vs1copys s1copys 0 0.75

* The default charge tolerance of 10 fC moved the sampled inputs by about 0.3 mV,
* so we tighten it with the voltage and current tolerances.
.option reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-17 method=gear

.control
op
let s1_overdrive_v = @m.xs1copy.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xs1copy.msky130_fd_pr__nfet_01v8_lvt[vth]
print s1_overdrive_v

save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten)
tran 0.5n 10992.500n 0 2n
wrdata injection.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten)
.endc
.end
