* filter thd at the corner, 200 mVpp
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 dc 0.5 sin(0.5 0.1 100)

* settle 50 ms, then four periods of 100 Hz
.control
set num_threads=1
save out xdut.v1
tran 20u 90m 0 20u
meas tran v1_max max v(xdut.v1) from=50m to=90m
meas tran v1_min min v(xdut.v1) from=50m to=90m
let v1_mvpp = (v1_max - v1_min)*1000
echo "v1_mvpp = $&v1_mvpp"
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out)
.endc
.end
