* Folded-cascode OTA of the first integrator, PMOS input pair at vcmi
.subckt ota1 vdd vss inp inn outp outn cmfb cmref ibias chop chopb

* bias input
* 10 uA from the bias block into two 5 uA units of 8/2
xmdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2

* tail
* 80 uA, 16 units
* Ratioed mirrors are unit devices repeated with m. The kit model shifts the threshold
* with the total width, so a ratio made with nf comes out 10 to 16 % high. mult equals
* m on every repeated unit, so the mismatch draw shrinks with the total area.
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16

* input chopper
* straight on chopb, crossed on chop, at vcmi
* 6/0.2 in series with the pair's gate costs 4 degrees of the hold margin at ff_cold and
* 3/0.2 costs 6 (schematic). The two switches on a pin turn over together, so their
* channel charges cancel on the floating summing node except for their mismatch.
xmchinps gatep chopb inp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmchinns gaten chopb inn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmchinpx gaten chop inp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmchinnx gatep chop inn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* input pair
* 200/0.75 (150 um^2) each for flicker, moderate inversion at 40 uA
* the wells sit on the tail, which keeps 0.27 V across the tail at ss_cold
xminp foldn gatep tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.75 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
xminn foldp gaten tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.75 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5

* fold sinks
* 70 uA per side, seven 6/8 units at about 0.3 V of overdrive
* long for flicker, gm about 0.55 of the pair's, which is as low as the output swing allows
xmsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=7 mult=7
xmsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=7 mult=7

* output chopper
* between the fold nodes and the cascode sources, so the sinks' offset and flicker are
* chopped with the pair's
* 6/0.2 is about 100 ohm below 0.55 V, small beside the cascodes' 1/gm, and 12/0.2
* gave 0.1 degree less hold margin at ff_cold
xmchfps foldp chopb cascsp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmchfns foldn chopb cascsn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmchfpx foldp chop cascsn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmchfnx foldn chop cascsp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* nfet cascodes
* 20/0.5 near weak inversion keeps the fold poles above 400 MHz
xmcascp outp vbnc cascsp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmcascn outn vbnc cascsn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* pfet cascodes
* 60/0.5 for 0.1 V of saturation voltage, so the outputs reach 1.25 V at 1.62 V
xmpcascp outp vbpc lcascp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmpcascn outn vbpc lcascn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* load chopper
* The loads sit outside the other two choppers and set most of the chopped offset. At
* 0.35 V under vdd, 12/0.15 pfets switch the loads' drains with the full gate drive.
xmchlps loadp chop lcascp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmchlns loadn chop lcascn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmchlpx loadp chopb lcascn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmchlnx loadn chopb lcascp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* loads
* 25 uA per side, five units
xmloadp loadp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
xmloadn loadn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5

* common-mode control pair
* 20 uA tail, four units
* Raising cmfb moves tail current from the fold nodes to vss, so the output common
* mode falls. The pair works with its gates near 0.15 V, so the CMFB switches on
* cmfb and cmref can be plain nfets. cmref drives twice the cmfb device, so the
* output common mode sits at vocm when cmfb equals cmref.
xmcmtail cmtail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xmcmp foldp cmfb cmtail cmtail sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcmn foldn cmfb cmtail cmtail sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcmref vss cmref cmtail cmtail sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=2 mult=2

* sink bias
* 10 uA into one sink unit
xmsrcbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmbn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* nfet cascode bias
* 5 uA into a 1/6 diode puts the fold nodes about 0.07 V above the sinks' saturation voltage
xmsrcbnc1 vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet cascode bias
* 10 uA into a 3/2 diode leaves about 0.35 V across the loads at tt
xmsnkbpc1 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cmref
* 15 uA into two sink units holds them in triode at 0.13 to 0.2 V, a few kOhm
* that recharges the 0.5 pF of refresh capacitors within 10 ns in ph1d
xmsrcref cmref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xmref cmref vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=2 mult=2
.ends
