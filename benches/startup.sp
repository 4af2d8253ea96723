Modulator start-up from a 1 us supply ramp with the clock running
.param supply_start=0 supply_ramp=1u input_diff=0 test_level=0
.include benches/modulator_fixture.spice

* chop_en low
vchopen chopsrc 0 0

.control
save v(xdut.iota1) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
* By default the deck takes 2 ns steps with reltol 2e-4, chgtol 1e-16 and no bypass. Its
* samples from 2.3 to 19.9 us keep both output common modes within 0.79 mV (ss_cold) and
* the bias gate within 0.01 mV of a reference at 0.25 ns, reltol 1e-5, chgtol 1e-16 and no
* bypass at every corner, for 324,000 to 362,000 iterations a run against 60,000 to 73,000
* at the earlier 2 ns and reltol 2e-3, whose scatter crossed the 5 mV band at random
* (design runs on the schematic core).
option reltol=2e-4 chgtol=1e-16 bypass=0
* a configuration may set a step and tolerances of its own for this deck, over these
if $?startup_options
  option $startup_options
end
* 56 cycles, so that the final values come from after the row's 20 us
if $?startup_step
  tran 390.625n 21.875u 0 $startup_step uic
else
  tran 390.625n 21.875u 0 2n uic
end
rusage all

* one sample a cycle, 50 ns before the clock's rising edge
linearize v(xdut.iota1) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
let bias = v(xdut.iota1)
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2
let samples = length(bias)

* final values from the 4 cycles before the last sample, which linearize may
* place past the end of the run
* The window starts at 20.3 us, so a settling is read up to 20.3 us and a later one is
* reported as not settled. The 62-cycle deck took eight cycles from 21.1 us. Its samples at
* tt were the same to the bit as this deck's up to 21.5 us, so the reference comparison
* above holds, and this deck read the same settling at every corner (7.42, 12.50, 12.11
* and 6.64 us), with final values within 0.06 mV of eight cycles of its own run (design runs).
let first = samples - 5
let last = samples - 2
let bias_final = mean(bias[first,last])
let cm1_final = mean(cm1[first,last])
let cm2_final = mean(cm2[first,last])
print bias_final cm1_final cm2_final

* last cycle outside the bands: 1 mV on the ota1 bias gate (about 1 % of its
* current) and 5 mV on each output common mode
let unsettled = 0
let index = 0
while index <= last
  if abs(bias[index] - bias_final) > 1m
    let unsettled = index
  end
  if abs(cm1[index] - cm1_final) > 5m
    let unsettled = index
  end
  if abs(cm2[index] - cm2_final) > 5m
    let unsettled = index
  end
  let index = index + 1
end
let settle_us = (unsettled + 1)*0.390625
if unsettled < first
  print settle_us
else
  echo "not settled before the final-value window"
end
.endc
.end
