Co-simulated ones counter on a bitstream of known count beside the clock generator

* tolerances and step, as in the whole-circuit decks (benches/modulator_fixture.spice)
* The counter is judged on the time points that the decks it serves take. With
* ngspice's defaults (reltol 1e-3 and trtol dropped to 1 for the XSPICE devices) a
* 40-cycle run took 18,408 time points (4,325 rejected) and 36 s; with these, 6,001
* (384 rejected) and 12.5 s. The whole run took 155,654 Newton iterations, against 500,183
* with the defaults.
.options reltol=2e-3 itl4=40
.options xtrtol=7 klu bypass=1

.include benches/clock_fixture.spice

* bitstream, 19 ones in every 32 cycles, so exactly 152 in any 256
* each bit starts 2 ns after its rising clock edge, as the comparator's does
vbitsource bitsrc 0 pwl(
+ 0.000n {vdd}
+ 442.625n {vdd}
+ 443.625n 0
+ 833.250n 0
+ 834.250n {vdd}
+ 1614.500n {vdd}
+ 1615.500n 0
+ 2005.125n 0
+ 2006.125n {vdd}
+ 2395.750n {vdd}
+ 2396.750n 0
+ 2786.375n 0
+ 2787.375n {vdd}
+ 3177.000n {vdd}
+ 3178.000n 0
+ 3567.625n 0
+ 3568.625n {vdd}
+ 4348.875n {vdd}
+ 4349.875n 0
+ 4739.500n 0
+ 4740.500n {vdd}
+ 5130.125n {vdd}
+ 5131.125n 0
+ 5520.750n 0
+ 5521.750n {vdd}
+ 5911.375n {vdd}
+ 5912.375n 0
+ 6302.000n 0
+ 6303.000n {vdd}
+ 7083.250n {vdd}
+ 7084.250n 0
+ 7473.875n 0
+ 7474.875n {vdd}
+ 7864.500n {vdd}
+ 7865.500n 0
+ 8255.125n 0
+ 8256.125n {vdd}
+ 9036.375n {vdd}
+ 9037.375n 0
+ 9427.000n 0
+ 9428.000n {vdd}
+ 9817.625n {vdd}
+ 9818.625n 0
+ 10208.250n 0
+ 10209.250n {vdd}
+ 10598.875n {vdd}
+ 10599.875n 0
+ 10989.500n 0
+ 10990.500n {vdd}
+ 11770.750n {vdd}
+ 11771.750n 0
+ 12161.375n 0
+ 12162.375n {vdd}
+ 12500.000n {vdd}
+ r=0)
rbit bitsrc bit 50
cbit bit 0 20f

.include benches/counter_fixture.spice

.control
save v(vdd) v(countclk) v(startsrc) v(bit) v(done) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
tran 2n 113u 0 5n
rusage all

* the count stays unprinted, and so fails, unless the counter has finished
let bits = 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)
meas tran finished find v(done) at=112.9u
meas tran count find bits at=112.9u
if finished > 0.5
  let known_error = count - 152
  print count known_error
else
  echo "counter did not finish"
end

* waveforms for the counter cross-check, run after the deck
set wr_singlescale
set wr_vecnames
wrdata counter.txt v(vdd) v(countclk) v(startsrc) v(bit) v(done) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
.endc
.end
