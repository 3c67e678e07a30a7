# Verilog-A model fit and filter comparison

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from analysis import modelfit, noise, response
from analysis.netlist import bias_unit, environment_value, split_card, split_words
from analysis.spiceio import MeasurementError, include, print_figures, read_printed, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
FILTER = CIRCUITS / "lpf.sp"
OTHER_CELLS = ("bias.sp", "precharge.sp", "buffer.sp")
POSITIONS = ("g1", "g2", "g3", "g4")
F0_HZ = 100.0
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


def bias_deck(header, ota, filter_path, probes):
    wanted = [f"i(v.xdut.{probe})" for probe in probes]
    lines = ["model bias currents of the filter", include(header), include(ota),
             *(include(CIRCUITS / name) for name in OTHER_CELLS), include(filter_path),
             include(BENCHES / "common" / "fixture.sp"), "vsrc src 0 dc 0.5",
             ".control", "set num_threads=1", "op",
             f"print {' '.join(wanted)} > model_bias.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n", wanted


def block_deck(header, ota, currents):
    """Every block measurement of the ota at the given bias currents, one instance each."""
    count = len(currents)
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
    lines += ["ac dec 20 1 1k", f"wrdata model_ac_p.txt {outputs} {inputs_p}",
              "alter vp acmag=0", "alter vn acmag=1", "ac dec 20 1 1k", f"wrdata model_ac_n.txt {outputs} {inputs_n}",
              "alter vn acmag=0", "alter vo acmag=1", "ac dec 20 1 1k", f"wrdata model_ac_o.txt {outputs}",
              "alter vo acmag=0"]

    # input admittance at f0 with each input away from the common mode
    for source, currents in (("p", inputs_p), ("n", inputs_n)):
        lines.append(f"alter v{source} acmag=1")
        for level_index, level in enumerate(INPUT_LEVELS):
            lines += [f"alter v{source} dc={0.5 + level!r}", f"ac lin 3 {F0_HZ!r} {1.02 * F0_HZ!r}",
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


def filter_deck(bench, header, cells):
    """A filter bench deck with the header and the given cell files in front of its own includes."""
    text = bench.read_text().splitlines()
    lines = [text[0], include(header), *(include(cell) for cell in cells)]
    for line in text[1:]:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        lines.append(include(bench.parent / match[1]) if match else line)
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


def read_positions(folder, currents):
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
        gm_p, pole_p, ratio_p = modelfit.fit_transfer(frequency, drive_p.complex_column(column))
        gm_n, pole_n, ratio_n = modelfit.fit_transfer(drive_n.scale, -drive_n.complex_column(column))
        gm, pole, pole_ratio = 0.5 * (gm_p + gm_n), math.sqrt(pole_p * pole_n), math.sqrt(ratio_p * ratio_n)

        # input admittances at f0
        at = int(np.argmin(np.abs(np.log(frequency / F0_HZ))))
        ginp, cinp = modelfit.admittance(drive_p.complex_column(1 + 2 * count + 2 * index)[at], frequency[at])
        ginn, cinn = modelfit.admittance(drive_n.complex_column(1 + 2 * count + 2 * index)[at], drive_n.scale[at])

        # input capacitance against each input's level
        cinp1, cinp2 = input_curve(folder, "p", count, index, frequency[at], cinp)
        cinn1, cinn2 = input_curve(folder, "n", count, index, frequency[at], cinn)

        # output admittance at f0, current into the output
        go, co = modelfit.admittance(-drive_o.complex_column(column)[at], drive_o.scale[at])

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
        white, flicker = modelfit.fit_noise(table.scale, table.column(1) / NOISE_GAIN)

        positions.append(modelfit.Position(
            amps=currents[index], diode_volts=diodes[f"v(vdd)-v(b{index + 1})"], gm=gm, pole=pole, pole_ratio=pole_ratio, vl=vl,
            h2p=h2p, h4p=h4p, h2n=h2n, h4n=h4n, vos=vos, go=go, output_x=sweep_o.scale - 0.5, output_current=-sweep_o.column(1 + index), comp1=comp1, comp2=comp2,
            co=co, cinp=cinp, cinp1=cinp1, cinp2=cinp2, cinn=cinn, cinn1=cinn1, cinn2=cinn2, ginp=ginp, ginn=ginn, white=white, flicker=flicker))
    return positions


# Bench

def check_card_read(log, path):
    """ngspice only warns of a model parameter that it does not know, and runs on with the default."""
    match = re.search(r"unrecognized parameter \((\w+)\)", log)
    if match:
        raise MeasurementError(f"the model card sets {match[1]}, which the compiled model does not have; see {path}")


def compare(folder, header, ota, card_file, bench, post):
    """Run one filter bench on the transistor ota and on the model; return both figure sets."""
    figures = {}
    for label, cell in (("transistor", ota), ("model", card_file)):
        place = folder / f"{bench}_{label}"
        place.mkdir(exist_ok=True)
        for stale in place.glob("*.txt"):
            stale.unlink()
        deck = filter_deck(BENCHES / f"{bench}.sp", header, [cell, *(CIRCUITS / name for name in OTHER_CELLS)])
        check_card_read(run_deck(place, bench, deck, "model"), place / f"{bench}.log")
        figures[label] = post(place)
    return figures


def report_card(positions, card, names):
    print(f"model: {'position':8s} {'nA':>7s} {'units':>6s} {'Gm nS':>7s} {'pole Hz':>8s} {'V_L mV':>7s} "
          f"{'h2p /V':>7s} {'h2n /V':>7s} {'vos mV':>7s} {'go pS':>7s} {'cinp pF':>7s}", file=sys.stderr)
    for name, position in zip(names, positions):
        print(f"model: {name:8s} {position.amps * 1e9:7.4f} {position.amps / card['unit']:6.3f} {position.gm * 1e9:7.3f} "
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

    # Read each position's bias in the filter
    print("model: bias currents of the filter", file=sys.stderr)
    probed, probes = probed_filter(FILTER.read_text())
    probed_path = folder / "lpf_probed.sp"
    probed_path.write_text(probed)
    deck, wanted = bias_deck(header, netlist, probed_path, probes)
    (folder / "model_bias.txt").unlink(missing_ok=True)
    run_deck(folder, "model_bias", deck, "model")
    found = read_printed(folder / "model_bias.txt", wanted)
    currents = [found[name] for name in wanted]
    if not all(value > 0 for value in currents):
        raise MeasurementError(f"a position draws no bias current: {currents}")

    # Measure and fit the blocks
    print("model: block runs at " + ", ".join(f"{value / unit:.3f}" for value in currents) + " units", file=sys.stderr)
    for stale in folder.glob("model_*.txt"):
        if stale.name != "model_bias.txt":
            stale.unlink()
    run_deck(folder, "model_blocks", block_deck(header, netlist, currents), "model")
    positions = read_positions(folder, currents)
    card = modelfit.fit_card(positions, unit)
    card_file = modelfit.write_card(card, folder / "ota_model.sp",
                                    title=f"lpf_ota model card, fitted at {environment_value('SIGNOFF_CORNER')}")
    report_card(positions, card, POSITIONS)
    g3 = currents[POSITIONS.index("g3")]
    figures = {"g3_units": g3 / unit, "gm_unit_ns": 1e9 * modelfit.card_value(card, "gm", g3) / (g3 / unit)}
    if not compare_filter:
        return figures, card_file

    # Compare the filters
    print("model: filter_ac and noise on transistors and on the model", file=sys.stderr)
    ac = compare(folder, header, netlist, card_file, "filter_ac",
                 lambda place: response.measure_table(read_wrdata(place / "ac.txt", 3, "frequency")))
    density = compare(folder, header, netlist, card_file, "noise",
                      lambda place: noise.measure_table(read_wrdata(place / "noise.txt", 3, "frequency")))
    transistor, model = ac["transistor"], ac["model"]
    figures.update({
        "f3db_hz": transistor["f3db_hz"], "model_f3db_hz": model["f3db_hz"],
        "q": transistor["q"], "model_q": model["q"],
        "f3db_error_pct": 100 * abs(model["f3db_hz"] / transistor["f3db_hz"] - 1),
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
