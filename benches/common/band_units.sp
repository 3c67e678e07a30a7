* band units
* The design units of each band, for benches that feed an OTA from ideal sources. EEG lowers every
* unit to 6/17 of ECG's, with G1 and G2 at 14 and G3 at 1.286 units of it, and EMG raises G1 and G2
* to 24, G3 to 4.6 and G4 to 21.1 units. Both pins high is ECG, as the bias cell decodes it.
.param eeg=0 emg=0
.param eeg_ratio = 0.35294
.param eeg_g12_units = 14
.param eeg_g3_units = 1.286
.param emg_g3_units = 4.6
.param emg_g4_units = 21.1
.param in_eeg = {eeg*(1-emg)}
.param in_emg = {emg*(1-eeg)}
.param in_ecg = {1-in_eeg-in_emg}
.param high_units = {18*in_ecg + eeg_g12_units*eeg_ratio*in_eeg + emg_g4_units*in_emg}
.param low_units = {in_ecg + eeg_g3_units*eeg_ratio*in_eeg + emg_g3_units*in_emg}
