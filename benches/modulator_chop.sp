Modulator at +0.25 of full scale with chop_en high, 32 settling and 256 counted cycles
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from the start
* chopq starts low, so chop first goes high at the first rise of ph1.
vchopen chopsrc 0 {vdd}
.include benches/density_run.spice
.end
