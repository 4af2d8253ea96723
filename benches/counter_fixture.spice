* Ones counter in Icarus on the modulator's bitstream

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

* ones counter in Icarus
* The input bridges have one threshold. Between two thresholds adc_bridge gives UNKNOWN,
* and Verilog takes 0 to x and x to 1 as two rising edges, so a time point inside the
* band clocked the counter twice.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ones_counter.vvp"]
abridgein [countclk bit resetsrc startsrc] [clk_d bit_d reset_d start_d] to_digital
acounter [clk_d reset_d start_d bit_d] [c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d] null counter
abridgeout [c8 c7 c6 c5 c4 c3 c2 c1 c0 done_d] [a8 a7 a6 a5 a4 a3 a2 a1 a0 done] to_analog
