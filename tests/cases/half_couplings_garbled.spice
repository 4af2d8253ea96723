* Hand-written extraction with a garbled capacitor value
.subckt integrator1 vdd vss inp inn topp topn sump sumn outp outn vrefp vrefn ph1 ph2 dp dn
X0 topp gatep inp vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X1 topn gaten inn vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X2 xrefpp_top xrefpp_gate topp vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=11 as=1.5 ps=11 w=5.33 l=0.2
X3 xrefpn_top xrefpn_gate topn vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=11 as=1.5 ps=11 w=5.33 l=0.2
Cw0 topp vss 8e-15
Cw1 topn vss 6e-1x5
Cw2 topp ph1 1e-15
Cw3 topn ph1 0.4f
Cw4 topp outn 3e-16
Cw5 topn outp 5e-16
Cw6 topp vrefp 2e-16
Cw7 topn vrefp 2e-16
Cw8 sump dp 1e-16
Cw9 sumn dn 3e-16
Cw10 topp topn 4e-15
Cw11 xrefpp_top topp 7e-16
Cw12 xrefpn_top topn 6e-16
Cw13 sump vss
+ 2e-15
Cw14 sump vss 1e-15
.ends
