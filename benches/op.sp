hh_tripler quiescent point, no drive
* RFIN sees the bench's 50 ohm port; RFOUT takes its DC through the tank inductor, a short here
Xdut VCC 0 RFIN RFOUT hh_tripler
Vcc VCC 0 {vdd}
Rport RFIN 0 50
Vtank VCC RFOUT 0
.control
op
* core current, summed over the units whose collector currents the tool lists
let iq_ma = 0
foreach unit $core_units
  let iq_ma = iq_ma + 1000 * $unit
end
print iq_ma > op.txt
* the largest Vce of every HBT, on the nodes that the tool lists
let vce_max_v = $hbt_collectors[1] - $hbt_emitters[1]
let index = 1
foreach collector $hbt_collectors
  let vce = $collector - $hbt_emitters[$&index]
  let vce_max_v = (vce_max_v + vce + abs(vce_max_v - vce)) / 2
  let index = index + 1
end
print vce_max_v >> op.txt
.endc
.end
