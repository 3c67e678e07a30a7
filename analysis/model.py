# Verilog-A model fit and filter comparison

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from analysis import bands, modelfit, noise, response
from analysis.netlist import bias_unit, environment_value, split_card, split_words
from analysis.spiceio import MeasurementError, include, print_figures, read_printed, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
FILTER = CIRCUITS / "lpf.sp"
OTHER_CELLS = ("bias.sp", "capswitch.sp", "precharge.sp", "okshift.sp", "buffer.sp")
BAND_FILE = BENCHES / "common" / "band.sp"
POSITIONS = ("g1", "g2", "g3", "g4")
BAND_PINS = {"ecg": (0, 0), "eeg": (1, 0), "emg": (0, 1)}
MERGE_TOLERANCE = 0.01         # relative, between bias currents that share one block run
PIN_TOLERANCE = 0.05           # of vddd, at a band pin
F0_HZ = 100.0
OUTPUT_HZ = 1.0                # of the output admittance, the first point of the ac sweeps
AC_POINTS = 20                 # a decade, in the block decks' ac sweeps
OUTPUT_LEVELS = (-0.25, 0.0, 0.25)
INPUT_LEVELS = (-0.25, 0.25)
SWEEP_STEP = 0.01
NOISE_GAIN = 1e9               # volts per ampere of the sensing sources


# Deck text

def probed_filter(text):
    """The lpf subcircuit with a 0 V source between each ota's ib pin and its bias output.

    Returns the text and the probe names in the order of the ota instances.
    """
    lines, probes = [], []
    for line in text.splitlines():
        words = split_words(line.lower()) if line.strip() and not line.lstrip().startswith("*") else []
        positional = split_card(words)[0] if words else []
        if positional and positional[0].startswith("x") and positional[-1] == "ota":
            if len(positional) != 8:
                raise MeasurementError(f"an ota instance without six nodes in {FILTER.name}: {line.strip()}")
            instance, bias_net = positional[0], positional[6]
            probe = f"vprobe_{instance}"
            lines.append(" ".join(positional[:6] + [f"{bias_net}_{instance}", "ota"]))
            lines.append(f"{probe} {bias_net}_{instance} {bias_net} 0")
            probes.append((instance, probe))
        else:
            lines.append(line)
    if [instance for instance, _ in probes] != [f"x{name}" for name in POSITIONS]:
        raise MeasurementError(f"{FILTER.name} must hold the ota instances {', '.join('x' + n for n in POSITIONS)} in order, "
                               f"found {[instance for instance, _ in probes]}")
    return "\n".join(lines) + "\n", [probe for _, probe in probes]


def loaded_inputs(text):
    """{"inp": positions, "inn": positions} whose input sits on the output node of an ota in the filter.

    Only those inputs load an integrator. The others sit at vcm or at vin behind the source.
    """
    instances = {}
    for line in text.splitlines():
        words = split_words(line.lower()) if line.strip() and not line.lstrip().startswith("*") else []
        positional = split_card(words)[0] if words else []
        if len(positional) == 8 and positional[0].startswith("x") and positional[-1] == "ota":
            instances[positional[0][1:]] = positional[1:7]
    if sorted(instances) != sorted(POSITIONS):
        raise MeasurementError(f"{FILTER.name} must hold the ota instances {', '.join('x' + n for n in POSITIONS)}, "
                               f"found {sorted('x' + name for name in instances)}")
    outputs = {nodes[4] for nodes in instances.values()}
    return {side: [name for name in POSITIONS if instances[name][2 + column] in outputs]
            for column, side in enumerate(("inp", "inn"))}


def band_line(band):
    """The .param card that sets a band's pins, to follow band.sp's defaults."""
    eeg, emg = BAND_PINS[band.name]
    return f".param eeg={eeg} emg={emg}"


