* bias attenuator
.subckt bias vdd vss iref eeg emg ib1 ib2 ib3 ib4 ibuf ipre emgon emgoff

* Every NMOS here is an nfet_01v8 with l=5 and at least 20 um of total width, with fingers near
* 10 um. The kit scales each device's corner threshold shift with 1/w and 1/l, so a 2 um sink
* against a 36 um one moved the G1 units by 8 % between fs and sf. At these widths that is 0.5 %.

* Take the band pins down to vdd
* The pins swing to vddd, up to 1.95 V, which the 1.8 V gates stand. With vddd off they sit at
* 0 V, which is ECG.
xeegip eegb eeg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegin eegb eeg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgip emgb emg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgin emgb emg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegdp eegd eegb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegdn eegd eegb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgdp emgd emgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgdn emgd emgb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Decode the band, both pins high as ECG
* A stuck or crossed pin then falls back to the locked band.
xeegonp1 eegonm eegb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegonp2 eegon emgd eegonm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegonn1 eegon eegb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegonn2 eegon emgd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgonp1 emgonm emgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgonp2 emgon eegd emgonm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgonn1 emgon emgb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgonn2 emgon eegd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegoffp eegoff eegon vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeegoffn eegoff eegon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgoffp emgoff emgon vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xemgoffn emgoff emgon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Take iref into a two-high diode, six segments for ECG and EMG
xrefa iref iref refm vss sky130_fd_pr__nfet_01v8 w=62 l=5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ 20 um over the unit in nA, 640 um2 with xrefb
xrefb refm iref vss vss sky130_fd_pr__nfet_01v8 w=62 l=5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ same as xrefa

* Add eleven more segments for EEG
* Each segment is one finger of the diode above, so the unit falls to 6/17 of ECG's, which puts
* the EEG corner near 40 Hz with Gm growing as about the 0.9 power of the current. The drain
* switches have a standard threshold and a long channel, so an off one leaks a few pA at ff 70 C.
xsega1 sega1 iref segm1 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24 $ one finger of xrefa
xsegb1 segm1 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24 $ one finger of xrefb
xsegs1 iref eegon sega1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch
xsega2 sega2 iref segm2 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb2 segm2 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs2 iref eegon sega2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega3 sega3 iref segm3 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb3 segm3 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs3 iref eegon sega3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega4 sega4 iref segm4 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb4 segm4 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs4 iref eegon sega4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega5 sega5 iref segm5 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb5 segm5 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs5 iref eegon sega5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega6 sega6 iref segm6 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb6 segm6 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs6 iref eegon sega6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega7 sega7 iref segm7 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb7 segm7 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs7 iref eegon sega7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega8 sega8 iref segm8 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb8 segm8 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs8 iref eegon sega8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega9 sega9 iref segm9 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb9 segm9 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs9 iref eegon sega9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega10 sega10 iref segm10 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb10 segm10 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs10 iref eegon sega10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsega11 sega11 iref segm11 vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegb11 segm11 iref vss vss sky130_fd_pr__nfet_01v8 w=10.33 l=5 nf=1 ad=3.0 as=3.0 pd=21.24 ps=21.24
xsegs11 iref eegon sega11 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sink the G3 bias, one unit, two-high like the diode
xib3a ib3 iref ib3m vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ the narrowest sink, 200 um2 with xib3b for the unit's match
xib3b ib3m iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as xib3a

* Sink the G1 and G2 biases, 18 units, 14 in EEG
* Single devices pass 1.84 times a two-high stack of their width, and slightly less as the die
* heats, which lifts Q at 70 C where the lag of G3 falls.
xib1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=152.2 l=5 nf=14 ad=22.07 as=23.65 pd=157.2 ps=168.6 $ 14 x 20 / 1.84 um
xib1e ib1 iref ib1s vss sky130_fd_pr__nfet_01v8 w=43.48 l=5 nf=4 ad=6.31 as=9.46 pd=44.08 ps=66.12 $ 4 x 20 / 1.84 um
xib1on ib1s eegoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in EEG
xib2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=152.2 l=5 nf=14 ad=22.07 as=23.65 pd=157.2 ps=168.6 $ matches xib1
xib2e ib2 iref ib2s vss sky130_fd_pr__nfet_01v8 w=43.48 l=5 nf=4 ad=6.31 as=9.46 pd=44.08 ps=66.12 $ matches xib1e
xib2on ib2s eegoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xib1on

