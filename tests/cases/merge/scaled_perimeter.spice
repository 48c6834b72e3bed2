* Two fingers of a wide device, the second with its perimeters as Magic writes them above 1000 um
.subckt wide D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 ad=500 pd=1.0592k as=400 ps=0.8k w=2 l=0.5
X1 D G S B sky130_fd_pr__pfet_01v8 ad=300 pd=941.8 as=200 ps=600 w=2 l=0.5
.ends wide
