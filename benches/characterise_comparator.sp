Comparator: slow differential ramp up and down for offset and hysteresis

vsupply vdd 0 {vdd}

* inputs at the second integrator's output common mode, 100 ohm per side
vinputp inpsrc 0 pwl(0 0.8997500 50.000n 0.8997500 1417.188n 0.8997500 9229.688n 0.9002500 10010.938n 0.9002500 17823.438n 0.8997500)
vinputn innsrc 0 pwl(0 0.9002500 50.000n 0.9002500 1417.188n 0.9002500 9229.688n 0.8997500 10010.938n 0.8997500 17823.438n 0.9002500)
rinputp inpsrc inp 100
rinputn innsrc inn 100

* strobe with 1 ns edges through 50 ohm, high from 50 ns + k T
vstrobe strobesrc 0 pulse(0 {vdd} 50n 1n 1n 59n 390.625n)
rstrobe strobesrc strobe 50

xcomp vdd 0 inp inn strobe q qb comparator
* the DAC logic loads the latch, with ph2 held low
vph2 ph2 0 0
xdac vdd 0 q qb ph2 dp dn dac

* latch starts with q low
.ic v(xcomp.ql)=0 v(xcomp.qbl)={vdd} v(q)=0 v(qb)={vdd}

* With the default tolerances the StrongARM regenerated from numerical error and flipped at random within
* 0.7 mV of zero, so the tolerances are tight. The ramp spans +-0.5 mV in 50 uV steps and the step may grow to
* 5 ns between strobes: against the former +-1.5 mV at 1 ns this gave the same offset and hysteresis to 0.1 nV
* at the four corners (0.0 and 0.128 uV, the ramp's own resolution-limited figures) in 74,271 to 77,946
* transient iterations a corner against 308,006 to 319,377 (design runs on the model bench's netlist).
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
save v(inpsrc) v(innsrc) v(strobe) v(q)
tran 1n 18604.688n 0 5n
rusage all
wrdata comparator.txt v(inpsrc) v(innsrc) v(strobe) v(q)
.endc
.end
