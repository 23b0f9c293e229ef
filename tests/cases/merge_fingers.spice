* a Magic-style flat extraction: two devices of three and two fingers, one finger drawn the other way
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X3 X1/n g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X4 X1/n g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X5 a X1/n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a X1/n 1.5f
.ends
