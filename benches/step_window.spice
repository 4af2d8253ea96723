* Fine time steps from window_start to window_end after every rising clock edge
* A smooth 500 MHz burst on a dummy 10 ohm and 10 pF holds the step near 0.25 ns inside the
* window. It sets no breakpoint, because PWL corners would restart the integration at first
* order. With window_start equal to window_end the burst is off.
.param window_start=0 window_end=0 window_frequency=500meg
bwindow stepburst 0 v = exp(-pwr(((time - 50n - floor((time - 50n)/390.625n)*390.625n)
+ - {(window_start + window_end)/2})/{(window_end - window_start)/2 + 1e-15}, 8))
+ * sin({6.283185307179586*window_frequency}*time)
rwindow stepburst stepload 10
cwindow stepload 0 10p
