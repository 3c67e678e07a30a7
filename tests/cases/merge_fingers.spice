* two fingers of one device, the second drawn flipped, a series device and a capacitor
.subckt cell vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=2
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=1.16 ps=8.29 w=8 l=2
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
C0 a vss 1.5f
.ends cell
