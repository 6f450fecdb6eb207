# hh_tripler targets and first-cut sizes
kit = "nokit"
cell = "hh_tripler"

[targets]
core_current_ma = 2.5
input_power_dbm = 2.0
band_ghz = [25.0, 28.0]
vcc_v = 2.5
corner = "typ"

# Q3 units, Q1 and Q1c copy one unit
[core]
units = 4
unit_nx = 1
cascode_nx = 4

# R4 feeds the Q3 array, R3 = m R4 feeds Q1
[mirror]
base_feed_kohm = 115.0
resistor_width_um = 0.5
segment_length_um = 27.5

# First-cut I_R, an rppd from VCC into the helper node
[reference]
resistor_ohm = 830.0
resistor_width_um = 2.0

# VB4 stack, two diode-connected units under a series resistor
[cascode_bias]
top_ohm = 10400.0
series_ohm = 7280.0
resistor_width_um = 1.0

[capacitors]
input_pf = 0.5
cascode_base_pf = 2.0
decoupling_pf = 2.0
