* bias attenuator
.subckt bias vdd vss iref ib1 ib2 ib3 ib4 ibuf ipre

* Every NMOS here is an nfet_01v8 with l=5 and at least 20 um of total width, with fingers near
* 10 um. The kit scales each device's corner threshold shift with 1/w and 1/l, so a 2 um sink
* against a 36 um one moved the G1 units by 8 % between fs and sf. At these widths that is 0.5 %.

* Take iref into a two-high diode
xrefa iref iref refm vss sky130_fd_pr__nfet_01v8 w=62 l=5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ 20 um over the unit in nA, 640 um2 with xrefb
xrefb refm iref vss vss sky130_fd_pr__nfet_01v8 w=62 l=5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ same as xrefa

* Sink the G3 bias, one unit, two-high like the diode
xib3a ib3 iref ib3m vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ the narrowest sink, 200 um2 with xib3b for the unit's match
xib3b ib3m iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as xib3a

* Sink the G1 and G2 biases, 18 units
* Single devices pass 1.84 times a two-high stack of their width, and slightly less as the die
* heats, which lifts Q at 70 C where the lag of G3 falls.
xib1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=195 l=5 nf=19 ad=29.76 as=29.76 pd=211.02 ps=211.02 $ 18 x 20 / 1.84 um
xib2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=195 l=5 nf=19 ad=29.76 as=29.76 pd=211.02 ps=211.02 $ matches xib1

* Sink the G4 bias, 8.5 units
xib4 ib4 iref vss vss sky130_fd_pr__nfet_01v8 w=92.4 l=5 nf=9 ad=14.89 as=14.89 pd=105.58 ps=105.58 $ the half unit sets Q

* Sink the precharge timer, half a unit
xprea ipre iref prem vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the G3 stack
xpreb prem iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xprea

* Feed the PMOS mirror, 5 units
xfeed pgate iref vss vss sky130_fd_pr__nfet_01v8 w=54.3 l=5 nf=5 ad=9.45 as=9.45 pd=66.94 ps=66.94 $ 5 x 20 / 1.84 um

* Source ibuf through a PMOS mirror, 1 to 4
* The lvt device is used because a standard PMOS needs more gate drive than the 0.855 V supply leaves.
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, as it sets most of the buffer offset
xpout ibuf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 diode fingers

.ends bias
