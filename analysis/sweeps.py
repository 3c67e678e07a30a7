# THD and dynamic-range sweeps on the OTA model

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from analysis import model, noise, thd
from analysis.netlist import environment_value
from analysis.spiceio import MeasurementError, print_figures, read_wrdata, run_deck

THD_BENCHES = {"thd": 20.0, "thd_wide": 20.0, "thd_corner": 100.0}
AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 350, 400, 450, 500)
FREQUENCIES_HZ = (5, 10, 20, 50, 100)
SWEEP_FREQUENCY_MVPP = 200
SETTLE_S = 50e-3
PERIODS = 4
THD_LIMIT_PCT = 1.0
FIELDS = ("corner", "netlist", "frequency_hz", "amplitude_mvpp", "thd_pct", "fundamental_mvpp")


# Deck text

def tone_deck(bench, header, cells, amplitude_v, frequency_hz):
    """The thd bench with its tone replaced and its run stretched to four periods after the settling."""
    text = model.filter_deck(model.BENCHES / f"{bench}.sp", header, cells)
    text, sources = re.subn(r"^vsrc src 0 dc 0\.5 sin\(0\.5 \S+ \S+\)$",
                            f"vsrc src 0 dc 0.5 sin(0.5 {amplitude_v!r} {frequency_hz!r})", text, flags=re.M)
    stop = SETTLE_S + PERIODS / frequency_hz
    step = min(50e-6, 1 / (frequency_hz * 400))
    text, runs = re.subn(r"^tran \S+ \S+ 0 \S+$", f"tran {step!r} {stop!r} 0 {step!r}", text, flags=re.M)
    if sources != 1 or runs != 1:
        raise MeasurementError(f"benches/{bench}.sp no longer has one sine source on src and one tran line")
    return text


# Measurements

def tone(record, frequency_hz):
    """(THD in percent, fundamental in volts peak to peak) of the output record."""
    table = read_wrdata(record, 2, "time")
    distortion = thd.thd(table.scale, table.column(1), frequency_hz, PERIODS)
    return distortion, 2 * thd.fundamental_amplitude(table.scale, table.column(1), frequency_hz, PERIODS)


def run_tone(folder, name, bench, header, cells, amplitude_v, frequency_hz):
    place = folder / name
    place.mkdir(exist_ok=True)
    (place / "tran.txt").unlink(missing_ok=True)
    log = run_deck(place, bench, tone_deck(bench, header, cells, amplitude_v, frequency_hz), "sweeps")
    model.check_card_read(log, place / f"{bench}.log")
    return tone(place / "tran.txt", frequency_hz)


def output_noise(folder, header, cells):
    """Output noise of the filter in volts rms from 0.5 to 250 Hz, and its input-referred noise."""
    place = folder / "noise_model"
    place.mkdir(exist_ok=True)
    (place / "noise.txt").unlink(missing_ok=True)
    log = run_deck(place, "noise", model.filter_deck(model.BENCHES / "noise.sp", header, cells), "sweeps")
    model.check_card_read(log, place / "noise.log")
    table = read_wrdata(place / "noise.txt", 3, "frequency")
    noise.check_sweep(table.scale, table.column(2), noise.BAND_START_HZ, noise.BAND_STOP_HZ)
    output = math.sqrt(noise.integrate_power(table.scale, table.column(2), noise.BAND_START_HZ, noise.BAND_STOP_HZ))
    return output, noise.measure_table(table)["vn_in_uvrms"] * 1e-6


def sndr_db(fundamental_vpp, thd_pct, noise_vrms):
    """Signal over noise and distortion of a tone, in dB."""
    signal = fundamental_vpp / (2 * math.sqrt(2))
    distortion = signal * thd_pct / 100
    return 20 * math.log10(signal / math.hypot(noise_vrms, distortion))


