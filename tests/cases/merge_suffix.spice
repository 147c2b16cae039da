* suffixes
.subckt t d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1.5k pd=5 as=1 ps=10 w=10 l=0.5
X2 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5.5 as=1 ps=10 w=10 l=0.5
.ends
