* RC restart record with a hold flag
vdrive drive 0 dc 0.45 pwl(0 0.35 10m 0.35 10.001m 0.45 30m 0.45 30.001m 0.40 35m 0.40 35.001m 0.45)
r1 drive out 10k
c1 out 0 200n

* V1 and V2 errors, larger outside the hold than inside it
va a 0 pwl(0 0.03 11m 0.03 12m 0 15m 0.003 18m 0 21m 0 25m 0.03)
vb b 0 pwl(0 -0.04 11m -0.04 12m 0 17m -0.005 19.9m 0 21m 0 25m -0.04)
vh h 0 pwl(0 0 12.001m 0 12.002m 1 20m 1 20.001m 0)

.control
set num_threads=1
op
echo "vfinal = $&v(out)" > final_restart.txt
tran 20u 60m
echo "supply = 10e-3 30e-3" > events_restart.txt
echo "iref = 35e-3 60e-3" >> events_restart.txt
let dv1 = v(a)
let dv2 = v(b)
let held = v(h) gt 0.5
set wr_singlescale
set wr_vecnames
wrdata tran_restart.txt v(out) dv1 dv2 held
.endc
.end
