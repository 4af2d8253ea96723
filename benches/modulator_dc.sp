Modulator at +0.25 of full scale, 32 settling and 256 counted cycles
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en low
vchopen chopsrc 0 0
.include benches/density_run.spice
.end
