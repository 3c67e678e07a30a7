* ota open-loop dc gain against ota_spm and ota_scm
.include common/bias_unit.sp

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 0.5

* One bias unit for every OTA here, as G3 has, scaled PTAT
bib1 ib1 0 i = unit_amps*(temper+273.15)/unit_kelvin
bib2 ib2 0 i = unit_amps*(temper+273.15)/unit_kelvin
bib3 ib3 0 i = unit_amps*(temper+273.15)/unit_kelvin
bload1 ibl1 0 i = unit_amps*(temper+273.15)/unit_kelvin
bload2 ibl2 0 i = unit_amps*(temper+273.15)/unit_kelvin
bload3 ibl3 0 i = unit_amps*(temper+273.15)/unit_kelvin

* ota under test, its inn servoed to hold out at vcm
vinp1 inp1 0 0.5
vref1 ref1 0 0.5
eservo1 inn1 ref1 out1 cm 1
xota vdd 0 inp1 inn1 out1 ib1 ota
cint1 out1 0 10p
xload1 vdd 0 out1 cm outl1 ibl1 ota
vloadout1 outl1 0 0.5

* ota_spm, plain series-parallel mirrors, loaded the same way
vinp2 inp2 0 0.5
vref2 ref2 0 0.5
eservo2 inn2 ref2 out2 cm 1
xspm vdd 0 inp2 inn2 out2 ib2 ota_spm
cint2 out2 0 10p
xload2 vdd 0 out2 cm outl2 ibl2 ota
vloadout2 outl2 0 0.5

* ota_scm, self-cascode mirrors without forward bias, loaded the same way
vinp3 inp3 0 0.5
vref3 ref3 0 0.5
eservo3 inn3 ref3 out3 cm 1
xscm vdd 0 inp3 inn3 out3 ib3 ota_scm
cint3 out3 0 10p
xload3 vdd 0 out3 cm outl3 ibl3 ota
vloadout3 outl3 0 0.5

.control
set num_threads=1

* Settle each follower, then freeze its inn and open the loop
op
let hold1 = v(inn1)
let hold2 = v(inn2)
let hold3 = v(inn3)
set h1 = "$&hold1"
set h2 = "$&hold2"
set h3 = "$&hold3"
alter vref1 dc = $h1
alter vref2 dc = $h2
alter vref3 dc = $h3
alter eservo1 gain = 0
alter eservo2 gain = 0
alter eservo3 gain = 0
op

* Pull each output back to vcm with two Newton steps on its frozen inn
* The open-loop operating point can settle a few hundred uV of input away from the servo's,
* which at this gain moves the output by tens of mV where the forward-biased junctions leak most.
* Vectors live in the plot of their analysis, so the levels are carried in variables.
set steps = 0
while $steps < 2
  tf v(out1) vref1
  set s1 = "$&transfer_function"
  tf v(out2) vref2
  set s2 = "$&transfer_function"
  tf v(out3) vref3
  set s3 = "$&transfer_function"
  op
  let hold1 = $h1 - (v(out1) - 0.5)/$s1
  let hold2 = $h2 - (v(out2) - 0.5)/$s2
  let hold3 = $h3 - (v(out3) - 0.5)/$s3
  set h1 = "$&hold1"
  set h2 = "$&hold2"
  set h3 = "$&hold3"
  alter vref1 dc = $h1
  alter vref2 dc = $h2
  alter vref3 dc = $h3
  op
  let count = $steps + 1
  set steps = "$&count"
end
let drift = abs(v(out1) - 0.5) + abs(v(out2) - 0.5) + abs(v(out3) - 0.5)
set drift = "$&drift"

* Take the dc gain of each from its frozen operating point
tf v(out1) vinp1
let gain = db(transfer_function)
set gain = "$&gain"
tf v(out2) vinp2
let gain_spm = db(transfer_function)
set gain_spm = "$&gain_spm"
tf v(out3) vinp3
let gain_scm = db(transfer_function)
let advantage = $gain - $gain_spm
let fbb_advantage = $gain - gain_scm

* Print only when every output stayed near vcm
if $drift < 0.05
  echo "gain_db = $gain"
  echo "gain_spm_db = $gain_spm"
  echo "gain_scm_db = $&gain_scm"
  echo "gain_advantage_db = $&advantage"
  echo "fbb_advantage_db = $&fbb_advantage"
end
.endc
.end
