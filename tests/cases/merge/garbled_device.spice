* A finger whose width can't be read
.subckt garbled D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2u0 l=0.5
.ends garbled
