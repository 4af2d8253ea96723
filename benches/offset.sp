First integrator: input-referred offset at zero input

.include benches/integrator1_fixture.spice

* chop_en low
vchopen chopsrc 0 0

* With 10 ns steps the ph1d latch of the clock generator flipped within one step in
* one mismatch sample and made a 2 ns ph2 glitch, so the step is held at 2 ns. Against
* 1 ns steps the offset of one sample moved by 4 uV, and the run took 0.7 times as long.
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

save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2)
tran 0.5n 5523.750n 0 2n
rusage all
wrdata offset.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph2)
.endc
.end
