* a known divider in place of the cell, for the drive test
.subckt hh_tripler VCC VSS RFIN RFOUT
C1 RFIN B3 0.5p
R1 B3 VSS 100
R2 VCC RFOUT 1k
.ends hh_tripler
