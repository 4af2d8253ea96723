Modulator at +0.25 of full scale with chop_en high, 32 settling and 256 counted cycles
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en high from the start
* chopq and the chop_en register start low, so chop first goes high at the second rise of ph1.
vchopen chopsrc 0 {vdd}

* step and tolerances, unless a configuration sets its own
* With the ratioed divider this deck needed 2.5 ns and reltol 1e-3, because every cheaper
* setting tried lost toggles at ss_cold (105 rises in the counted window against 127.5 at
* the density deck's own 5 ns and reltol 2e-3). The static divider rose 128 times and
* counted 160 ones at tt and ss_cold at this setting (700,000 to 727,000 iterations), and
* at the density deck's setting it rose 128 times and counted 160 and 159 ones in 516,037
* and 455,627 iterations, with one disturbed hold of the comparator's SR latch at each
* corner (design runs, schematic). The setting is kept until the latch holds there too.
.control
if $?whole_circuit_step
else
  set whole_circuit_step=2.5n
  set whole_circuit_options=( method=gear reltol=1e-3 )
end
.endc
.include benches/density_run.spice
.end
