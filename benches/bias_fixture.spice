* Bias block at the corner for the amplifier benches
.include spice/bias.spice

* One block for each amplifier copy, so each copy takes from the block the current it
* gets in the modulator at that corner. The outputs that the bench does not use carry
* the loads they have there: the other OTA's input diode and the slope drivers' diode.
.subckt ota1_bias vdd ibias
xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
vsense iota1 ibias 0
xmota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmdrivers idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
.ends

.subckt ota2_bias vdd ibias
xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
vsense iota2 ibias 0
xmota1 iota1 iota1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmdrivers idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
.ends
