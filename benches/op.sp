hh_tripler quiescent point, no drive
* RFIN sees the bench's 50 ohm port; RFOUT takes its DC through the tank inductor, a short here
Xdut VCC 0 RFIN RFOUT hh_tripler
Vcc VCC 0 {vdd}
Rport RFIN 0 50
Vtank VCC RFOUT 0
.control
op
let iq_ma = -1000 * @q.xdut.xq4.qnpn13g2[ie]
let ic4_ma = 1000 * @q.xdut.xq4.qnpn13g2[ic]
print ic4_ma
print iq_ma
.endc
.end
