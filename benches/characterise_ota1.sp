ota1 with its integrator load: DC sweep and input noise

vsupply vdd 0 {vdd}
vcmsource vcmsrc 0 0.45
rcm vcmsrc vcm 50
vtarget target 0 0

* bias block, with the other OTA's diode and the driver diode on its unused outputs
xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xmother iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmdrv idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
vbias iota1 ibias 0

* ota1, inp on sumn through the noise probe
xdut vdd 0 gate sump outp outn cfb cmref ibias chop chopb ota1

* choppers in the straight state
vchop chop 0 0
vchopb chopb 0 {vdd}
vprobe gate sumn dc 0 ac 1

* sampling capacitors to the reference, and the integrating capacitors
xsp0 sump vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsp1 sump vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsp2 sump vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsp3 sump vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsn0 sumn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsn1 sumn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsn2 sumn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsn3 sumn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip8 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip9 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip10 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip11 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip12 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip13 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip14 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xip15 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xin15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* sense and refresh pairs on the outputs
xsensep cfb outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsensen cfb outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xrefreshp cfb outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xrefreshn cfb outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbotcapp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcapn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwsump sump 0 30f
cwsumn sumn 0 30f
cwoutp outp 0 40f
cwoutn outn 0 40f

* DC servo
* Through the 1 TH chokes it holds the differential output at v(target) and the common
* mode at vocm at DC, and it is open above 0.1 Hz.
bservop srvp 0 v = v(vcmi) + 0.5*(v(outp) - v(outn) - v(target))
bservon srvn 0 v = v(vcmi) - 0.5*(v(outp) - v(outn) - v(target))
bservoc srvc 0 v = v(cmref) + 0.5*(v(outp) + v(outn)) - v(vocm)
lservop srvp sump 1e12
lservon srvn sumn 1e12
lservoc srvc cfb 1e12

* The gain comes from differences of microvolts at the gates, so the tolerances are tight. With reltol at
* 1e-7 every point needed gmin stepping.
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
dc vtarget -1.2 1.2 0.02
wrdata ota1_sweep.txt v(outp) v(outn) v(gate) v(sump)

* input noise, the probe in series with one gate sees the OTA's own input noise
noise v(outp, outn) vprobe dec 10 1e+06 1e+07
setplot previous
let white_density = inoise_spectrum[0]^2
set white_density = "$&white_density"
noise v(outp, outn) vprobe dec 20 1 10000
let white_density = $white_density
let band_noise = inoise_total^2
print white_density band_noise
rusage all
.endc
.end
