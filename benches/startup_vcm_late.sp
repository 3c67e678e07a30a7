* filter start-up with vcm 15 ms late
.include ../circuits/lpf.sp
.include common/band.sp

* supply, reference and input rise with the 1 ms ramp, vcm over 1 ms from 15 ms
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
bref vdd iref i = 1n*(temper+273.15)/300.15*max(min(v(vdd)/{vdd}, 1), 0)
vcmsrc vcmref 0 dc 0.5 pwl(0 0 15m 0 16m 0.5)
rcm vcmref vcm 100k
vsrc src 0 dc 0.5 pwl(0 0 1m 0.5)
rsrc src vin 100k
xdut vdd 0 vddd vin vcm iref eeg emg ok out lpf
cload out 0 2p

* The target is the operating point at full supply, so an output stuck
* anywhere else never counts as settled.
.control
set num_threads=1
op
let vfinal = v(out)
echo "vfinal = $&vfinal" > final.txt

* Step at most 10 us, because 50 us steps read the ff_hot settling 6 % long.
save out vdd vcm xdut.v1 xdut.v2 xdut.release
tran 10u 60m 0 10u

* Count the settling from the start of the vcm ramp
echo "vcm = 15e-3 60e-3" > events.txt

* Mark the hold: switches driven on, supply and vcm within 1 % of their final values
* A hold that ends before vcm is up is no hold, so the post refuses the run.
let vsupply = @vdd[dc]
let dv1 = v(xdut.v1) - v(vcm)
let dv2 = v(xdut.v2) - v(vcm)
let held = (v(xdut.release) lt 0.5*v(vdd)) and (v(vdd) gt 0.99*vsupply) and (v(vcm) gt 0.99*0.5)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out) dv1 dv2 held
.endc
.end
