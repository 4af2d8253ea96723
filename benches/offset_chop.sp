First integrator: input-referred residual offset at zero input, ota1 chopped

.include spice/bias.spice
.include spice/clockgen.spice
.include spice/dac.spice
.include benches/integrator1_fixture.spice

* chop_en high
vchopen chopsrc 0 {vdd}

* At the offset deck's 2 ns steps and reltol 1e-3 the first chop divider, with both latches
* on ph1, turned over again at the ph1 fall in two of 30 mismatch samples at tt and lost a
* whole ph1 in a third, and the residuals moved by up to 0.62 mV. At 1 ns and 1e-4 the same
* samples chop every cycle. On the mended divider the first four tt samples still moved by
* up to 0.45 mV at 2 ns and 1e-3 and by 0.34 mV at 1 ns and 1e-3, and at 2 ns and 1e-4 the
* nominal run moved by 2.6 uV for 5 % fewer iterations (design runs), so the deck keeps
* 1 ns and 1e-4.
.option reltol=1e-4 method=gear klu

* The fixture's DAC alternates every cycle, as the chop sign does, so a fit to the DAC
* sign would take up the chopped offset. The measured run redraws both decision sources
* to + + - - from the second cycle on (the first cycle keeps q low), which is orthogonal
* to the chop sign over any four cycles and keeps the output centred on zero.
.control
tran 0.1n 1n
let vcmi_start = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
let supply = v(vdd)[0]
alterparam sumstart = $&vcmi_start
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset
alter @vdecision[pulse] = [ 0 $&supply 445.625n 1n 1n 780.25n 1562.5n ]
alter @vdecisionb[pulse] = [ $&supply 0 445.625n 1n 1n 780.25n 1562.5n ]

* 14 cycles, the last eight fitted
* Every sample's residual must stay within a tenth of itself or 1 uV, whichever is larger,
* of the 18-cycle deck's. Cut at 14 cycles, that deck's 30 tt samples all held (1.7 uV at
* most, on a 58 uV sample), the nominal run read 0.7 uV against 1.1, and |mean| + 3 sigma
* went from 0.4492 to 0.4499 mV. The nominal runs at ss_hot, ss_cold and ff_cold read -0.5,
* -0.3 and 0.0 uV against -0.1, 0.6 and 0.0. At 12 cycles a 10.2 uV sample moved by 1.12 uV
* (design runs, schematic).
save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2) v(chop)
tran 0.25n 5523.75n 0 1n
rusage all
wrdata offset_chop.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2) v(chop)
.endc
.end
