* bulk-driven OTA
.subckt ota vdd vss inp inn out ib

* Take ib into a long diode
* Every device of the diode and the tail is the same w=4 l=20 unit, because the kit shifts a
* narrow device's threshold more at the skew corners, so unequal widths put the tail ratio off
* by 7 % at fs and sf. Twelve in series keep the diode saturated where the lvt PMOS is fast and hot.
xbias1 bias_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=1.16 pd=4.21 ps=8.58 $ 960 um2 with the eleven below, for the tail's match
xbias2 bias_2 ib bias_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias3 bias_3 ib bias_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias4 bias_4 ib bias_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias5 bias_5 ib bias_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias6 bias_6 ib bias_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias7 bias_7 ib bias_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias8 bias_8 ib bias_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias9 bias_9 ib bias_8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias10 bias_10 ib bias_9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias11 bias_11 ib bias_10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xbias1
xbias12 ib ib bias_11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=0.42 pd=8.58 ps=4.21 $ same as xbias1

* Copy it into the tail, four stacks of three
xtaila1 taila_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=1.16 pd=4.21 ps=8.58 $ the diode's unit, about 14.8 times its current in all
xtaila2 taila_2 ib taila_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xtaila1
xtaila3 tail ib taila_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=0.42 pd=8.58 ps=4.21 $ same as xtaila1
xtailb1 tailb_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=1.16 pd=4.21 ps=8.58 $ same as xtaila1
xtailb2 tailb_2 ib tailb_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xtaila1
xtailb3 tail ib tailb_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=0.42 pd=8.58 ps=4.21 $ same as xtaila1
xtailc1 tailc_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=1.16 pd=4.21 ps=8.58 $ same as xtaila1
xtailc2 tailc_2 ib tailc_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xtaila1
xtailc3 tail ib tailc_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=0.42 pd=8.58 ps=4.21 $ same as xtaila1
xtaild1 taild_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=1.16 pd=4.21 ps=8.58 $ same as xtaila1
xtaild2 taild_2 ib taild_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=0.42 as=0.42 pd=4.21 ps=4.21 $ same as xtaila1
xtaild3 tail ib taild_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=0.42 pd=8.58 ps=4.21 $ same as xtaila1

* Set the pair's gate from a replica
* With the gates at vss the pair's source follows the PMOS threshold, which moves 0.3 V between
* fs and sf, while its drain sits on the NMOS mirror diode. xrn copies that diode at a higher
* density, and xrp, at the pair's density, hangs the gate one pair V_SG below it, so the pair
* keeps about 5 U_T across it at every corner. Where the PMOS is slow the gate bottoms out at vss.
xrtop rx ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about one diode current; its corner spread moves rx only by log
xrn rx rx vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1/4 sets the pair's V_SD margin
xrs pg rx vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xrn, so the gate branch takes half of xrtop
xrp rx pg pg rx sky130_fd_pr__pfet_01v8_lvt w=4 l=7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near the pair's W/L per current, in a well of its own at rx

* input a, everything on well inp
xdegena1 degena_1 pg tail inp sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ pair W/L over degeneration W/L near 4 sets V_L
xdegena2 sa pg degena_1 inp sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ same as xdegena1
xpaira da pg sa inp sky130_fd_pr__pfet_01v8_lvt w=42.5 l=7 nf=5 ad=7.395 as=7.395 pd=52.74 ps=52.74 $ about 300 um2 for offset, W kept low for the 70 C well current

* input b, everything on well inn
xdegenb1 degenb_1 pg tail inn sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ matches xdegena1
xdegenb2 sb pg degenb_1 inn sky130_fd_pr__pfet_01v8_lvt w=35 l=11 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ matches xdegena2
xpairb db pg sb inn sky130_fd_pr__pfet_01v8_lvt w=42.5 l=7 nf=5 ad=7.395 as=7.395 pd=52.74 ps=52.74 $ matches xpaira

* Only the upper device of each self-cascode sits in its mirror's own p-well, tied to the mirror gate.
* With the lower devices in that well too the gain fell below the plain mirror at ff_hot.
* The p-well to deep n-well junction is left out, because the kit's pw2dn model gives false
* operating points at these currents. Its leakage is about 0.3 % of the mirror input at 70 C.

