* ota input bulk current at vcm - 100 mV
.include common/bias_unit.sp
.include common/band_units.sp

* supply and the PTAT bias of the band's lowest position, G3
vdd vdd 0 {vdd}
bib ib 0 i = low_units*unit_amps*(temper+273.15)/unit_kelvin

* inp 100 mV below vcm, its current sensed
vinp inpsrc 0 0.4
vsense inpsrc inp 0
vinn inn 0 0.5

* output held at vcm, its current sensed
vhold hold 0 0.5
vout hold out 0
xdut vdd 0 inp inn out ib ota

.control
set num_threads=1
op
let bulk = abs(i(vsense))
let output = abs(i(vout))
let pct = 100*bulk/output
echo "input_bulk_pct = $&pct"
.endc
.end
