* filter thd at 200 mVpp
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 dc 0.5 sin(0.5 0.1 20)

* settle 50 ms, then four periods of 20 Hz
.control
set num_threads=1
save out
tran 50u 250m 0 50u
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out)
.endc
.end
