* filter ac response
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 dc 0.5 ac 1

.control
set num_threads=1
save out
ac dec 40 0.5 10k
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(out)
.endc
.end
