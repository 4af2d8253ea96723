ota1 loop gain and input noise in the integration and hold phases, both chop states

* supplies and bench levels
vdd vdd 0 {vdd}
vddid vddid 0 {vdd}
vcmisrc vcmisrc 0 0.2
rcmi vcmisrc vcmi 50
vocmsrc vocmsrc 0 0.9
rocm vocmsrc vocm 50
vcmsrc vcmsrc 0 0.45
rcm vcmsrc vcm 50

* chop levels, straight and crossed
vchophigh chophigh 0 {vdd}
vchoplow choplow 0 0

* DC servo
* The summing nodes and cmfb have no DC path in the switched circuit. Chokes of
* 1 TH set them from bench sources that follow the outputs: the summing nodes
* to vcmi with the differential output nulled, and cmfb to cmref plus the
* output common-mode error, which is where the SC CMFB settles. The chokes
* open the servo loops below 0.1 Hz, under the 1 Hz start of every sweep.
.subckt bench_servo outp outn ysp ysn cfby cmref vcmi vocm
ep srvp vcmi outp outn 0.5
en srvn vcmi outn outp 0.5
lp srvp ysp 1e12
ln srvn ysn 1e12
bc srvc 0 v = v(cmref) + 0.5*(v(outp) + v(outn)) - v(vocm)
lc srvc cfby 1e12
.ends

* arrays of the 250 fF MIM unit
.subckt unit1 a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends
.subckt unit2 a b
x1 a b unit1
x2 a b unit1
.ends
.subckt unit4 a b
x1 a b unit2
x2 a b unit2
.ends
.subckt unit16 a b
x1 a b unit4
x2 a b unit4
x3 a b unit4
x4 a b unit4
.ends

* integration phase
* Cs1 from the summing node to the reference, Cint1, and both CMFB pairs on the outputs
.subckt phase_integration vdd gp gn ysp ysn cfbx cfby outp outn vcmi vocm vcm ibias chop chopb
xdut vdd 0 gp gn outp outn cfbx cmref ibias chop chopb ota1
xcsp ysp vcm unit4
xcsn ysn vcm unit4
xcintp ysp outp unit16
xcintn ysn outn unit16
xsensep cfby outp unit1
xsensen cfby outn unit1
xrefreshp cfby outp unit1
xrefreshn cfby outn unit1
* pfet gates on the refresh bottom plates
xbotcapp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcapn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summing node wiring under the Cint1 array plus the S2 and ph2 switch junctions
cwsump ysp 0 30f
cwsumn ysn 0 30f
* output wiring to the CMFB, the Cs2 switch and across the array
cwoutp outp 0 40f
cwoutn outn 0 40f
xservo outp outn ysp ysn cfby cmref vcmi vocm bench_servo
* tail unit replica
* Its drain follows the tail through a buffer, so it sits at the operating point of
* one tail unit and gives that unit's saturation voltage on the extracted netlist too,
* where the OTA's own devices are renumbered.
etailcopy tailcopy 0 xdut.tail 0 1
xmtailcopy tailcopy ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* hold phase
* Cint1 alone on the summing node, Cs2 to vcmi and the sense pair on the outputs
.subckt phase_hold vdd gp gn ysp ysn cfbx cfby outp outn vcmi vocm vcm ibias chop chopb
xdut vdd 0 gp gn outp outn cfbx cmref ibias chop chopb ota1
xcintp ysp outp unit16
xcintn ysn outn unit16
xcs2p outp vcmi unit2
xcs2n outn vcmi unit2
xsensep cfby outp unit1
xsensen cfby outn unit1
* the refresh pair is charged from cmref in this phase
xrefreshp cmref vocm unit1
xrefreshn cmref vocm unit1
cwsump ysp 0 30f
cwsumn ysn 0 30f
cwoutp outp 0 40f
cwoutn outn 0 40f
xservo outp outn ysp ysn cfby cmref vcmi vocm bench_servo
.ends

