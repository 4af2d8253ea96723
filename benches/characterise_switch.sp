S1 device: conductance sweep for the Sheu-Hu fit, and capacitances
* The characterisation gives S1's size (s1_w to s1_ps) as the netlist holds it.

* source stepped against the grounded bulk, drain 5 mV above it, gate swept from the source
vsource s 0 0
vgate g s 0
vdrain d s 0.005
xfit d g s 0 sky130_fd_pr__nfet_01v8_lvt w={s1_w} l={s1_l} nf={s1_nf} ad={s1_ad} as={s1_as} pd={s1_pd} ps={s1_ps}

* closed at the common mode with the gate at vdd, and open with the gate at 0
vonsource ons 0 0.45
vongate ong 0 {vdd}
xon ons ong ons 0 sky130_fd_pr__nfet_01v8_lvt w={s1_w} l={s1_l} nf={s1_nf} ad={s1_ad} as={s1_as} pd={s1_pd} ps={s1_ps}
voffgate offg 0 0
xoff ons offg ons 0 sky130_fd_pr__nfet_01v8_lvt w={s1_w} l={s1_l} nf={s1_nf} ad={s1_ad} as={s1_as} pd={s1_pd} ps={s1_ps}

* vcmi hold capacitor, pfet gate at vcmi with the well on vdd
vsupply vdd 0 {vdd}
vhold hold 0 0.2
xhold vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=10 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64

* one MIM unit
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
op
let on_gate_f = @m.xon.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xon.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xon.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let overlap_f = @m.xoff.msky130_fd_pr__nfet_01v8_lvt[cgso]
let hold_f = @m.xhold.msky130_fd_pr__pfet_01v8[cgg] + @m.xhold.msky130_fd_pr__pfet_01v8[cgso] + @m.xhold.msky130_fd_pr__pfet_01v8[cgdo]
print on_gate_f overlap_f hold_f
ac lin 1 1meg 1meg
let unit_f = abs(imag(i(vunit)))/(2*pi*1e6)
print unit_f
dc vgate 0 1.5 0.005 vsource 0 0.8 0.05
wrdata switch_sweep.txt v(s) v(g,s) i(vdrain)
rusage all
.endc
.end
