* off-switch leakage of the band switches
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
.include common/bias_unit.sp
.include common/band_units.sp
vsrc src 0 0.5

* Copy the band switches at their own node voltages, gates at vss, currents sensed
* Every band switch is an nfet_01v8 of W/L 1/4, or 1/8 for the sinks, with its source or drain on
* vss or the switched node.
vsegd segd 0 0
vsegs segs 0 0
xsegcopy segd 0 segs 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vg3d g3d 0 0
xg3copy g3d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vboostd boostd 0 0
xboostcopy boostd 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtrimd trimd 0 0
xtrimcopy trimd 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the reference and G3's current at the run's temperature
biref irefa 0 v = 1n*(temper+273.15)/300.15
riref irefa 0 1meg
bg3 g3a 0 v = low_units*unit_amps*(temper+273.15)/unit_kelvin
rg3 g3a 0 1meg
bg4 g4a 0 v = 8*eeg_ratio*unit_amps*(temper+273.15)/unit_kelvin
rg4 g4a 0 1meg

.control
set num_threads=1

* Read the switched nodes in the filter
op
let segd = v(iref)
let segs = v(xdut.xbias.sega1)
let g3d = v(xdut.xbias.emg3m)
let trimd = v(xdut.xbias.ib4ts)
let boostd = v(xdut.xbias.eeg3s)
let iref_a = v(irefa)
let g3_a = v(g3a)
let g4_a = v(g4a)
let eeg_on = v(xdut.xbias.eegon) gt 0.5*v(vdd)
let emg_on = v(xdut.emgon) gt 0.5*v(vdd)
set segd = "$&segd"
set segs = "$&segs"
set g3d = "$&g3d"
set trimd = "$&trimd"
set boostd = "$&boostd"
set iref_a = "$&iref_a"
set g3_a = "$&g3_a"
set g4_a = "$&g4_a"
set eeg_on = "$&eeg_on"
set emg_on = "$&emg_on"

* Take each off switch's current over what it guards
alter vsegd dc = $segd
alter vsegs dc = $segs
alter vg3d dc = $g3d
alter vtrimd dc = $trimd
alter vboostd dc = $boostd
op
let segment_pct = 100*abs(i(vsegd))/$iref_a
let g3_pct = 100*abs(i(vg3d))/$g3_a
let trim_pct = 100*abs(i(vtrimd))/$g4_a
let boost_pct = 100*abs(i(vboostd))/$g3_a

* Count only the switches that are off in this band
let worst = 0
if $eeg_on < 0.5
  let worst = max(segment_pct, boost_pct)
  echo "segment_pct = $&segment_pct"
  echo "boost_pct = $&boost_pct"
else
  let worst = trim_pct
  echo "trim_pct = $&trim_pct"
end
if $emg_on < 0.5
  let worst = max(worst, g3_pct)
  echo "g3_pct = $&g3_pct"
end
echo "leak_pct = $&worst"
.endc
.end
