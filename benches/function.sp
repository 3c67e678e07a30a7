* filter two-tone selectivity
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp

* 20 Hz and 1 kHz, 100 mVpp each
vlow mid 0 sin(0.5 0.05 20)
vhigh src mid sin(0 0.05 1k)

* settle 50 ms, then one period of 20 Hz
.control
set num_threads=1
save src out
tran 20u 100m 0 20u
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(src) v(out)
.endc
.end
