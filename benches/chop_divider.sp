Chop divider beside the rest of the clock generator, chop_en changed at forty times spread over the clock period
.include benches/clock_loads.spice

* chop_en from a 50 ohm source with 0.2 ns edges
* Each change sits at its own offset from a rising clock edge (crossing at 50.5 ns + k T),
* every offset once rising and once falling: mid ph2, either side of the ph2 fall that the
* register takes (0.4 ns after the clock at tt), through ph1 and its fall, and either side
* of the rise of ph2. chop_en stays high for 1 to 4 cycles and low for 1 to 3, so chop is
* disabled from either state.
vchopsrc chopsrc 0 pwl(
+ 0 0
+ 1122.275n 0 1122.475n {vdd}
+ 2294.150n {vdd} 2294.350n 0
+ 3145.400n 0 3145.600n {vdd}
+ 3926.650n {vdd} 3926.850n 0
+ 4344.275n 0 4344.475n {vdd}
+ 4734.900n {vdd} 4735.100n 0
+ 5908.275n 0 5908.475n {vdd}
+ 7470.775n {vdd} 7470.975n 0
+ 8253.025n 0 8253.225n {vdd}
+ 9424.900n {vdd} 9425.100n 0
+ 9816.425n 0 9816.625n {vdd}
+ 10597.675n {vdd} 10597.875n 0
+ 11770.350n 0 11770.550n {vdd}
+ 12160.975n {vdd} 12161.175n 0
+ 12944.025n 0 12944.225n {vdd}
+ 14506.525n {vdd} 14506.725n 0
+ 14899.150n 0 14899.350n {vdd}
+ 16071.025n {vdd} 16071.225n 0
+ 17248.400n 0 17248.600n {vdd}
+ 18029.650n {vdd} 18029.850n 0
+ 18820.400n 0 18820.600n {vdd}
+ 19211.025n {vdd} 19211.225n 0
+ 19616.650n 0 19616.850n {vdd}
+ 21179.150n {vdd} 21179.350n 0
+ 22358.025n 0 22358.225n {vdd}
+ 23529.900n {vdd} 23530.100n 0
+ 24313.150n 0 24313.350n {vdd}
+ 25094.400n {vdd} 25094.600n 0
+ 25488.025n 0 25488.225n {vdd}
+ 25878.650n {vdd} 25878.850n 0
+ 27066.525n 0 27066.725n {vdd}
+ 28629.025n {vdd} 28629.225n 0
+ 29413.275n 0 29413.475n {vdd}
+ 30585.150n {vdd} 30585.350n 0
+ 30979.775n 0 30979.975n {vdd}
+ 31761.025n {vdd} 31761.225n 0
+ 32982.900n 0 32983.100n {vdd}
+ 33373.525n {vdd} 33373.725n 0
+ 34214.775n 0 34214.975n {vdd}
+ 35777.275n {vdd} 35777.475n 0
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
  tran 1n 36.8u 0 $divider_step
else
  tran 1n 36.8u 0 5n
end
rusage all
set wr_singlescale
set wr_vecnames
wrdata chop_divider.txt v(vdd) v(chop_en) v(ph1) v(ph2) v(chop) v(chopb)
.endc
.end
