* ota transconductance at the filter's bias units
.include common/bias_unit.sp

* supply and PTAT bias units of G1, G3 and G4
vdd vdd 0 {vdd}
bib1 ib1 0 i = 18*unit_amps*(temper+273.15)/unit_kelvin
bib3 ib3 0 i = unit_amps*(temper+273.15)/unit_kelvin
bib4 ib4 0 i = 8.5*unit_amps*(temper+273.15)/unit_kelvin

* differential drive about vcm, outputs held at vcm
vinp inp 0 dc 0.5 ac 0.5
vinn inn 0 dc 0.5 ac -0.5
vout1 out1 0 0.5
vout3 out3 0 0.5
vout4 out4 0 0.5
xg1 vdd 0 inp inn out1 ib1 ota
xg3 vdd 0 inp inn out3 ib3 ota
xg4 vdd 0 inp inn out4 ib4 ota

* one-unit copies with inp 50 mV either side of vcm, inn at vcm
bibl ibl 0 i = unit_amps*(temper+273.15)/unit_kelvin
bibh ibh 0 i = unit_amps*(temper+273.15)/unit_kelvin
vlow low 0 0.45
vhigh high 0 0.55
vcm cm 0 0.5
voutl outl 0 0.5
vouth outh 0 0.5
xlow vdd 0 low cm outl ibl ota
xhigh vdd 0 high cm outh ibh ota

.control
set num_threads=1

* Take the single-ended curvature from the operating point
op
let below = -i(voutl)
let above = -i(vouth)
let centre = -i(vout3)
let slope = (above - below)/0.1
let curve = (above + below - 2*centre)/(2*0.05*0.05)
let se_hd2_per_v = curve/slope

* Read Gm and the one-unit lag from the sweep
ac dec 20 1 10k
let g1_mag = mag(i(vout1))
let g3_mag = mag(i(vout3))
let g4_mag = mag(i(vout4))
let g3_phase = cph(-i(vout3))
meas ac g1 find g1_mag at=1
meas ac g3 find g3_mag at=1
meas ac g4 find g4_mag at=1
meas ac g3_100 find g3_mag at=100
meas ac phase1 find g3_phase at=1
meas ac phase100 find g3_phase at=100
let gm_g1_ns = g1*1e9
let gm_g3_ns = g3*1e9
let gm_g4_ns = g4*1e9
let droop = g3_100/g3
let lag_deg = 180*(phase1 - phase100)/pi
echo "gm_g1_ns = $&gm_g1_ns"
echo "gm_g3_ns = $&gm_g3_ns"
echo "gm_g4_ns = $&gm_g4_ns"
echo "lag_deg = $&lag_deg"
echo "droop = $&droop"
echo "se_hd2_per_v = $&op1.se_hd2_per_v"
.endc
.end
