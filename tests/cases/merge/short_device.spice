* A finger with no bulk terminal
.subckt short D G S
X0 D G S sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.5
.ends short
