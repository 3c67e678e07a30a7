* well junction leakage at 70 C

* The combined models that the testbenches load carry neither diode, so the kit's ngspice
* corner files are read here directly.
.option scale=1e-6
.param mc_mm_switch=0 mc_pr_switch=0
.include /opt/pdk/sky130A/libs.tech/ngspice/corners/tt/nonfet.spice
.include /opt/pdk/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor.model.spice
.include /opt/pdk/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice
.temp 70

* input n-well at vcm over the substrate
vwell well 0 0.5
dwellarea 0 well sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=1000 pj=0
dwelledge 0 well sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=0 pj=100

* mirror p-well near 50 mV under deep n-well at the highest supply
vpwell pwell 0 0.05
vdeep deep 0 0.945
dpwellarea pwell deep sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1000 pj=0
dpwelledge pwell deep sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=0 pj=100

.control
set num_threads=1
op
let nwell_area_pa = -@dwellarea[id]*1e12
let nwell_edge_pa = -@dwelledge[id]*1e12
let pwell_area_pa = -@dpwellarea[id]*1e12
let pwell_edge_pa = -@dpwelledge[id]*1e12
echo "n-well to substrate, per 1000 um2: $&nwell_area_pa pA, per 100 um of edge: $&nwell_edge_pa pA"
echo "p-well to deep n-well, per 1000 um2: $&pwell_area_pa pA, per 100 um of edge: $&pwell_edge_pa pA"
.endc
.end
