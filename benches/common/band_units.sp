* band units
* The design units of each band, for benches that feed an OTA from ideal sources. EEG lowers every
* unit to 6/17 of ECG's, and EMG raises G3 and G4. Both pins high is ECG, as the bias cell decodes it.
.param eeg=0 emg=0
.param eeg_ratio = 0.35294
.param emg_g3_units = 4.6
.param emg_g4_units = 21.1
.param in_eeg = {eeg*(1-emg)}
.param in_emg = {emg*(1-eeg)}
.param in_ecg = {1-in_eeg-in_emg}
.param high_units = {18*in_ecg + 18*eeg_ratio*in_eeg + emg_g4_units*in_emg}
.param low_units = {in_ecg + eeg_ratio*in_eeg + emg_g3_units*in_emg}
