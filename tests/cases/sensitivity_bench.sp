* sensitivity test filter ac response
.include sensitivity_filter.sp
vdd vdd 0 {vdd}
rsrc src vin 100k
xdut vdd 0 vin vcm iref out lpf
cload out 0 2p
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
