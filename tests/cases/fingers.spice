* three fingers of one pair and a dummy, written as Magic extracts them
.subckt pair d1 d2 g1 g2 tail vss
X0 d1 g1 tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X1 tail g1 d1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.29 ps=2.58 w=1 l=0.15
X2 d2 g2 tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X3 d2 g2 tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.1k pd=2.58m as=0 ps=0 w=1 l=0.15
X5 d1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d1 d2 1.5e-16
.ends pair
