* StrongARM comparator with NAND SR latch
.subckt comparator vdd vss inp inn strobe q qb

* tail and input pair
* 2.67/0.2 pair and tail keep the kickback onto the second integrator to a few fC
xmtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xminp xp inp tail vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xminn xn inn tail vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92

* regenerative pairs
* nfets 1.33/0.2, half the input pair
xmlatn1 a b xp vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmlatn2 b a xn vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmlatp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlatp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while strobe is low
* the inner nodes are precharged too, so no charge from the last decision is left behind
xmrsta a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrstb b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrstxp xp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrstxn xn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffers
* the latch inputs load a and b differently in each state, which showed as hysteresis
* of a few mV, so each side sees one identical inverter instead
xmban an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbap an a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbbn bn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbbp bn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* xmsan and xmsbn 1.12/0.2 against 1.68/0.15, trip near half of vdd
xmsan sa an vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmsap sa an vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsbn sb bn vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmsbp sb bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SR latch
* sa falls when inp is above inn, which sets ql
xlatq vdd vss sa qbl ql latch_nand
xlatqb vdd vss sb ql qbl latch_nand

* output buffers
* The DAC's NAND gates kick their inputs when ph2 rises, and a latch node that drove
* them directly was held up by one 1 um pfet alone. Each latch node now drives one
* small inverter, and the inverters take the DAC and the output pin, so q is the
* inverse of qbl and qb the inverse of ql.
* nfets 0.84/0.2 against 1.68/0.15 pfets, about 0.2 ns into the pin's 20 fF
xmoqn q qbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoqp q qbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmoqbn qb ql vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoqbp qb ql vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* One gate of the SR latch
.subckt latch_nand vdd vss set other out
* stacked 1.33/0.2 pair, so out falls faster than one 1 um pfet raises it
xmn1 out set mid vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmn2 mid other vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmp1 out set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 out other vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
