* Bias mirror with a zero source area on one series device

.subckt series_pair top gate bottom params: width=1
xa top gate mid gate sky130_fd_pr__nfet_01v8 w={width} l=2 nf=1
+ as={0.29*width} ad={0.29*width} ps={2*(width+0.29)} pd={2*(width+0.29)}
xb mid gate bottom gate sky130_fd_pr__nfet_01v8 w={width} l=2 nf=1
+ as=0 ad={0.29*width} ps={2*(width+0.29)} pd={2*(width+0.29)}
.ends series_pair

.subckt ota vdd vss inp inn out ib
* supply mirror
xp1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 ng ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* series mirror in its own p-well
xin ng ng vss series_pair width=1
xout out ng vss series_pair width=2
* plain device on the substrate
xsink out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ota
