* First integrator with slope-controlled input switches
.include slope_driver.spice
.include boot_switch.spice
.include cmfb.spice
.include ota1.spice
.subckt integrator1 vdd vss inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn
+ iota idrv outp outn s1off chop chopb

* phase logic
xmph1invn ph1n ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmph1invp ph1n ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtestinvn testn test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtestinvp testn test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold switch enable, ph1 or not ph1d
xmisolatena isolate ph1n isolatemid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmisolatenb isolatemid ph1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmisolatepa isolate ph1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmisolatepb isolate ph1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample enable, ph1 and not test
xmsamplena sample ph1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsamplenb sample test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsamplepa samplemid ph1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsamplepb sample test samplemid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* test enable, ph1 and test
xmtestena teston ph1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtestenb teston testn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtestenpa testonmid ph1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtestenpb teston testn testonmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* driver bias
* eight 1/1 units take idrv and set nbias for both slope drivers
xmdiode idrv idrv vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* slope drivers
xdriverp vdd vss sample gatep idrv donep slope_driver
xdrivern vdd vss sample gaten idrv donen slope_driver

* input switches S1
* 0.2 um keeps S1 out of the kit's 0.15 to 0.18 um model bin, which took 1.75 times the
* Newton iterations of a whole-circuit run at ff_cold. The width stays at 32 um, because against
* 64 um it halves the overlap charge that ss_hot and ff_cold turn into distortion. beta
* drops from 76 to 58 mA/V^2 at ss_cold, so the drivers sink a quarter of idrv instead of
* 3/8, which puts the Sheu-Hu argument at about 2.1 with 0.75 V on the input.
* the wider three-strip diffusion faces Cs1
xs1p inp gatep topp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xs1n inn gaten topn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* test switches to vcm
* 2.67/0.2 is about 820 ohm with 0.45 V on the source at ss_cold and settles Cs1 to vcm in
* about 1 ns
xmtestp topp teston vcm vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmtestn topn teston vcm vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92

* Cs1, 4 units per side
xcs1p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1p3 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1p4 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n3 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n4 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* S2, bottom plates to their own copy of vcmi until ph1d falls
* 5.33/0.2 at 0.2 V is about 210 ohm at ss_cold and 320 at ss_hot, a 0.3 ns time constant
* on Cs1 at worst
xms2p botp ph1d holdp vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xms2n botn ph1d holdn vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24

* vcmi hold capacitors
* The slow ramp opens the two S1 switches several ns apart, depending on the input.
* On a shared vcmi the first side's injection moved the other side's bottom plate
* before it opened. So each side holds vcmi on its own 10 pF of pfet gate oxide, cut
* from vcmi from the fall of ph1 until S2 has opened. The wells sit on vdd, which
* moves both copies alike.
* 2.67/0.2 ties each hold capacitor to vcmi with a time constant of about 5 ns (7 at ss_hot)
* outside that window
xmholdp holdp isolate vcmi vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmholdn holdn isolate vcmi vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmholdcapp vdd holdp vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=10 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xmholdcapn vdd holdn vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=10 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64

* reference on ph2
* vrefn at 0.15 V takes a plain 5.33/0.2 nfet, about 200 ohm at ss_cold and 300 at ss_hot
xrefpp vdd vss vrefp topp dp boot_switch
xrefpn vdd vss vrefp topn dn boot_switch
xmrefnp topp dn vrefn vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xmrefnn topn dp vrefn vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24

* bottom plates to the summing nodes on ph2
* 5.33/0.2 near vcmi keeps the switch pole far above the OTA's crossover
xmsump botp ph2 sump vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xmsumn botn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24

* Cint1, 16 units per side
xcint1p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p6 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p7 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p8 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p9 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p10 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p11 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p12 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p13 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p14 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p15 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1p16 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint1n16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* amplifier and common-mode loop
* the positive path reaches outp through the inverting input
xota vdd vss sumn sump outp outn cmfb cmref iota chop chopb ota1
xcmfb vdd vss outp outn cmfb cmref vocm ph1d ph2 cmfb

* s1off, both S1 gates pulled down
* Each driver raises done once its own gate has passed the trip level and its strong
* pull-down is on, so s1off follows the real gates with a few gate delays and no lag
* that grows with the fall time.
* In test mode both done outputs stay high, so testoff gates s1off there and S2 opens
* only after the test switches, as S1 comes first in normal operation.
xmtestoffn testoff teston vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtestoffp testoff teston vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoffna s1offb donep offmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffnb offmid donen offlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffnc offlow testoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffpa s1offb donep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffpb s1offb donen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffpc s1offb testoff vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffbn s1offd s1offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffbp s1offd s1offb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoffcn s1offe s1offd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffcp s1offe s1offd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoffdn s1off s1offe vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmoffdp s1off s1offe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
