* integrator precharge
.subckt precharge vdd vss vcm iref v1 v2 ipre ib3 hold

* Replicate a node of the one-unit G3
* While held, G3 runs at five units (xkick below), so its ib node, tail, gate replica and fold
* settle a few milliseconds after iref does. The half-unit timer current pulls this replica diode
* down from vdd into xload, which sets the release after those G3 nodes at every corner.
* Resize xload whenever G3's bias, its kick or the fold mirror changes, and rerun the four
* start-up testbenches.
xreplica repl repl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrower than the fold, so it settles late rather than early
xload repl vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF

* Copy the replica current into a 2:1 sink
xcopy sinkgate repl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkdiode sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink wait sinkgate sinkfoot vss sky130_fd_pr__nfet_01v8 w=2 l=10 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* Stop the timer until vcm is up
* A hold before vcm arrives holds the integrators at the wrong level, so the timer's current
* passes a gate on vcm, and the replica starts its travel only once vcm is up. A second gate under
* the sink stops the copy's leakage at ff 70 C from running the timer out meanwhile. Both have a
* standard threshold because an lvt one of W/L 4 leaks about 24 pA at ff 70 C.
xvcmgate repl vcm ipre vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 pA off at ff 70 C, passes half a unit at vcm = 0.5 V, ss 0 C
xvcmfoot sinkfoot vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xvcmgate

* Arm the hold on every supply ramp
* The wait node is coupled to vdd, so it rises with the supply and stays up until the replica
* conducts. A supply loss drives it below vss, where the sink's drain junction clamps it, and the
* next ramp lifts it again. An iref loss alone does not arm it, because the bias gates hold their
* voltage for milliseconds and the integrators keep their state meanwhile.
xwait wait vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ about 0.5 pF

* Square up the release
xinv1p ready wait vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to limit the crossover current
xinv1n ready wait vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xinv1p
xinv2p held ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2n held ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3p hold held vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n hold held vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Speed up G3 while held
* The one-unit G3 charges about 2 pF of gate on its ib node and its stacks with 0.3 nA, which
* took 9 ms at ss 0 C. Four more units, from the bias line itself, flow until the release.
xkick ib3 iref kickm vss sky130_fd_pr__nfet_01v8 w=43.5 l=5 nf=4 ad=6.31 as=9.46 pd=44.08 ps=66.12 $ four units of the bias, 4 x 20 / 1.84 um
xkickon kickm close vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the switches
xinv4p close hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4n close hold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold both integrators at vcm
* The switches are NMOS with their gates at vdd while held. PMOS switches with the gate at vdd
* leaked enough at fs 70 C to put 4 % THD and 0.4 dB of loss on V1, because that corner shifts the
* lvt PMOS threshold by 155 mV, and the NMOS threshold moves only 27 mV. The body stays on vss,
* since a body on vcm forward-biases the drain when V1 swings below vcm.
xhold1 v1 close vcm vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=29 as=36.25 pd=207.25 ps=259.06 $ about 1 uS at ss 0 C, where vdd - vcm is near threshold with body effect
xhold2 v2 close vcm vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=29 as=36.25 pd=207.25 ps=259.06 $ same as xhold1
.ends precharge
