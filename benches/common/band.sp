* band pins and the logic supply
* The band is a parameter (eeg = 1 or emg = 1), ECG by default. The pins are driven from vddd
* through a logic output's resistance, and ok is loaded by a logic input.
.param eeg=0 emg=0
vddd vddd 0 {vddd}
beeg eegdrive 0 v = {eeg}*v(vddd)
reeg eegdrive eeg 2k
ceeg eeg 0 5f
bemg emgdrive 0 v = {emg}*v(vddd)
remg emgdrive emg 2k
cemg emg 0 5f
cok ok 0 5f
