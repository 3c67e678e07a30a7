* Divider with an RC on a 1 ms supply ramp
vsup vdd 0 pwl(0 0 1m 0.9)
r1 vdd out 10k
r2 out 0 10k
c1 out 0 400n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20u 30m
wrdata tran_settle.txt v(out)
dc vsup 0.9 0.9 0.1
echo "vfinal = $&v(out)" > final_settle.txt
.endc
.end
