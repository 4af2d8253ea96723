First integrator: fall rate of the two S1 gates through the turn-off window
.include spice/bias.spice
.include spice/clockgen.spice
.include spice/dac.spice
.include benches/integrator1_fixture.spice

* chop_en low
vchopen chopsrc 0 0

.option reltol=1e-3 method=gear klu

.control
tran 0.1n 1n
let vcmi_start = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
alterparam sumstart = $&vcmi_start
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset

* At 0.25 ns the fall rates came within 0.02 % of the 0.1 ns deck's and the mismatch within
* 0.008 points at the four corners, here and on the drawn core (0.782 against 0.781 % at tt,
* 0.822 against 0.829 % at ss_cold), in 15,388 to 16,999 iterations against 31,311 to 33,893.
* At 0.5 ns the drawn mismatch moved by up to 0.009 points (design runs). The unstarved-driver
* fault still reads 194.8 % at tt.
save v(xdut.gatep) v(xdut.gaten)
tran 0.1n 1290n 0 0.25n
rusage all

* mean slope from 1.3 to 1.0 V, as in the Sheu-Hu design, in cycles 2 and 3
let rate_p = 1e9
let rate_n = 1e9
let mismatch_pct = 0
let failures = 0
let cycle = 1
while cycle <= 2
  let edge = 50e-9 + cycle*390.625e-9
  let p_start = -1
  let p_end = -1
  let n_start = -1
  let n_end = -1
  meas tran p_start when v(xdut.gatep)=1.3 fall=1 td=$&edge
  meas tran p_end when v(xdut.gatep)=1.0 fall=1 td=$&edge
  meas tran n_start when v(xdut.gaten)=1.3 fall=1 td=$&edge
  meas tran n_end when v(xdut.gaten)=1.0 fall=1 td=$&edge
  if p_start < edge or p_end <= p_start or n_start < edge or n_end <= n_start
    let failures = failures + 1
  else
    let up = 0.3/(p_end - p_start)*1e-6
    let un = 0.3/(n_end - n_start)*1e-6
    if up < rate_p
      let rate_p = up
    end
    if un < rate_n
      let rate_n = un
    end
    let difference = 200*abs(up - un)/(up + un)
    if difference > mismatch_pct
      let mismatch_pct = difference
    end
  end
  let cycle = cycle + 1
end

* the figures stay unprinted, and so fail, if a gate missed its window
if failures = 0
  let s1_fall_rate_p_v_per_us = rate_p
  let s1_fall_rate_n_v_per_us = rate_n
  let s1_fall_mismatch_pct = mismatch_pct
  print s1_fall_rate_p_v_per_us s1_fall_rate_n_v_per_us s1_fall_mismatch_pct
else
  echo "an S1 gate did not fall through 1.3 and 1.0 V in every measured cycle"
end
.endc
.end
