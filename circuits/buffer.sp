* output buffer
.subckt buffer vdd vss in out ibuf

* Follow the input in an isolated p-well
* The body is tied to the source, so the level shift carries no body effect.
xfollow vdd in out out sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ W/L 60 keeps V_GS under 0.3 V at ss 0 C, 240 um2 for offset

* Sink 8 times ibuf
xdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit for output resistance and matching
xsink out ibuf vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 diode units

* Add the deep n-well junction
* Areas are estimated for a 38 x 18 um deep n-well around a 32 x 12 um p-well. The p-well junction
* (pw2dn, about 0.15 pF on out) is left out, because the kit gives it a series resistance near 2 pOhm
* at this area and the operating point then fails on this nA node.
xdnwell vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=684 perim=112

.ends buffer
