* Switched-capacitor common-mode feedback for one integrator
.include boot_switch.spice
.subckt cmfb vdd vss outp outn cmfb cmref vocm ph1d ph2

* sense capacitors
* top plates face cmfb, the node with no DC path, to keep its parasitic small
xcsensep cmfb outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsensen cmfb outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* refresh capacitors
xcrefreshp refreshtopp refreshbotp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrefreshn refreshtopn refreshbotn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* output side, 0.55 to 1.25 V, bootstrapped
xvocmp vdd vss vocm refreshbotp ph1d boot_switch
xvocmn vdd vss vocm refreshbotn ph1d boot_switch
xoutp vdd vss outp refreshbotp ph2 boot_switch
xoutn vdd vss outn refreshbotn ph2 boot_switch

* cmfb side, 0.1 to 0.3 V, plain nfet
* minimum width keeps the charge each switch leaves on cmfb near 0.3 fC
xmcmrefp refreshtopp ph1d cmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcmrefn refreshtopn ph1d cmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcmfbp refreshtopp ph2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcmfbn refreshtopn ph2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* refresh bottom-plate loads
* Between ph1d and ph2 both refresh plates float on a few fF of junction, so the
* bootstrapped switches' feedthrough took the top plates 0.6 V below ground, where the
* cmfb-side nfets conduct, and the refresh charge moved by up to 30 mV a cycle. About
* 100 fF of pfet gate on each bottom plate, inverted over most of the output range,
* keeps the top plates above -0.35 V.
xmbotcapp vdd refreshbotp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbotcapn vdd refreshbotn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
