* Ideal stand-in for dsm_comparator whose latch never regenerates, so D and DB stay at VDDD
.subckt dsm_comparator INP INN CLK D DB VDDD VSS
ed D VSS VDDD VSS 1
edb DB VSS VDDD VSS 1
.ends dsm_comparator
