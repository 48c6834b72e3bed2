* The review's quick StrongARM latch, to compare the comparator bench with the review's figures
* Input pair 8/0.15 um, cross-coupled pair 2/0.15 um, tail 4/0.15 um, the other devices as dsm_comparator.
* The NAND SR latch loads the latch outputs directly.
.subckt dsm_comparator INP INN CLK D DB VDDD VSS
* clocked tail and input pair
XMTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150 m=2 mult=2
XMINP XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150 m=4 mult=4
XMINN XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150 m=4 mult=4
* cross-coupled latch
XMNLN LATN LATP XP VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMNLP LATP LATN XN VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMPLN LATN LATP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMPLP LATP LATN VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
* reset of the latch outputs and the input pair drains
XMRLN LATN CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
XMRLP LATP CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
XMRXP XP CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
XMRXN XN CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
* NAND SR latch driven by the latch outputs directly
XMSDN1 D LATN SD VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSDN2 SD DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSDP1 D LATN VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMSDP2 D DB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMSBN1 DB LATP SB VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSBN2 SB D VSS VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSBP1 DB LATP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMSBP2 DB D VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
.ends dsm_comparator
