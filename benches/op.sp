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
* collector-emitter voltage of every HBT
let vce_q3 = v(xdut.c3)
let vce_q4 = v(rfout) - v(xdut.c3)
let vce_q1 = v(xdut.c1)
let vce_q1c = v(xdut.helper) - v(xdut.c1)
let vce_q2 = v(vcc) - v(xdut.nb)
let vce_qd1 = v(xdut.vbs) - v(xdut.vd)
let vce_qd2 = v(xdut.vd)
let vce_max_v = vce_q3
let vce_max_v = (vce_max_v + vce_q4 + abs(vce_max_v - vce_q4)) / 2
let vce_max_v = (vce_max_v + vce_q1 + abs(vce_max_v - vce_q1)) / 2
let vce_max_v = (vce_max_v + vce_q1c + abs(vce_max_v - vce_q1c)) / 2
let vce_max_v = (vce_max_v + vce_q2 + abs(vce_max_v - vce_q2)) / 2
let vce_max_v = (vce_max_v + vce_qd1 + abs(vce_max_v - vce_qd1)) / 2
let vce_max_v = (vce_max_v + vce_qd2 + abs(vce_max_v - vce_qd2)) / 2
print vce_q3 vce_q4 vce_q1 vce_q1c vce_q2 vce_qd1 vce_qd2 >> op.txt
print vce_max_v >> op.txt
.endc
.end
