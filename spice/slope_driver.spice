* Slope-controlled gate driver for one input switch S1
.subckt slope_driver vdd vss in out nbias done

* input inverter
* it makes the driver non-inverting and gives the output stage a sharp edge
xminvn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast rise
* 4/0.15 charges the S1 gate in well under 1 ns
xmup out inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starved fall
* 2.67/0.2 cascodes the starving device until the gate is down to 0.7 to 1 V, depending on
* the corner, and below that leaves at most 5 mV across itself, so the starving device sets
* the rate all the way down to the trip level.
xmdown out inb starve vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
* two 1/1 units against the eight-unit diode on nbias, so a quarter of idrv
* The 0.2 um S1 has a quarter less beta than the 0.15 um switch that three units were
* sized for, and the slower fall keeps its Sheu-Hu argument above 2 at ss_cold.
xmstarve starve nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* low-level sensor
* The pull-up is on only while the gate falls, so the sensor draws no static current.
* 6/0.2 trips with the gate at about 0.25 V at tt and ss_hot, below the level at which an S1
* with 0.15 V on its input still moves charge; a higher trip costs injection there. A wider
* sensor trips lower and loads the S1 gate more: 8/0.2 tripped at 0.18 V, slowed the fall by
* 11 % and put s1off 5 ns later than 6/0.2 does at ss_hot.
xmsenseup sense in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsense sense out vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* strong pull-down, sense and not in
xmandna strongb sense andmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmandnb andmid inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmandpa strongb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmandpb strongb inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdonen done strongb vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmdonep done strongb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 5.33/0.2 takes the gate from about 0.15 V, where done rises, to within a millivolt of vss
* in 0.25 ns
xmpull out done vss vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
.ends
