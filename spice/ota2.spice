* Folded-cascode OTA of the second integrator, a smaller ota1
.subckt ota2 vdd vss inp inn outp outn cmfb cmref ibias

* bias input
* 10 uA from the bias block into two 5 uA units of 4/1
xmdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* tail
* 35 uA, 7 units
* Ratioed mirrors are unit devices repeated with m. The kit model shifts the threshold
* with the total width, so a ratio made with nf comes out 10 to 16 % high. mult equals
* m on every repeated unit, so the mismatch draw shrinks with the total area.
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7

* input pair
* 50/0.5 each, noise here is shaped by the first integrator's gain
* the wells sit on the tail to keep headroom at ss_cold
xminp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74
xminn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74

* fold sinks
* 30 uA per side, six 1.5/4 units at about 0.3 V of overdrive
xmsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 mult=6
xmsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 mult=6

* nfet cascodes
* 10/0.5 near weak inversion
xmcascp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcascn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* pfet cascodes
* 30/0.5 for 0.1 V of saturation voltage
xmpcascp outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmpcascn outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* loads
* 10 uA per side, two units
xmloadp loadp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmloadn loadn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* common-mode control pair
* 10 uA tail, two units
* Raising cmfb moves tail current from the fold nodes to vss, so the output common
* mode falls. cmref drives twice the cmfb device, so the output common mode sits at
* vocm when cmfb equals cmref.
xmcmtail cmtail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmcmp foldp cmfb cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmn foldn cmfb cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmref vss cmref cmtail cmtail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2

* sink bias
* 5 uA into one sink unit
xmsrcbn1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nfet cascode bias
* 5 uA into a 1/6 diode puts the fold nodes about 0.07 V above the sinks' saturation voltage
xmsrcbnc1 vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet cascode bias
* 5 uA into a 1.5/2 diode leaves about 0.35 V across the loads at tt
xmsnkbpc1 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cmref
* 5 uA into a 2/4 device holds it in triode at 0.13 to 0.2 V
xmsrcref1 cmref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref1 cmref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cmref decoupling
* The refresh pair takes its charge from cmref at every rise of ph1d, and ph1d lasts
* only 40 to 60 ns, too short for this node to recover at ss_cold. About 0.8 pF of pfet
* gate, inverted at every corner with cmref near 0.15 V, holds it within 3 mV by the
* end of ph1d.
xmcmrefcap vdd cmref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
* fold nodes run between the pair, the sinks and the cascodes
cwfoldp foldp vss 10f
cwfoldn foldn vss 10f
.ends
