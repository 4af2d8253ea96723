* Fine time steps from window_start to window_end after every rising clock edge (first edge
* at 50 ns, period 390.625 ns), forced without breakpoints by a smooth burst on a dummy
* 10 ohm and 10 pF. The step inside follows the burst's period (about 0.13 ns at 250 MHz and
* reltol 1e-4), and the tails keep it fine for about 0.4 of the half-width beyond either
* edge. ngspice's pwr keeps the sign of its base, hence the abs.
.param window_start=20n window_end=180n window_frequency=250meg window_level=1
bwindow burst 0 v = window_level * exp(-pwr(abs(time - 50n - floor((time - 50n)/390.625n)*390.625n
+ - (window_start + window_end)/2)/((window_end - window_start)/2), 8)) * sin(2*pi*window_frequency*time)
rwindow burst burstload 10
cwindow burstload 0 10p