* bias block at the corner, one for each copy, on the bench supply so that the
* integration copy's supply current stays the OTA's own
.include benches/bias_fixture.spice
xbiasid vdd ibiasid ota1_bias
xbiashd vdd ibiashd ota1_bias
xbiasic vdd ibiasic ota1_bias
xbiashc vdd ibiashc ota1_bias
xbiasidx vdd ibiasidx ota1_bias
xbiashdx vdd ibiashdx ota1_bias
xbiasicx vdd ibiasicx ota1_bias
xbiashcx vdd ibiashcx ota1_bias

* one copy for each loop, phase and chop state
* the straight copies
xid vddid idgp idgn idsp idsn idcx idcy idop idon vcmi vocm vcm ibiasid choplow chophigh phase_integration
xhd vdd hdgp hdgn hdsp hdsn hdcx hdcy hdop hdon vcmi vocm vcm ibiashd choplow chophigh phase_hold
xic vdd icgp icgn icsp icsn iccx iccy icop icon vcmi vocm vcm ibiasic choplow chophigh phase_integration
xhc vdd hcgp hcgn hcsp hcsn hccx hccy hcop hcon vcmi vocm vcm ibiashc choplow chophigh phase_hold
* the crossed copies
xidx vdd idxgp idxgn idxsp idxsn idxcx idxcy idxop idxon vcmi vocm vcm ibiasidx chophigh choplow phase_integration
xhdx vdd hdxgp hdxgn hdxsp hdxsn hdxcx hdxcy hdxop hdxon vcmi vocm vcm ibiashdx chophigh choplow phase_hold
xicx vdd icxgp icxgn icxsp icxsn icxcx icxcy icxop icxon vcmi vocm vcm ibiasicx chophigh choplow phase_integration
xhcx vdd hcxgp hcxgn hcxsp hcxsn hcxcx hcxcy hcxop hcxon vcmi vocm vcm ibiashcx chophigh choplow phase_hold

* differential breaks at the gates
vidp idgp idsn dc 0 ac 0.5
vidn idgn idsp dc 0 ac 0.5 180
iidp 0 idgp dc 0 ac 0
iidn 0 idgn dc 0 ac 0 180
vhdp hdgp hdsn dc 0 ac 0.5
vhdn hdgn hdsp dc 0 ac 0.5 180
ihdp 0 hdgp dc 0 ac 0
ihdn 0 hdgn dc 0 ac 0 180
vidc idcx idcy dc 0
vhdc hdcx hdcy dc 0
vidxp idxgp idxsn dc 0 ac 0.5
vidxn idxgn idxsp dc 0 ac 0.5 180
iidxp 0 idxgp dc 0 ac 0
iidxn 0 idxgn dc 0 ac 0 180
vhdxp hdxgp hdxsn dc 0 ac 0.5
vhdxn hdxgn hdxsp dc 0 ac 0.5 180
ihdxp 0 hdxgp dc 0 ac 0
ihdxn 0 hdxgn dc 0 ac 0 180
vidxc idxcx idxcy dc 0
vhdxc hdxcx hdxcy dc 0

* common-mode breaks at the cmfb pins
vic iccx iccy dc 0 ac 1
iic 0 iccx dc 0 ac 0
vhc hccx hccy dc 0 ac 1
ihc 0 hccx dc 0 ac 0
vicp icgp icsn dc 0
vicn icgn icsp dc 0
vhcp hcgp hcsn dc 0
vhcn hcgn hcsp dc 0
vicx icxcx icxcy dc 0 ac 1
iicx 0 icxcx dc 0 ac 0
vhcx hcxcx hcxcy dc 0 ac 1
ihcx 0 hcxcx dc 0 ac 0
vicxp icxgp icxsn dc 0
vicxn icxgn icxsp dc 0
vhcxp hcxgp hcxsn dc 0
vhcxn hcxgn hcxsp dc 0

