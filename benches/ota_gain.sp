* ota open-loop dc gain
.include common/bias_unit.sp

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 0.5

* one bias unit each, as G3 has, scaled PTAT
bib ib 0 i = unit_amps*(temper+273.15)/unit_kelvin
bload ibl 0 i = unit_amps*(temper+273.15)/unit_kelvin

* ota under test, its inn servoed to hold out at vcm
vinp inp 0 0.5
vref ref 0 0.5
eservo inn ref out cm 1
xota vdd 0 inp inn out ib ota
cint out 0 10p

* next stage input and integrator
xload vdd 0 out cm outl ibl ota
vloadout outl 0 0.5

.control
set num_threads=1

* Settle the follower, then freeze inn and open the loop
op
let hold = v(inn)
alter vref dc = hold
alter eservo gain = 0
op
let drift = abs(v(out) - 0.5)
set drift = "$&drift"

* Take the dc gain from the frozen operating point
tf v(out) vinp
let gain = db(transfer_function)

* Print only when the output stayed near vcm
if $drift < 0.05
  echo "gain_db = $&gain"
end
.endc
.end
