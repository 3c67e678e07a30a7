* filter restart after supply losses, dips and an iref loss
.include ../circuits/lpf.sp
.include common/band.sp

* Ramp up and settle, then disturb the supply and iref in turn
* Each event is followed by 25 to 30 ms of settling before the next one.
* from 30 ms: 2 ms at 0 V, then a 1 ms ramp back from 32.1 ms
* from 62.1 ms: iref lost for 2 ms, back from 64.2 ms
* from 95 ms: 20 us at 0 V with 10 us edges, back from 95.03 ms
* from 120 ms: 2 ms at 0.3 V with 100 us edges, back from 122.1 ms
* from 147 ms: 30 ms at 0.3 V with 100 us edges, back from 177.1 ms
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd} 30m {vdd} 30.1m 0 32.1m 0 33.1m {vdd}
+ 95m {vdd} 95.01m 0 95.03m 0 95.04m {vdd}
+ 120m {vdd} 120.1m 0.3 122.1m 0.3 122.2m {vdd}
+ 147m {vdd} 147.1m 0.3 177.1m 0.3 177.2m {vdd})

* Scale vcm and the input with the supply, as a divider from vdd would
* The input sits 20 mV above vcm, so the final level is not the level the precharge holds.
bcmsrc vcmref 0 v = 0.5*max(min(v(vdd)/{vdd}, 1), 0)
rcm vcmref vcm 100k
bsrc src 0 v = 0.52*max(min(v(vdd)/{vdd}, 1), 0)
rsrc src vin 100k

* Scale iref with the supply, and lose it alone from 62.1 ms
venable enable 0 dc 1 pwl(0 1 62.1m 1 62.2m 0 64.2m 0 64.3m 1)
bref vdd iref i = 1n*(temper+273.15)/300.15*max(min(v(vdd)/{vdd}, 1), 0)*v(enable)

xdut vdd 0 vddd vin vcm iref eeg emg ok out lpf
cload out 0 2p

* Lag the supply seen by the hold marker by 10 us
* A 20 us glitch leaves V1 and V2 up to about 0.2 V off vcm when the supply is back, and the
* switches take some microseconds to pull them in. The lag keeps that pull-in out of the excursion.
bsense sense 0 v = v(vdd)
rsense sense senselag 1meg
csense senselag 0 10p

.control
set num_threads=1
op
let vfinal = v(out)
echo "vfinal = $&vfinal" > final.txt

* Step at most 10 us, because with 50 us steps the glitch window at ff_hot read 2.7 or 4.3 ms
* as unrelated nodes changed, against 4.16 ms at 10 and 2 us.
save out vdd senselag vcm xdut.v1 xdut.v2 xdut.release ok vddd
tran 10u 202m 0 10u

* Write the settling windows, each from the supply's or iref's return to the next event or the end
echo "supply = 32.1e-3 62.1e-3" > events.txt
echo "iref = 64.2e-3 95e-3" >> events.txt
echo "glitch = 95.03e-3 120e-3" >> events.txt
echo "dip = 122.1e-3 147e-3" >> events.txt
echo "brownout = 177.1e-3 202e-3" >> events.txt

* Mark the hold: switches driven on, lagged supply within 1 % of its final value
let vsupply = @vdd[dc]
let dv1 = v(xdut.v1) - v(vcm)
let dv2 = v(xdut.v2) - v(vcm)
let held = (v(xdut.release) lt 0.5*v(vdd)) and (v(senselag) gt 0.99*vsupply)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out) dv1 dv2 held

* Write the supply dips, each from its fall to the start of its return and on to the next event
* The iref loss is left out, because vdd and ok stay up through it.
echo "supply = 30e-3 32.1e-3 62.1e-3" > dips.txt
echo "glitch = 95e-3 95.03e-3 120e-3" >> dips.txt
echo "dip = 120e-3 122.1e-3 147e-3" >> dips.txt
echo "brownout = 147e-3 177.1e-3 202e-3" >> dips.txt

* Write the ok pin beside its logic supply, the release and vdd
let ok = v(ok)
let vddd = v(vddd)
let release = v(xdut.release)
let vdd = v(vdd)
wrdata ok.txt ok vddd release vdd
.endc
.end
