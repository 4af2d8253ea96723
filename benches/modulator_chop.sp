Modulator at +0.25 of full scale with chop_en high, 32 settling and 256 counted cycles
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from the start
* chopq starts low, so chop first goes high at the first rise of ph1.
vchopen chopsrc 0 {vdd}

* step and tolerances, unless a configuration sets its own
* With the density deck's 5 ns steps and reltol 2e-3 the chop divider turned over twice at
* 25 rises of ph1 in a run at tt, and the clock generator alone did so too. Alone it was
* clean at 2.5 ns with reltol 1e-3, as at 1 ns and at 0.1 ns with reltol 1e-4, but the whole
* circuit at 2.5 ns still turned over twice 3 times, so the post's chop check decides.
.control
if $?whole_circuit_step
else
  set whole_circuit_step=2.5n
  set whole_circuit_options=( method=gear reltol=1e-3 )
end
.endc
.include benches/density_run.spice
.end
