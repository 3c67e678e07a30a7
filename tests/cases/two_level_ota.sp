* two levels
.param unit=0.5
.subckt pair top gate bottom params: width=1
xa top gate mid gate sky130_fd_pr__nfet_01v8 w={width} l=2 nf=1 as={0.29*width} ad=0.29
+ ps = 2.58 pd=2.58  $ spaced equals and a trailing comment
xb mid gate bottom gate sky130_fd_pr__nfet_01v8 w={width} l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends pair
.subckt ota vdd vss inp inn out ib
XIN ng ng vss pair width={2*unit}
xout out ng vss pair width=2
xplain out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmos ng ib vdd ib sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
c1 ng vss 1p
.ends ota
