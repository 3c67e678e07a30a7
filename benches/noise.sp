* filter input-referred noise
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 dc 0.5 ac 1

* The default sparse solver is kept because KLU breaks .noise.
.control
set num_threads=1
noise v(out) vsrc dec 40 0.2 2k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
