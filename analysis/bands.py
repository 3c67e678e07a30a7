# Filter bands and their pins

import os
from dataclasses import dataclass

from analysis.spiceio import MeasurementError


@dataclass(frozen=True)
class Band:
    name: str
    corner_hz: float
    noise_stop_hz: float
    fit_start_hz: float
    fit_stop_hz: float

    @property
    def scale(self):
        """The band's corner over ECG's, by which its response windows move."""
        return self.corner_hz / ECG.corner_hz


# The pole-pair fit spans 1 to 400 Hz in ECG, scaled by the corner in EEG but cut at the AC sweep's
# 0.5 Hz start. In EMG it stops at 2.5 times the corner, because the feedthrough of the input wells,
# which does not scale with the band, bends the response above that away from a fourth-order low-pass.
ECG = Band("ecg", 100.0, 250.0, 1.0, 400.0)
EEG = Band("eeg", 40.0, 100.0, 0.5, 160.0)
EMG = Band("emg", 500.0, 1250.0, 5.0, 1250.0)
BANDS = {band.name: band for band in (ECG, EEG, EMG)}


def pin_level(text, name):
    """A band pin's parameter, 0 or 1."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"the band pin {name} is {text!r}, not a number") from None
    if value not in (0.0, 1.0):
        raise MeasurementError(f"the band pin {name} is {value:g}, and must be 0 or 1")
    return int(value)


def decode(eeg, emg):
    """The band that the filter's decode selects; both pins high is ECG, as both low is."""
    if eeg and not emg:
        return EEG
    if emg and not eeg:
        return EMG
    return ECG


def from_environment(environment=None):
    """The band of a signoff run, from SIGNOFF_EEG and SIGNOFF_EMG; a run that sets neither is ECG."""
    environment = os.environ if environment is None else environment
    levels = [pin_level(environment.get(f"SIGNOFF_{name.upper()}", "0"), name) for name in ("eeg", "emg")]
    return decode(*levels)