.control
save idop idon idgp idgn idsp idsn hdop hdon hdgp hdgn hdsp hdsn iccx iccy hccx hccy
+ vidp#branch vidn#branch vhdp#branch vhdn#branch vic#branch vhc#branch vddid#branch v.xbiasid.vsense#branch
+ idxop idxon idxgp idxgn idxsp idxsn hdxop hdxon hdxgp hdxgn hdxsp hdxsn icxcx icxcy hcxcx hcxcy
+ vidxp#branch vidxn#branch vhdxp#branch vhdxn#branch vicx#branch vhcx#branch
+ vddid xid.xdut.tail inoise_spectrum inoise_total @m.xid.xmtailcopy.msky130_fd_pr__pfet_01v8[vdsat]

* operating point
op
let tail_vds_over_vdsat = (v(vddid) - v(xid.xdut.tail)) / @m.xid.xmtailcopy.msky130_fd_pr__pfet_01v8[vdsat]
let output_cm_v = 0.5*(v(idop) + v(idon))
let ota_current_ua = -i(vddid)*1e6
let bias_current_ua = -i(v.xbiasid.vsense)*1e6
print tail_vds_over_vdsat output_cm_v ota_current_ua bias_current_ua

* voltage injection
ac dec 20 1 10g
let tv_id = -(v(idsn) - v(idsp)) / (v(idgp) - v(idgn))
let tv_hd = -(v(hdsn) - v(hdsp)) / (v(hdgp) - v(hdgn))
let tv_ic = -v(iccy) / v(iccx)
let tv_hc = -v(hccy) / v(hccx)
let tv_idx = -(v(idxsn) - v(idxsp)) / (v(idxgp) - v(idxgn))
let tv_hdx = -(v(hdxsn) - v(hdxsp)) / (v(hdxgp) - v(hdxgn))
let tv_icx = -v(icxcy) / v(icxcx)
let tv_hcx = -v(hcxcy) / v(hcxcx)
let gain_id = (v(idop) - v(idon)) / (v(idgp) - v(idgn))
let gain_hd = (v(hdop) - v(hdon)) / (v(hdgp) - v(hdgn))
let gain_idx = (v(idxop) - v(idxon)) / (v(idxgp) - v(idxgn))
let gain_hdx = (v(hdxop) - v(hdxon)) / (v(hdxgp) - v(hdxgn))

* current injection
alter @vidp[acmag] = 0
alter @vidn[acmag] = 0
alter @vhdp[acmag] = 0
alter @vhdn[acmag] = 0
alter @vic[acmag] = 0
alter @vhc[acmag] = 0
alter @vidxp[acmag] = 0
alter @vidxn[acmag] = 0
alter @vhdxp[acmag] = 0
alter @vhdxn[acmag] = 0
alter @vicx[acmag] = 0
alter @vhcx[acmag] = 0
alter @iidp[acmag] = 0.5
alter @iidn[acmag] = 0.5
alter @ihdp[acmag] = 0.5
alter @ihdn[acmag] = 0.5
alter @iic[acmag] = 1
alter @ihc[acmag] = 1
alter @iidxp[acmag] = 0.5
alter @iidxn[acmag] = 0.5
alter @ihdxp[acmag] = 0.5
alter @ihdxn[acmag] = 0.5
alter @iicx[acmag] = 1
alter @ihcx[acmag] = 1
ac dec 20 1 10g

