* filter start-up from a supply ramp
.include ../circuits/lpf.sp
.include common/band.sp

* supply, reference, common mode and input all rise with the 1 ms ramp
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
bref vdd iref i = 1n*(temper+273.15)/300.15*max(min(v(vdd)/{vdd}, 1), 0)
vcmsrc vcmref 0 dc 0.5 pwl(0 0 1m 0.5)
rcm vcmref vcm 100k
vsrc src 0 dc 0.5 pwl(0 0 1m 0.5)
rsrc src vin 100k
xdut vdd 0 vddd vin vcm iref eeg emg ok out lpf
cload out 0 2p

* Run 60 ms, or 120 ms in EEG, whose units and timer are 6/17 of ECG's
vstop stop 0 {60m*(1 + eeg*(1 - emg))}
rstop stop 0 1meg

* The target is the operating point at full supply, so an output stuck
* anywhere else never counts as settled.
.control
set num_threads=1
op
let vfinal = v(out)
echo "vfinal = $&vfinal" > final.txt
let stop = v(stop)
save out vdd vcm xdut.v1 xdut.v2 xdut.release
tran 20u $&stop 0 50u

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
