* kit device numbers for the error budget
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* bulk-driven pair device at 2 nA
vsource s 0 0.9
vbody b 0 0.9
vgate g 0 0.626668
vdrain d 0 0.2
xpair d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.6 pd=20.6

* mirror device near 1 nA
vnd dn 0 0.5
vng gn 0 0.3
xmirror dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.6 pd=20.6

* 1:1 mirror at 0.25 nA for the output-branch noise
ibranch 0 gm dc 0.25n ac 1
xdiode gm gm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy dm gm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
rsense dm dsense 1k noisy=0
vsense dsense 0 0.5

* OTA input capacitance at one bias unit
.include ../circuits/ota.sp
vota vdd 0 0.9
vinput inp 0 dc 0.5 ac 1
vother inn 0 0.5
voutput out 0 0.5
.include ../benches/common/bias_unit.sp
iunit ib 0 {unit_amps}
xota vdd 0 inp inn out ib ota

.control
set num_threads=1
op
print @m.xpair.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gmbs]
print @m.xmirror.msky130_fd_pr__nfet_01v8[id] @m.xmirror.msky130_fd_pr__nfet_01v8[gm] @m.xmirror.msky130_fd_pr__nfet_01v8[gmbs]
print i(vsense)
noise v(dm,dsense) ibranch dec 1 1 1k
setplot noise1
let branch_noise = onoise_spectrum/1000
print branch_noise
setplot const
ac lin 1 100 100
let input_capacitance = -imag(i(vinput))/(2*pi*100)
print input_capacitance
.endc
.end
