* release level shifter to vddd
.subckt okshift vdd vss vddd release ok

* Invert the release on vdd
xinvp releaseb release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn releaseb release vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Latch the release on vddd
* The pull-downs are lvt and wide, so a 0.855 V gate beats the long PMOS loads at 1.95 V.
xsetn levelb release vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearn level releaseb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb levelb level vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload level levelb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clear the latch while vdd is absent
* With vdd gone both pull-downs are off and the latch would keep a high ok, so a sensor on vddd
* pulls it low. Its two long PMOS pass only leakage while vdd is up, because their gates sit on vdd.
xsensep1 sensem vdd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensep2 absent vdd sensem vddd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensen absent vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard threshold, off in a 0.3 V dip
xreset level absent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the pin
xbuf1p levelo level vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf1n levelo level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2p ok levelo vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf2n ok levelo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends okshift
