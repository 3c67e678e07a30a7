* Tone with known second and third harmonics
bsig out 0 v = 0.5 + 0.1*sin(2*pi*20*time) + 0.002*sin(2*pi*40*time) + 0.001*cos(2*pi*60*time)
* step the solver unevenly
vpulse p 0 pulse(0 1 1m 1u 1u 3m 7m)
rp p q 1k
cp q 0 1u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100u 210m 0 100u
wrdata tran_thd.txt v(out)
.endc
.end