* loop gain from both runs
let ti_id = (i(vidp) - i(vidn)) / (1 - (i(vidp) - i(vidn)))
let ti_hd = (i(vhdp) - i(vhdn)) / (1 - (i(vhdp) - i(vhdn)))
let ti_ic = i(vic) / (1 - i(vic))
let ti_hc = i(vhc) / (1 - i(vhc))
let ti_idx = (i(vidxp) - i(vidxn)) / (1 - (i(vidxp) - i(vidxn)))
let ti_hdx = (i(vhdxp) - i(vhdxn)) / (1 - (i(vhdxp) - i(vhdxn)))
let ti_icx = i(vicx) / (1 - i(vicx))
let ti_hcx = i(vhcx) / (1 - i(vhcx))
let t_id = (ac1.tv_id*ti_id - 1) / (ac1.tv_id + ti_id + 2)
let t_hd = (ac1.tv_hd*ti_hd - 1) / (ac1.tv_hd + ti_hd + 2)
let t_ic = (ac1.tv_ic*ti_ic - 1) / (ac1.tv_ic + ti_ic + 2)
let t_hc = (ac1.tv_hc*ti_hc - 1) / (ac1.tv_hc + ti_hc + 2)
let t_idx = (ac1.tv_idx*ti_idx - 1) / (ac1.tv_idx + ti_idx + 2)
let t_hdx = (ac1.tv_hdx*ti_hdx - 1) / (ac1.tv_hdx + ti_hdx + 2)
let t_icx = (ac1.tv_icx*ti_icx - 1) / (ac1.tv_icx + ti_icx + 2)
let t_hcx = (ac1.tv_hcx*ti_hcx - 1) / (ac1.tv_hcx + ti_hcx + 2)
let db_id = db(t_id)
let db_hd = db(t_hd)
let db_ic = db(t_ic)
let db_hc = db(t_hc)
let db_idx = db(t_idx)
let db_hdx = db(t_hdx)
let db_icx = db(t_icx)
let db_hcx = db(t_hcx)
let ph_id = 180/pi*cph(t_id)
let ph_hd = 180/pi*cph(t_hd)
let ph_ic = 180/pi*cph(t_ic)
let ph_hc = 180/pi*cph(t_hc)
let ph_idx = 180/pi*cph(t_idx)
let ph_hdx = 180/pi*cph(t_hdx)
let ph_icx = 180/pi*cph(t_icx)
let ph_hcx = 180/pi*cph(t_hcx)

* differential loop gains of both phases, straight state, for the datasheet plot
wrdata ota1_loop_gain.txt db_id ph_id db_hd ph_hd

* crossovers and phase at each
* each measure starts from a negative value so that a failed one is caught below
let crossover_integration_hz = -1
let crossover_hold_hz = -1
let cm_crossover_integration_hz = -1
let cm_crossover_hold_hz = -1
let crossover_integration_crossed_hz = -1
let crossover_hold_crossed_hz = -1
let cm_crossover_integration_crossed_hz = -1
let cm_crossover_hold_crossed_hz = -1
meas ac crossover_integration_hz when db_id=0 fall=1
meas ac crossover_hold_hz when db_hd=0 fall=1
meas ac cm_crossover_integration_hz when db_ic=0 fall=1
meas ac cm_crossover_hold_hz when db_hc=0 fall=1
meas ac crossover_integration_crossed_hz when db_idx=0 fall=1
meas ac crossover_hold_crossed_hz when db_hdx=0 fall=1
meas ac cm_crossover_integration_crossed_hz when db_icx=0 fall=1
meas ac cm_crossover_hold_crossed_hz when db_hcx=0 fall=1
if crossover_integration_hz > 0 & crossover_hold_hz > 0 & cm_crossover_integration_hz > 0 & cm_crossover_hold_hz > 0 & crossover_integration_crossed_hz > 0 & crossover_hold_crossed_hz > 0 & cm_crossover_integration_crossed_hz > 0 & cm_crossover_hold_crossed_hz > 0
  meas ac phase_integration_deg find ph_id at=crossover_integration_hz
  meas ac phase_hold_deg find ph_hd at=crossover_hold_hz
  meas ac cm_phase_integration_deg find ph_ic at=cm_crossover_integration_hz
  meas ac cm_phase_hold_deg find ph_hc at=cm_crossover_hold_hz
  meas ac phase_integration_crossed_deg find ph_idx at=crossover_integration_crossed_hz
  meas ac phase_hold_crossed_deg find ph_hdx at=crossover_hold_crossed_hz
  meas ac cm_phase_integration_crossed_deg find ph_icx at=cm_crossover_integration_crossed_hz
  meas ac cm_phase_hold_crossed_deg find ph_hcx at=cm_crossover_hold_crossed_hz
  let phase_margin_integration_straight_deg = 180 + phase_integration_deg
  let phase_margin_hold_straight_deg = 180 + phase_hold_deg
  let phase_margin_integration_crossed_deg = 180 + phase_integration_crossed_deg
  let phase_margin_hold_crossed_deg = 180 + phase_hold_crossed_deg
  let cm_phase_margin_integration_straight_deg = 180 + cm_phase_integration_deg
  let cm_phase_margin_hold_straight_deg = 180 + cm_phase_hold_deg
  let cm_phase_margin_integration_crossed_deg = 180 + cm_phase_integration_crossed_deg
  let cm_phase_margin_hold_crossed_deg = 180 + cm_phase_hold_crossed_deg
  print phase_margin_integration_straight_deg phase_margin_hold_straight_deg
  print phase_margin_integration_crossed_deg phase_margin_hold_crossed_deg
  print cm_phase_margin_integration_straight_deg cm_phase_margin_hold_straight_deg
  print cm_phase_margin_integration_crossed_deg cm_phase_margin_hold_crossed_deg

