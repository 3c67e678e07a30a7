# Sweep tables on the OTA model

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from analysis import modelfit, response, sweeps
from analysis.results import read_revision
from analysis.rst import list_table
from analysis.spiceio import MeasurementError, read_wrdata

MATCH_PCT = 15.0
TRANSISTOR = "extracted"
MODEL = "model"
CONFIG = "sweeps/sweeps.toml"

# bench, make target, CSV name and the numeric columns that each kind reads
KINDS = {
    "thd": ("model_thd", "model-thd", ["frequency_hz", "amplitude_mvpp", "thd_pct", "fundamental_mvpp"]),
    "amplitude": ("sweep_amplitude", "sweep-amplitude", ["frequency_hz", "amplitude_mvpp", "thd_pct", "fundamental_mvpp"]),
    "frequency": ("sweep_frequency", "sweep-frequency", ["frequency_hz", "amplitude_mvpp", "thd_pct", "fundamental_mvpp"]),
    "dynamic-range": ("dynamic_range", "dynamic-range",
                      ["frequency_hz", "amplitude_mvpp", "thd_pct", "fundamental_mvpp", "noise_uvrms", "sndr_db"]),
}

# units of the model card's quantities; a trend's coefficients are named NAME_0 to NAME_2
QUANTITY_UNITS = {
    "gm": "S", "pole": "Hz", "pole_ratio": "1", "vl": "V", "go": "S", "co": "F", "cinp": "F", "cinn": "F", "white": "A^2/Hz",
    "flicker": "A^2", "knee_hi": "A", "slope_hi": "V", "knee_lo": "A", "slope_lo": "V",
    "h2p": "1/V", "h4p": "1/V^3", "h2n": "1/V", "h4n": "1/V^3", "vos": "V", "comp1": "1/V", "comp2": "1/V^2",
    "cinp1": "1/V", "cinp2": "1/V^2", "cinn1": "1/V", "cinn2": "1/V^2", "ginp": "S", "ginn": "S",
}
SINGLE_UNITS = {"unit": "A", "vc": "V", "diode_i0": "A", "diode_slope": "V", "diode_curve": "1/V^2",
                "log_min": "1", "log_max": "1"}


# Reading the runs

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: NaN or infinite value")
    return value


def read_csv(path, numeric, text=("corner", "netlist")):
    """Lines of a CSV with the named columns, numbers checked; a short, long or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = [*text, *numeric]
        if reader.fieldnames is None or not set(needed) <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: columns {reader.fieldnames}, and {needed} are needed")
        records = []
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise MeasurementError(f"{path}, line {line}: {len(record)} cells, {len(reader.fieldnames)} expected")
            for column in numeric:
                record[column] = number(record[column], f"{path}, line {line}, {column}")
            if not all(record[column].strip() for column in text):
                raise MeasurementError(f"{path}, line {line}: an empty {' or '.join(text)}")
            records.append(record)
    if not records:
        raise MeasurementError(f"{path}: no data lines")
    return records


def corner_folders(run, bench, corners):
    """Each corner's folder of a bench in a signoff run; a missing or stray corner fails."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder, so {bench} did not run")
    stray = sorted(path.name for path in folder.iterdir() if path.is_dir() and path.name not in corners)
    if stray:
        raise MeasurementError(f"{folder} holds corners outside the sweep: {', '.join(stray)}")
    missing = [corner for corner in corners if not (folder / corner).is_dir()]
    if missing:
        raise MeasurementError(f"{folder} has no run at {', '.join(missing)}")
    return {corner: folder / corner for corner in corners}


def read_bench(run, kind, corners):
    """Every line of a bench's per-corner CSVs, each checked against its folder's corner."""
    bench, _, numeric = KINDS[kind]
    records = []
    for corner, folder in corner_folders(run, bench, corners).items():
        print(f"sweep_tables: reading {bench} at {corner}")
        found = read_csv(folder / f"{bench}.csv", numeric)
        for record in found:
            if record["corner"] != corner:
                raise MeasurementError(f"{folder / bench}.csv: a line of corner {record['corner']} in the {corner} run")
        records += found
    return records


