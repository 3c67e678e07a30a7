* bias unit with unequal values
.param unit_amps = 2.5n
.param unit_kelvin = 310
