* A hand-written netlist in the form of sign-off's extraction of hh_tripler: numbered passive
* devices, the four core units merged into one Nx = 4 device, wiring capacitance on the nets
* and a floating net tied to ground through 1e15 Ohm
.subckt hh_tripler VCC VSS RFIN RFOUT
X0 vb4 VCC VSS rppd l=12.5u w=1u b=2 ps=0.18u
X1 VCC VSS cap_cmim l=36.5u w=36.5u
X2 b1 nb VSS rppd l=27.6u w=0.5u b=31 ps=0.18u
X3 helper VCC VSS rppd l=6.2u w=2u b=0
X4 vb4 VSS cap_cmim l=36.5u w=36.5u
X5 b3 nb VSS rppd l=27.6u w=0.5u b=7 ps=0.18u
X6 b3 RFIN cap_cmim l=18.2u w=18.2u
X7 vbs vb4 VSS rppd l=13.4u w=1u b=1 ps=0.18u
XQ3 c3 b3 VSS VSS npn13g2 nx=4
XQD2 vd vd VSS VSS npn13g2 nx=1
XQ1 c1 b1 VSS VSS npn13g2 nx=1
XQ1C helper vb4 c1 VSS npn13g2 nx=1
XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4
XQ2 VCC helper nb VSS npn13g2 nx=1
XQD1 vbs vbs vd VSS npn13g2 nx=1
Cw0 RFIN VSS 5e-15
Cw1 RFIN b3 2e-15
Cw2 RFOUT VSS 2.5e-15
Cw3 RFOUT c3 2.4e-15
Cw4 VSS b3 25e-15
Cw5 VSS c3 33e-15
Cw6 b1 b3 1e-15
Cw7 c1 c3 1.3e-15
Cw8 b3 vb4 1e-15
Cw9 VSS net_10_4 4e-15
Rfloat0 net_10_4 0 1e15
.ends hh_tripler
