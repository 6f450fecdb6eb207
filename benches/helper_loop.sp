hh_tripler beta-helper loop gain at the helper node
* RFIN sees the bench's 50 ohm port; RFOUT takes its DC through the tank inductor, a short here
Xdut VCC 0 RFIN RFOUT hh_tripler
Vcc VCC 0 {vdd}
Rport RFIN 0 50
Vtank VCC RFOUT 0
* test current into the helper node
Iinject 0 xdut.helper dc 0 ac 1
* Chold holds NB at AC ground in the second run, which opens the loop without moving any DC
* level. Holding NB rather than B1 keeps the helper node's capacitance to B1 on the return
* side, as a break at Q2's base would.
Chold xdut.nb 0 1e-24
.control
* loop closed
ac dec 50 1k 100G
let zclosed = v(xdut.helper)
* loop open at NB
alter chold = 1
ac dec 50 1k 100G
let zopen = v(xdut.helper)
* the impedance ratio is 1 + T
let loop = zopen / ac1.zclosed - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let distance = mag(1 + loop)
meas ac t0_db find loop_db at=1k
meas ac modulus_margin min distance
* phase margin only where the loop gain reaches 1
let peak_db = vecmax(loop_db)
if peak_db > 0
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg at=crossover_hz
  let crossover_mhz = crossover_hz / 1e6
  let pm_deg = 180 + crossing_deg
  print crossover_mhz pm_deg
end
.endc
.end
