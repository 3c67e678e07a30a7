* bias sink drain-source voltage in the filter
.include ../circuits/lpf.sp
.include common/fixture.sp
.include common/band.sp
vsrc src 0 0.5

* thermal voltage of the run
bthermal thermal 0 v = 8.617333e-5*(temper+273.15)

.control
set num_threads=1
op

* Take each sink from its drain, the OTA's ib pin, to its source
* A stack counts as one sink. A switched sink counts only in the bands in which it is on, so an
* off one is given a volt of spare.
let emg_on = v(xdut.emgon) gt 0.5*v(vdd)
let trim_on = v(xdut.xbias.eegoff) gt 0.5*v(vdd)
let eeg_on = v(xdut.xbias.eegon) gt 0.5*v(vdd)
let sink1 = v(xdut.ib1)
let sink2 = v(xdut.ib2)
let sink3 = v(xdut.ib3)
let sink4 = v(xdut.ib4)
let emg3 = v(xdut.ib3) - v(xdut.xbias.emg3m) + 1 - emg_on
let emg4 = v(xdut.ib4) - v(xdut.xbias.emg4m) + 1 - emg_on
let trim4 = v(xdut.ib4) - v(xdut.xbias.ib4ts) + 1 - trim_on
let emg1 = v(xdut.ib1) - v(xdut.xbias.emg1m) + 1 - emg_on
let emg2 = v(xdut.ib2) - v(xdut.xbias.emg2m) + 1 - emg_on
let trim1 = v(xdut.ib1) - v(xdut.xbias.ib1s) + 1 - trim_on
let trim2 = v(xdut.ib2) - v(xdut.xbias.ib2s) + 1 - trim_on
let eeg3 = v(xdut.ib3) - v(xdut.xbias.eeg3s) + 1 - eeg_on
let smallest = min(sink1, sink2)
let smallest = min(smallest, sink3)
let smallest = min(smallest, sink4)
let smallest = min(smallest, emg3)
let smallest = min(smallest, emg4)
let smallest = min(smallest, trim4)
let smallest = min(smallest, emg1)
let smallest = min(smallest, emg2)
let smallest = min(smallest, trim1)
let smallest = min(smallest, trim2)
let smallest = min(smallest, eeg3)

* Report the smallest V_DS and its margin over 4 U_T
let vds_mv = 1000*smallest
let margin_mv = 1000*(smallest - 4*v(thermal))
echo "vds_mv = $&vds_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
