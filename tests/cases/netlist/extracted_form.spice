* A hand-written netlist in the form of sign-off's extracted hh_tripler: lower-case nets,
* numbered passive devices, the four core units merged into one Nx = 4 device, wiring caps
.subckt hh_tripler VCC VSS RFIN RFOUT
X1 b3 nb VSS rppd l=27.6u w=0.5u b=7 ps=0.18u
X2 b3 RFIN cap_cmim l=18.2u w=18.2u
XQ3 c3 b3 VSS VSS npn13g2 nx=4
XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4
XQ1 c1 b1 VSS VSS npn13g2 nx=1
Cw0 RFIN VSS 5e-15
Cw1 b3 VSS 1e-14
.ends
