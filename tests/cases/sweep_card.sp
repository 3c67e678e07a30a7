* lpf_ota model card, fitted at tt
.model ota_fit lpf_ota
+ unit=2.377e-10
+ vc=0.5
+ gm_0=-19.7
+ gm_1=0.88
+ h2p_0=-0.19

.subckt ota vdd vss inp inn out ib
n1 vdd vss inp inn out ib ota_fit
.ends ota
