# VCMI of 1.7 V, above vdda_min_v of 1.62 V

[modulator]
kit = "sky130"
order = 2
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
vcmi_v = 1.7
ibias_a = 10e-6

# Loop filter: NTF zeros as a share of omega_B/sqrt(3), b/a1, and range-scaling targets.
# Each OTA swing is the floor of its ota_swing row, so the peaks hold at every corner.
[loop]
zero_share = 1.0
feedback_ratio = 2.0
ota1_swing_v = 0.75
ota2_swing_v = 0.75
peak_share = 0.6
cs1_f = 400e-15

# Sizing corner beyond the signed-off ones: slow and cold at the lowest supply
[[sizing_corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