def expected_points(kind):
    """(frequency in Hz, amplitude in mVpp) of each point that a sweep runs at every corner."""
    if kind == "frequency":
        return [(float(frequency), float(sweeps.SWEEP_FREQUENCY_MVPP)) for frequency in sweeps.FREQUENCIES_HZ]
    return [(20.0, float(amplitude)) for amplitude in sweeps.AMPLITUDES_MVPP]


def check_grid(records, kind, corners):
    """Refuse a sweep with a missing, repeated or stray point, or a line not on the model."""
    wanted = expected_points(kind)
    for corner in corners:
        points = [(record["frequency_hz"], record["amplitude_mvpp"]) for record in records if record["corner"] == corner]
        if sorted(points) != sorted(wanted):
            missing = [point for point in wanted if point not in points]
            other = [point for point in points if point not in wanted or points.count(point) > 1]
            raise MeasurementError(f"{corner}: the sweep lacks {missing} and holds {other} (Hz, mVpp)")
    for record in records:
        if record["netlist"] != MODEL:
            raise MeasurementError(f"a {kind} line at {record['corner']} is on {record['netlist']}, not the model")


# Model against transistors

def comparison(records, corners):
    """One line per corner and THD testbench with the transistors' and the model's THD."""
    lines = []
    for corner in corners:
        for bench in sweeps.THD_BENCHES:
            pair = {}
            for record in records:
                if record["corner"] == corner and record.get("bench") == bench:
                    if record["netlist"] in pair or record["netlist"] not in (TRANSISTOR, MODEL):
                        raise MeasurementError(f"{bench} at {corner}: a repeated or unknown netlist {record['netlist']}")
                    pair[record["netlist"]] = record
            if set(pair) != {TRANSISTOR, MODEL}:
                raise MeasurementError(f"{bench} at {corner}: found {sorted(pair)}, both {TRANSISTOR} and {MODEL} are needed")
            transistor, model = pair[TRANSISTOR], pair[MODEL]
            tone = (transistor["frequency_hz"], transistor["amplitude_mvpp"])
            if tone != (model["frequency_hz"], model["amplitude_mvpp"]):
                raise MeasurementError(f"{bench} at {corner}: the two netlists ran different tones")
            lines.append(judged(corner, bench, *tone, transistor["thd_pct"], model["thd_pct"]))
    extra = [record for record in records if record.get("bench") not in sweeps.THD_BENCHES]
    if extra:
        raise MeasurementError(f"lines of unknown benches: {sorted({record.get('bench') for record in extra})}")
    return lines


def judged(corner, bench, frequency, amplitude, transistor, model):
    if transistor <= 0:
        raise MeasurementError(f"{bench} at {corner}: the transistors' THD is {transistor}")
    difference = 100 * (model / transistor - 1)
    return {"corner": corner, "bench": bench, "frequency_hz": frequency, "amplitude_mvpp": amplitude,
            "thd_extracted_pct": transistor, "thd_model_pct": model, "difference_pct": difference,
            "match": "yes" if abs(difference) <= MATCH_PCT else "miss",
            "straddle": (model > sweeps.THD_LIMIT_PCT) != (transistor > sweeps.THD_LIMIT_PCT)}


def against_reference(records, reference, corners):
    """Sweep points that ran the tone of a THD testbench, judged against the transistors' THD there."""
    known = {corner for corner in (line["corner"] for line in reference)}
    if not set(corners) <= known:
        raise MeasurementError(f"the model THD table has no line at {sorted(set(corners) - known)}")
    lines = []
    for line in reference:
        if line["corner"] not in corners:
            continue
        for record in records:
            if (record["corner"], record["frequency_hz"], record["amplitude_mvpp"]) == (
                    line["corner"], line["frequency_hz"], line["amplitude_mvpp"]):
                lines.append({**judged(line["corner"], line["bench"], line["frequency_hz"], line["amplitude_mvpp"],
                                       line["thd_extracted_pct"], record["thd_pct"]), "reference": line["revision"]})
    return lines


def read_reference(path):
    return read_csv(path, ["frequency_hz", "amplitude_mvpp", "thd_extracted_pct", "thd_model_pct"],
                    text=("corner", "bench", "revision"))


