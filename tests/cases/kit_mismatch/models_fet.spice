* MOS subcircuits for the sensitivity tests, written in the form of the kit's models_fet.spice

* mismatch inside a parameter that delvto scales by the size
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom)
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8

* mismatch added to delvto unscaled
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc)*(0.005*8/l+0.995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt

* a constant that the global file does not set
.subckt  test_fet_missing_constant  d g s b  mult=1
.param  l = 1 w = 1
Mtest d g s b nshort_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_fet_absent*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends test_fet_missing_constant

* a delvto without a mismatch draw
.subckt  test_fet_no_draw  d g s b  mult=1
.param  l = 1 w = 1
Mtest d g s b nshort_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_fet/sqrt(l*w*mult)}
.ends test_fet_no_draw

* no delvto at all
.subckt  test_fet_no_delvto  d g s b  mult=1
.param  l = 1 w = 1
Mtest d g s b nshort_model l = {l} w = {w}
.ends test_fet_no_delvto

* a draw that enters squared
.subckt  test_fet_squared  d g s b  mult=1
.param  l = 1 w = 1
Mtest d g s b nshort_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_fet*MC_MM_SWITCH*(1+AGAUSS(0,1.0,1))*(1+AGAUSS(0,1.0,1))/sqrt(l*w*mult)}
.ends test_fet_squared
