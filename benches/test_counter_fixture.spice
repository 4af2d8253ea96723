* Two ones counters in Icarus: one on the modulator's bitstream, one on a bitstream of known count
.include benches/counter_clock.spice

* bitstream of known count, 19 ones in every 32 cycles, so exactly 152 in any 256
* Each bit starts 2 ns after its rising clock edge, as the comparator's does.
vknownsource knownsrc 0 pwl(
+ 0.000n {vdd}
+ 442.625n {vdd}
+ 443.625n 0
+ 833.250n 0
+ 834.250n {vdd}
+ 1614.500n {vdd}
+ 1615.500n 0
+ 2005.125n 0
+ 2006.125n {vdd}
+ 2395.750n {vdd}
+ 2396.750n 0
+ 2786.375n 0
+ 2787.375n {vdd}
+ 3177.000n {vdd}
+ 3178.000n 0
+ 3567.625n 0
+ 3568.625n {vdd}
+ 4348.875n {vdd}
+ 4349.875n 0
+ 4739.500n 0
+ 4740.500n {vdd}
+ 5130.125n {vdd}
+ 5131.125n 0
+ 5520.750n 0
+ 5521.750n {vdd}
+ 5911.375n {vdd}
+ 5912.375n 0
+ 6302.000n 0
+ 6303.000n {vdd}
+ 7083.250n {vdd}
+ 7084.250n 0
+ 7473.875n 0
+ 7474.875n {vdd}
+ 7864.500n {vdd}
+ 7865.500n 0
+ 8255.125n 0
+ 8256.125n {vdd}
+ 9036.375n {vdd}
+ 9037.375n 0
+ 9427.000n 0
+ 9428.000n {vdd}
+ 9817.625n {vdd}
+ 9818.625n 0
+ 10208.250n 0
+ 10209.250n {vdd}
+ 10598.875n {vdd}
+ 10599.875n 0
+ 10989.500n 0
+ 10990.500n {vdd}
+ 11770.750n {vdd}
+ 11771.750n 0
+ 12161.375n 0
+ 12162.375n {vdd}
+ 12500.000n {vdd}
+ r=0)
rknown knownsrc known 50
cknown known 0 20f

* both counters in one Icarus top, because ngspice runs one Icarus simulation a process
* The input bridges have one threshold. Between two thresholds adc_bridge gives UNKNOWN,
* and Verilog takes 0 to x and x to 1 as two rising edges, so a time point inside the
* band clocked the counter twice.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
.model counters d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_logic.vvp"]
abridgein [countclk bit resetsrc startsrc known] [clk_d bit_d reset_d start_d known_d] to_digital
acounters [clk_d reset_d start_d bit_d known_d]
+ [c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d k8 k7 k6 k5 k4 k3 k2 k1 k0 knowndone_d] null counters
abridgeout [c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d] [a8 a7 a6 a5 a4 a3 a2 a1 a0 done] to_analog
abridgeknown [k8 k7 k6 k5 k4 k3 k2 k1 k0 knowndone_d] [b8 b7 b6 b5 b4 b3 b2 b1 b0 knowndone] to_analog
