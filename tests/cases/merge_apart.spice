* kept apart
.subckt t d g h s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=0.5
X2 d h s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=0.5
X3 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=1
X4 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
.ends
