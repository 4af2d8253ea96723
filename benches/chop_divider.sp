Chop divider beside the rest of the clock generator, chop_en changed at forty times spread over the clock period
.include benches/clock_loads.spice

* chop_en from a 50 ohm source with 0.2 ns edges
* Each change sits at its own offset from a rising clock edge (crossing at 50.5 ns + k T),
* every offset once rising and once falling: mid ph2, either side of the ph2 fall that the
* register takes (0.4 ns after the clock at tt), through ph1 and its fall, and either side
* of the rise of ph2. chop_en stays high for 1 to 4 cycles and low for 1 to 3, so chop is
* disabled from either state. After the first four pulses it stays high for one cycle where
* the 94-cycle sequence held it for three or one and for two where that held it for four or
* two, so every offset still disables chop from the same state, and it stays low for one.
vchopsrc chopsrc 0 pwl(
+ 1122.275n 0 1122.475n {vdd}
+ 2294.150n {vdd} 2294.350n 0
+ 3145.400n 0 3145.600n {vdd}
+ 3926.650n {vdd} 3926.850n 0
+ 4344.275n 0 4344.475n {vdd}
+ 4734.900n {vdd} 4735.100n 0
+ 5908.275n 0 5908.475n {vdd}
+ 7470.775n {vdd} 7470.975n 0
+ 7862.400n 0 7862.600n {vdd}
+ 8253.025n {vdd} 8253.225n 0
+ 8644.550n 0 8644.750n {vdd}
+ 9425.800n {vdd} 9426.000n 0
+ 9817.225n 0 9817.425n {vdd}
+ 10207.850n {vdd} 10208.050n 0
+ 10600.275n 0 10600.475n {vdd}
+ 11381.525n {vdd} 11381.725n 0
+ 11774.150n 0 11774.350n {vdd}
+ 12164.775n {vdd} 12164.975n 0
+ 12560.900n 0 12561.100n {vdd}
+ 13342.150n {vdd} 13342.350n 0
+ 13742.275n 0 13742.475n {vdd}
+ 14132.900n {vdd} 14133.100n 0
+ 14538.525n 0 14538.725n {vdd}
+ 15319.775n {vdd} 15319.975n 0
+ 15717.400n 0 15717.600n {vdd}
+ 16108.025n {vdd} 16108.225n 0
+ 16500.650n 0 16500.850n {vdd}
+ 17281.900n {vdd} 17282.100n 0
+ 17675.525n 0 17675.725n {vdd}
+ 18066.150n {vdd} 18066.350n 0
+ 18472.775n 0 18472.975n {vdd}
+ 19254.025n {vdd} 19254.225n 0
+ 19647.650n 0 19647.850n {vdd}
+ 20038.275n {vdd} 20038.475n 0
+ 20432.900n 0 20433.100n {vdd}
+ 21214.150n {vdd} 21214.350n 0
+ 21654.775n 0 21654.975n {vdd}
+ 22045.400n {vdd} 22045.600n 0
+ 22496.025n 0 22496.225n {vdd}
+ 23277.275n {vdd} 23277.475n 0
+ )
rchopen chopsrc chop_en 50

.control
save v(vdd) v(chop_en) v(ph1) v(ph2) v(chop) v(chopb)
* The whole-circuit decks' tolerance and their coarsest step, unless a run sets its own
option reltol=2e-3
if $?divider_options
  option $divider_options
end
if $?divider_step
  tran 1n 24.3u 0 $divider_step
else
  tran 1n 24.3u 0 5n
end
rusage all
set wr_singlescale
set wr_vecnames
wrdata chop_divider.txt v(vdd) v(chop_en) v(ph1) v(ph2) v(chop) v(chopb)
.endc
.end
