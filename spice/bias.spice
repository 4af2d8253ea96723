* Constant-gm bias with start-up, 10 uA outputs, vcmi and vocm
.subckt bias vdd vss vocm vcmi iota1 iota2 idrv

* core, 2.5 uA a branch
* long devices at about 0.25 V overdrive keep the loop in strong inversion, so the current follows beta
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2 vp vn r vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94
xm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* triode resistor
* gate at vdd, about 45 kohm with 0.11 V across it at tt
xmres r vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* the long pull-up leaves only a few tens of nA once vn is up
xmsup sense vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdn sense vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkick vp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver core, 2.5 uA a branch
* A second beta multiplier sets idrv and vcmi. It copies the main core except for the
* gate of its triode resistor, so idrv and vcmi follow the process but not the supply.
* The OTA currents stay on the main core, whose resistor gate is vdd.
xmd1 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmd2 vpd vnd rd vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94
xmd3 vnd vpd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd4 vpd vpd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* driver core resistor
* Its gate sits on vgr, two stacked diodes fed from this core. A single diode would
* cancel out of the loop equation and leave the current undefined.
xmresd rd vgr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* triode gate level
* 0.6 uA into wide diodes keeps vgr 0.24 V under vdd at ss_cold and 1.62 V
xm8 vgr vpd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgrt vgr vgr grmid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmgrb grmid grmid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* driver core start-up
xmsupd sensed vnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdnd sensed vnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkickd vpd sensed vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink reference with low-voltage cascode
* 0.1 V overdrive lets the sinks work with the pin at 0.35 V
xm5 vnb vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrefc vnb vcn tref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref tref vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate for the sinks
xm6 vcn vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota bias sinks, four units each
xmo1 t1 vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmo1c iota1 vcn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmo2 t2 vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmo2c iota2 vcn t2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* cascode gate for the driver source
xmcps vcp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver bias source, four units
xmpo u vpd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmpoc idrv vcp u vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* vcmi replica
* the follower copies x, the drop of 2.5 uA across a triode device gated from vgr
xm7 g vpd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrep g g x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmresc x vgr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcmi follower, 5 uA
xmfol vdd g vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmfols vcmi vnd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96

* vocm reference, about half of vdd
* the top diode is 3.6 times wider to make up for its body effect, and the 0.5 pF keeps
* the amplifier's gate kick off this 0.1 uA node
xmdivt vdd vdd mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdivb mid mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2

* vocm regulator
* it senses vocm on its own input, so the loop can be opened in a bench
xregulator vdd vss mid vnb vocm vocm vocm_regulator

* decoupling, 3.6 pF on vcmi
xcvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
.ends

* vocm regulator, 5 uA error amplifier and 5 uA pass device
.subckt vocm_regulator vdd vss ref vnb sense out

* the diode beside the mirror output lowers the amplifier gain, so the pole at the pass gate
* stays above the loop crossover that the 7.3 pF on vocm sets
xmtail tail vnb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmina da sense tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xminb pg ref tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmlda da da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmlmir pg da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmlpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpass out pg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
xmsink out vnb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* decoupling, 7.3 pF
xcvocm out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
.ends
