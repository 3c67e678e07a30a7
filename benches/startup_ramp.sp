* filter start-up over a supply ramp of any length
.include ../circuits/lpf.sp
.include common/band.sp

* Sweep the ramp with --at ramp=...
* vramp only carries the ramp's length into the control section.
.param ramp=1m
vramp rampend 0 dc {ramp}

* supply, reference, common mode and input all rise with the ramp
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
bref vdd iref i = 1n*(temper+273.15)/300.15*max(min(v(vdd)/{vdd}, 1), 0)
vcmsrc vcmref 0 dc 0.5 pwl(0 0 {ramp} 0.5)
rcm vcmref vcm 100k
vsrc src 0 dc 0.5 pwl(0 0 {ramp} 0.5)
rsrc src vin 100k
xdut vdd 0 vddd vin vcm iref eeg emg ok out lpf
cload out 0 2p

* The target is the operating point at full supply, so an output stuck
* anywhere else never counts as settled.
.control
set num_threads=1
op
let vfinal = v(out)
let rampend = v(rampend)
echo "vfinal = $&vfinal" > final.txt

* Count the settling from the ramp's end
echo "ramp = $&rampend 60e-3" > events.txt

* Step at most 10 us, so the 0.1 ms ramp spans ten steps or more.
save out vdd vcm xdut.v1 xdut.v2 xdut.release
tran 10u 60m 0 10u

* Mark the hold: switches driven on, supply within 1 % of its final value
let vsupply = @vdd[dc]
let dv1 = v(xdut.v1) - v(vcm)
let dv2 = v(xdut.v2) - v(vcm)
let held = (v(xdut.release) lt 0.5*v(vdd)) and (v(vdd) gt 0.99*vsupply)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out) dv1 dv2 held
.endc
.end
