vocm regulator loop gain with its decoupling and switched loads

.include spice/boot_switch.spice

* supply
vsupply vdd 0 {vdd}

* bias block with the diodes its outputs feed
xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xmiota1 iota1 iota1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmiota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmidrv idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* regulator inputs
* Each copy of the regulator below takes its reference and its sink bias from the
* block's own nodes, so it runs at the corner's real levels. The copies add no AC
* signal there, because nothing is injected into the block itself.
bref ref 0 v = v(xbias.mid)
bvnb vnb 0 v = v(xbias.vnb)

* light load: the regulator's own decoupling and sink alone
xlight vdd 0 ref vnb lightsense lightout vocm_regulator

* heavy load: every switched capacitor that draws from vocm, connected at once
* Four CMFB refresh units close on ph1d and the two Cs2 returns on ph2. The
* bootstrap capacitors of those six switches take about 3.5 uA from vocm on
* average at tt, drawn here as a DC load. Their bootstrapped gates have no DC path,
* so the operating point leaves them about 0.85 V above vocm instead of vdd, which
* only adds a little series resistance to these loads.
xheavy vdd 0 ref vnb heavysense heavyout vocm_regulator
xrefresh1 vdd 0 heavyout refresh1 vdd boot_switch
xrefresh2 vdd 0 heavyout refresh2 vdd boot_switch
xrefresh3 vdd 0 heavyout refresh3 vdd boot_switch
xrefresh4 vdd 0 heavyout refresh4 vdd boot_switch
xcrefresh1 refresh1 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrefresh2 refresh2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrefresh3 refresh3 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrefresh4 refresh4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xreturnp vdd 0 heavyout returnp vdd boot_switch
xreturnn vdd 0 heavyout returnn vdd boot_switch
xcreturnp returnp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
xcreturnn returnn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
iswitched heavyout 0 dc 3.5u
* vocm wiring across both integrators
cwlight lightout 0 30f
cwheavy heavyout 0 30f

* loop breaks at the sense gate
vlight lightsense lightout dc 0 ac 1
ilight 0 lightsense dc 0 ac 0
vheavy heavysense heavyout dc 0 ac 1
iheavy 0 heavysense dc 0 ac 0

.control
save lightsense lightout heavysense heavyout vocm xbias.mid vlight#branch vheavy#branch

* operating point
op
let vocm_v = v(vocm)
let reference_v = v(xbias.mid)
let light_vocm_v = v(lightout)
let heavy_vocm_v = v(heavyout)
print vocm_v reference_v light_vocm_v heavy_vocm_v

* voltage injection
ac dec 20 1 10g
let tv_light = -v(lightout) / v(lightsense)
let tv_heavy = -v(heavyout) / v(heavysense)

* current injection
alter @vlight[acmag] = 0
alter @vheavy[acmag] = 0
alter @ilight[acmag] = 1
alter @iheavy[acmag] = 1
ac dec 20 1 10g

* loop gain from both runs
let ti_light = i(vlight) / (1 - i(vlight))
let ti_heavy = i(vheavy) / (1 - i(vheavy))
let t_light = (ac1.tv_light*ti_light - 1) / (ac1.tv_light + ti_light + 2)
let t_heavy = (ac1.tv_heavy*ti_heavy - 1) / (ac1.tv_heavy + ti_heavy + 2)
let db_light = db(t_light)
let db_heavy = db(t_heavy)
let ph_light = 180/pi*cph(t_light)
let ph_heavy = 180/pi*cph(t_heavy)

* crossovers and phase at each
* each measure starts from a negative value so that a failed one is caught below
let crossover_light_hz = -1
let crossover_heavy_hz = -1
meas ac crossover_light_hz when db_light=0 fall=1
meas ac crossover_heavy_hz when db_heavy=0 fall=1
if crossover_light_hz > 0 & crossover_heavy_hz > 0
  meas ac phase_light_deg find ph_light at=crossover_light_hz
  meas ac phase_heavy_deg find ph_heavy at=crossover_heavy_hz
  let phase_margin_light_deg = 180 + phase_light_deg
  let phase_margin_heavy_deg = 180 + phase_heavy_deg
  let vocm_phase_margin_deg = min(phase_margin_light_deg, phase_margin_heavy_deg)
  let crossover_light_mhz = crossover_light_hz/1e6
  let crossover_heavy_mhz = crossover_heavy_hz/1e6
  print phase_margin_light_deg phase_margin_heavy_deg vocm_phase_margin_deg
  print crossover_light_mhz crossover_heavy_mhz
else
  echo "error: a loop gain never crossed 0 dB"
end

* DC loop gain at 1 Hz
let vocm_loop_gain_dc_db = min(db_light[0], db_heavy[0])
print vocm_loop_gain_dc_db
rusage all
.endc
.end
