# Corner tt named twice

kind = "analog"
kit = "sky130"

# Corners

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "tt"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

# Binding rows

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 58
unit = "dB"
about = "SNDR in the 400 kHz band for a -6 dBFS tone on bin 7, from one coherent 2048-point Hann-windowed FFT of the bitstream"

[[spec]]
name = "settling"
figure = "settle.error_pct"
max = 0.1
unit = "%"
about = "Integrator settling error at the end of half a clock period for the largest step of the loop, worst of both integrators"

[[spec]]
name = "settling_mismatch"
figure = "settle.error_pct"
max = 0.1
unit = "%"
samples = 20
about = "Integrator settling error at the end of half a clock period, with device mismatch"

[[spec]]
name = "supply_current"
figure = "power.current_ma"
max = 1.2
unit = "mA"
at = {vdd = 1.8}
about = "Average analog supply current at 1.8 V, bias reference current included"

[[spec]]
name = "integrator_swing"
figure = "swing.peak_ratio_pct"
max = 70
unit = "%"
about = "Largest settled integrator output, sampled at the end of each phase, for a -3 dBFS sine and a -3 dBFS DC input, as a share of the OTA linear swing"

[[spec]]
name = "comparator_delay"
figure = "comparator.delay_ns"
max = 5
unit = "ns"
about = "Comparator decision time for a 1 mV differential input, worst of both polarities"

[[spec]]
name = "comparator_delay_mismatch"
figure = "comparator.delay_ns"
max = 5
unit = "ns"
samples = 20
about = "Comparator decision time for a 1 mV differential input, with device mismatch"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 60000
unit = "um2"
about = "Bounding box of the whole modulator layout"

# Stretch rows

[[spec]]
name = "zero_gain"
figure = "zeros.gain_db"
min = 3
unit = "dB"
stretch = true
corners = ["tt"]
about = "SNDR gained by the optimised NTF zeros, same netlist with the resonator path enabled and disabled"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
unit = "dB"
stretch = true
corners = ["tt"]
about = "Rejection of a 100 kHz ripple on the analog supply, referred to full scale"
