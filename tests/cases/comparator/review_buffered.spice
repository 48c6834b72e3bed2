* The review's quick StrongARM latch, to compare the comparator bench with the review's figures
* Input pair 8/0.15 um, cross-coupled pair 2/0.15 um, tail 4/0.15 um, the other devices as dsm_comparator.
* Two inverters buffer each latch output before the NAND SR latch.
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
* two inverters on each latch output, so both outputs see the same load whatever the SR latch holds
XMB1NN BUFN LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
XMB1NP BUFN LATN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
XMB2NN SETB BUFN VSS VSS sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMB2NP SETB BUFN VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMB1PN BUFP LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
XMB1PP BUFP LATP VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.000 l=0.150
XMB2PN RESETB BUFP VSS VSS sky130_fd_pr__nfet_01v8 w=1.000 l=0.150
XMB2PP RESETB BUFP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
* NAND SR latch, set by the low LATN of a high decision
XMSDN1 D SETB SD VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSDN2 SD DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSDP1 D SETB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMSDP2 D DB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMSBN1 DB RESETB SB VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSBN2 SB D VSS VSS sky130_fd_pr__nfet_01v8 w=2.000 l=0.150
XMSBP1 DB RESETB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
XMSBP2 DB D VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150
.ends dsm_comparator
