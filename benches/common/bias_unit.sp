* bias unit
* One unit sunk from an OTA's ib pin at 27 C, proportional to absolute temperature.
.param unit_amps = 0.3321n
.param unit_kelvin = 300.15
