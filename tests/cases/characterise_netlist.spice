* The cells of a test bench
* ota1, extracted by Magic
.subckt ota1 vdd vss inp inn outp outn cmfb cmref ibias
c1 outp vss 1f
.ends ota1

* integrator1
.subckt ota1 vdd vss inp inn outp outn cmfb cmref ibias
c1 outp vss 2f
.ends ota1
.subckt integrator1 vdd vss inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn
+ iota idrv outp outn s1off
xs1p inp gatep topp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
xs1n inn gaten topn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
.ends integrator1
.subckt other a b
xs1p a b a b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt integrator2 vdd vss inp inn vrefp vrefn vcm vcmi vocm ph1d ph1db ph2 ph2b dp dn iota outp outn
xcs2p1 topsp botsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2p2 topsp botsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n1 topsn botsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
xcd2p topdp botdp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2n botdn topdn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcint2p sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xcint2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xwide topdp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends integrator2
.subckt integrator2_wide a b
xcs2p1 topsp botsp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends integrator2_wide
