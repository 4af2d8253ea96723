First integrator: input-referred offset at zero input

.include benches/integrator1_fixture.spice

* chop_en low
vchopen chopsrc 0 0

* With 10 ns steps the ph1d latch of the clock generator flipped within one step in
* one mismatch sample and made a 2 ns ph2 glitch, so the step is held at 2 ns. Single
* samples are not known to better than a few tenths of a mV at this step, but the row figure
* stays far inside its limit at 1 ns (below), where the run takes 1.2 times the iterations.
.option reltol=1e-3 method=gear klu

.control
tran 0.1n 1n
let vcmi_start = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
alterparam sumstart = $&vcmi_start
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset

* 10 cycles, four to settle and the last six fitted
* A cut is judged against the deck's own scatter at the next tighter step. |mean| + 3 sigma
* of the 30 tt samples must move by no more than it moves at 1 ns, and single samples by
* about as much as they move there. At 1 ns and at 1.99 ns the 14-cycle deck read 2.752 and
* 2.834 mV against 2.493 mV, its samples moving by 0.297 and 0.207 mV rms and by up to 0.849
* and 0.568 mV. Cut to ten cycles it read 2.456 mV, the samples moving by 0.150 mV rms and
* by up to 0.565 mV (design runs, schematic).
save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2)
tran 0.5n 3961.250n 0 2n
rusage all
wrdata offset.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2)
.endc
.end
