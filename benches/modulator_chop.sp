Modulator at +0.25 of full scale with chop_en high, 32 settling and 256 counted cycles
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from the start
* chopq and the chop_en register start low, so chop first goes high at the second rise of ph1.
vchopen chopsrc 0 {vdd}

* step and tolerances, unless a configuration sets its own
* At the density deck's 5 ns steps and reltol 2e-3 the chop divider missed toggles at
* ss_cold (105 rises in the counted window against 127.5), though it was clean at tt
* (128). At 2.5 ns and reltol 1e-3 it rose 127 times at both corners, and the post's chop
* check decides. A run took 9.6 to 9.9 minutes (721,613 to 723,685 iterations) at tt and
* ss_cold with up to five other simulations on the machine (design runs).
* The setting stays, because every cheaper one tried lost toggles. At ss_cold the divider
* rose 107 times at 2.5 ns with reltol 2e-3 and again with 1.5e-3, and 111 times with the
* trapezoidal rule at 1e-3 (126 at tt). 5 ns with 1e-3 counted 159 ones and 127 rises as
* this setting does, but took 734,650 iterations against 713,342, since reltol and not the
* step sets the time points (design runs, schematic).
.control
if $?whole_circuit_step
else
  set whole_circuit_step=2.5n
  set whole_circuit_options=( method=gear reltol=1e-3 )
end
.endc
.include benches/density_run.spice
.end
