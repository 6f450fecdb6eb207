* a cell without the base node B3, for the drive test
.subckt hh_tripler VCC VSS RFIN RFOUT
C1 RFIN BASE 0.5p
R1 BASE VSS 100
R2 VCC RFOUT 1k
.ends hh_tripler
