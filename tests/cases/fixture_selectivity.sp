* Two tones through 100 kOhm into a 100 Hz RC
vsrc src 0 dc 0.5 sin(0.5 0.05 20)
bhigh tone src v = 0.05*sin(2*pi*1000*time)
r1 tone out 100k
c1 out 0 15.915n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20u 60m 0 20u
wrdata tran_selectivity.txt v(tone) v(out)
.endc
.end
