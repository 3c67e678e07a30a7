* cells of the sensitivity test filter

* Follow the input with a fixed current
* The body is on the source and the sink is ideal, so a threshold step moves the output by the step.
.subckt follower vdd vss in out
xf vdd in out out sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
isink out vss 1n
.ends follower

* Damp the ladder with a MOS in triode
* mult divides only the kit's mismatch sigma, so the device carries the current of one.
.subckt damper a b vss
vgate g vss 1.5
xr a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends damper
