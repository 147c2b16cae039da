* swapped ends
.subckt t d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=8 w=10 l=0.5
X2 s g d b sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=12 as=2 ps=8 w=10 l=0.5
.ends
