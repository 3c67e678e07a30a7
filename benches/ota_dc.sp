* ota open-loop dc gain against ota_spm

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 0.5

* One bias unit for every OTA here, as G3 has, scaled PTAT
bib1 ib1 0 i = 0.188n*(temper+273.15)/300.15
bib2 ib2 0 i = 0.188n*(temper+273.15)/300.15
bload1 ibl1 0 i = 0.188n*(temper+273.15)/300.15
bload2 ibl2 0 i = 0.188n*(temper+273.15)/300.15

* ota under test, its inn servoed to hold out at vcm
vinp1 inp1 0 0.5
vref1 ref1 0 0.5
eservo1 inn1 ref1 out1 cm 1
xota vdd 0 inp1 inn1 out1 ib1 ota
cint1 out1 0 10p
xload1 vdd 0 out1 cm outl1 ibl1 ota
vloadout1 outl1 0 0.5

* ota_spm, loaded the same way
vinp2 inp2 0 0.5
vref2 ref2 0 0.5
eservo2 inn2 ref2 out2 cm 1
xspm vdd 0 inp2 inn2 out2 ib2 ota_spm
cint2 out2 0 10p
xload2 vdd 0 out2 cm outl2 ibl2 ota
vloadout2 outl2 0 0.5

.control
set num_threads=1

* Settle each follower, then freeze its inn and open the loop
op
let hold1 = v(inn1)
let hold2 = v(inn2)
alter vref1 dc = hold1
alter vref2 dc = hold2
alter eservo1 gain = 0
alter eservo2 gain = 0
op
let drift = abs(v(out1) - 0.5) + abs(v(out2) - 0.5)
set drift = "$&drift"

* Take the dc gain of each from its frozen operating point
tf v(out1) vinp1
let gain = db(transfer_function)
set gain = "$&gain"
tf v(out2) vinp2
let gain_spm = db(transfer_function)
let advantage = $gain - gain_spm

* Print only when both outputs stayed near vcm
if $drift < 0.05
  echo "gain_db = $gain"
  echo "gain_spm_db = $&gain_spm"
  echo "gain_advantage_db = $&advantage"
end
.endc
.end
