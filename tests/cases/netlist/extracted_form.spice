* hh_tripler's devices in the form that sign-off's extraction writes them, the four core units merged
.subckt hh_tripler VCC VSS RFIN RFOUT
X0 helper VCC VSS rppd l=6.15u w=2u b=0
X1 b1 nb VSS rppd l=27.595u w=0.5u b=31 ps=0.18u
X2 VCC VSS cap_cmim l=36.46u w=36.46u
X3 vb4 VCC VSS rppd l=12.555u w=1u b=2 ps=0.18u
X4 vbs vb4 VSS rppd l=13.4u w=1u b=1 ps=0.18u
X5 vb4 VSS cap_cmim l=36.46u w=36.46u
X6 b3 nb VSS rppd l=27.635u w=0.5u b=7 ps=0.18u
X7 b3 RFIN cap_cmim l=18.205u w=18.205u
XQ3 c3 b3 VSS VSS npn13g2 nx=4
XQ1C helper vb4 c1 VSS npn13g2 nx=1
XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4
XQD1 vbs vbs vd VSS npn13g2 nx=1
XQ1 c1 b1 VSS VSS npn13g2 nx=1
XQ2 VCC helper nb VSS npn13g2 nx=1
XQD2 vd vd VSS VSS npn13g2 nx=1
Cw0 RFIN VSS 5.3e-15
.ends
