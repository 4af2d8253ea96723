Clock phases of the whole circuit, timed from the rising clock edge
.param supply_start=1 supply_ramp=1n input_diff=0.15 test_level=0
.include benches/modulator_fixture.spice

* chop_en low
vchopen chopsrc 0 0

* windows of fine steps
* The whole-circuit decks let one time step cross a clock edge, which leaves the order
* of the phases to chance, so this deck holds the step at 0.25 ns while ph2 is low and
* for a few ns around each rising clock edge, where every phase edge lies, and lets it
* grow to 2.5 ns while ph2 is high. Six bursts 30 degrees apart on dummy loads force the
* step evenly, and they are not breakpoints because ngspice drops to first order after
* each. A 0.25 ns step throughout took twice the iterations, and its gaps sat 0.20 to
* 0.22 ns under a 0.125 ns reference, with these between the two.
.subckt phase_window vdd ph2 phase=0
bburst burst 0 v = min(1, exp(-pwr(abs((time - 50n - floor((time - 50n + 195.3125n)/390.625n)*390.625n)
+ - 2n)/2.5n, 8)) + 1 - v(ph2)/v(vdd))
+ * sin(2*pi*670meg*(time - 50n - floor((time - 50n + 195.3125n)/390.625n)*390.625n) + {phase})
rburst burst load 10
cburst load 0 10p
.ends
xwindow0 vdd xdut.ph2 phase_window phase=0
xwindow1 vdd xdut.ph2 phase_window phase=0.523599
xwindow2 vdd xdut.ph2 phase_window phase=1.047198
xwindow3 vdd xdut.ph2 phase_window phase=1.570796
xwindow4 vdd xdut.ph2 phase_window phase=2.094395
xwindow5 vdd xdut.ph2 phase_window phase=2.617994

.control
save v(vdd) v(clk) v(xdut.ph1) v(xdut.ph1d) v(xdut.ph2) v(xdut.strobe) v(xdut.s1off)
tran 0.1n 2468.75n 0 2.5n
rusage all

* cycles 3 to 5, rising clock edges at 50 ns + k T
meas tran supply find v(vdd) at=1u
let half = 0.5*supply
let low = 0.1*supply
let ph2_ns = 1e9
let edge_to_ph2_ns = 0
let track_ns = 1e9
let track_max_ns = 0
let fall_ns = 0
let gap_ph2_ph1_ns = 1e9
let gap_ph1d_ph2_ns = 1e9
let strobe_ns = 1e9
let failures = 0
let cycle = 3
while cycle <= 5
  let edge = 50e-9 + cycle*390.625e-9
  let before = edge - 20e-9
  let next = edge + 390.625e-9 - 20e-9
  let clock = -1
  let ph2fall = -1
  let ph2fall_low = -1
  let ph1rise_low = -1
  let ph1rise = -1
  let ph1fall = -1
  let s1offrise = -1
  let ph1dfall_low = -1
  let ph2rise_low = -1
  let ph2rise = -1
  let ph2end = -1
  let strobefall = -1
  meas tran clock when v(clk)=$&half rise=1 td=$&before
  meas tran ph2fall when v(xdut.ph2)=$&half fall=1 td=$&before
  meas tran ph2fall_low when v(xdut.ph2)=$&low fall=1 td=$&before
  meas tran ph1rise_low when v(xdut.ph1)=$&low rise=1 td=$&before
  meas tran ph1rise when v(xdut.ph1)=$&half rise=1 td=$&before
  meas tran ph1fall when v(xdut.ph1)=$&half fall=1 td=$&before
  meas tran s1offrise when v(xdut.s1off)=$&half rise=1 td=$&ph1fall
  meas tran ph1dfall_low when v(xdut.ph1d)=$&low fall=1 td=$&before
  meas tran ph2rise_low when v(xdut.ph2)=$&low rise=1 td=$&before
  meas tran ph2rise when v(xdut.ph2)=$&half rise=1 td=$&before
  meas tran ph2end when v(xdut.ph2)=$&half fall=1 td=$&next
  meas tran strobefall when v(xdut.strobe)=$&half fall=1 td=$&before
  if clock < before or ph2fall < clock or ph1rise < ph2fall or ph1fall < ph1rise or s1offrise < ph1fall
    let failures = failures + 1
  end
  if ph2fall_low < clock or ph1rise_low < ph2fall_low or ph2rise_low < ph1dfall_low
    let failures = failures + 1
  end
  if ph1dfall_low < ph1fall or ph2rise < ph1dfall_low or ph2end < ph2rise or strobefall < ph2fall or strobefall > ph2rise_low
    let failures = failures + 1
  end
  if ph2end - ph2rise < ph2_ns*1e-9
    let ph2_ns = (ph2end - ph2rise)*1e9
  end
  if ph2rise - clock > edge_to_ph2_ns*1e-9
    let edge_to_ph2_ns = (ph2rise - clock)*1e9
  end
  if ph1fall - ph1rise < track_ns*1e-9
    let track_ns = (ph1fall - ph1rise)*1e9
  end
  if ph1fall - ph1rise > track_max_ns*1e-9
    let track_max_ns = (ph1fall - ph1rise)*1e9
  end
  if s1offrise - ph1fall > fall_ns*1e-9
    let fall_ns = (s1offrise - ph1fall)*1e9
  end
  if ph1rise_low - ph2fall_low < gap_ph2_ph1_ns*1e-9
    let gap_ph2_ph1_ns = (ph1rise_low - ph2fall_low)*1e9
  end
  if ph2rise_low - ph1dfall_low < gap_ph1d_ph2_ns*1e-9
    let gap_ph1d_ph2_ns = (ph2rise_low - ph1dfall_low)*1e9
  end
  if strobefall - ph2fall < strobe_ns*1e-9
    let strobe_ns = (strobefall - ph2fall)*1e9
  end
  let cycle = cycle + 1
end

let gap_ns = gap_ph2_ph1_ns
if gap_ph1d_ph2_ns < gap_ns
  let gap_ns = gap_ph1d_ph2_ns
end

* the figures stay unprinted, and so fail, unless every cycle ran in order
if failures = 0
  print ph2_ns edge_to_ph2_ns track_ns track_max_ns fall_ns gap_ns gap_ph2_ph1_ns gap_ph1d_ph2_ns strobe_ns
else
  echo "phases out of order in $&failures cycles"
end
.endc
.end
