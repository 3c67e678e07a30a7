* loop around the drawn amplifier, through an included level
.include top.sp
vdd vdd 0 0.9
xdut vdd 0 in out top
