* Resistor noise through a 159 Hz RC low-pass at 27 C
vsrc src 0 dc 0.5 ac 1
r1 src out 100k
c1 out 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 20 0.1 1k
setplot noise1
wrdata noise_rc.txt inoise_spectrum onoise_spectrum
.endc
.end