# Tables

def tone_text(frequency, amplitude):
    return f"{amplitude:g} mVpp at {frequency:g} Hz"


def comparison_table(lines, model_column="model THD (%)"):
    rows = [[line["corner"], line["bench"], tone_text(line["frequency_hz"], line["amplitude_mvpp"]),
             f"{line['thd_extracted_pct']:.3f}", f"{line['thd_model_pct']:.3f}", f"{line['difference_pct']:+.1f}",
             line["match"]] for line in lines]
    return list_table(["corner", "testbench", "tone", "extracted THD (%)", model_column, "difference (%)", "match"], rows)


def point_text(line):
    return (f"{line['bench']} at {line['corner']}, {line['thd_model_pct']:.3f} % on the model against "
            f"{line['thd_extracted_pct']:.3f} % on the extracted OTA ({line['difference_pct']:+.1f} %)")


def misses_text(lines):
    misses = [line for line in lines if line["match"] == "miss"]
    if misses:
        text = f"Misses of the {MATCH_PCT:g} % criterion: {'; '.join(map(point_text, misses))}."
    else:
        text = f"Every point is within {MATCH_PCT:g} % of the transistors' THD, so there are no misses."

    # A close match can still put the two netlists on either side of the limit
    straddles = [line for line in lines if line["straddle"]]
    if straddles:
        text += (f" The model and the extracted OTA fall on opposite sides of the {sweeps.THD_LIMIT_PCT:g} % limit "
                 f"at {'; '.join(map(point_text, straddles))}. The model's figure cannot show the limit met or "
                 f"missed there.")
    return text


def grid_table(records, corners, row_key, row_label, value_key, value_label, digits):
    keys = sorted({record[row_key] for record in records})
    found = {(record["corner"], record[row_key]): record[value_key] for record in records}
    rows = [[f"{key:g}"] + [f"{found[(corner, key)]:.{digits}f}" for corner in corners] for key in keys]
    return list_table([row_label] + [f"{value_label} at {corner}" for corner in corners], rows)


def heading(target, bench, revision, source):
    return (f"Generated by make {target} with analysis/sweep_tables.py from signoff sim {CONFIG} {bench} "
            f"at revision {revision}. {source}")


MODEL_SOURCE = ("Every figure is from the filter with the Verilog-A OTA model in all four positions, the model "
                "being fitted at each corner from block runs on the extracted OTA.")


# Pictures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def ticker():
    import matplotlib.ticker
    return matplotlib.ticker


