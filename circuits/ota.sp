* bulk-driven OTA
.subckt ota vdd vss inp inn out ib

* bias input, ib mirrored about 21 times to the tail
xbias1 bias_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.21 as=0.58 pd=2.21 ps=4.58 $ two in series, lvt for headroom as a diode
xbias2 ib ib bias_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.21 pd=4.58 ps=2.21 $ same as xbias1
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 12 fingers against the series diode sets Gm per unit

* input a, everything on well inp
xdegena1 degena_1 vss tail inp sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ pair W/L over degeneration W/L near 4 sets V_L
xdegena2 sa vss degena_1 inp sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ same as xdegena1
xpaira da vss sa inp sky130_fd_pr__pfet_01v8_lvt w=42.5 l=7 nf=5 ad=7.395 as=7.395 pd=52.74 ps=52.74 $ about 300 um2 for offset, W kept low for the 70 C well current

* input b, everything on well inn
xdegenb1 degenb_1 vss tail inn sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ matches xdegena1
xdegenb2 sb vss degenb_1 inn sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ matches xdegena2
xpairb db vss sb inn sky130_fd_pr__pfet_01v8_lvt w=42.5 l=7 nf=5 ad=7.395 as=7.395 pd=52.74 ps=52.74 $ matches xpaira

* Only the upper device of each self-cascode sits in its mirror's own p-well, tied to the mirror gate.
* With the lower devices in that well too the gain fell below the plain mirror at ff_hot.
* The p-well to deep n-well junction is left out, because the kit's pw2dn model gives false
* operating points at these currents. Its leakage is about 0.3 % of the mirror input at 70 C.

* mirror a, 2 parallel in, 4 series out, to out
xmira_inup da da xa da sky130_fd_pr__nfet_01v8_lvt w=512 l=1 nf=64 ad=76.56 as=74.24 pd=547.14 ps=530.56 $ S 1.3 times the input device before its forward body bias
xmira_in xa da vss vss sky130_fd_pr__nfet_01v8_lvt w=768 l=2 nf=96 ad=111.36 as=113.68 pd=795.84 ps=812.42 $ 1536 um2 for offset
xmira_out1 mira_1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ half the input width, four in series, so N = 8
xmira_out2 mira_2 da mira_1 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ same as xmira_out1
xmira_out3 mira_3 da mira_2 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ same as xmira_out1
xmira_out4 ya da mira_3 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ same as xmira_out1
xmira_outup out da ya da sky130_fd_pr__nfet_01v8_lvt w=512 l=1 nf=64 ad=76.56 as=74.24 pd=547.14 ps=530.56 $ matches xmira_inup

* mirror b, 2 parallel in, 4 series out, into the fold
xmirb_inup db db xb db sky130_fd_pr__nfet_01v8_lvt w=512 l=1 nf=64 ad=76.56 as=74.24 pd=547.14 ps=530.56 $ matches xmira_inup
xmirb_in xb db vss vss sky130_fd_pr__nfet_01v8_lvt w=768 l=2 nf=96 ad=111.36 as=113.68 pd=795.84 ps=812.42 $ matches xmira_in
xmirb_out1 mirb_1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ matches xmira_out1
xmirb_out2 mirb_2 db mirb_1 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ matches xmira_out1
xmirb_out3 mirb_3 db mirb_2 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ matches xmira_out1
xmirb_out4 yb db mirb_3 vss sky130_fd_pr__nfet_01v8_lvt w=384 l=2 nf=48 ad=55.68 as=58.0 pd=397.92 ps=414.5 $ matches xmira_out1
xmirb_outup fold db yb db sky130_fd_pr__nfet_01v8_lvt w=512 l=1 nf=64 ad=76.56 as=74.24 pd=547.14 ps=530.56 $ matches xmira_inup

* The fold mirror sets most of the offset and, in the one-unit G3, the lag that raises the
* filter's Q. About 1,000 um2 a side balances the two, with G4's units taking up the lag.
xfoldin1 foldin_1 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=1 ad=1.26 as=3.48 pd=12.21 ps=24.58 $ three in series for a long, quiet device
xfoldin2 foldin_2 fold foldin_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=1 ad=1.26 as=1.26 pd=12.21 ps=12.21 $ same as xfoldin1
xfoldin3 fx fold foldin_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=1 ad=1.26 as=1.26 pd=12.21 ps=12.21 $ same as xfoldin1
xfoldin_up fold fold fx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=1.68 pd=16.58 ps=16.42 $ self-cascode top, S 30 times the stack
xfoldout1 foldout_1 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=1 ad=1.26 as=3.48 pd=12.21 ps=24.58 $ matches xfoldin1, 1:1
xfoldout2 foldout_2 fold foldout_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=1 ad=1.26 as=1.26 pd=12.21 ps=12.21 $ matches xfoldin1
xfoldout3 fy fold foldout_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 nf=1 ad=1.26 as=1.26 pd=12.21 ps=12.21 $ matches xfoldin1
xfoldout_up out fold fy vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=1.68 pd=16.58 ps=16.42 $ matches xfoldin_up

.ends ota
