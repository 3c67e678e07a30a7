* filter ports
.subckt lpf vdd vss vin vcm iref vout
r1 vin vout 1k
.ends lpf
