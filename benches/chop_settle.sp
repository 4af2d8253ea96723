Modulator at zero input with chop_en switched on and off, 160 cycles
.param supply_start=1 supply_ramp=1n input_diff=0 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from 12.45 to 37.45 us
* Each change is 50 ns before a sample, in the middle of ph2, so the master latch of the
* chop divider takes it well clear of its ph1 edges and chop follows at the next rise of ph1.
vchopen chopsrc 0 pwl(0 0 12.449u 0 12.451u {vdd} 37.449u {vdd} 37.451u 0)

.control
save v(vdd) v(clk) v(chop_en) v(xdut.chop) v(xdut.iota1) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
* a configuration may set a step and tolerances of its own, as for the start-up deck
* The start-up deck's 2 ns and reltol 2e-3 left up to 9 mV of numerical scatter from cycle
* to cycle on the output common modes at tt and ff_cold, which the 5 mV band read as late
* settling. With 1 ns and reltol 1e-3 the scatter stays under 1.3 mV with chop_en low.
if $?startup_options
  option $startup_options
else
  option reltol=1e-3
end
if $?startup_step
  tran 390.625n 62.5u 0 $startup_step
else
  tran 390.625n 62.5u 0 1n
end
rusage all

set wr_singlescale
set wr_vecnames
wrdata chop_settle.txt v(vdd) v(clk) v(chop_en) v(xdut.chop) v(xdut.iota1) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.endc
.end