* Raise G3 by 0.29 units in EEG
* At the EEG unit the pair of the one-unit G3 kept 1 mV less than 4 U_T across it at fs 70 C
* 0.855 V. G3 runs at 1.29 EEG units and G1 and G2 at 14, which keeps the corner and Q where they
* were and gives the pair 5 mV to spare there.
xeeg3a ib3 iref eeg3m vss sky130_fd_pr__nfet_01v8 w=5.72 l=5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02 $ 0.286 of the G3 stack
xeeg3b eeg3m iref eeg3s vss sky130_fd_pr__nfet_01v8 w=5.72 l=5 nf=1 ad=1.66 as=1.66 pd=12.02 ps=12.02 $ same as xeeg3a
xeeg3on eeg3s eegon vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in EEG only

* Sink the G4 bias, 8.5 units with the trim below
xib4 ib4 iref vss vss sky130_fd_pr__nfet_01v8 w=86.96 l=5 nf=8 ad=12.61 as=15.76 pd=89.14 ps=111.43 $ 8 x 20 / 1.84 um, the half units set Q

* Trim G4 by half a unit outside EEG
* At the EEG unit the junction currents of the hot corners damp the loop more, and Q fell to
* 0.638 at ff_hot and 0.631 at ff 70 C 0.945 V with high R and C, so EEG switches this half unit
* off and Q rises by 6 %.
xib4ta ib4 iref ib4tm vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the G3 stack
xib4tb ib4tm iref ib4ts vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xib4ta
xib4ton ib4ts eegoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in EEG

* Raise the units for EMG
* With all of C1 and 6.4 pF of C2 switched out, and the fixed well capacitance of each node, the
* fivefold corner at ECG's Q takes G3 to 4.6 and G4 to 21.1 units, as measured at the five corners.
* G1 and G2 go to 24 units, because V2 carries (g4/g2)(Vos4 - Vos3) and at 18 units the output
* offset sigma read 6.9 mV. Their sinks then keep 2.6 mV over 4 U_T at sf, 0 C, 0.855 V. The sinks
* are switched at their sources, like the precharge kick.
xemg3 ib3 iref emg3m vss sky130_fd_pr__nfet_01v8 w=39.13 l=5 nf=4 ad=5.67 as=8.51 pd=40.58 ps=60.87 $ 3.6 x 20 / 1.84 um
xemg3on emg3m emgon vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so off it leaks under 0.5 % of G3's EEG current at ff 70 C
xemg4 ib4 iref emg4m vss sky130_fd_pr__nfet_01v8 w=137.0 l=5 nf=13 ad=19.87 as=21.39 pd=147.6 ps=158.9 $ 12.6 x 20 / 1.84 um
xemg4on emg4m emgon vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xemg3on
xemg1 ib1 iref emg1m vss sky130_fd_pr__nfet_01v8 w=65.2 l=5 nf=6 ad=9.45 as=11.03 pd=67.4 ps=78.65 $ 6 x 20 / 1.84 um
xemg1on emg1m emgon vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xemg3on
xemg2 ib2 iref emg2m vss sky130_fd_pr__nfet_01v8 w=65.2 l=5 nf=6 ad=9.45 as=11.03 pd=67.4 ps=78.65 $ matches xemg1
xemg2on emg2m emgon vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xemg3on

* Sink the precharge timer, half a unit
xprea ipre iref prem vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the G3 stack
xpreb prem iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xprea

* Feed the PMOS mirror, 5 units
xfeed pgate iref vss vss sky130_fd_pr__nfet_01v8 w=54.3 l=5 nf=5 ad=9.45 as=9.45 pd=66.94 ps=66.94 $ 5 x 20 / 1.84 um

* Source ibuf through a PMOS mirror, 1 to 4
* The lvt device is used because a standard PMOS needs more gate drive than the 0.855 V supply leaves.
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, as it sets most of the buffer offset
xpout ibuf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 diode fingers

.ends bias
