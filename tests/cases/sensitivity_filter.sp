* sensitivity test filter, a damped LC ladder at 100 Hz and a follower
.subckt lpf vdd vss vin vcm iref vout
rser vin a 100k
xdamp a b vss damper
lser b mid 253.3
cint mid vss 10n
xfol vdd vss mid vout follower
rcm vcm vss 1meg
riref iref vss 1meg
.ends lpf
