* Density decks' run: counter, decimator and power over 256 counted cycles
.include benches/counter_fixture.spice
.options bypass=1

.control
* a configuration may set a step and tolerances of its own for the whole-circuit decks
if $?whole_circuit_options
  option $whole_circuit_options
else
* the regression integrates these decks by Gear's rule: with the trapezoidal rule it counted
* two ones more than the post-layout sweep at ss_cold, and with Gear it is within one count
* of the sweep at every corner, at 2.1 times the iterations
  option method=gear
end
save v(vdd) v(countclk) v(startsrc) v(bit) v(done) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
+ v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl) v(xdut.chop)
+ i(vsupply) i(vrefpsource) i(vrefnsource) i(vcmsource)
+ v(resetsrc) v(wordvalid) v(q21) v(q20) v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11)
+ v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
if $?whole_circuit_step
  tran 2n 113u 0 $whole_circuit_step
else
  tran 2n 113u 0 5n
end
rusage all

* count and density
* the figures stay unprinted, and so fail, unless the counter has finished
let bits = 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)
meas tran finished find v(done) at=112.9u
meas tran count find bits at=112.9u
if finished > 0.5
  let density = count/256
  print count density
else
  echo "counter did not finish"
end

* waveforms for the counter cross-check, run after the deck
set wr_singlescale
set wr_vecnames
wrdata counter.txt v(vdd) v(countclk) v(startsrc) v(bit) v(done) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
wrdata latch.txt v(vdd) v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl)
wrdata chop.txt v(vdd) v(xdut.chop)
wrdata decimator.txt v(vdd) v(countclk) v(resetsrc) v(bit) v(wordvalid) v(q21) v(q20) v(q19) v(q18) v(q17)
+ v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

* power over the counted cycles
meas tran vsupplied avg v(vdd) from=13u to=112.5u
meas tran isupply avg i(vsupply) from=13u to=112.5u
meas tran irefp avg i(vrefpsource) from=13u to=112.5u
meas tran irefn avg i(vrefnsource) from=13u to=112.5u
meas tran icm avg i(vcmsource) from=13u to=112.5u
let power_mw = -1e3*(vsupplied*isupply + 0.75*irefp + 0.15*irefn + 0.45*icm)
print power_mw
.endc
