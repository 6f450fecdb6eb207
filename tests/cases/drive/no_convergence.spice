* a cell whose operating point cannot converge in the iterations allowed, for the drive test
.options itl1=1 gminsteps=0 srcsteps=0
.subckt hh_tripler VCC VSS RFIN RFOUT
C1 RFIN B3 0.5p
XQ1 B3 B3 VSS VSS npn13G2 Nx=1
R1 VCC B3 100
R2 VCC RFOUT 1k
.ends hh_tripler