def bias_deck(header, ota, filter_path, probes, band):
    wanted = [f"i(v.xdut.{probe})" for probe in probes]
    pins = ["v(eeg)", "v(emg)", "v(vddd)"]
    lines = [f"model bias currents of the filter in {band.name}", include(header), include(ota),
             *(include(CIRCUITS / name) for name in OTHER_CELLS), include(filter_path),
             include(BENCHES / "common" / "fixture.sp"), include(BAND_FILE), band_line(band), "vsrc src 0 dc 0.5",
             ".control", "set num_threads=1", "op",
             f"print {' '.join(wanted + pins)} > model_bias_{band.name}.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n", wanted


def sweep_point(hz):
    """The point of the block decks' ac sweeps nearest a frequency."""
    return 10 ** (round(AC_POINTS * math.log10(hz)) / AC_POINTS)


def index_at(table, hz):
    """The row of an ac table at the sweep point nearest hz, which the table must hold."""
    at = int(np.argmin(np.abs(np.log(table.scale / sweep_point(hz)))))
    if not np.isclose(table.scale[at], sweep_point(hz), rtol=1e-6):
        raise MeasurementError(f"{table.path.name} has no point at {sweep_point(hz):.4g} Hz")
    return at


def block_deck(header, ota, currents, scale=1.0, inp_hz=None):
    """Every block measurement of the ota at the given bias currents, one instance each.

    Each input's capacitance against its level is read at the frequency that
    read_positions reads its admittance at, given the same scale and inp_hz.
    """
    count = len(currents)
    near = {"p": sweep_point(inp_hz or F0_HZ * scale), "n": sweep_point(F0_HZ * scale)}
    lines = ["model block runs of the ota", include(header), include(ota),
             "vdd vdd 0 {vdd}", "vp p 0 dc 0.5", "vn n 0 dc 0.5", "vo o 0 dc 0.5"]
    for index, amps in enumerate(currents, start=1):
        lines += [f"ibias{index} b{index} 0 dc {amps!r}",
                  f"x{index} vdd 0 p{index} n{index} o{index} b{index} ota",
                  f"vip{index} p p{index} 0", f"vin{index} n n{index} 0", f"vout{index} o{index} o 0",
                  f"hsense{index} s{index} 0 vout{index} {NOISE_GAIN!r}"]
    outputs = " ".join(f"i(vout{index})" for index in range(1, count + 1))
    inputs_p = " ".join(f"i(vip{index})" for index in range(1, count + 1))
    inputs_n = " ".join(f"i(vin{index})" for index in range(1, count + 1))
    diodes = " ".join(f"v(vdd)-v(b{index})" for index in range(1, count + 1))
    span = modelfit.DRIVE_SPAN
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",

              # bias diodes and zero-drive current
              "op", f"print {diodes} > model_op.txt"]

    # output current noise of each position, sensed as a voltage
    # ngspice skips .noise without a word when its input source has no AC value, and
    # after a dc sweep, so the noise runs come first.
    lines.append("alter vp acmag=1")
    for index in range(1, count + 1):
        lines += [f"noise v(s{index}) vp dec 10 0.5 1k", f"setplot noise{2 * index - 1}",
                  f"wrdata model_noise_{index}.txt onoise_spectrum", "setplot const"]

    # transfer and input admittance, inp then inn
    lines += [f"ac dec {AC_POINTS} 1 1k", f"wrdata model_ac_p.txt {outputs} {inputs_p}",
              "alter vp acmag=0", "alter vn acmag=1", f"ac dec {AC_POINTS} 1 1k", f"wrdata model_ac_n.txt {outputs} {inputs_n}",
              "alter vn acmag=0", "alter vo acmag=1", f"ac dec {AC_POINTS} 1 1k", f"wrdata model_ac_o.txt {outputs}",
              "alter vo acmag=0"]

    # input admittance at its read frequency with each input away from the common mode
    for source, currents in (("p", inputs_p), ("n", inputs_n)):
        lines.append(f"alter v{source} acmag=1")
        for level_index, level in enumerate(INPUT_LEVELS):
            lines += [f"alter v{source} dc={0.5 + level!r}", f"ac lin 3 {near[source]!r} {1.02 * near[source]!r}",
                      f"wrdata model_in_{source}_{level_index}.txt {currents}"]
        lines += [f"alter v{source} dc=0.5", f"alter v{source} acmag=0"]

    lines += [

              # drive and output sweeps
              f"dc vp {0.5 - span - SWEEP_STEP!r} {0.5 + span + SWEEP_STEP!r} {SWEEP_STEP!r}", f"wrdata model_dc_p.txt {outputs}",
              f"dc vn {0.5 - span - SWEEP_STEP!r} {0.5 + span + SWEEP_STEP!r} {SWEEP_STEP!r}", f"wrdata model_dc_n.txt {outputs}",
              f"dc vo {0.5 - span - SWEEP_STEP!r} {0.5 + span + SWEEP_STEP!r} {SWEEP_STEP!r}", f"wrdata model_dc_o.txt {outputs}"]

    # small drive at each output level for the compliance
    for level_index, level in enumerate(OUTPUT_LEVELS):
        lines += [f"alter vo dc={0.5 + level!r}", "dc vp 0.49 0.51 0.005", f"wrdata model_comp_{level_index}.txt {outputs}"]
    lines.append("alter vo dc=0.5")

    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(bench, header, cells, band=None):
    """A filter bench deck with the header and the given cell files in front of its own includes.

    With a band, its pins are set on a .param card right after band.sp, whose defaults it overrides.
    """
    text = bench.read_text().splitlines()
    lines = [text[0], include(header), *(include(cell) for cell in cells)]
    placed = False
    for line in text[1:]:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        path = (bench.parent / match[1]).resolve()
        lines.append(include(path))
        if band is not None and path == BAND_FILE.resolve():
            lines.append(band_line(band))
            placed = True
    if band is not None and not placed:
        raise MeasurementError(f"{bench.name} does not include {BAND_FILE.name}, so its band cannot be set")
    return "\n".join(lines) + "\n"


