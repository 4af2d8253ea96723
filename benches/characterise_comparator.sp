Comparator: slow differential ramp up and down for offset and hysteresis

vsupply vdd 0 {vdd}

* inputs at the second integrator's output common mode, 100 ohm per side
vinputp inpsrc 0 pwl(0 0.8992500 50.000n 0.8992500 1417.188n 0.8992500 24854.688n 0.9007500 25635.938n 0.9007500 49073.438n 0.8992500)
vinputn innsrc 0 pwl(0 0.9007500 50.000n 0.9007500 1417.188n 0.9007500 24854.688n 0.8992500 25635.938n 0.8992500 49073.438n 0.9007500)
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
* 0.7 mV of zero, so the tolerances are tight.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
save v(inpsrc) v(innsrc) v(strobe) v(q)
tran 1n 49854.688n 0 1n
rusage all
wrdata comparator.txt v(inpsrc) v(innsrc) v(strobe) v(q)
.endc
.end
