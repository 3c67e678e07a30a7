* integrator precharge
.subckt precharge vdd vss vcm v1 v2 ipre

* Mirror the timer current from the bias
xdiode ipre ipre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, so the supply ramp couples little charge
xsource hold ipre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the half-unit timer current

* Time the release, about 8 ms from bias to 0.25 V
xtimer hold vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* Hold both integrators at vcm until the timer releases them
* The switches conduct with the hold node near 0 V and are off once it passes vcm less one threshold.
* In operation the gate sits at vdd, which keeps them off across the whole signal range.
xhold1 v1 hold vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outdrives the waking OTAs at ss 0 C
xhold2 v2 hold vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xhold1
.ends precharge