# Reading the block runs

def input_curve(folder, source, count, index, frequency, centre):
    """(first, second) order of an input's capacitance against its level, over the capacitance at the common mode."""
    capacitances = []
    for level_index in range(len(INPUT_LEVELS)):
        table = read_wrdata(folder / f"model_in_{source}_{level_index}.txt", 1 + 2 * count, "frequency")
        if not np.isclose(table.scale[0], frequency, rtol=1e-6):
            raise MeasurementError(f"model_in_{source}_{level_index}.txt is not at {frequency:g} Hz")
        capacitances.append(modelfit.admittance(table.complex_column(1 + 2 * index)[0], frequency)[1])
    levels = np.array([INPUT_LEVELS[0], 0.0, INPUT_LEVELS[1]])
    return modelfit.fit_compliance(levels, np.array([capacitances[0], centre, capacitances[1]]))


def span_scale(amps, unit):
    """The factor on a position's fit spans and on the frequency of its inn admittance.

    Below one unit it is the current in units, since the poles fall with the current,
    so each block is read over the same part of its response as at one unit. At 0.35
    unit, two poles miss a transfer up to 400 Hz by over 4 % of Gm, and the output
    noise has rolled off by 250 Hz.
    """
    if not (amps > 0 and unit > 0):
        raise MeasurementError(f"a fit span needs a positive bias and unit, not {amps!r} A and {unit!r} A")
    return min(1.0, amps / unit)


