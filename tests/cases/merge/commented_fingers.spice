* The fingers of swapped_fingers.spice, with two more fingers of the same device commented out
.subckt pair D G S B
* X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.5
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.5
*X3 S G D B sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=2 l=0.5
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.8 ps=5.0 w=2 l=0.5
C0 D S 1e-15
.ends pair
