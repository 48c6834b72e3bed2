# Order of 3

[modulator]
kit = "sky130"
order = 3
topology = "boser-wooley"
osr = 32
sample_rate_hz = 25.6e6
full_scale_v = 0.9

[supply]
vdda_v = 1.8
vdda_min_v = 1.62
vdda_max_v = 1.98

[bias]
vcm_v = 0.8
vcmi_v = 0.3
ibias_a = 10e-6

# Sizing corner beyond the signed-off ones: slow and cold at the lowest supply
[[sizing_corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
