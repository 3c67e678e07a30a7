* filter fixture
vdd vdd 0 {vdd}

* PTAT reference, 1 nA at 27 C, drawn from the supply
bref vdd iref i = 1n*(temper+273.15)/300.15

* common mode through the reference's own 100 kOhm
vcmsrc vcmref 0 0.5
rcm vcmref vcm 100k

* source impedance and ADC load
rsrc src vin 100k
xdut vdd 0 vddd vin vcm iref eeg emg ok out lpf
cload out 0 2p
