# Sizes of dsm_ota without the tail transistor MPT, for the layout's error test

[dsm_ota]
tail_current_ua = 190
cascode_current_ua = 85
bias_current_ua = 10

[dsm_ota.devices]
MNB = { type = "nfet_01v8", w = 4.0, l = 2.0, nf = 1 }
MNP = { type = "nfet_01v8", w = 4.0, l = 2.0, nf = 1 }
MNC = { type = "nfet_01v8", w = 4.0, l = 2.0, nf = 1 }
MPB = { type = "pfet_01v8", w = 16.0, l = 1.0, nf = 2 }
MPN = { type = "pfet_01v8", w = 16.0, l = 1.0, nf = 2 }
MPCD = { type = "pfet_01v8", w = 10.0, l = 1.0, nf = 2 }
MPCT = { type = "pfet_01v8", w = 1.6, l = 1.0, nf = 1 }
MNCD = { type = "nfet_01v8", w = 5.0, l = 1.0, nf = 1 }
MNCT = { type = "nfet_01v8", w = 1.0, l = 2.0, nf = 1 }
MP1 = { type = "pfet_01v8", w = 240.0, l = 0.5, nf = 24 }
MP2 = { type = "pfet_01v8", w = 240.0, l = 0.5, nf = 24 }
MN1 = { type = "nfet_01v8", w = 36.0, l = 1.0, nf = 4 }
MN2 = { type = "nfet_01v8", w = 36.0, l = 1.0, nf = 4 }
MNC1 = { type = "nfet_01v8", w = 42.0, l = 1.0, nf = 6 }
MNC2 = { type = "nfet_01v8", w = 42.0, l = 1.0, nf = 6 }
MPS1 = { type = "pfet_01v8", w = 136.0, l = 1.0, nf = 16 }
MPS2 = { type = "pfet_01v8", w = 136.0, l = 1.0, nf = 16 }
MPC1 = { type = "pfet_01v8", w = 84.0, l = 1.0, nf = 12 }
MPC2 = { type = "pfet_01v8", w = 84.0, l = 1.0, nf = 12 }
