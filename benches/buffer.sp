* buffer and bias testbench
.include common/bias_unit.sp

* Feed each block from its own supply
vbias vddb 0 {vdd}
vbuf vddf 0 {vdd}
vota vddo 0 {vdd}

* Source the PTAT reference, 1 nA at 27 C
* A behavioural source is used because ngspice does not evaluate temper in an independent source.
bref vddb irefm i = 1n*(temper+273.15)/300.15
vmref irefm iref 0

* Give the design unit in nA as a voltage, for the ratio
bdesign design 0 v = unit_amps*1e9*(temper+273.15)/unit_kelvin
rdesign design 0 1meg

* Place the bias, in ECG with both band pins low, and the buffer
xbias vddb 0 iref 0 0 sink1 sink2 sink3 sink4 feed sinkpre emgon emgoff bias
xbuf vddf 0 in out fed buffer
vfeed feed fed 0

* Load the bias outputs with OTA bias diodes
vm1 ota1 sink1 0
xota1 ota1 ota1 vddo vddo sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.3 V below vdd at 2 nA, as an OTA bias input
vm2 ota2 sink2 0
xota2 ota2 ota2 vddo vddo sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm3 ota3 sink3 0
xota3 ota3 ota3 vddo vddo sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm4 ota4 sink4 0
xota4 ota4 ota4 vddo vddo sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmpre pre sinkpre 0
xpre pre pre vddo vddo sky130_fd_pr__pfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the precharge timer's own diode

* Drive the tone through the source resistance
* The amplitude gives 200 mVpp at the output for the follower gain of 0.987 at tt.
vsig src 0 dc 0.5 sin(0.5 0.1013 20)
rsrc src in 100k
cload out 0 2p

.control
set num_threads=1

* Report the bias point
op
let iref_na = i(vmref)*1e9
let ib1_na = i(vm1)*1e9
let ib2_na = i(vm2)*1e9
let ib3_na = i(vm3)*1e9
let ib4_na = i(vm4)*1e9
let ibuf_na = i(vfeed)*1e9
let follow_na = -i(vbuf)*1e9
let bias_nw = -i(vbias)*v(vddb)*1e9
let buffer_nw = -i(vbuf)*v(vddf)*1e9
echo "iref_na = $&iref_na"
echo "unit_na = $&ib3_na"
let unit_ratio = ib3_na/v(design)
echo "unit_ratio = $&unit_ratio"
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "ib3_na = $&ib3_na"
echo "ib4_na = $&ib4_na"
echo "ibuf_na = $&ibuf_na"
echo "follow_na = $&follow_na"
echo "bias_nw = $&bias_nw"
echo "buffer_nw = $&buffer_nw"
let ib1_units = ib1_na/ib3_na
let ib2_units = ib2_na/ib3_na
let ib4_units = ib4_na/ib3_na
echo "ib1_units = $&ib1_units"
echo "ib2_units = $&ib2_units"
echo "ib4_units = $&ib4_units"
let ib1_v = v(ota1)
let ib3_v = v(ota3)
let ib4_v = v(ota4)
let ibuf_v = v(fed)
echo "ib1_v = $&ib1_v"
echo "ib3_v = $&ib3_v"
echo "ib4_v = $&ib4_v"
echo "ibuf_v = $&ibuf_v"

* Settle for 30 ms, then run four periods
save v(in) v(out)
tran 50u 230m 25m 50u
let shift = v(in)-v(out)
meas tran shift_avg avg shift from=30m to=230m
meas tran out_avg avg v(out) from=30m to=230m
meas tran out_max max v(out) from=30m to=230m
meas tran out_min min v(out) from=30m to=230m
let shift_mv = shift_avg*1e3
let out_mvpp = (out_max-out_min)*1e3
echo "shift_mv = $&shift_mv"
echo "out_v = $&out_avg"
echo "out_mvpp = $&out_mvpp"

* Write the output for the THD script
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out)
.endc
.end