def read_positions(folder, currents, scale=1.0, inp_hz=None):
    """The positions measured by one block run, given the scale and inp_hz of its block_deck.

    scale, from span_scale, multiplies the upper ends of the transfer and noise fits
    and the frequency of the inn admittance, f0. The inp admittance is read at inp_hz,
    by default that of inn, and the output admittance at OUTPUT_HZ.
    """
    count = len(currents)
    diodes = read_printed(folder / "model_op.txt", [f"v(vdd)-v(b{index})" for index in range(1, count + 1)])
    drive_p = read_wrdata(folder / "model_ac_p.txt", 1 + 4 * count, "frequency")
    drive_n = read_wrdata(folder / "model_ac_n.txt", 1 + 4 * count, "frequency")
    drive_o = read_wrdata(folder / "model_ac_o.txt", 1 + 2 * count, "frequency")
    sweep_p = read_wrdata(folder / "model_dc_p.txt", 1 + count)
    sweep_n = read_wrdata(folder / "model_dc_n.txt", 1 + count)
    sweep_o = read_wrdata(folder / "model_dc_o.txt", 1 + count)
    compliance = [read_wrdata(folder / f"model_comp_{level}.txt", 1 + count) for level in range(len(OUTPUT_LEVELS))]

    positions = []
    for index in range(count):
        column = 1 + 2 * index
        frequency = drive_p.scale

        # transfer of inp and of inn, one pole pair for both
        stop = modelfit.FIT_STOP_HZ * scale
        gm_p, pole_p, ratio_p = modelfit.fit_transfer(frequency, drive_p.complex_column(column), stop=stop)
        gm_n, pole_n, ratio_n = modelfit.fit_transfer(drive_n.scale, -drive_n.complex_column(column), stop=stop)
        gm, pole, pole_ratio = 0.5 * (gm_p + gm_n), math.sqrt(pole_p * pole_n), math.sqrt(ratio_p * ratio_n)

        # input admittances
        at_p, at_n = index_at(drive_p, inp_hz or F0_HZ * scale), index_at(drive_n, F0_HZ * scale)
        ginp, cinp = modelfit.admittance(drive_p.complex_column(1 + 2 * count + 2 * index)[at_p], frequency[at_p])
        ginn, cinn = modelfit.admittance(drive_n.complex_column(1 + 2 * count + 2 * index)[at_n], drive_n.scale[at_n])

        # input capacitance against each input's level
        cinp1, cinp2 = input_curve(folder, "p", count, index, frequency[at_p], cinp)
        cinn1, cinn2 = input_curve(folder, "n", count, index, drive_n.scale[at_n], cinn)

        # output admittance, current into the output
        at_o = index_at(drive_o, OUTPUT_HZ)
        go, co = modelfit.admittance(-drive_o.complex_column(column)[at_o], drive_o.scale[at_o])

        # large-signal drive, sourced current
        if not np.allclose(sweep_p.scale, sweep_n.scale):
            raise MeasurementError("the inp and inn sweeps differ")
        vl, h2p, h4p, h2n, h4n, vos = modelfit.fit_drive(sweep_p.scale - 0.5, sweep_p.column(1 + index),
                                                         sweep_n.column(1 + index), gm)

        # Gm at each output level
        slopes = [np.polyfit(table.scale, table.column(1 + index), 1)[0] for table in compliance]
        comp1, comp2 = modelfit.fit_compliance(np.array(OUTPUT_LEVELS), np.array(slopes))

        # output current noise
        table = read_wrdata(folder / f"model_noise_{index + 1}.txt", 2, "frequency")
        white, flicker = modelfit.fit_noise(table.scale, table.column(1) / NOISE_GAIN, stop=modelfit.NOISE_STOP_HZ * scale)

        positions.append(modelfit.Position(
            amps=currents[index], diode_volts=diodes[f"v(vdd)-v(b{index + 1})"], gm=gm, pole=pole, pole_ratio=pole_ratio, vl=vl,
            h2p=h2p, h4p=h4p, h2n=h2n, h4n=h4n, vos=vos, go=go, output_x=sweep_o.scale - 0.5, output_current=-sweep_o.column(1 + index), comp1=comp1, comp2=comp2,
            co=co, cinp=cinp, cinp1=cinp1, cinp2=cinp2, cinn=cinn, cinn1=cinn1, cinn2=cinn2, ginp=ginp, ginn=ginn, white=white, flicker=flicker,
            transfer_stop=stop, noise_stop=modelfit.NOISE_STOP_HZ * scale))
    return positions


# Bench

def check_card_read(log, path):
    """ngspice only warns of a model parameter that it does not know, and runs on with the default."""
    match = re.search(r"unrecognized parameter \((\w+)\)", log)
    if match:
        raise MeasurementError(f"the model card sets {match[1]}, which the compiled model does not have; see {path}")


def compare(folder, header, ota, card_file, bench, post, band):
    """Run one filter bench in a band on the transistor ota and on the model; return both figure sets."""
    figures = {}
    for label, cell in (("transistor", ota), ("model", card_file)):
        place = folder / f"{bench}_{band.name}_{label}"
        place.mkdir(exist_ok=True)
        for stale in place.glob("*.txt"):
            stale.unlink()
        deck = filter_deck(BENCHES / f"{bench}.sp", header, [cell, *(CIRCUITS / name for name in OTHER_CELLS)], band)
        check_card_read(run_deck(place, bench, deck, "model"), place / f"{bench}.log")
        figures[label] = post(place)
    return figures


def read_bias(path, wanted, band):
    """The positions' bias currents of one bias run, once its band pins are found at the band's levels."""
    found = read_printed(path, [*wanted, "v(eeg)", "v(emg)", "v(vddd)"])
    supply = found["v(vddd)"]
    if not supply > 0:
        raise MeasurementError(f"{path.name}: vddd is {supply:g} V, so the band pins are not driven")
    for name, level in zip(("eeg", "emg"), BAND_PINS[band.name]):
        volts = found[f"v({name})"]
        if abs(volts / supply - level) > PIN_TOLERANCE:
            raise MeasurementError(f"{path.name}: the {name} pin sits at {volts:.3g} V with vddd at {supply:.3g} V, "
                                   f"not at level {level} as {band.name} needs")
    currents = [found[name.lower()] for name in wanted]
    if not all(value > 0 for value in currents):
        raise MeasurementError(f"a position draws no bias current in {band.name}: {currents}")
    return currents


