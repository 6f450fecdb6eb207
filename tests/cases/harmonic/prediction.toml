# A prediction file of the form that `hone-harmonic pick` writes, with hand values at typ,
# 25 C and 28 GHz for the post step's tests
netlist = "tests/cases/netlist/extracted_form.spice"
# the post step reads no fingerprint, so this one stands for no netlist
fingerprint = "0000000000000000"

[[point]]
corner = "typ"
temp = 25.0
fin = 28000000000.0
run = "tests/cases/harmonic"
base_amplitude_v = 0.644
base_dc_v = 0.4247
core_dc_ma = 3.177
i3_ma = 3.5
imax_ma = 16.224
angle_deg = 110.74
equation_i3_ma = 2.5632
i3_opt_pct = 80.94
unit_rise_k = 11.2
cascode_rise_k = 15.3
