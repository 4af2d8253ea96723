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

* tolerances and windows of fine steps
* The latch's edges take about 0.09 ns steps (0.11 ns at most) through each clock edge,
* the strobe's fall and ph2's rise and the input step, and 1 ns elsewhere, where nothing
* switches. The steps are forced by smooth bursts on dummy loads, not by breakpoints,
* because ngspice drops to first order after each breakpoint. With chgtol at 1e-16 the
* 0.1 ns deck stopped on a time step too small at the third clock edge, so chgtol stays
* at its default. The latch hold is the peak of a swing of about 0.1 ns on the held
* latch node, whose reading moves with the time grid: cuts of this deck are held to the
* 0.3 % of vdd that separates its settings from ones that resolve the swing.
.options reltol=1e-4

* window timing after each rising clock edge
* The hold window follows the strobe's fall and ph2's rise, which the placement run below
* finds, because they lie 53 to 156 ns after the edge across the corners and supply ends.
.param edge_start=-3n edge_end=20n step_start=247n step_end=268n
+ strobe_fall=110n ph2_rise=120n
+ hold_start={strobe_fall - 5n} hold_end={ph2_rise + 10n}
+ window_level=0 window_frequency=800meg

* time since the last rising clock edge, from 10 ns before it
.func since_edge() {time - 50n - floor((time - 40n)/390.625n)*390.625n}
* ngspice's pwr keeps the sign of its base, hence the abs
.func envelope(start, stop) {exp(-pwr(abs(since_edge() - (start + stop)/2)/((stop - start)/2), 16))}
.func fine() {window_level*(envelope(edge_start, edge_end) + envelope(hold_start, hold_end)
+ + envelope(step_start, step_end))}

* bursts for the fine steps
* Four bursts in quadrature keep the forced step even over the burst's period, and each
* sits on 2 V of offset so that its load's charge never crosses zero.
bfine0 fine0 0 v = fine()*(2 + sin(2*pi*window_frequency*time))
rfine0 fine0 fineload0 10
cfine0 fineload0 0 10p
bfine1 fine1 0 v = fine()*(2 + cos(2*pi*window_frequency*time))
rfine1 fine1 fineload1 10
cfine1 fineload1 0 10p
bfine2 fine2 0 v = fine()*(2 - sin(2*pi*window_frequency*time))
rfine2 fine2 fineload2 10
cfine2 fineload2 0 10p
bfine3 fine3 0 v = fine()*(2 - cos(2*pi*window_frequency*time))
rfine3 fine3 fineload3 10
cfine3 fineload3 0 10p

.control
save v(tripin) v(tripout)
dc vtrip 0 2 10m
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(tripin) v(tripout)

* placement run
* The first clock period without the bursts. The two edges go to placement.txt and not to
* the log, because every "name = number" line in the log is read as a figure.
save v(vdd) v(strobe) v(ph2)
tran 0.1n 260n 0 1n
rusage all
let half = mean(v(vdd))/2
meas tran strobe_time when v(strobe)=$&half fall=1 td=55n > placement.txt
meas tran ph2_time when v(ph2)=$&half rise=1 td=55n >> placement.txt
let strobe_phase = strobe_time - 50n
let ph2_phase = ph2_time - 50n
alterparam strobe_fall = $&strobe_phase
alterparam ph2_rise = $&ph2_phase
alterparam window_level = 1
reset

* the measured run
save v(vdd) v(strobe) v(ph2) v(inp) v(inn) v(q) v(qb) v(xcomp.ql) v(xcomp.qbl)
tran 0.05n 3956.250n 0 1n
rusage all
wrdata comparator.txt v(vdd) v(strobe) v(ph2) v(inp) v(inn) v(q) v(qb) v(xcomp.ql) v(xcomp.qbl)
.endc
.end
