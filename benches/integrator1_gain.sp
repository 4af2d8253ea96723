First integrator: charge gains of Cs1 over Cint1 for the input and the DAC

* The loop takes a1 = 0.25 for the input and b1 = 0.25 for the reference step, both Cs1 over
* Cint1. This deck measures them on the transistors. The first integrator is driven with its
* clock generator, bias and DAC as in the offset deck, with chop_en low, the DAC alternating
* every cycle and the input stepping between +-0.3 V differential. Each cycle's output step
* is then a1 times the sampled input less b1 times the reference step, fitted by
* benches/integrator1_gain.py.

.include benches/integrator1_fixture.spice

* chop_en low
vchopen chopsrc 0 0

* A gain is a ratio of charges, so the tolerances are tighter than the whole circuit's.
.option reltol=1e-4 method=gear klu

* The fixture's zero input is redrawn for the measured run: -0.3, +0.3, +0.3, -0.3 V
* differential in turn about vcm, one level a cycle, each changed 250 ns after a rising
* clock edge, inside ph2 at every corner while S1 is off (as in the injection deck). With
* the DAC's alternation the two patterns are orthogonal over four cycles, and the output
* stays within 0.23 V differential of its start.
.control
tran 0.1n 1n
let vcmi_start = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
alterparam sumstart = $&vcmi_start
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset
alter @vinputp[pulse] = [ 0.3 0.6 300n 1n 1n 780.25n 1562.5n ]
alter @vinputn[pulse] = [ 0.6 0.3 300n 1n 1n 780.25n 1562.5n ]

* The input is read at the sources, ahead of the 100 ohm. At ff_cold S1's turn-off charge
* was still on inp when ph1d fell and moved the level read there by up to 7 mV.
save v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(dn) v(ph1d) v(ph2)
* 12 cycles: four to settle the common-mode loop, eight fitted
tran 0.5n 4757.5n 0 2n
rusage all
wrdata integrator1_gain.txt v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(dn) v(ph1d) v(ph2)
.endc
.end
