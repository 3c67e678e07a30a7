* filter ports
.subckt lpf vdd vss vddd vin vcm iref eeg emg ok vout
r1 vin vout 1k
.ends lpf
