* Modulator top level
.subckt modulator vdd vss inp inn vrefp vrefn vcm clk test chop_en bit

* references and clock
xbias vdd vss vocm vcmi iota1 iota2 idrv bias
xclock vdd vss clk s1off ph1 ph1d ph1db ph2 ph2b strobe chop_en chop chopb clockgen

* loop filter
xint1 vdd vss inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn iota1 idrv
+ out1p out1n s1off chop chopb integrator1
xint2 vdd vss out1p out1n vrefp vrefn vcm vcmi vocm ph1d ph1db ph2 ph2b dp dn iota2
+ out2p out2n integrator2

* quantiser and feedback
xcomp vdd vss out2p out2n strobe bit bitb comparator
xdac vdd vss bit bitb ph2 dp dn dac

* estimated wire loads
* phase lines cross both integrators, about 300 um of metal each
cwph1 ph1 vss 30f
cwph1d ph1d vss 30f
cwph2 ph2 vss 30f
cwdp dp vss 25f
cwdn dn vss 25f
* chop lines from the clock generator to ota1, about 200 um each
cwchop chop vss 20f
cwchopb chopb vss 20f
.ends
