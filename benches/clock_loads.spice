* Clock generator with the loads that the integrators put on its phases, chop_en left to the deck

* supply and bench clock
vsupply vdd 0 {vdd}
vclock clksrc 0 pulse(0 {vdd} 50n 1n 1n 194.3125n 390.625n)
rclock clksrc clk 50

* The clock generator with its phase loads keeps the time step as short as in the
* whole circuit, so analog time points land inside the bit and clock edges.
xclock vdd 0 clk s1off ph1 ph1d ph1db ph2 ph2b strobe chop_en chop chopb clockgen
cph1 ph1 0 0.3p
cph1d ph1d 0 0.5p
cph1db ph1db 0 0.5p
cph2 ph2 0 0.6p
cph2b ph2b 0 0.6p
cstrobe strobe 0 50f
* the chopper gates with their wiring on the chop lines
cchop chop 0 60f
cchopb chopb 0 60f
.ic v(xclock.chopq)=0 v(xclock.enabled)=0
* s1off rises some tens of ns after ph1 falls, from a slow inverter and a buffer
xmsdn1 s1offa ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp1 s1offa ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdcap 0 s1offa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsdn2 s1offb s1offa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp2 s1offb s1offa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdn3 s1off s1offb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp3 s1off s1offb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
