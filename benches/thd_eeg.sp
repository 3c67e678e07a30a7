* filter thd at 200 mVpp, 8 Hz
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 dc 0.5 sin(0.5 0.1 8)

* settle 50 ms, then four periods of 8 Hz
.control
set num_threads=1
save out
tran 100u 550m 0 100u
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out)
.endc
.end