* the worse chop state of each phase, then the worse phase
  let phase_margin_integration_deg = min(phase_margin_integration_straight_deg, phase_margin_integration_crossed_deg)
  let phase_margin_hold_deg = min(phase_margin_hold_straight_deg, phase_margin_hold_crossed_deg)
  let cm_phase_margin_integration_deg = min(cm_phase_margin_integration_straight_deg, cm_phase_margin_integration_crossed_deg)
  let cm_phase_margin_hold_deg = min(cm_phase_margin_hold_straight_deg, cm_phase_margin_hold_crossed_deg)
  let phase_margin_deg = min(phase_margin_integration_deg, phase_margin_hold_deg)
  let cm_phase_margin_deg = min(cm_phase_margin_integration_deg, cm_phase_margin_hold_deg)
  let ugf_mhz = crossover_integration_hz/1e6
  let ugf_hold_mhz = crossover_hold_hz/1e6
  let ugf_hold_crossed_mhz = crossover_hold_crossed_hz/1e6
  let cm_ugf_mhz = min(cm_crossover_integration_hz, cm_crossover_hold_hz)/1e6
  print phase_margin_integration_deg phase_margin_hold_deg cm_phase_margin_integration_deg cm_phase_margin_hold_deg
  print phase_margin_deg cm_phase_margin_deg ugf_mhz ugf_hold_mhz ugf_hold_crossed_mhz cm_ugf_mhz
else
  echo "error: a loop gain never crossed 0 dB"
end

* DC gain at 1 Hz, the worst of both phases and both chop states
let dc_gain_straight_db = min(db(ac1.gain_id[0]), db(ac1.gain_hd[0]))
let dc_gain_crossed_db = min(db(ac1.gain_idx[0]), db(ac1.gain_hdx[0]))
let dc_gain_db = min(dc_gain_straight_db, dc_gain_crossed_db)
let loop_gain_dc_db = min(min(db_id[0], db_hd[0]), min(db_idx[0], db_hdx[0]))
let cm_loop_gain_dc_db = min(min(db_ic[0], db_hc[0]), min(db_icx[0], db_hcx[0]))
print dc_gain_straight_db dc_gain_crossed_db dc_gain_db loop_gain_dc_db cm_loop_gain_dc_db

* input noise
* the source in series with one gate sees the same gain as the OTA's own
* differential input noise, so inoise is that noise
alter @iidp[acmag] = 0
alter @iidn[acmag] = 0
alter @ihdp[acmag] = 0
alter @ihdn[acmag] = 0
alter @iic[acmag] = 0
alter @ihc[acmag] = 0
alter @iidxp[acmag] = 0
alter @iidxn[acmag] = 0
alter @ihdxp[acmag] = 0
alter @ihdxn[acmag] = 0
alter @iicx[acmag] = 0
alter @ihcx[acmag] = 0
alter @vidp[acmag] = 1
noise v(idop, idon) vidp dec 10 1meg 10meg
setplot previous
let density_white = inoise_spectrum[0]
set density_white = "$&density_white"
noise v(idop, idon) vidp dec 20 1 10k
let density_white = $density_white
let noise_white_density_nv = density_white*1e9
let noise_white_vrms2_est = density_white^2 * 1e4
let noise_flicker_vrms2_est = inoise_total^2 - noise_white_vrms2_est
print noise_white_density_nv noise_white_vrms2_est noise_flicker_vrms2_est
rusage all
.endc
.end
