* Ones counter's reset, start and clock

* counter reset and start
* d_cosim passes no input event at time 0, so a reset held low from the start never
* reaches Icarus. The reset therefore starts high, falls and rises again.
vreset resetsrc 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})
vstart startsrc 0 pwl(0 0 30n 0 31n {vdd})

* counter clock
* It rises 10 ns before each rising edge of the modulator clock, at the end of the ph2 in
* which the DAC applies the bit, so the counted bit is the one fed back. Its first rise
* after start only leaves IDLE, and the next 32 take the decisions of clock edges 0 to 31.
vcountclock countclk 0 pulse(0 {vdd} 40n 1n 1n 194.3125n 390.625n)
