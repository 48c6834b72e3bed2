# Sizes of dsm_ota with only its first device
[dsm_ota]
tail_ua = 150
cascode_ua = 75
bottom_ua = 150
bias_ua = 10

[dsm_ota.devices]
MNB = { type = "nfet_01v8", w = 4.00, l = 2.00, nf = 1 }
