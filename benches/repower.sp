* filter restart after a supply loss and an iref loss
.include ../circuits/lpf.sp

* Ramp up, settle, then lose everything for 2 ms and ramp again over 1 ms at 32.1 ms
* The input sits 20 mV above vcm, so the final level is not the level the precharge holds.
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd} 30m {vdd} 30.1m 0 32.1m 0 33.1m {vdd})
vcmsrc vcmref 0 dc 0.5 pwl(0 0 1m 0.5 30m 0.5 30.1m 0 32.1m 0 33.1m 0.5)
rcm vcmref vcm 100k
vsrc src 0 dc 0.52 pwl(0 0 1m 0.52 30m 0.52 30.1m 0 32.1m 0 33.1m 0.52)
rsrc src vin 100k

* Lose iref alone from 62.1 ms, back from 64.2 ms
venable enable 0 dc 1 pwl(0 1 62.1m 1 62.2m 0 64.2m 0 64.3m 1)
bref vdd iref i = 1n*(temper+273.15)/300.15*max(min(v(vdd)/{vdd}, 1), 0)*v(enable)

xdut vdd 0 vin vcm iref out lpf
cload out 0 2p

.control
set num_threads=1
op
let vfinal = v(out)
echo "vfinal = $&vfinal" > final.txt
save out vdd vcm xdut.v1 xdut.v2 xdut.xpre.hold
tran 20u 95m 0 50u

* Write the settling windows, each from its event to the next disturbance or the end
echo "supply = 32.1e-3 62.1e-3" > events.txt
echo "iref = 64.2e-3 95e-3" >> events.txt

* Mark the hold: switches driven on, supply within 1 % of its final value
let vsupply = @vdd[dc]
let dv1 = v(xdut.v1) - v(vcm)
let dv2 = v(xdut.v2) - v(vcm)
let held = (v(xdut.xpre.hold) lt 0.5*v(vdd)) and (v(vdd) gt 0.99*vsupply)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out) dv1 dv2 held
.endc
.end
