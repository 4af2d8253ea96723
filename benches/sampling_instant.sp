First integrator's sampled charge in the running loop, 20 cycles on a fine step window
.param supply_start=1 supply_ramp=1n input_diff=0.24 test_level=0
.include benches/modulator_fixture.spice

* chop_en low
vchopen chopsrc 0 0
.include benches/step_window.spice

* tolerances, which override the fixture's
* The injection deck's reltol with chgtol 1e-15, where that deck takes 1e-17. The residual
* must stay within a tenth of its figure or 1 uV, whichever is larger, of the 40-cycle deck
* at 1e-17. It read 3.23 and 10.03 uV against 2.89 and 10.19 at tt and ff_cold, in 171,000
* and 167,000 iterations against 624,000 and 609,000 (design runs, schematic). On the drawn
* core it read 4.22 and 8.89 uV against 4.16 and 9.69 (design runs, extracted). At ff_cold
* chgtol 1e-14 read 8.75 uV on the schematic, and with 40 cycles reltol 3e-4 read 13.8 uV.
.options reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-15 method=gear bypass=0

.control
* input levels
* Fractions of full scale +0.40, -0.25, +0.10, -0.45 and +0.30, four cycles each. Each
* level steps 250 ns after a rising clock edge, inside ph2 at every corner, while Cs1 is
* off the input. The alter is made again after reset, which restores the DC sources.
* The residual is mostly a step from one level to the next, so four cycles a level read
* it as eight did. Fitted on the first four cycles of each level only, the 40-cycle runs at
* tt and ff_cold gave 2.72 and 9.87 uV against their 2.89 and 10.19.
compose inputp values 0 0.57 1471.875n 0.57 1472.875n 0.375 3034.375n 0.375 3035.375n 0.48
+ 4596.875n 0.48 4597.875n 0.315 6159.375n 0.315 6160.375n 0.54 7900n 0.54
compose inputn values 0 0.33 1471.875n 0.33 1472.875n 0.525 3034.375n 0.525 3035.375n 0.42
+ 4596.875n 0.42 4597.875n 0.585 6159.375n 0.585 6160.375n 0.36 7900n 0.36
alter @vinputp[pwl] = inputp
alter @vinputn[pwl] = inputn

* coarse run for the window
* Four cycles without the burst find where the S1 fall starts and where s1off rises after
* the fourth rising clock edge. The window opens 5 ns before the one and closes 5 ns after
* the other, because the burst's edges are soft. The timing needs no tight tolerances, and
* options given after a reset hold only until the next one, so the measured run gets the
* deck's own back.
alterparam window_level = 0
reset
alter @vinputp[pwl] = inputp
alter @vinputn[pwl] = inputn
option reltol=1e-3 chgtol=1e-14
tran 2n 1.8u 0 2n
rusage all
meas tran supply find v(vdd) at=1u
let edge = 50n + 3*390.625n
let start_level = supply - 0.05
let half = supply/2
meas tran fallp when v(xdut.xint1.gatep)=$&start_level fall=1 td=$&edge
meas tran falln when v(xdut.xint1.gaten)=$&start_level fall=1 td=$&edge
meas tran offrise when v(xdut.s1off)=$&half rise=1 td=$&edge
let opening = fallp
if falln < fallp
  let opening = falln
end
let window_start_ns = (opening - edge)*1e9 - 5
let window_end_ns = (offrise - edge)*1e9 + 5
print window_start_ns window_end_ns
let start_s = window_start_ns*1e-9
let end_s = window_end_ns*1e-9
alterparam window_start = $&start_s
alterparam window_end = $&end_s
alterparam window_level = 1
reset
alter @vinputp[pwl] = inputp
alter @vinputn[pwl] = inputn

* the measured run
save v(xdut.ph1) v(xdut.ph2) v(xdut.s1off) v(xdut.dp) v(xdut.dn) v(inpsrc) v(innsrc)
+ v(xdut.xint1.topp) v(xdut.xint1.botp) v(xdut.xint1.topn) v(xdut.xint1.botn)
+ v(xdut.xint1.gatep) v(xdut.xint1.gaten)
tran 0.5n 7.8u 0 2n
rusage all
set wr_singlescale
set wr_vecnames
wrdata sampling.txt v(xdut.ph1) v(xdut.ph2) v(xdut.s1off) v(xdut.dp) v(xdut.dn) v(inpsrc) v(innsrc)
+ v(xdut.xint1.topp) v(xdut.xint1.botp) v(xdut.xint1.topn) v(xdut.xint1.botn)
+ v(xdut.xint1.gatep) v(xdut.xint1.gaten)
.endc
.end
