* Second-order RLC low-pass, Butterworth and Q = 2, at 100 Hz
vsrc src 0 dc 0.5 ac 1
rb src mb 2250.79
lb mb mc 2.533029591
cb mc 0 1u
eb outb 0 mc 0 1
rq src mq 795.775
lq mq mr 2.533029591
cq mr 0 1u
eq outq 0 mr 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 0.5 10k
wrdata ac_butterworth.txt v(outb)
wrdata ac_peaked.txt v(outq)
.endc
.end
