* lpf second-order Gm-C low-pass
.subckt lpf vdd vss vddd vin vcm iref eeg emg ok vout

* input and loop transconductors
xg1 vdd vss vin vcm v1 ib1 ota
xg2 vdd vss vcm v2 v1 ib2 ota

* second integrator drive
xg3 vdd vss v1 vcm v2 ib3 ota

* Damping sits on V1 rather than V2. Its noise then refers to the input flat,
* which keeps the 0.5 to 250 Hz input noise under the limit.
xg4 vdd vss vcm v1 v1 ib4 ota

* integrators, 10 pF each (2 fF/um2, 0.15 um edge growth in the kit model)
* C1 is switched whole and C2 in part, 3.6 pF fixed and 6.4 pF switched, so EMG leaves V1 with its
* well and junction capacitance alone. The small C1 lowers Q, so G4 reaches the fivefold corner
* at fewer units than its sink can carry.
xc1s plate1 vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xs1 vdd vss vddd v1 plate1 vcm eeg emg emgon emgoff capswitch
xc2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=25.306
xc2s plate2 vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=45.104
xs2 vdd vss vddd v2 plate2 vcm eeg emg emgon emgoff capswitch

* wire estimate for the two long integrator nets
cw1 v1 vss 20f
cw2 v2 vss 20f
cwout vout vss 10f

* bias units 18:18:1:8.5, buffer current, precharge timer and band decode
xbias vdd vss iref eeg emg ib1 ib2 ib3 ib4 ibuf ipre emgon emgoff bias

* hold the integrators at vcm until G3 is ready, and report the release on vddd
xpre vdd vss vcm iref v1 v2 ipre ib3 release precharge
xok vdd vss vddd release ok okshift

* ADC driver
xbuf vdd vss v2 vout ibuf buffer
.ends lpf
