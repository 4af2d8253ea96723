Modulator at zero input with chop_en switched on and off, 60 cycles
.param supply_start=1 supply_ramp=1n input_diff=0 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from 7.7625 to 15.575 us
* Each change is 50 ns before a sample, in the middle of ph2, well clear of the ph2 fall at
* which the clock generator's register takes chop_en, and chop follows one period after
* that fall. chop_en is high over 20 clock edges, an even number, so the last toggle, a
* period after chop_en falls, takes chop low and no rise lies outside chop_en's high time.
* The start takes 20 cycles and each chop state 20, of which the post takes the last eight
* as the final value, so the deck reads a settling of up to 4.7 us (12 cycles) and fails a
* later one as unsettled. The 160-cycle deck, which could read 22 us, found every band
* regained at the first sample after each change at tt, ss_hot and ss_cold (design runs),
* as did the 84-cycle deck with 32-cycle chop states at every corner in CI.
vchopen chopsrc 0 pwl(0 0 7.7615u 0 7.7635u {vdd} 15.5740u {vdd} 15.5760u 0)

.control
save v(vdd) v(clk) v(chop_en) v(xdut.chop) v(xdut.iota1) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
* a configuration may set a step and tolerances of its own, as for the start-up deck
* The start-up deck's 2 ns and reltol 2e-3 left up to 9 mV of numerical scatter from cycle
* to cycle on the output common modes at tt and ff_cold, which the 5 mV band read as late
* settling. With 1 ns and reltol 1e-3 the scatter stays under 1.3 mV with chop_en low.
* The deck must give the 160-cycle deck's figure at 1 ns and 1e-3 to the cycle. With 1 ns
* and reltol 2e-3 it did so at tt, ss_hot and ss_cold, and after either change the common
* modes kept within 1.0, 2.7 and 1.2 mV of their final values there, against 0.8, 3.2 and
* 1.1 mV in the longer deck. At 2 ns and 1e-3 the figure held too, but the first
* integrator's common mode jumped by 4.2 mV in one cycle at tt and at ss_hot, close to its
* 5 mV band.
if $?startup_options
  option $startup_options
else
  option reltol=2e-3
end
if $?startup_step
  tran 390.625n 23.4375u 0 $startup_step
else
  tran 390.625n 23.4375u 0 1n
end
rusage all

set wr_singlescale
set wr_vecnames
wrdata chop_settle.txt v(vdd) v(clk) v(chop_en) v(xdut.chop) v(xdut.iota1) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.endc
.end
