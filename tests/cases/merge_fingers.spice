* Hand-written netlist in the form that Magic extracts, for the merged-finger tests
* integrator1, extracted by Magic
.subckt cell vdd vss in out tail bias
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=1.5 w=1 l=0.5
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=1.5
+ w=1 l=0.5
X3 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=1 w=1 l=0.5
X4 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.5
X5 vdd bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.1k pd=10 as=0.5k ps=5 w=10 l=10
X6 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X7 tail bias vss tail sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=41.18 ps=328.68 w=3 l=8
X10 vdd bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5k pd=5 as=0.6k ps=5 w=10 l=10
X9 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=93.96 ps=660.18 w=20 l=0.75
X11 out vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C1 out vss 1.5f
Cw2 in tail 6.4e-17
.ends cell
