* bias attenuator
.subckt bias vdd vss iref ib1 ib2 ib3 ib4 ibuf ipre

* Take iref into a 6-finger diode
* Each unit is two series steps of two 1 um fingers against these six 0.9 um ones. That gives
* 0.2055 nA from 1 nA, because two devices in series pass 1/1.78 of the current of one, not 1/2.
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=20 nf=5 ad=0.8178 as=0.8178 pd=7.38 ps=7.38 $ 0.94 um fingers trim the unit

* Sink the G1 bias, 18 units
xib1a ib1 iref ib1m vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=36 ad=5.22 as=5.51 pd=46.44 ps=49.02 $ 2 fingers a unit
xib1b ib1m iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=36 ad=5.22 as=5.51 pd=46.44 ps=49.02 $ 2 fingers a unit

* Sink the G2 bias, 18 units
xib2a ib2 iref ib2m vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=36 ad=5.22 as=5.51 pd=46.44 ps=49.02 $ 2 fingers a unit
xib2b ib2m iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=36 ad=5.22 as=5.51 pd=46.44 ps=49.02 $ 2 fingers a unit

* Sink the G3 bias, one unit
xib3a ib3 iref ib3m vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 fingers a unit
xib3b ib3m iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 fingers a unit

* Sink the G4 bias, 8.5 units
xib4a ib4 iref ib4m vss sky130_fd_pr__nfet_01v8 w=17 l=20 nf=17 ad=2.61 as=2.61 pd=23.22 ps=23.22 $ 2 fingers a unit, the half unit trims Q
xib4b ib4m iref vss vss sky130_fd_pr__nfet_01v8 w=17 l=20 nf=17 ad=2.61 as=2.61 pd=23.22 ps=23.22 $ 2 fingers a unit

* Sink the precharge timer, half a unit
xprea ipre iref prem vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, half a unit
xpreb prem iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, half a unit

* Feed the PMOS mirror, 5 units
xfeeda pgate iref feedm vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ 2 fingers a unit
xfeedb feedm iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ 2 fingers a unit

* Source ibuf through a PMOS mirror, 1 to 4
* The lvt device is used because a standard PMOS needs more gate drive than the 0.855 V supply leaves.
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, as it sets most of the buffer offset
xpout ibuf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 diode fingers

.ends bias
