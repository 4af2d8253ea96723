Modulator in test mode with the inputs driven to +0.25 of full scale
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=1
.include benches/modulator_fixture.spice

* chop_en low
vchopen chopsrc 0 0
.include benches/test_counter_fixture.spice
.options bypass=1

.control
* a configuration may set a step and tolerances of its own for the whole-circuit decks
if $?whole_circuit_options
  option $whole_circuit_options
end
save v(vdd) v(countclk) v(startsrc) v(bit) v(done) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
+ v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl)
+ v(known) v(knowndone) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
if $?whole_circuit_step
  tran 2n 113u 0 $whole_circuit_step
else
  tran 2n 113u 0 5n
end
rusage all

* the count stays unprinted, and so fails, unless the counter has finished
let bits = 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)
meas tran finished find v(done) at=112.9u
meas tran count find bits at=112.9u
if finished > 0.5
  print count
else
  echo "counter did not finish"
end

* waveforms for the counter cross-check and the known count, run after the deck
set wr_singlescale
set wr_vecnames
wrdata counter.txt v(vdd) v(countclk) v(startsrc) v(bit) v(done) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
wrdata latch.txt v(vdd) v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl)
wrdata known.txt v(vdd) v(countclk) v(startsrc) v(known) v(knowndone) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2)
+ v(b1) v(b0)

.endc
.end
