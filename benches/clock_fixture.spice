* Clock generator on its own, with the loads that the integrators put on its phases
.include benches/clock_loads.spice

* chop_en low
vchopen chop_en 0 0