def merge_currents(currents, tolerance=MERGE_TOLERANCE):
    """(distinct currents in rising order, and the index among them of each given current).

    A current within tolerance above the lowest of a group joins that group, which
    then runs at the geometric mean of its members, whatever the order given.
    """
    values = np.asarray(currents, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"bias currents to merge must be positive and finite: {list(currents)}")
    groups = []
    for index in np.argsort(values, kind="stable"):
        if groups and values[index] <= values[groups[-1][0]] * (1 + tolerance):
            groups[-1].append(int(index))
        else:
            groups.append([int(index)])
    where = [0] * len(values)
    for number, group in enumerate(groups):
        for index in group:
            where[index] = number
    return [float(np.exp(np.mean(np.log(values[group])))) for group in groups], where


def input_frequency(group, loaded, default_hz):
    """The frequency of a block run's inp admittance: the corner of the band in which its inp loads an integrator.

    An input's conductance rises as the square of the frequency, so at EMG's corner
    G3's inp has 24 times its conductance at 100 Hz.
    """
    corners = {bands.BANDS[band].corner_hz for band, position in group if position in loaded}
    if len(corners) > 1:
        raise MeasurementError(f"positions of different bands share a block run: {group}")
    return corners.pop() if corners else default_hz


def check_bands(f3db_hz, label):
    """Raise unless each band's f3db over ECG's lies nearest that band's ratio of corners, as it must once the pins took.

    Ratios hold when a fault moves every corner alike.
    """
    if not all(math.isfinite(value) and value > 0 for value in f3db_hz.values()):
        raise MeasurementError(f"the {label} filter reads an f3db that is not positive: {f3db_hz}")
    for name, value in f3db_hz.items():
        ratio = value / f3db_hz[bands.ECG.name]
        nearest = min(bands.BANDS.values(), key=lambda band: abs(math.log(ratio / band.scale)))
        if nearest.name != name:
            raise MeasurementError(f"the {label} filter set to {name} reads f3db {value:.4g} Hz, {ratio:.3g} times ECG's, "
                                   f"which is {nearest.name}'s ratio, so its band pins did not take")


def report_card(positions, card, names):
    print(f"model: {'positions':18s} {'nA':>7s} {'units':>6s} {'Gm nS':>7s} {'pole Hz':>8s} {'V_L mV':>7s} "
          f"{'h2p /V':>7s} {'h2n /V':>7s} {'vos mV':>7s} {'go pS':>7s} {'cinp pF':>7s}", file=sys.stderr)
    for name, position in zip(names, positions):
        print(f"model: {name:18s} {position.amps * 1e9:7.4f} {position.amps / card['unit']:6.3f} {position.gm * 1e9:7.3f} "
              f"{position.pole:8.1f} {position.vl * 1e3:7.1f} {position.h2p:7.3f} {position.h2n:7.3f} "
              f"{position.vos * 1e3:7.3f} {position.go * 1e12:7.2f} {position.cinp * 1e12:7.3f}", file=sys.stderr)


