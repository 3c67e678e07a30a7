* Forward-biased NMOS on the ports alone

.subckt ota vdd vss inp inn out ib
xone out inp vss inp sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtwo inn inp vss inp sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
rload vdd ib 1g
.ends ota
