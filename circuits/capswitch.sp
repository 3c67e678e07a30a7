* integrating capacitor switch
.subckt capswitch vdd vss vddd node plate vcm eeg emg emgon emgoff

* Connect the plate outside EMG
* A transmission gate, because an NMOS alone loses its drive as the node swings up towards
* vdd - vcm, and the capacitor current through a high resistance would distort V1 and V2.
xpassn node emgoff plate vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=41.45 ps=51.81 $ conducts below vcm
xpassp node pgate plate vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=7.25 pd=41.45 ps=51.81 $ conducts above vcm

* Turn the PMOS off from vddd in EMG
* With its gate at vdd the open lvt PMOS leaked enough at fs 70 C to put 2.2 % THD on the EMG
* output. Without vddd the pins are low and the gate stays at vss, so ECG needs no logic supply.
xemgbp emgbh emg vddd vddd sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xemgbn emgbh emg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorp1 norm emgbh vddd vddd sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnorp2 pgate eeg norm vddd sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnorn1 pgate emgbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 pgate eeg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the plate at vcm in EMG
* The open gate then sees only the signal, so it leaks almost nothing, and reconnection
* moves the node only by the signal on it.
xhold plate emgon vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a dc level only
.ends capswitch
