* top level of the loop case
.subckt top vdd vss in out
xamp vdd vss in mid amp gain=2
xfollow vdd vss mid out follower
.ends top