def amplitude_at(amplitudes, values, level):
    """The amplitude at which values first rise through level, interpolated in log of both; NaN if never."""
    amplitudes, values = np.asarray(amplitudes, float), np.asarray(values, float)
    if np.any(np.diff(amplitudes) <= 0) or np.any(values <= 0):
        raise MeasurementError("the amplitudes must rise and every value must be positive")
    above = np.nonzero(values >= level)[0]
    if not len(above):
        return math.nan
    k = above[0]
    if k == 0:
        raise MeasurementError(f"the first amplitude already reaches {level:g}")
    x = np.log(amplitudes[k - 1:k + 1])
    y = np.log(values[k - 1:k + 1])
    return float(math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# Benches

def fitted_cells():
    """Fit the model at this corner and return (header, transistor cells, model cells, corner)."""
    _, card = model.measure(compare_filter=False)
    header = Path(environment_value("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    others = [model.CIRCUITS / name for name in model.OTHER_CELLS]
    return header, [netlist, *others], [card, *others], environment_value("SIGNOFF_CORNER")


def bench_thd(folder):
    """The three THD benches on transistors and on the model."""
    header, transistors, models, corner = fitted_cells()
    figures, rows = {}, []
    for bench, frequency in THD_BENCHES.items():
        amplitude = bench_amplitude(bench)
        for label, cells in (("transistor", transistors), ("model", models)):
            print(f"sweeps: {bench} on the {label}", file=sys.stderr)
            distortion, fundamental = run_tone(folder, f"{bench}_{label}", bench, header, cells, amplitude, frequency)
            prefix = "" if label == "transistor" else "model_"
            figures[f"{prefix}{bench}_pct"] = distortion
            rows.append({"corner": corner, "netlist": "extracted" if label == "transistor" else "model", "bench": bench,
                         "frequency_hz": frequency, "amplitude_mvpp": 2e3 * amplitude, "thd_pct": distortion,
                         "fundamental_mvpp": 1e3 * fundamental})
        figures[f"{bench}_error_pct"] = 100 * abs(figures[f"model_{bench}_pct"] / figures[f"{bench}_pct"] - 1)
    write_rows(folder / "model_thd.csv", rows)
    return figures


def bench_amplitude(bench):
    """Peak amplitude in volts of the sine source of a thd bench."""
    text = (model.BENCHES / f"{bench}.sp").read_text()
    match = re.search(r"^vsrc src 0 dc 0\.5 sin\(0\.5 (\S+) \S+\)$", text, re.M)
    if not match:
        raise MeasurementError(f"benches/{bench}.sp has no sine source on src")
    return float(match[1])


def sweep(folder, points):
    """THD of the model filter at each (amplitude in mVpp, frequency in Hz)."""
    header, _, models, corner = fitted_cells()
    rows = []
    for amplitude_mvpp, frequency in points:
        print(f"sweeps: {amplitude_mvpp} mVpp at {frequency} Hz on the model", file=sys.stderr)
        name = f"tone_{amplitude_mvpp}mvpp_{frequency}hz"
        distortion, fundamental = run_tone(folder, name, "thd", header, models, amplitude_mvpp / 2e3, frequency)
        rows.append({"corner": corner, "netlist": "model", "frequency_hz": frequency, "amplitude_mvpp": amplitude_mvpp,
                     "thd_pct": distortion, "fundamental_mvpp": 1e3 * fundamental})
    return header, models, corner, rows


def bench_amplitude_sweep(folder):
    _, _, _, rows = sweep(folder, [(amplitude, 20) for amplitude in AMPLITUDES_MVPP])
    write_rows(folder / "sweep_amplitude.csv", rows)
    figures = {f"thd_{row['amplitude_mvpp']}mvpp_pct": row["thd_pct"] for row in rows}
    figures["amplitude_1pct_mvpp"] = amplitude_at([row["amplitude_mvpp"] for row in rows], [row["thd_pct"] for row in rows],
                                                  THD_LIMIT_PCT)
    return figures


def bench_frequency_sweep(folder):
    _, _, _, rows = sweep(folder, [(SWEEP_FREQUENCY_MVPP, frequency) for frequency in FREQUENCIES_HZ])
    write_rows(folder / "sweep_frequency.csv", rows)
    return {f"thd_{row['frequency_hz']}hz_pct": row["thd_pct"] for row in rows}


def bench_dynamic_range(folder):
    header, models, corner, rows = sweep(folder, [(amplitude, 20) for amplitude in AMPLITUDES_MVPP])
    noise_vrms, input_vrms = output_noise(folder, header, models)
    for row in rows:
        row["noise_uvrms"] = 1e6 * noise_vrms
        row["sndr_db"] = sndr_db(row["fundamental_mvpp"] * 1e-3, row["thd_pct"], noise_vrms)
    write_rows(folder / "dynamic_range.csv", rows)
    at_limit = amplitude_at([row["amplitude_mvpp"] for row in rows], [row["thd_pct"] for row in rows], THD_LIMIT_PCT)
    figures = {"noise_out_uvrms": 1e6 * noise_vrms, "noise_in_uvrms": 1e6 * input_vrms,
               "peak_sndr_db": max(row["sndr_db"] for row in rows)}
    if math.isfinite(at_limit):
        figures["amplitude_1pct_mvpp"] = at_limit
        figures["dynamic_range_db"] = 20 * math.log10(at_limit * 1e-3 / (2 * math.sqrt(2)) / noise_vrms)
    else:
        print(f"sweeps: THD stays under {THD_LIMIT_PCT} % up to {AMPLITUDES_MVPP[-1]} mVpp, so the dynamic range "
              f"at 1 % THD is not reached in the sweep", file=sys.stderr)
    return figures


BENCHES = {"thd": bench_thd, "amplitude": bench_amplitude_sweep, "frequency": bench_frequency_sweep,
           "dynamic-range": bench_dynamic_range}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the OTA model at this corner, then run one sweep on the model filter.")
    parser.add_argument("kind", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(environment_value("SIGNOFF_DIR")).resolve()
        print_figures(BENCHES[arguments.kind](folder))
    except MeasurementError as error:
        print(f"sweeps {arguments.kind} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
