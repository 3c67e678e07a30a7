* integrator precharge
.subckt precharge vdd vss vcm v1 v2 ipre

* Replicate the fold node of the one-unit G3
* The half-unit timer current from the bias pulls this node down from vdd until the diode, a long
* lvt device like the fold stack, carries it all. xload makes it settle a little after the G3 fold,
* which is the last OTA node to settle, and its travel grows at slow and cold just as the fold's does.
* Resize xload whenever G3's bias or fold mirror changes, and rerun the four start-up testbenches.
xreplica ipre ipre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrower than the fold, so it settles late rather than early
xload ipre vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF, scaled with the fold's gate area

* Copy the replica current into a 2:1 sink
xcopy sinkgate ipre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkdiode sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink wait sinkgate sinkfoot vss sky130_fd_pr__nfet_01v8 w=2 l=10 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* Stop the timer until vcm is up
* A hold before vcm arrives holds the integrators at the wrong level, so vcm itself opens the sink. The device has a
* standard threshold because an lvt one of W/L 4 leaks about 24 pA at ff 70 C, which ran the timer
* out 9 ms after the supply with vcm absent. Below the sink, an off gate leaks only until the foot
* node rises and throttles the sink.
xvcmgate sinkfoot vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 pA off at ff 70 C, 8 nA at vcm = 0.5 V, ss 0 C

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
