Comparator with the clock generator and the DAC: its latch through the strobe and ph2 edges
.include benches/clock_fixture.spice

* second integrator's outputs
* Each decision's input steps in 10 ns, 250 ns after the clock edge before it, as the
* second integrator moves during ph2. Large and small inputs, both signs, repeated and
* alternating, so both latch nodes hold a decision through ph2's rise with the DAC's
* NAND gates switching beside them. Half the differential input goes on each side.
* The judged decisions are +150, -150, +150 and +150 mV, then -1, +1 and -0.3 mV. The
* +-30 mV pair that the twelve-cycle deck also judged set no worst figure: without it the
* latch hold read within 0.01 % of vdd of that deck's at every corner and supply end but
* ff_cold and 1.98 V, where it read 2.352 % against 2.36 % (design runs).
vcommon cmsrc 0 {vdd/2}
vhalfp inpsrc cmsrc pwl(
+ 0.000n -0.075
+ 690.625n -0.075
+ 700.625n 0.075
+ 1081.250n 0.075
+ 1091.250n -0.075
+ 1471.875n -0.075
+ 1481.875n 0.075
+ 1862.500n 0.075
+ 1872.500n 0.075
+ 2253.125n 0.075
+ 2263.125n -0.0005
+ 2643.750n -0.0005
+ 2653.750n 0.0005
+ 3034.375n 0.0005
+ 3044.375n -0.00015
+ 3425.000n -0.00015
+ 3435.000n 0.075)
vhalfn cmsrc innsrc pwl(
+ 0.000n -0.075
+ 690.625n -0.075
+ 700.625n 0.075
+ 1081.250n 0.075
+ 1091.250n -0.075
+ 1471.875n -0.075
+ 1481.875n 0.075
+ 1862.500n 0.075
+ 1872.500n 0.075
+ 2253.125n 0.075
+ 2263.125n -0.0005
+ 2643.750n -0.0005
+ 2653.750n 0.0005
+ 3034.375n 0.0005
+ 3044.375n -0.00015
+ 3425.000n -0.00015
+ 3435.000n 0.075)
* about what ota2 and its integrator capacitors present to the comparator
rinp inpsrc inp 2k
rinn innsrc inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

xcomp vdd 0 inp inn strobe q qb comparator
xdac vdd 0 q qb ph2 dp dn dac
* switch gates and wires of the DAC lines, output pad
cdp dp 0 85f
cdn dn 0 85f
cbit q 0 20f

* trip point of one latch gate with its set input high, swept on its own
vtrip tripin 0 0
xtrip vdd 0 vdd tripin tripout latch_nand

.ic v(xcomp.ql)=0 v(xcomp.qbl)={vdd} v(q)=0 v(qb)={vdd}

* The latch's edges are resolved: 0.1 ns steps and reltol 1e-4. With chgtol at 1e-16 as
* well the run stopped on a time step too small at the third clock edge.
.options reltol=1e-4

.control
save v(tripin) v(tripout)
dc vtrip 0 2 10m
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(tripin) v(tripout)
save v(vdd) v(strobe) v(ph2) v(inp) v(inn) v(q) v(qb) v(xcomp.ql) v(xcomp.qbl)
tran 0.05n 3956.250n 0 0.1n
rusage all
wrdata comparator.txt v(vdd) v(strobe) v(ph2) v(inp) v(inn) v(q) v(qb) v(xcomp.ql) v(xcomp.qbl)
.endc
.end
