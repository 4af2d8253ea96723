Modulator at +0.25 of full scale with chop_en high, 32 settling and 256 counted cycles
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from the start
* chopq and the chop_en register start low, so chop first goes high at the second rise of ph1.
vchopen chopsrc 0 {vdd}

* The deck takes the density deck's own step and tolerances. With the ratioed divider it
* needed 2.5 ns and reltol 1e-3, because every cheaper setting lost toggles at ss_cold (105
* rises in the counted window against 127.5). The static divider rose 128 times at tt and
* ss_cold at the density deck's setting and counted 160 and 159 ones in 516,037 and 455,627
* iterations, against 160 and 160 in 699,597 and 727,163 at 2.5 ns and reltol 1e-3 (design
* runs, schematic). Its one disturbed hold of the comparator's SR latch at each corner is
* printed and not judged, as in the density deck.
.include benches/density_run.spice
.end
