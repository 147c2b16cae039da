* garbled
.subckt t d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=one pd=10 as=2 ps=20 w=10 l=0.5
.ends
