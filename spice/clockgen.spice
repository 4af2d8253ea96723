* Non-overlapping clock generator, timed from the rising clock edge
.subckt clockgen vdd vss clk s1off ph1 ph1d ph1db ph2 ph2b strobe chop_en chop chopb

* Every nfet wider than 0.42 um is 0.2 um long. At ff and -40 C the kit's 0.15 to 0.18 um
* nfet model of those widths runs Newton to its iteration limit whenever the device
* conducts with little drain voltage, so every logic low cost the whole-circuit run a
* rejected step. The 0.42 um model converges and keeps 0.15 um. An nfet at 0.2 um working
* against a 0.15 um pfet is 5/8 of the pfet's width, which trips near half of vdd.

* clock input buffer
* both nfets 1.05/0.2 against 1.68/0.15, trip near half of vdd
xmckbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* cycle request, ck and pending
* pending is set while the clock is low, whenever that is, and cleared when the
* tracking delay runs out, so r1 rises with the clock and the duty cycle of the clock
* does not reach the phases.
* stacked 1.05/0.2 pair, so r1b falls faster than one 0.84 um pfet raises it
xmr1na r1b ck r1m vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmr1nb r1m pending vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmr1pa r1b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr1pb r1b pending vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr1n r1 r1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1p r1 r1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pending latch
* Both latches in this cell are a node that strong devices set and clear, held by a
* long-channel keeper. A cross-coupled latch flips faster than any time step at
* ff_cold, and its Newton iterations then failed over and over.
xmpendset pending ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1.05/0.2 clears pending at once against the 0.42/1 keeper
xmpendclr pending trackdone vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmpendinvn pendingb pending vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpendinvp pendingb pending vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpendkeepn pending pendingb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpendkeepp pending pendingb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tracking delay
* A long nfet discharges a gate-oxide capacitor from vdd once ph1 is up, so T_track
* follows the nfet drive that sets how fast the vcmi hold capacitors recover. The
* strong pfet restores the node as soon as ph1 falls.
xmtrackn trackramp ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtrackp trackramp ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtrackcap vss trackramp vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtdn trackdone trackramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtdp trackdone trackramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ph1 gate, nor of r1b and the delayed ph2
xmn1a n1 r1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1b n1 ph2late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1a p1 r1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp1b n1 ph2late p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ph1 driver, 0.3 pF
* both nfets 5/8 of their pfets
xma1n a1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xma1p a1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmph1n ph1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmph1p ph1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ph1d latch
* set by the ph1 output itself, cleared only once ph1 is low and s1off is high
xmfbn ph1fb ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfbp ph1fb ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmheldset held ph1fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* stacked 1.05/0.2 pair clears held at once against the 0.42/1 keeper
xmheldclra held ph1fb heldm vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmheldclrb heldm s1off vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmheldinvn heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmheldinvp heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmheldkeepn held heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmheldkeepp held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ph1d and ph1db drivers, 0.5 pF each
* every nfet 5/8 of its pfet
xme1n e1 held vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xme1p e1 held vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmf1n f1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmf1p f1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmph1dn ph1d e1 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmph1dp ph1d e1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmph1dbn ph1db f1 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmph1dbp ph1db f1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gap after ph1d falls
* Only the falling edge is delayed. A weak pfet charges a gate-oxide capacitor, which
* loads the node so that its own gate coupling cannot push it past the rails.
* 1.05/0.2 empties the capacitor in about half a nanosecond
xmgdn ph1dslow ph1d vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmgdp ph1dslow ph1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgdcap vss ph1dslow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgdln ph1dlate ph1dslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgdlp ph1dlate ph1dslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ph2 gate, nor of r1 and the delayed ph1d
xmn2a n2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2b n2 ph1dlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2a p2 ph1dlate vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp2b n2 r1 p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ph2 and ph2b drivers, 0.6 pF each
* every nfet 5/8 of its pfet
xma2n a2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xma2p a2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmb2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmph2n ph2 a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmph2p ph2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmph2bn ph2b b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmph2bp ph2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gap after ph2 falls, built like the one after ph1d
* 1.05/0.2 empties the capacitor in about half a nanosecond
xmg2n ph2slow ph2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmg2p ph2slow ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg2cap vss ph2slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmg2ln ph2late ph2slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg2lp ph2late ph2slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strobe, high from the fall of ph2 until ph1d falls
* idle is high once r1 and ph1d are both down, a gap before ph2 rises, so the
* comparator is back in reset before the DAC reads its latch
xmina idle r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminb idle ph1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipa ip r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmipb idle ph1d ip vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsna sn ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsnb sn idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmspa sp idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmspb sn ph2 sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmstan sta sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstap sta sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.05/0.2, 5/8 of the pfet
xmstn strobe sta vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmstp strobe sta vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* chop phase
* A divide-by-two behind a registered chop_en. Every latch is a clocked inverter that
* writes its node while its feedback inverter is clocked off and holds it through that
* feedback otherwise, so no device ever pulls against another and the latches need no
* ratio that a corner can upset. The ratioed latches used before lost toggles with the
* time step at ss_cold and ff_cold.
* chop_en is taken when ph2 falls and reaches the divider while ph1 is high, so the
* divider sees it change only at that phase. The master follows the next state while
* ph2 is high and the slave takes the master while ph1 is high, so chop changes state
* a few gate delays after ph1 rises, while the first integrator holds, and one clock
* period after the ph2 fall that took chop_en. With chop_en low the next ph1 takes chop
* low, the straight state, and keeps it there.
* The clocked inverters that write are 0.84/0.15 pfets over 0.42/0.15 nfets, which
* keeps them at 0.15 um without the ff_cold slowness of wider short nfets.
* The feedback is weak (0.42/4) and each held node carries 50 fF. With 0.15 um feedback
* and no capacitor, a 5 ns time step across a clock edge let Newton land held latches in
* their other state (41 toggle errors in 94 cycles at ff_cold and 1.98 V), though the
* circuit never fights. The capacitor anchors the node through such a step, and the weak
* feedback cannot pull it away within one.
xmchph1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmchph1p ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* chop_en register, first latch, follows chop_en while ph2 is high
xmrgap1 rgap chop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgap2 takenb ph2b rgap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgan2 takenb ph2 rgan vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgan1 rgan chop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgainvn taken takenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgainvp taken takenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgafp1 rgafp taken vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgafp2 takenb ph2 rgafp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgafn2 takenb ph2b rgafn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgafn1 rgafn taken vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* chop_en register, second latch, takes the first while ph1 is high
xmrgbp1 rgbp takenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgbp2 enabled ph1b rgbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgbn2 enabled ph1 rgbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgbn1 rgbn takenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgbinvn enabledb enabled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgbinvp enabledb enabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgbfp1 rgbfp enabledb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgbfp2 enabled ph1 rgbfp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrgbfn2 enabled ph1b rgbfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrgbfn1 rgbfn enabledb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* next state, enabled and not chopq
xmnxna nextb enabled nextm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnxnb nextm chopqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnxpa nextb enabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnxpb nextb chopqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, follows next while ph2 is high
xmmsp1 mastp nextb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmsp2 master ph2b mastp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmsn2 master ph2 mastn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmsn1 mastn nextb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmsinvn masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmsinvp masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmsfp1 mastfp masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmsfp2 master ph2 mastfp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmsfn2 master ph2b mastfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmsfn1 mastfn masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, takes the master while ph1 is high
xmslp1 slavp masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmslp2 chopq ph1b slavp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsln2 chopq ph1 slavn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsln1 slavn masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslinvn chopqb chopq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslinvp chopqb chopq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmslfp1 slavfp chopqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslfp2 chopq ph1 slavfp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmslfn2 chopq ph1b slavfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslfn1 slavfn chopqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* held nodes and power-up state
* Each held node has its 50 fF to the rail of the straight, disabled state, so while the
* supply ramps chopq, enabled and master stay low and takenb follows vdd, whatever
* chop_en is. A bench that starts from an operating point must still set chopq and
* enabled low, because the operating point sees no capacitor and the held latches have
* two solutions there.
xcchopq chopq vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcenabled enabled vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmaster master vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xctakenb takenb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* chop output stage
* The held chopq moves too slowly behind its 50 fF for the chopper, so chop follows a copy
* of the slave that ph1 writes at once with the stacks of the old slave and that copies
* chopq while ph1 is low. The copy has no feedback of its own, so it cannot be left in a
* wrong state. chop then changes about half a nanosecond after ph1 rises at tt, before
* ph1d does. Taken straight from chopq it changed a nanosecond later, and the chopped
* density deck at tt counted 154 ones against 159.
xmotp1 otp masterb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmotp2 chopout ph1b otp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmotn2 chopout ph1 otn vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmotn1 otn masterb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmohp1 ohp chopqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmohp2 chopout ph1 ohp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmohn2 chopout ph1b ohn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmohn1 ohn chopqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoinvn chopoutb chopout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoinvp chopoutb chopout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* chop and chopb drivers, about 60 fF each with the chopper gates and their wiring
xmchopn chop chopoutb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmchopp chop chopoutb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmchopbn chopb chopout vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmchopbp chopb chopout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
