* input pair drain-source voltage at the highest and lowest bias
.include common/bias_unit.sp
.include common/band_units.sp

* supply and PTAT bias of the band's highest and lowest positions
* In ECG these are G1 at 18 units and G3 at one, in EMG G4 and G3.
vdd vdd 0 {vdd}
bib1 ib1 0 i = high_units*unit_amps*(temper+273.15)/unit_kelvin
bib3 ib3 0 i = low_units*unit_amps*(temper+273.15)/unit_kelvin

* inputs about vcm, outputs held at vcm
vinp inp 0 0.5
vinn inn 0 0.5
vout1 out1 0 0.5
vout3 out3 0 0.5
xg1 vdd 0 inp inn out1 ib1 ota
xg3 vdd 0 inp inn out3 ib3 ota

* thermal voltage of the run
bthermal thermal 0 v = 8.617333e-5*(temper+273.15)

.control
set num_threads=1

* Sweep each input over vcm +-150 mV with the other at vcm
let smallest = 1
foreach side inp inn
  foreach level 0.35 0.5 0.65
    alter vinp dc = 0.5
    alter vinn dc = 0.5
    alter v$side dc = $level
    op
    let pairs = vecmin(v(xg1.sa) - v(xg1.da))
    let smallest = min(smallest, pairs)
    let pairs = vecmin(v(xg1.sb) - v(xg1.db))
    let smallest = min(smallest, pairs)
    let pairs = vecmin(v(xg3.sa) - v(xg3.da))
    let smallest = min(smallest, pairs)
    let pairs = vecmin(v(xg3.sb) - v(xg3.db))
    let smallest = min(smallest, pairs)
    let ut = v(thermal)
    set ut = "$&ut"
  end
end

* Report the smallest V_DS and its margin over 4 U_T
let vds_mv = 1000*smallest
let margin_mv = 1000*(smallest - 4*$ut)
echo "vds_mv = $&vds_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
