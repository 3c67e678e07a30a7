* release level shifter to vddd
.subckt okshift vdd vss vddd release ok

* Invert the release on vdd
xinvp releaseb release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate, so minimum width
xinvn releaseb release vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xinvp

* Latch the release on vddd
* The pull-downs are lvt and wide, so a 0.855 V gate beats the long PMOS loads at 1.95 V.
xsetn levelb release setfoot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets ok once the hold has ended
xsetq setfoot settled vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ blocks the set until vdd has settled
xclearn level releaseb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears ok while the hold is on
xloadb levelb level vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so a pull-down always wins
xload level levelb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xloadb

* Clear the latch while vdd is absent
* With vdd gone both pull-downs are off and the latch would keep a high ok, so a sensor on vddd
* clears it. The four high-threshold PMOS see vddd - vdd on their gates, which keeps their draw
* near 0.2 nA at tt while vdd is up. Standard-threshold PMOS of this size drew 1.6 nA.
xsense1 sense1 vdd vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ hvt and long for the static draw, 0.55 um wide because 0.42 um falls in a bin that fails its model check at ss
xsense2 sense2 vdd sense1 vddd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as xsense1
xsense3 sense3 vdd sense2 vddd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as xsense1
xsense4 absent vdd sense3 vddd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as xsense1
xsensen absent vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard threshold, off in a 0.3 V dip and far stronger than the stack when vdd is up
xreset level absent vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xload while vdd is absent

* Hold off the set until vdd has settled
* On a return from a dip the release follows vdd up until the precharge re-arms, which came as
* late as 0.83 V of 0.855 V at fs 0 C. The set therefore waits for settled, which charges from
* vdd through a PMOS stack that conducts only near full supply, 0.1 ms after the ramp at ff 70 C
* and 2 ms at ss 0 C. The sensor empties it whenever vdd is absent.
xsettle1 settle1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate on vss, so its current grows steeply with vdd
xsettle2 settle2 vss settle1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsettle1
xsettle3 settle3 vss settle2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsettle1
xsettle4 settle4 vss settle3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsettle1
xsettle5 settled vss settle4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsettle1
xsettlecap settled vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xempty settled absent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties settled within microseconds of a glitch

* Drive the pin
xbuf1p levelo level vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbuf1n levelo level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, it drives one inverter
xbuf2p ok levelo vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as xbuf1p, into a logic input
xbuf2n ok levelo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xbuf1n
.ends okshift
