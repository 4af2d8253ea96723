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

* 12 cycles, four to settle and the last eight fitted
* A cut is judged against the deck's own scatter at the next tighter step. |mean| + 3 sigma
* of the 30 tt samples must move by no more than it moves at 0.5 ns, every nominal and drawn
* figure by no more than it moves there or 1 uV, whichever is larger, and single samples by
* about as much as they move there. At 0.5 ns the 14-cycle deck read 0.3532 against
* 0.3578 mV, its samples moving by 5.2 uV rms and by up to 12.7 uV. Its nominal runs moved
* by 0.6, 0.2, 1.7 and 0.4 uV at tt, ss_hot, ss_cold and ff_cold, and on the drawn core by
* 3.6, 2.3, 1.8 and 2.6 uV. Cut to 12 cycles it read 0.3573 mV, the samples moving by
* 0.57 uV rms and by up to 1.46 uV, the nominal runs by 0.7, 0.1, 0.2 and 0.6 uV and the
* drawn core by 0.7, 1.3, 0.3 and 0.9 uV (design runs).
save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2) v(chop)
tran 0.25n 4742.5n 0 1n
rusage all
wrdata offset_chop.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2) v(chop)
.endc
.end
