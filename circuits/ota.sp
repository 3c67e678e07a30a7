* Bulk-driven OTA
.subckt ota vdd vss inp inn out ib

* Mirror ib to the tail, 1:24
xbias1 bias_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.21 as=0.58 pd=2.21 ps=4.58
xbias2 ib ib bias_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.21 pd=4.58 ps=2.21
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* Take input a on well inp
xdegena1 degena_1 vss tail inp sky130_fd_pr__pfet_01v8_lvt w=14 l=11 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdegena2 sa vss degena_1 inp sky130_fd_pr__pfet_01v8_lvt w=14 l=11 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpaira da vss sa inp sky130_fd_pr__pfet_01v8_lvt w=17 l=7 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16

* Take input b on well inn
xdegenb1 degenb_1 vss tail inn sky130_fd_pr__pfet_01v8_lvt w=14 l=11 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdegenb2 sb vss degenb_1 inn sky130_fd_pr__pfet_01v8_lvt w=14 l=11 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpairb db vss sb inn sky130_fd_pr__pfet_01v8_lvt w=17 l=7 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16

* Only the upper device of each self-cascode sits in the mirror's own p-well, tied to its gate.
* With the lower devices in that well too, the output resistance was no higher than on vss.
* The p-well to deep n-well junction is left out, because the kit's pw2dn model gives false
* operating points at these currents. Its leakage is about 0.1 % of the mirror input at 70 C.

* Sink side a at out, 2 parallel in, 4 series out
xmira_inup da da xa da sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=32 ad=39.44 as=37.12 pd=281.86 ps=265.28
xmira_in xa da vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
xmira_out1 mira_1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmira_out2 mira_2 da mira_1 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmira_out3 mira_3 da mira_2 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmira_out4 ya da mira_3 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmira_outup out da ya da sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=32 ad=39.44 as=37.12 pd=281.86 ps=265.28

* Sink side b into the fold
xmirb_inup db db xb db sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=32 ad=39.44 as=37.12 pd=281.86 ps=265.28
xmirb_in xb db vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
xmirb_out1 mirb_1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmirb_out2 mirb_2 db mirb_1 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmirb_out3 mirb_3 db mirb_2 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmirb_out4 yb db mirb_3 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmirb_outup fold db yb db sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=32 ad=39.44 as=37.12 pd=281.86 ps=265.28

* Fold side b to out, 1:1
xfoldin1 foldin_1 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 nf=1 ad=0.84 as=2.32 pd=8.21 ps=16.58
xfoldin2 foldin_2 fold foldin_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 nf=1 ad=0.84 as=0.84 pd=8.21 ps=8.21
xfoldin3 fx fold foldin_2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 nf=1 ad=0.84 as=0.84 pd=8.21 ps=8.21
xfoldin_up fold fold fx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=1.68 pd=16.58 ps=16.42
xfoldout1 foldout_1 fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 nf=1 ad=0.84 as=2.32 pd=8.21 ps=16.58
xfoldout2 foldout_2 fold foldout_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 nf=1 ad=0.84 as=0.84 pd=8.21 ps=8.21
xfoldout3 fy fold foldout_2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 nf=1 ad=0.84 as=0.84 pd=8.21 ps=8.21
xfoldout_up out fold fy vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=1.68 pd=16.58 ps=16.42

.ends ota
