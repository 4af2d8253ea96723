* Second integrator: Cs2 samples the first integrator, Cd2 takes the reference
.include boot_switch.spice
.include cmfb.spice
.include ota2.spice
.subckt integrator2 vdd vss inp inn vrefp vrefn vcm vcmi vocm ph1d ph1db ph2 ph2b dp dn iota outp outn

* Cs2 sampling on ph1d
* bootstrapped because the first integrator's output swings 0.55 to 1.25 V
xsamplep vdd vss inp topsp ph1d boot_switch
xsamplen vdd vss inn topsn ph1d boot_switch
xreturnp vdd vss vocm topsp ph2 boot_switch
xreturnn vdd vss vocm topsn ph2 boot_switch

* Cs2, 2 units per side
xcs2p1 topsp botsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2p2 topsp botsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n1 topsn botsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n2 topsn botsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cd2 reset to vcm on ph1d
* vcm is 0.45 V, so a plain nfet conducts with 1.17 V of gate drive at 1.62 V
xmresetp topdp ph1d vcm vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmresetn topdn ph1d vcm vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* Cd2 reference on ph2
xrefpp vdd vss vrefp topdp dp boot_switch
xrefpn vdd vss vrefp topdn dn boot_switch
xmrefnp topdp dn vrefn vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmrefnn topdn dp vrefn vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* Cd2, 1 unit per side
xcd2p topdp botdp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2n topdn botdn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bottom plates to vcmi on ph1d
* 2.67/0.2 at vcmi is about 450 ohm at ss_cold, like the first integrator's hold switch of the
* same size, a 0.34 ns time constant on 0.75 pF, well settled in ph1d
xmbotsp botsp ph1d vcmi vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmbotsn botsn ph1d vcmi vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmbotdp botdp ph1d vcmi vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmbotdn botdn ph1d vcmi vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* bottom plates to the summing nodes on ph2
xmsumsp botsp ph2 sump vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmsumsn botsn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmsumdp botdp ph2 sump vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmsumdn botdn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* Cint2, 4 units per side
* the positive path reaches outp through the inverting input
xcint2p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* amplifier and common-mode loop
xota vdd vss sumn sump outp outn cmfb cmref iota ota2
xcmfb vdd vss outp outn cmfb cmref vocm ph1d ph2 cmfb

* estimated wire loads
* summing nodes run under the Cint2 array, outputs over to the comparator
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwtopsp topsp vss 5f
cwtopsn topsn vss 5f
* cmfb runs from the capacitors to both halves of the OTA's control pair
cwcmfb cmfb vss 10f
* boot_switch and cmfb carry no wire loads, because the first integrator's copies
* are drawn and LVS takes no ideal capacitor. Their internal-node estimates are
* dropped here: 3 fF on each bootstrapped gate and 2 fF on each bootstrap top
* plate (eight switches), 3 fF on each refresh top plate and 5 fF on each
* refresh bottom plate.
.ends
