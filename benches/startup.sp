* filter start-up from a supply ramp
.include ../circuits/lpf.sp

* supply, reference, common mode and input all rise with the 1 ms ramp
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
bref vdd iref i = 1n*(temper+273.15)/300.15*max(min(v(vdd)/{vdd}, 1), 0)
vcmsrc vcmref 0 dc 0.5 pwl(0 0 1m 0.5)
rcm vcmref vcm 100k
vsrc src 0 dc 0.5 pwl(0 0 1m 0.5)
rsrc src vin 100k
xdut vdd 0 vin vcm iref out lpf
cload out 0 2p

* The target is the operating point at full supply, so an output stuck
* anywhere else never counts as settled.
.control
set num_threads=1
op
let vfinal = v(out)
echo "vfinal = $&vfinal" > final.txt
save out
tran 20u 60m 0 50u
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out)
.endc
.end
