* filter idle power
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 0.5

* Take the current from a transient, because a failed operating point would pass silently.
.control
set num_threads=1
save vdd vdd#branch vddd vddd#branch
tran 100u 40m 0 100u
meas tran supply_a avg i(vdd) from=20m to=40m
meas tran supply_v avg v(vdd) from=20m to=40m
meas tran logic_a avg i(vddd) from=20m to=40m
meas tran logic_v avg v(vddd) from=20m to=40m

* Add the level shifter's draw from vddd
let logic_uw = -logic_a*logic_v*1e6
let power_uw = -supply_a*supply_v*1e6 + logic_uw
echo "logic_uw = $&logic_uw"
echo "power_uw = $&power_uw"
.endc
.end
