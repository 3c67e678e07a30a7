* integrating capacitor switch
.subckt capswitch vdd vss node plate vcm emgon emgoff

* Connect the plate outside EMG
* A transmission gate, because an NMOS alone loses its drive as the node swings up towards
* vdd - vcm, and the capacitor current through a high resistance would distort V1 and V2.
xpassn node emgoff plate vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=41.45 ps=51.81 $ conducts below vcm
xpassp node emgon plate vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=41.45 ps=51.81 $ conducts above vcm

* Hold the plate at vcm in EMG
* The open gate then sees only the signal, so it leaks almost nothing, and reconnection
* moves the node only by the signal on it.
xhold plate emgon vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a dc level only
.ends capswitch