* mirror a, 2 parallel in, 4 series out, to out
xmira_inup da da xa da sky130_fd_pr__nfet_01v8_lvt w=340 l=1.5 nf=40 ad=50.75 as=49.3 pd=364.5 ps=349.6 $ S 1.3 times the input device before its forward body bias
xmira_in xa da vss vss sky130_fd_pr__nfet_01v8_lvt w=512 l=3 nf=64 ad=74.24 as=75.4 pd=528.6 ps=537.2 $ 1536 um2 for offset, L 3 keeps the diode saturated at 70 C
xmira_out1 mira_1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ half the input width, four in series, so N = 8
xmira_out2 mira_2 da mira_1 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ same as xmira_out1
xmira_out3 mira_3 da mira_2 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ same as xmira_out1
xmira_out4 ya da mira_3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ same as xmira_out1
xmira_outup out da ya da sky130_fd_pr__nfet_01v8_lvt w=340 l=1.5 nf=40 ad=50.75 as=49.3 pd=364.5 ps=349.6 $ matches xmira_inup

* mirror b, 2 parallel in, 4 series out, into the fold
xmirb_inup db db xb db sky130_fd_pr__nfet_01v8_lvt w=340 l=1.5 nf=40 ad=50.75 as=49.3 pd=364.5 ps=349.6 $ matches xmira_inup
xmirb_in xb db vss vss sky130_fd_pr__nfet_01v8_lvt w=512 l=3 nf=64 ad=74.24 as=75.4 pd=528.6 ps=537.2 $ matches xmira_in
xmirb_out1 mirb_1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ matches xmira_out1
xmirb_out2 mirb_2 db mirb_1 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ matches xmira_out1
xmirb_out3 mirb_3 db mirb_2 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ matches xmira_out1
xmirb_out4 yb db mirb_3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=3 nf=32 ad=37.12 as=38.28 pd=264.3 ps=273 $ matches xmira_out1
xmirb_outup fold db yb db sky130_fd_pr__nfet_01v8_lvt w=340 l=1.5 nf=40 ad=50.75 as=49.3 pd=364.5 ps=349.6 $ matches xmira_inup

* Fold side b to the output
* The fold mirror sets most of the offset and, in the one-unit G3, part of the lag that raises
* the filter's Q. Each side is a stack of eight long devices under a short self-cascode top.
xfoldin1 foldin_1 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=1.305 pd=4.71 ps=9.58 $ 720 um2 a side for offset, dense enough to stay saturated at fs 70 C
xfoldin2 foldin_2 fold foldin_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ same as xfoldin1
xfoldin3 foldin_3 fold foldin_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ same as xfoldin1
xfoldin4 foldin_4 fold foldin_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ same as xfoldin1
xfoldin5 foldin_5 fold foldin_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ same as xfoldin1
xfoldin6 foldin_6 fold foldin_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ same as xfoldin1
xfoldin7 foldin_7 fold foldin_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ same as xfoldin1
xfoldin8 fx fold foldin_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=1.305 as=0.4725 pd=9.58 ps=4.71 $ same as xfoldin1
xfoldin_up fold fold fx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ self-cascode top, S about 35 times the stack
xfoldout1 foldout_1 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=1.305 pd=4.71 ps=9.58 $ matches xfoldin1, 1:1
xfoldout2 foldout_2 fold foldout_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ matches xfoldin1
xfoldout3 foldout_3 fold foldout_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ matches xfoldin1
xfoldout4 foldout_4 fold foldout_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ matches xfoldin1
xfoldout5 foldout_5 fold foldout_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ matches xfoldin1
xfoldout6 foldout_6 fold foldout_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ matches xfoldin1
xfoldout7 foldout_7 fold foldout_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=0.4725 as=0.4725 pd=4.71 ps=4.71 $ matches xfoldin1
xfoldout8 fy fold foldout_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=20 nf=1 ad=1.305 as=0.4725 pd=9.58 ps=4.71 $ matches xfoldin1
xfoldout_up out fold fy vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xfoldin_up

.ends ota
