* The cells of a test bench, integrator1 in the form of a flat extracted netlist
* integrator1, extracted by Magic
.subckt integrator1 vdd vss inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn
+ iota idrv outp outn s1off
X3 inn gaten topn vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.2
X7 topp gatep inp vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X9 inp gatep topp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29
+ w=8 l=0.2
X11 topp gatep inp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.2
X12 inp gatep topp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.2
X20 xcmfb_xoutp_top xcmfb_xoutp_bottom sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X21 topp botp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C1 gatep vss 1.5f
.ends integrator1
.subckt integrator1_mixed vdd vss inp inn
X1 inp gatep topp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.2
X2 inp gatep topp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.15
.ends integrator1_mixed
