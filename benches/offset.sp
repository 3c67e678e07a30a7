* filter output level
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 0.5

.control
set num_threads=1
op
let vout_mv = v(out)*1000
echo "vout_mv = $&vout_mv"
.endc
.end
