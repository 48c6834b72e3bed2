* Fingers that differ from the first in width, length, gate net, bulk net or model alone
.subckt unlike D G H S B C
X0 D G S B sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.5
X1 D G S B sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2.01 l=0.5
X2 D G S B sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.51
X3 D H S B sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.5
X4 D G S C sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.5
X5 D G S B sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.5
.ends unlike