def finish(figure, axes, path, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    print(f"sweep_tables: wrote {path}")


def plot_curves(path, records, corners, x, y, xlabel, ylabel, title, logx=False, limit=None):
    """One line per corner of y against x."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in corners:
        mine = sorted((record for record in records if record["corner"] == corner), key=lambda record: record[x])
        axes.plot([record[x] for record in mine], [record[y] for record in mine], marker="o", markersize=3, label=corner)
    if limit is not None:
        axes.axhline(limit, color="0.4", linestyle=":", linewidth=1, label=f"{limit:g} %")
    if logx:
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(ticker().ScalarFormatter())
        axes.xaxis.set_minor_formatter(ticker().NullFormatter())
    finish(figure, axes, path, xlabel, ylabel, title)


def plot_comparison(path, lines, title):
    """Model THD against the transistors' THD, with the band of the match criterion."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 3.6))
    top = 1.2 * max(max(line["thd_extracted_pct"], line["thd_model_pct"]) for line in lines)
    axes.plot([0, top], [0, top], color="0.3", linewidth=0.8)
    axes.fill_between([0, top], [0, (1 - MATCH_PCT / 100) * top], [0, (1 + MATCH_PCT / 100) * top],
                      color="0.9", label=f"within {MATCH_PCT:g} %")
    for bench, marker in zip(sweeps.THD_BENCHES, "osD"):
        mine = [line for line in lines if line["bench"] == bench]
        axes.scatter([line["thd_extracted_pct"] for line in mine], [line["thd_model_pct"] for line in mine],
                     marker=marker, s=18, label=bench, zorder=3)
    axes.set_xlim(0, top)
    axes.set_ylim(0, top)
    finish(figure, axes, path, "THD, extracted OTA (%)", "THD, model (%)", title)


# Writing

def write_csv(path, records, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(records)
    print(f"sweep_tables: wrote {len(records)} lines to {path}")


def write_text(path, parts):
    Path(path).write_text("\n\n".join(parts) + "\n")
    print(f"sweep_tables: wrote {path}")


def collect_thd(arguments, corners, out):
    bench, target, _ = KINDS["thd"]
    lines = comparison(read_bench(arguments.run, "thd", corners), corners)
    for line in lines:
        line.update({"netlist": f"{TRANSISTOR}, {MODEL}", "revision": arguments.revision})
    write_csv(out / f"{bench}.csv", lines, ["corner", "bench", "frequency_hz", "amplitude_mvpp", "thd_extracted_pct",
                                             "thd_model_pct", "difference_pct", "match", "netlist", "revision"])
    source = (f"The extracted columns are the filter with the extracted OTA in all four positions, and the model "
              f"columns are the filter with the Verilog-A OTA model fitted at the same corner. The model matches "
              f"where its THD is within {MATCH_PCT:g} % of the transistors' THD, and a point outside that is a miss.")
    write_text(out / f"{bench}.rst", [heading(target, bench, arguments.revision, source), comparison_table(lines),
                                      misses_text(lines)])
    plot_comparison(out / f"{bench}.png", lines, f"THD, model against extracted OTA, revision {arguments.revision}")
    print(f"sweep_tables: {sum(line['match'] == 'miss' for line in lines)} misses in {len(lines)} points")


def collect_sweep(arguments, kind, corners, out):
    bench, target, numeric = KINDS[kind]
    records = read_bench(arguments.run, kind, corners)
    check_grid(records, kind, corners)
    for record in records:
        record["revision"] = arguments.revision
    write_csv(out / f"{bench}.csv", records, ["corner", *numeric, "netlist", "revision"])

    # Judge the points that share a tone with a THD testbench
    reference = read_reference(arguments.reference)
    checked = against_reference(records, reference, corners)
    references = ", ".join(sorted({line["reference"] for line in checked})) or "none"
    check_text = (f"Points of this sweep at the tone of a THD testbench, against the extracted OTA's THD in the "
                  f"model THD table (revision {references}). A point matches within {MATCH_PCT:g} %.")

    title = f"model, revision {arguments.revision}"
    parts = [heading(target, bench, arguments.revision, MODEL_SOURCE)]
    if kind == "amplitude":
        parts += [grid_table(records, corners, "amplitude_mvpp", "amplitude (mVpp)", "thd_pct", "THD (%)", 3),
                  limit_text(records, corners)]
        plot_curves(out / f"{bench}.png", records, corners, "amplitude_mvpp", "thd_pct", "amplitude at 20 Hz (mVpp)",
                    "THD (%)", f"THD against amplitude, {title}", limit=sweeps.THD_LIMIT_PCT)
    elif kind == "frequency":
        parts.append(grid_table(records, corners, "frequency_hz", "frequency (Hz)", "thd_pct", "THD (%)", 3))
        plot_curves(out / f"{bench}.png", records, corners, "frequency_hz", "thd_pct",
                    f"frequency at {sweeps.SWEEP_FREQUENCY_MVPP} mVpp (Hz)", "THD (%)",
                    f"THD against frequency, {title}", logx=True, limit=sweeps.THD_LIMIT_PCT)
    else:
        parts += [grid_table(records, corners, "amplitude_mvpp", "amplitude (mVpp)", "sndr_db", "SNDR (dB)", 1),
                  range_table(records, corners)]
        plot_curves(out / f"{bench}.png", records, corners, "amplitude_mvpp", "sndr_db", "amplitude at 20 Hz (mVpp)",
                    "SNDR (dB)", f"SNDR against amplitude, {title}", logx=True)
    parts += [check_text, comparison_table(checked, "model THD, this sweep (%)") if checked else
              "No point of this sweep shares a tone with a THD testbench.", misses_text(checked)]
    write_text(out / f"{bench}.rst", parts)


def first_crossing(records, corner):
    """Amplitude in mVpp where the corner's THD first reaches the limit; NaN if it never does."""
    mine = sorted((record for record in records if record["corner"] == corner), key=lambda record: record["amplitude_mvpp"])
    return sweeps.amplitude_at([record["amplitude_mvpp"] for record in mine], [record["thd_pct"] for record in mine],
                               sweeps.THD_LIMIT_PCT)


def crossing_text(amplitude):
    top = max(sweeps.AMPLITUDES_MVPP)
    return f"above {top} mVpp" if math.isnan(amplitude) else f"{amplitude:.0f} mVpp"


def limit_text(records, corners):
    found = ", ".join(f"{crossing_text(first_crossing(records, corner))} at {corner}" for corner in corners)
    return (f"THD reaches {sweeps.THD_LIMIT_PCT:g} % at {found}, interpolated in the log of both amplitude and THD "
            f"between sweep points.")


def range_table(records, corners):
    """Noise, peak SNDR and the dynamic range up to the amplitude of 1 % THD, per corner."""
    rows = []
    for corner in corners:
        mine = [record for record in records if record["corner"] == corner]
        noises = {record["noise_uvrms"] for record in mine}
        if len(noises) != 1:
            raise MeasurementError(f"{corner}: the lines give {len(noises)} different noise figures")
        noise = noises.pop()
        amplitude = first_crossing(records, corner)
        if math.isnan(amplitude):
            span = "not reached in the sweep"
        else:
            span = f"{20 * math.log10(amplitude * 1e3 / (2 * math.sqrt(2)) / noise):.1f}"
        rows.append([corner, f"{noise:.1f}", f"{max(record['sndr_db'] for record in mine):.1f}",
                     crossing_text(amplitude), span])
    header = ["corner", "output noise, 0.5 to 250 Hz (µVrms)", "peak SNDR (dB)",
              f"amplitude at {sweeps.THD_LIMIT_PCT:g} % THD", "dynamic range (dB)"]
    return (f"The dynamic range is the input amplitude at {sweeps.THD_LIMIT_PCT:g} % THD, as an rms level, over the "
            f"output noise. SNDR is the output fundamental over the root sum of the output noise and the harmonics."
            f"\n\n" + list_table(header, rows))


# AC curves and the fitted card

def parameter_unit(name):
    if name in SINGLE_UNITS:
        return SINGLE_UNITS[name]
    match = re.fullmatch(r"(\w+)_([012])", name)
    if not match or match[1] not in QUANTITY_UNITS:
        raise MeasurementError(f"the model card holds {name}, whose unit is not known")
    quantity, order = match[1], match[2]
    if quantity in modelfit.LOG_TRENDS + modelfit.KNEES:
        return f"ln {QUANTITY_UNITS[quantity]}" if order == "0" else "1"
    return QUANTITY_UNITS[quantity]


def read_card(path):
    """(parameter, value) pairs of the .model card in a fitted card file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == [".model"]]
    if len(starts) != 1:
        raise MeasurementError(f"{path}: {len(starts)} .model cards, one expected")
    pairs = []
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index].strip()
        if not line.startswith("+"):
            break
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise MeasurementError(f"{path}, line {index + 1}: not a parameter: {line!r}")
        pairs.append((match[1], number(match[2], f"{path}, line {index + 1}")))
    if not pairs:
        raise MeasurementError(f"{path}: no .model card with parameters")
    return pairs


def collect_curves(arguments, corners, out):
    revision = read_revision(arguments.revision, arguments.revision_file)
    folders = corner_folders(arguments.run, "model", corners)
    curves, parameters, figures = [], [], []
    for corner, folder in folders.items():
        print(f"sweep_tables: reading the model bench at {corner}")
        measured = {}
        for netlist, place in ((TRANSISTOR, "filter_ac_transistor"), (MODEL, "filter_ac_model")):
            table = read_wrdata(folder / place / "ac.txt", 3, "frequency")
            gain = table.complex_column(1)
            curves += [{"corner": corner, "netlist": netlist, "frequency_hz": frequency, "gain_db": level,
                        "revision": revision} for frequency, level in zip(table.scale, response.gain_db(gain))]
            measured[netlist] = response.measure_table(table)
        figures.append([corner] + [f"{measured[netlist][key]:{style}}" for key, style in
                                   (("f3db_hz", ".2f"), ("q", ".3f")) for netlist in (TRANSISTOR, MODEL)]
                       + [f"{100 * (measured[MODEL]['f3db_hz'] / measured[TRANSISTOR]['f3db_hz'] - 1):+.2f}"])
        parameters += [{"corner": corner, "parameter": name, "value": value, "unit": parameter_unit(name),
                        "netlist": TRANSISTOR, "revision": revision} for name, value in read_card(folder / "ota_model.sp")]

    # One card layout at every corner
    names = [[line["parameter"] for line in parameters if line["corner"] == corner] for corner in corners]
    if any(found != names[0] for found in names):
        raise MeasurementError("the fitted cards of the corners hold different parameters")

    write_csv(out / "ac_curves.csv", curves, ["corner", "netlist", "frequency_hz", "gain_db", "revision"])
    write_csv(out / "model_parameters.csv", parameters, ["corner", "parameter", "value", "unit", "netlist", "revision"])
    source = (f"Generated by make model-curves with analysis/sweep_tables.py from the model bench of the sign-off "
              f"run in {arguments.run} at revision {revision}. The extracted columns are the filter with the "
              f"extracted OTA in all four positions, and the model columns are the filter with the Verilog-A OTA "
              f"model fitted at the same corner.")
    header = ["corner", "f3db, extracted (Hz)", "f3db, model (Hz)", "Q, extracted", "Q, model", "f3db difference (%)"]
    card = (f"The fitted card has {len(names[0])} parameters at each corner, written to model_parameters.csv. A name "
            f"ending in _0, _1 or _2 is a coefficient of a quadratic in the natural log of the bias current over "
            f"one unit; where the unit reads ln, the quadratic gives the log of the quantity.")
    write_text(out / "model_curves.rst", [source, list_table(header, figures), card])
    plot_ac(out / "ac_curves.png", curves, corners, f"extracted solid, model dashed, revision {revision}")


def plot_ac(path, curves, corners, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for index, corner in enumerate(corners):
        for netlist, style in ((TRANSISTOR, "-"), (MODEL, "--")):
            mine = [line for line in curves if line["corner"] == corner and line["netlist"] == netlist]
            axes.plot([line["frequency_hz"] for line in mine], [line["gain_db"] for line in mine], style,
                      color=f"C{index}", linewidth=1, label=f"{corner}, {netlist}")
    axes.axhline(-3, color="0.4", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_ylim(-60, 5)
    finish(figure, axes, path, "frequency (Hz)", "gain (dB)", title)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="merge a model sweep's per-corner CSVs into one table and plot")
    parser.add_argument("kind", choices=[*KINDS, "curves"])
    parser.add_argument("run", help="the --out folder of signoff sim, or for curves a whole sign-off run")
    parser.add_argument("--corners", required=True, help="the swept corners, with commas between them")
    parser.add_argument("--revision", help="the revision that the run was made at")
    parser.add_argument("--revision-file", help="for curves, a file holding that revision alone")
    parser.add_argument("--reference", help="model_thd.csv of make model-thd, for the sweeps")
    parser.add_argument("--out", required=True, help="folder for the CSV, .rst and .png")
    arguments = parser.parse_args(argv)
    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not corners:
            raise MeasurementError("no corners given")
        if arguments.kind != "curves" and not (arguments.revision or "").strip():
            raise MeasurementError("no revision given")
        if arguments.kind not in ("thd", "curves") and arguments.reference is None:
            raise MeasurementError("a sweep needs --reference, the model THD table, which make model-thd writes")
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        if arguments.kind == "thd":
            collect_thd(arguments, corners, out)
        elif arguments.kind == "curves":
            collect_curves(arguments, corners, out)
        else:
            collect_sweep(arguments, arguments.kind, corners, out)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"sweep_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
