* Ones counter and sinc3 decimator in Icarus on the modulator's bitstream

.include benches/counter_clock.spice

* decimator ratio
* R = 64 (ratio 1). Each level changes once during the reset, so that it reaches Icarus.
vratio1 ratio1src 0 pwl(0 {vdd} 8n {vdd} 9n 0)
vratio0 ratio0src 0 pwl(0 0 8n 0 9n {vdd})

* ones counter and sinc3 decimator in Icarus
* The input bridges have one threshold. Between two thresholds adc_bridge gives UNKNOWN,
* and Verilog takes 0 to x and x to 1 as two rising edges, so a time point inside the
* band clocked the counter twice. ngspice runs one Icarus simulation a process, so the
* two blocks share one top.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/logic.vvp"]
abridgein [countclk bit resetsrc startsrc ratio1src ratio0src] [clk_d bit_d reset_d start_d ratio1_d ratio0_d] to_digital
alogic [clk_d reset_d start_d bit_d ratio1_d ratio0_d]
+ [c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d
+ w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 valid_d] null logic
abridgeout [c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d] [a8 a7 a6 a5 a4 a3 a2 a1 a0 done] to_analog
abridgewords [w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 valid_d]
+ [q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 wordvalid] to_analog
