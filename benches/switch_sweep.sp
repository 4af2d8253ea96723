Bootstrapped switch gate drive and on-resistance from 0.15 to 1.25 V
.include spice/boot_switch.spice

vsupply vdd 0 {vdd}
vclock onsrc 0 pulse(0 {vdd} 20n 1n 1n 150n 400n)
rclock onsrc on 50
vinput insrc 0 dc 0.15
rinput insrc in 50
xswitch vdd 0 in out on boot_switch

* 10 uA drawn through the closed switch, and the next stage's sampling capacitor
iprobe out 0 dc 10u
cload out 0 0.5p

.control
save v(in) v(out) v(xswitch.gate)
let worst_ron = 0
let least_drive = 10
foreach level 0.15 0.45 0.6 0.75 0.9 1.05 1.25
  alter vinput dc = $level
  tran 0.2n 180n
  meas tran vgate find v(xswitch.gate) at=165n
  meas tran vin find v(in) at=165n
  meas tran vout find v(out) at=165n
  let drive = vgate - vin
  let ron = (vin - vout)/10u
  echo "level $level gate drive $&drive V, on-resistance $&ron ohm"
  if ron > worst_ron
    let worst_ron = ron
  end
  if drive < least_drive
    let least_drive = drive
  end
end
rusage all
let boot_ron_max_ohm = worst_ron
let boot_drive_min_v = least_drive
print boot_ron_max_ohm boot_drive_min_v
.endc
.end
