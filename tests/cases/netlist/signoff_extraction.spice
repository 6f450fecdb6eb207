* Sign-off's extraction of hh_tripler at commit 1e1e9b3, written by `signoff extract signoff/tripler.toml hh_tripler` (Magic, parasitics c)
* hh_tripler, extracted by Magic
.subckt hh_tripler VCC VSS RFIN RFOUT
X0 vb4 VCC VSS rppd l=12.555u w=1u b=2 ps=0.18u
X1 VCC VSS cap_cmim l=36.46u w=36.46u
X2 b1 nb VSS rppd l=27.595u w=0.5u b=31 ps=0.18u
X3 helper VCC VSS rppd l=6.15u w=2u b=0
X4 vb4 VSS cap_cmim l=36.46u w=36.46u
X5 b3 nb VSS rppd l=27.635u w=0.5u b=7 ps=0.18u
X6 b3 RFIN cap_cmim l=18.205u w=18.205u
X7 vbs vb4 VSS rppd l=13.4u w=1u b=1 ps=0.18u
XQ3 c3 b3 VSS VSS npn13g2 nx=4
XQD2 vd vd VSS VSS npn13g2 nx=1
XQ1 c1 b1 VSS VSS npn13g2 nx=1
XQ1C helper vb4 c1 VSS npn13g2 nx=1
XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4
XQ2 VCC helper nb VSS npn13g2 nx=1
XQD1 vbs vbs vd VSS npn13g2 nx=1
Cw0 RFIN VSS 5.20271e-15
Cw1 RFIN b1 1.0188e-16
Cw2 RFIN b3 2.00614e-15
Cw3 RFOUT VSS 2.57983e-15
Cw4 RFOUT c3 2.40761e-15
Cw5 RFOUT vb4 6.75e-17
Cw6 VCC VSS 2.33531e-14
Cw7 VCC b1 2.596e-17
Cw8 VCC helper 3.8341e-16
Cw9 VCC nb 1.27944e-15
Cw10 VCC net_105_15_4_855 5.783e-17
Cw11 VCC net_71_01_4_895 2.91e-18
Cw12 VCC net_94_99_4_855 1.8266e-16
Cw13 VCC net_99_39_4_855 3.3224e-16
Cw14 VCC vb4 1.02392e-15
Cw15 VCC vbs 3.21e-17
Cw16 VCC vd 1.548e-17
Cw17 VSS b1 7.19473e-15
Cw18 VSS b3 2.51267e-14
Cw19 VSS c1 3.1694e-15
Cw20 VSS c3 3.29464e-14
Cw21 VSS helper 9.66494e-15
Cw22 VSS nb 6.0029e-15
Cw23 VSS net_105_15_4_855 4.42376e-15
Cw24 VSS net_63_35_4_895 1.74292e-14
Cw25 VSS net_71_01_4_895 6.38404e-14
Cw26 VSS net_94_99_4_855 1.62419e-15
Cw27 VSS net_99_39_4_855 5.68234e-15
Cw28 VSS vb4 2.05861e-14
Cw29 VSS vbs 3.73798e-15
Cw30 VSS vd 5.35133e-15
Cw31 b1 b3 1.06678e-15
Cw32 b1 c1 5.534e-17
Cw33 b1 helper 1.3063e-16
Cw34 b1 nb 3.711e-17
Cw35 b1 net_63_35_4_895 2.8007e-16
Cw36 b1 net_71_01_4_895 1.61363e-15
Cw37 b1 net_94_99_4_855 1.927e-17
Cw38 b1 net_99_39_4_855 7.64e-18
Cw39 b1 vb4 1.3721e-16
Cw40 b3 c1 1.501e-17
Cw41 b3 c3 6.929e-17
Cw42 b3 helper 6.912e-17
Cw43 b3 nb 8.056e-17
Cw44 b3 net_63_35_4_895 5.3709e-16
Cw45 b3 net_71_01_4_895 1.6897e-16
Cw46 b3 vb4 1.01456e-15
Cw47 c1 c3 1.28868e-15
Cw48 c1 helper 6.5703e-16
Cw49 c1 vb4 9.7286e-16
Cw50 c3 helper 2.86e-18
Cw51 c3 vb4 2.67464e-15
Cw52 helper nb 3.22852e-15
Cw53 helper net_105_15_4_855 2.238e-17
Cw54 helper net_63_35_4_895 1.6261e-16
Cw55 helper net_71_01_4_895 6.1157e-16
Cw56 helper net_94_99_4_855 2.6048e-16
Cw57 helper net_99_39_4_855 6.608e-17
Cw58 helper vb4 1.7012e-16
Cw59 helper vbs 1.0806e-16
Cw60 nb net_105_15_4_855 1.24e-17
Cw61 nb net_63_35_4_895 1.1189e-16
Cw62 nb net_71_01_4_895 4.0508e-16
Cw63 nb net_94_99_4_855 2.034e-17
Cw64 nb net_99_39_4_855 1.846e-17
Cw65 nb vb4 4.251e-17
Cw66 nb vbs 1.05043e-15
Cw67 nb vd 9.78e-18
Cw68 net_105_15_4_855 net_99_39_4_855 6.928e-17
Cw69 net_105_15_4_855 vb4 2.7464e-16
Cw70 net_105_15_4_855 vbs 9.265e-17
Cw71 net_63_35_4_895 net_71_01_4_895 1.4113e-16
Cw72 net_63_35_4_895 vb4 9.353e-17
Cw73 net_71_01_4_895 net_94_99_4_855 3.029e-17
Cw74 net_71_01_4_895 net_99_39_4_855 1.274e-17
Cw75 net_71_01_4_895 vb4 5.5553e-16
Cw76 net_94_99_4_855 net_99_39_4_855 3.029e-17
Cw77 net_94_99_4_855 vb4 2.83e-18
Cw78 net_99_39_4_855 vb4 3.0426e-16
Cw79 net_99_39_4_855 vbs 1.6e-18
Cw80 vb4 vbs 1.7228e-16
Cw81 vbs vd 1.20689e-15
Rfloat0 net_105_15_4_855 0 1e15
Rfloat1 net_63_35_4_895 0 1e15
Rfloat2 net_71_01_4_895 0 1e15
Rfloat3 net_94_99_4_855 0 1e15
Rfloat4 net_99_39_4_855 0 1e15
.ends hh_tripler