def measure(compare_filter=True):
    header = Path(environment_value("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment_value("SIGNOFF_DIR")).resolve()
    celsius = float(environment_value("SIGNOFF_TEMP"))
    for path in (header, netlist, folder, FILTER):
        if not path.exists():
            raise MeasurementError(f"{path} does not exist")
    amps, kelvin = bias_unit()
    unit = amps * (celsius + 273.15) / kelvin

    # Read each position's bias in each band
    probed, probes = probed_filter(FILTER.read_text())
    probed_path = folder / "lpf_probed.sp"
    probed_path.write_text(probed)
    currents = {}
    for band in bands.BANDS.values():
        deck, wanted = bias_deck(header, netlist, probed_path, probes, band)
        record = folder / f"model_bias_{band.name}.txt"
        record.unlink(missing_ok=True)
        run_deck(folder, f"model_bias_{band.name}", deck, "model")
        currents[band.name] = read_bias(record, wanted, band)
        print(f"model: bias in {band.name} at " + ", ".join(f"{value / unit:.3f}" for value in currents[band.name])
              + " units", file=sys.stderr)

    # Measure and fit the blocks over the bias of every band
    names = [(band, position) for band in currents for position in POSITIONS]
    runs, where = merge_currents([value for band in currents.values() for value in band])
    members = [[name for name, run in zip(names, where) if run == number] for number in range(len(runs))]
    labels = ["+".join(f"{band} {position}" for band, position in group) for group in members]
    print(f"model: block runs at {len(runs)} currents, " + ", ".join(f"{value / unit:.3f}" for value in runs) + " units",
          file=sys.stderr)

    # Run each current in a deck of its own, since every point of a dc sweep steps gmin over the whole deck
    loaded = loaded_inputs(FILTER.read_text())
    inputs = {side: [number for number, group in enumerate(members) if any(position in loaded[side] for _, position in group)]
              for side in loaded}
    positions = []
    for number, amps in enumerate(runs):
        scale = span_scale(amps, unit)
        inp_hz = input_frequency(members[number], loaded["inp"], F0_HZ * scale)
        place = folder / f"blocks_{number}"
        place.mkdir(exist_ok=True)
        for stale in place.glob("model_*.txt"):
            stale.unlink()
        print(f"model: block run {number + 1} of {len(runs)}, {labels[number]}, inp read at {sweep_point(inp_hz):.4g} Hz",
              file=sys.stderr)
        run_deck(place, "model_blocks", block_deck(header, netlist, [amps], scale, inp_hz), "model")
        positions += read_positions(place, [amps], scale, inp_hz)
    card = modelfit.fit_card(positions, unit, inputs)
    card_file = modelfit.write_card(card, folder / "ota_model.sp",
                                    title=f"lpf_ota model card, fitted at {environment_value('SIGNOFF_CORNER')}")
    report_card(positions, card, labels)
    g3 = currents["ecg"][POSITIONS.index("g3")]
    figures = {"g3_units": g3 / unit, "gm_unit_ns": 1e9 * modelfit.card_value(card, "gm", g3) / (g3 / unit)}
    if not compare_filter:
        return figures, card_file

    # Compare the filters in each band
    ac = {}
    for band in bands.BANDS.values():
        print(f"model: filter_ac in {band.name} on transistors and on the model", file=sys.stderr)
        ac[band.name] = compare(folder, header, netlist, card_file, "filter_ac",
                                lambda place, band=band: response.measure_table(read_wrdata(place / "ac.txt", 3, "frequency"), band),
                                band)
        print(f"model: {band.name} q {ac[band.name]['transistor']['q']:.4f}, model q {ac[band.name]['model']['q']:.4f}",
              file=sys.stderr)
    for label in ("transistor", "model"):
        check_bands({name: found[label]["f3db_hz"] for name, found in ac.items()}, label)
    for band in bands.BANDS.values():
        transistor, model = ac[band.name]["transistor"], ac[band.name]["model"]
        suffix = "" if band is bands.ECG else f"_{band.name}"
        figures.update({f"f3db{suffix}_hz": transistor["f3db_hz"], f"model_f3db{suffix}_hz": model["f3db_hz"]})
        if band is bands.ECG:
            figures.update({"q": transistor["q"], "model_q": model["q"]})
        figures[f"f3db_error{suffix}_pct"] = 100 * abs(model["f3db_hz"] / transistor["f3db_hz"] - 1)

    # Compare the noise in ECG
    print("model: noise in ecg on transistors and on the model", file=sys.stderr)
    density = compare(folder, header, netlist, card_file, "noise",
                      lambda place: noise.measure_table(read_wrdata(place / "noise.txt", 3, "frequency")), bands.ECG)
    figures.update({
        "vn_in_uvrms": density["transistor"]["vn_in_uvrms"], "model_vn_in_uvrms": density["model"]["vn_in_uvrms"],
        "noise_error_pct": 100 * abs(density["model"]["vn_in_uvrms"] / density["transistor"]["vn_in_uvrms"] - 1),
    })
    return figures, card_file


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the OTA model at this corner and compare the filter on it with the transistors.")
    parser.add_argument("--fit-only", action="store_true", help="write the model card and skip the filter runs")
    arguments = parser.parse_args(argv)
    try:
        figures, _ = measure(not arguments.fit_only)
        print_figures(figures)
    except MeasurementError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
