* filter idle power
.include ../circuits/lpf.sp
.include common/fixture.sp
vsrc src 0 0.5

* Take the current from a transient, because a failed operating point would pass silently.
.control
set num_threads=1
save vdd vdd#branch
tran 100u 40m 0 100u
meas tran supply_a avg i(vdd) from=20m to=40m
meas tran supply_v avg v(vdd) from=20m to=40m
let power_uw = -supply_a*supply_v*1e6
echo "power_uw = $&power_uw"
.endc
.end
