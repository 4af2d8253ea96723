* DAC switch logic, dp = ph2 and q, dn = ph2 and qb
.subckt dac vdd vss q qb ph2 dp dn

* positive side
* stacked 1.12/0.2 pair, so pn falls faster than one 0.84 um pfet raises it
xmpn1 pn q pm vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmpn2 pm ph2 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmpp1 pn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpp2 pn ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 60 fF of switch gates
* 1.33/0.2 against 2/0.15, trip near half of vdd
xmdpn dp pn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmdpp dp pn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative side
* stacked 1.12/0.2 pair, so nn falls faster than one 0.84 um pfet raises it
xmnn1 nn qb nm vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmnn2 nm ph2 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmnp1 nn qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnp2 nn ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.33/0.2 against 2/0.15, trip near half of vdd
xmdnn dn nn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmdnp dn nn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
