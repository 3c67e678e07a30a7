# Datasheet generator

import argparse
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

from analysis import bands, response
from analysis.grid import place_folder
from analysis.results import (drawn_benches, limit_text, margin, netlist_label, read_revision, read_values,
                              typical_entries, worst)
from analysis.rst import list_table
from analysis.sweeps import amplitude_at
from analysis.spiceio import MeasurementError, read_wrdata
from analysis.sweep_tables import read_csv
from analysis.sweep_temperature import plot_temperature, sweep_table

NETLISTS = {"model", "schematic", "extracted"}

PORTS = {
    "vdd": ("supply", "0.855 to 0.945 V"),
    "vss": ("ground", "ground and substrate"),
    "vddd": ("supply", "logic supply of the band pins and ok, 1.6 to 1.95 V, or off"),
    "vin": ("input", "vcm ±150 mV, driven through 100 kΩ"),
    "vcm": ("input", "0.5 V reference, high impedance"),
    "iref": ("input", "1 nA at 27 °C, proportional to absolute temperature, sourced into the pin from vdd"),
    "eeg": ("input", "0 V or vddd from the logic, high with emg low selects EEG"),
    "emg": ("input", "0 V or vddd from the logic, high with eeg low selects EMG"),
    "ok": ("output", "0 V or vddd, high once the precharge hold has ended with vdd up, and low whenever vdd is absent"),
    "vout": ("output", "about 0.26 V, ±100 mV of signal, into 2 pF"),
}

DIAGRAM = """\
            100 kOhm           V1 (C1 = 10 pF)            V2 (C2 = 10 pF)
  source ---/\\/\\/--- vin --[G1 +]--+------------[G3 +]---+------[buffer]--- vout --> ADC (2 pF)
                      vcm --[G1 -] |       vcm --[G3 -]  |
                      vcm --[G2 +]-+                     |
                       V2 --[G2 -] |                     |
                      vcm --[G4 +]-+                     |
                       V1 --[G4 -]                       |
  iref (1 nA PTAT) --> [bias] --> ib1 ib2 ib3 ib4 (18 : 18 : 1 : 8.5 units in ECG), ibuf, ipre
  eeg, emg (vddd) ---> [bias] decode: EEG lowers every unit, EMG raises the units and switches out part of C1 and C2
                       [precharge] holds V1 and V2 at vcm, with G3 at five units, until its timer ends
                       [okshift] release --> ok (vddd), low while vdd is absent"""

INTRODUCTION = """\
The lpf is a second-order Butterworth Gm-C low-pass filter with a 100 Hz corner, for the anti-alias
stage ahead of the ADC in each channel of a wearable ECG and EEG patch chip on SKY130. It runs from
0.9 V ±5 % over 0 to 70 °C and is specified for under 0.4 µW at the typical corner. There is no trim,
so every figure in this datasheet is untrimmed.

Its four transconductors are one symmetrical bulk-driven OTA cell. The input pair is a PMOS pair in
separate n-wells, whose common gate a replica sets so that the pair stays saturated at every corner,
and the NMOS mirrors are improved self-cascode mirrors whose upper device is forward body biased in
its own p-well in deep n-well. G1 drives the first integrator, G2 closes the loop onto it, G3 drives
the second integrator, and G4 damps V1. A bias attenuator divides the reference current into the four
positions' units, a precharge cell holds both integrators at vcm at power-up, and a source-follower
buffer drives the ADC input.

Two pins from the chip's logic select one of three bands. ECG, with both pins low, is the 100 Hz band
of the specification, so the filter meets its specification with no logic and no logic supply. EEG
(40 Hz) and EMG (500 Hz) are held to the ECG window scaled by their corner. Both pins high also select
ECG, so a stuck or crossed pin can only fall back to the specified band."""

POWER_EVENTS = """\
At power-up the precharge cell holds V1 and V2 at vcm through two NMOS switches, and runs G3 at five
units meanwhile, so that its slow nodes settle within the hold. Its timer, a replica diode fed with
half a unit from the bias, releases the loop after them. The timer runs only while vcm is up, so a
late vcm extends the hold until vcm arrives. Every supply event re-arms the hold: a ramp, a 2 ms loss, a 20 us glitch to 0 V and dips
to 0.3 V. A loss of iref alone does not re-arm it, because the bias gates keep their charge for
milliseconds and the integrators keep their state meanwhile. With the input within 20 mV of vcm, the
output comes within 2 mV of its final level within 20 ms of the supply's, the reference's or vcm's
return in every case. With the input held 150 mV from vcm at power-up, it fails this at ss_cold.

The release of the hold is level-shifted to vddd as ok. It rises once the hold has ended with vdd up,
and it falls whenever vdd is absent, also while vddd stays up, so your logic can restart its settling
count on each rising edge of ok."""

REPOWER_WINDOWS = {"supply": "2 ms supply loss", "iref": "2 ms iref loss", "glitch": "20 us glitch to 0 V",
                   "dip": "2 ms dip to 0.3 V", "brownout": "30 ms dip to 0.3 V"}

AGREEMENT_BANDS_HZ = (500.0, 1000.0, 5000.0)

POWER_ROWS = ("startup", "startup_offset", "startup_vcm_late", "repower", "ok_in_dips")

# pin settings of the band table in order, with both pins high decoded as ECG
PIN_SETTINGS = {(0, 0): "ECG", (1, 0): "EEG", (0, 1): "EMG", (1, 1): "ECG, both pins high"}
WINDOW_ROWS = {(0, 0): "f3db", (1, 0): "f3db_eeg", (0, 1): "f3db_emg", (1, 1): "f3db_both_high"}
BAND_PINS = ("eeg", "emg")

# filter_ac places at tt whose curves make the band plot
BAND_PLACES = {"ecg": "tt", "eeg": "tt eeg=1", "emg": "tt emg=1"}
BAND_STYLES = {"ecg": "C0-", "eeg": "C1-", "emg": "C2-"}
NETLIST_WORDS = {"extracted": "the extracted OTA in all four positions", "schematic": "the schematic OTA",
                 "model": "the OTA model"}
Q_FIGURE = "filter_ac.q"

COUNT_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


class Datasheet:
    """Sections of RST text and the pictures they name, all written into one folder."""

    def __init__(self, out):
        self.out = Path(out)
        self.lines = []

    def heading(self, title, mark="-"):
        self.lines += [title, mark * len(title), ""]

    def paragraph(self, text):
        self.lines += [text, ""]

    def literal(self, text):
        self.lines += ["::", ""] + ["    " + line for line in text.splitlines()] + [""]

    def picture(self, name, caption):
        path = self.out.parent / name
        self.lines += [f".. figure:: {name}", "", "   " + caption, ""]
        return path

    def given(self, title, path, what, option, mark="~"):
        """Head a section, and say it was not run when its input was not named."""
        self.heading(title, mark)
        if path is None:
            self.paragraph(f"Not run. The generator was given no {what} ({option}).")
        return path is not None

    def text(self):
        return "\n".join(self.lines).rstrip() + "\n"


# inputs

def read_rows(paths):
    """[[spec]] rows of a configuration and its included limits, each marked binding, project or stretch."""
    loaded = {}
    for path in paths:
        with open(path, "rb") as handle:
            loaded[Path(path).resolve()] = tomllib.load(handle)
    included = {(Path.cwd() / data["include"]).resolve() for data in loaded.values() if "include" in data}
    rows = {}
    for path, data in loaded.items():
        for row in data.get("spec", []):
            kind = "stretch" if row.get("stretch") else "binding" if path in included else "project"
            rows[row["name"]] = {**row, "kind": kind}
    if not rows:
        raise MeasurementError("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return rows


def read_corners(paths):
    corners = []
    for path in paths:
        with open(path, "rb") as handle:
            corners += tomllib.load(handle).get("corner", [])
    if not corners:
        raise MeasurementError("no [[corner]] entries in " + ", ".join(map(str, paths)))
    return corners


def read_records(path, numeric):
    """Lines of a make target's CSV, each with its corner, netlist and revision, numbers checked."""
    records = read_csv(path, numeric, text=("corner", "netlist", "revision"))
    for number, record in enumerate(records, start=2):
        labels = {label.strip() for label in record["netlist"].split(",")}
        if not labels <= NETLISTS:
            raise MeasurementError(f"{path}, line {number}: netlist {record['netlist']!r} is not one of {sorted(NETLISTS)}")
    return records


def read_pending(path):
    """Items of a pending list: a key, then its reason."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise MeasurementError(f"{path}, line {number}: a key with no reason: {line.strip()!r}")
        items.append((parts[0], parts[1].strip()))
    return items


def subcircuit_ports(path, name):
    """Port names of a .subckt line, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise MeasurementError(f"{path}: no .subckt {name}")


def tag(records):
    """Netlists and revisions of a set of records, for a caption."""
    netlists = sorted({label.strip() for record in records for label in record["netlist"].split(",")})
    revisions = sorted({record["revision"] for record in records})
    return f"{' and '.join(netlists)}, revision {', '.join(revisions)}"


# row figures

def typical(entries):
    found = typical_entries(entries)
    return found[0] if found else None


def extremes(entries):
    return min(entries, key=lambda entry: entry[1]), max(entries, key=lambda entry: entry[1])


def summary(row, entries):
    """Least, typical and greatest entry of a row, and whether every entry meets its limit."""
    low, high = extremes(entries)
    if "min" not in row and "max" not in row:
        status = "reported"
    else:
        status = "met" if all(margin(row, entry[1]) >= 0 for entry in entries) else "missed"
    return low, typical(entries), high, status


def figure_text(entry):
    return f"{entry[1]:.4g} ({entry[0]})" if entry else "none at tt"


def spread_text(entries):
    if not entries:
        return "not run"
    low, high = extremes(entries)
    return f"{figure_text(low)} to {figure_text(high)}"


def unit_text(row):
    unit = row.get("unit", "")
    return f"{limit_text(row)} {unit}".strip() if "min" in row or "max" in row else f"reported, {unit}".rstrip(", ")


def rows_table(rows, values, drawn, crossings=None):
    lines = []
    for name, row in rows.items():
        entries = values.get(name, [])
        spread = "not run" if crossings is None else spread_text(crossings.get(name, []))
        if not entries:
            lines.append([name, row["kind"], unit_text(row), "not run", "not run", "not run", spread, "not run", "not run"])
            continue
        low, middle, high, status = summary(row, entries)
        label = netlist_label(row, [entry[2] for entry in entries], drawn)
        middle_text = f"{len(entries)} samples" if is_sampled(row) else figure_text(middle)
        lines.append([name, row["kind"], unit_text(row), figure_text(low), middle_text,
                      figure_text(high), spread, status, label])
    header = ["row", "kind", "limit", "minimum", "typical", "maximum", "crossings", "status", "from"]
    return list_table(header, lines, widths=[12, 8, 14, 14, 12, 14, 18, 7, 9])


def is_sampled(row):
    """A row that judges every mismatch sample rather than a statistic of them."""
    return "samples" in row and "statistic" not in row


def mismatch_table(rows, values):
    """Least and greatest sample of each mismatch row at each corner and temperature."""
    lines = []
    for name, row in rows.items():
        if not is_sampled(row):
            continue
        places = {}
        for where, value, _ in values.get(name, []):
            place, _, sample = where.partition(" sample ")
            if not sample.strip().isdigit():
                raise MeasurementError(f"row {name}: {where!r} names no sample")
            places.setdefault(place, []).append(value)
        if not places:
            raise MeasurementError(f"row {name} has no samples")
        for place, found in places.items():
            status = "reported" if "min" not in row and "max" not in row else \
                "met" if all(margin(row, value) >= 0 for value in found) else "missed"
            lines.append([name, place, f"{min(found):.4g}", f"{max(found):.4g}", str(len(found)), status])
    if not lines:
        raise MeasurementError("no mismatch rows in the run")
    return list_table(["row", "corner", "least", "greatest", "samples", "status"], lines)


def about_table(rows):
    return list_table(["row", "what it measures"], [[name, row.get("about", "no description")] for name, row in rows.items()],
                      widths=[15, 85])


def missed_rows(rows, values):
    """Every measured row with an entry outside its limit, and its worst entry."""
    missed = []
    for name, row in rows.items():
        entries = values.get(name, [])
        if entries and ("min" in row or "max" in row) and summary(row, entries)[3] == "missed":
            missed.append((name, row, worst(row, entries)))
    return missed


# pictures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    print(f"datasheet: wrote {path}")


def plot_lines(path, groups, xlabel, ylabel, logx=False, limit=None):
    """One line a group of (x, y, style) points; groups maps a label to its points."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for label, (xs, ys, style) in groups.items():
        order = sorted(range(len(xs)), key=xs.__getitem__)
        axes.plot([xs[i] for i in order], [ys[i] for i in order], style, label=label)
    if limit is not None:
        axes.axhline(limit, color="0.4", linestyle=":", linewidth=1)
    if logx:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=7)
    save(figure, path)


def grouped(records, keys, x, y, style=lambda record: ".-"):
    groups = {}
    for record in records:
        label = ", ".join(str(record[key]) for key in keys)
        xs, ys, _ = groups.setdefault(label, ([], [], style(record)))
        xs.append(record[x])
        ys.append(record[y])
    return groups


# sections

def ports_section(sheet, circuit):
    ports = subcircuit_ports(circuit, "lpf")
    if ports != list(PORTS):
        raise MeasurementError(f"{circuit}: the lpf ports are {ports}, and this datasheet describes {list(PORTS)}")
    sheet.heading("Ports")
    sheet.paragraph("The ports are listed in the order of the ``lpf`` subcircuit.")
    sheet.paragraph(list_table(["port", "direction", "level"], [[name, *PORTS[name]] for name in ports], widths=[10, 15, 75]))
    return ports


def conditions_section(sheet, corners):
    sheet.heading("Operating conditions")
    sheet.paragraph("The filter is specified from 0.855 to 0.945 V and from 0 to 70 °C. The input is driven "
                    "through 100 kΩ, and the output drives the 2 pF input of the ADC. Every figure in this "
                    "datasheet is taken at the sign-off corners below, each with its own logic supply.")
    lines = [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')}",
              f"{corner.get('params', {}).get('vddd', 'not set')}", f"{corner.get('temp', '')}",
              corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    sheet.paragraph(list_table(["corner", "process", "supply (V)", "vddd (V)", "temperature (°C)", "resistors",
                                "capacitors"], lines))


def instance_section(sheet, ports):
    sheet.heading("Using the filter")
    sheet.paragraph("Include the filter and its blocks after the kit's models, and connect it as below. The "
                    "four OTA positions hold ``circuits/ota.sp``, or the extracted OTA ``build/ota_merged.spice`` "
                    "that ``make extraction`` writes from the drawn layout.")
    sheet.literal(".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n"
                  ".include circuits/ota.sp\n.include circuits/bias.sp\n.include circuits/precharge.sp\n"
                  ".include circuits/capswitch.sp\n.include circuits/okshift.sp\n"
                  ".include circuits/buffer.sp\n.include circuits/lpf.sp\n\n"
                  f"xfilter {' '.join(ports)} lpf")
    sheet.paragraph("Drive vin through the 100 kΩ source, hold vcm at 0.5 V from a high-impedance reference, and "
                    "source iref from vdd with a current proportional to absolute temperature. Drive eeg and emg "
                    "from logic outputs on vddd, and load ok with a logic input on vddd. With vddd off the pins sit "
                    "at 0 V, which is ECG. Every MOS of the blocks carries its junction areas and perimeters, and "
                    "the integrators are the kit's ``cap_mim_m3_1`` capacitors.")


def characteristics_section(sheet, arguments, revision, rows, values, drawn, crossings, ota):
    sheet.heading("Electrical characteristics")
    crossing_text = ("The crossings column gives the spread over the crossing corners of ``make crossings`` "
                     f"at revision {arguments.crossings_revision}, for the rows that run there."
                     if crossings is not None else
                     "The crossings column reads not run, because no crossing values were given (--crossings).")
    sheet.paragraph(f"Every figure below comes from ``signoff run signoff/lpf.toml`` at revision {revision}. "
                    "Minimum and maximum are taken over the five sign-off corners, and over 0, 27 and 70 °C "
                    "and both supplies where a row runs there, and typical is the tt corner. The from column says whether the figure comes from the model, the schematic or "
                    "the extracted layout, where extracted means the drawn OTA in every OTA position with the "
                    "other blocks as schematics. " + crossing_text + " Binding rows are the specification's, "
                    "project rows are the design's own, and stretch rows gate nothing.")
    sheet.paragraph(rows_table(rows, values, drawn, crossings))
    sheet.paragraph(about_table(rows))

    sheet.heading("Spread under mismatch", "~")
    sheet.paragraph("Each mismatch row runs the same 30 fixed seeds of the kit's threshold mismatch at every corner "
                    f"and temperature (the same run, revision {revision}). The table gives the least and greatest "
                    "sample at each place.")
    sheet.paragraph(mismatch_table(rows, values))

    if not sheet.given("Drawn OTA alone", ota, "values of the drawn OTA's own run", "--ota-values"):
        return
    ota_rows, ota_values, ota_drawn = ota
    sheet.paragraph(f"These rows come from ``signoff run signoff/ota.toml`` at revision {revision}, which also "
                    "requires zero DRC errors and an LVS match of the drawn OTA.")
    sheet.paragraph(rows_table(ota_rows, ota_values, ota_drawn))
    sheet.paragraph(about_table(ota_rows))


# bands

def is_band_row(name, row):
    """A row that sets a band pin, or that is named after a band."""
    return any(pin in row.get("at", {}) for pin in BAND_PINS) or name.endswith(("_eeg", "_emg"))


def entry_pins(name, row, where):
    """The eeg and emg levels of a band row's place, from its settings or else from the row's name."""
    settings = dict(word.split("=", 1) for word in where.replace(",", " ").split() if "=" in word)
    set_pins = [pin for pin in BAND_PINS if pin in row.get("at", {})]
    missing = [pin for pin in set_pins if pin not in settings]
    if missing:
        raise MeasurementError(f"row {name}: the place {where!r} does not name {', '.join(missing)}")
    if set_pins:
        return tuple(bands.pin_level(settings[pin], pin) if pin in settings else 0 for pin in BAND_PINS)
    return (int(name.endswith("_eeg")), int(name.endswith("_emg")))


def row_pins(name, row):
    """The pin setting that a band row names, or None for a row that runs at several."""
    at = row.get("at", {})
    if any(isinstance(at.get(pin), list) for pin in BAND_PINS):
        return None
    return tuple(int(at.get(pin, name.endswith(f"_{pin}"))) for pin in BAND_PINS)


def band_entries(rows, values):
    """Entries of every band row, split by pin setting, as {(setting, row name): entries}.

    A row that was not run keeps one empty line, under its own setting, or last where it runs at several.
    """
    found = {}
    for name, row in rows.items():
        if not is_band_row(name, row):
            continue
        entries = values.get(name, [])
        if not entries:
            found[(row_pins(name, row), name)] = []
        for entry in entries:
            found.setdefault((entry_pins(name, row, entry[0]), name), []).append(entry)
    order = list(PIN_SETTINGS)
    return dict(sorted(found.items(), key=lambda item: order.index(item[0][0]) if item[0][0] else len(order)))


def bands_table(rows):
    lines = []
    for pins, label in PIN_SETTINGS.items():
        name = WINDOW_ROWS[pins]
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise MeasurementError(f"no f3db window for {label}: the run's rows have no {name} with a min and a max")
        window = f"{rows[name]['min']:g} to {rows[name]['max']:g}"
        lines.append([label, str(pins[0]), str(pins[1]), f"{bands.decode(*pins).corner_hz:g}", window, name])
    return list_table(["band", "eeg", "emg", "nominal f3db (Hz)", "f3db window (Hz)", "row"], lines)


def band_rows_table(rows, values, drawn):
    lines = []
    for (pins, name), entries in band_entries(rows, values).items():
        row = rows[name]
        if not entries:
            lines.append([PIN_SETTINGS.get(pins, "every setting"), name, unit_text(row), "not run", "not run",
                          "not run", "not run", "not run"])
            continue
        low, middle, high, status = summary(row, entries)
        middle_text = f"{len(entries)} samples" if is_sampled(row) else figure_text(middle)
        lines.append([PIN_SETTINGS[pins], name, unit_text(row), figure_text(low), middle_text, figure_text(high), status,
                      netlist_label(row, [entry[2] for entry in entries], drawn)])
    if not lines:
        raise MeasurementError("the run has no band rows")
    header = ["band", "row", "limit", "minimum", "typical", "maximum", "status", "from"]
    return list_table(header, lines, widths=[10, 14, 14, 16, 14, 16, 7, 9])


def band_curves(folder, rows, values):
    """Each band's tt curve from its filter_ac run folder, as {band name: (frequency, gain_db, figures)}.

    Q is measured again from each curve and must match the run's own Q at that place, so a folder
    left over from another run is refused.
    """
    curves = {}
    for name, place in BAND_PLACES.items():
        path = Path(folder) / place_folder(place) / "ac.txt"
        table = read_wrdata(path, 3, "frequency")
        gain = table.complex_column(1)
        figures = response.measure_table(table, bands.BANDS[name])
        recorded = [value for row_name, entries in values.items() if rows.get(row_name, {}).get("figure") == Q_FIGURE
                    for where, value, _ in entries if where == place]
        if not recorded:
            raise MeasurementError(f"the run's values hold no Q at {place}, so {path} cannot be tied to the run")
        for value in recorded:
            if abs(value - figures["q"]) > 1e-3 * abs(value):
                raise MeasurementError(f"{path}: Q reads {figures['q']:.4g}, and the run's values give {value:.4g} "
                                       f"at {place}, so the curve is not from this run")
        curves[name] = (table.scale, response.gain_db(gain), figures)
    return curves


def curve_label(rows, values, drawn):
    """The netlist of the filter_ac runs at the band places, as the figure names it."""
    netlists = [entry[2] for name, entries in values.items() if rows.get(name, {}).get("figure", "").startswith("filter_ac.")
                for entry in entries if entry[0] in BAND_PLACES.values()]
    return netlist_label({"figure": "filter_ac.f3db_hz"}, netlists, drawn)


def plot_band_curves(path, curves):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for name, (frequency, level, figures) in curves.items():
        axes.plot(frequency, level, BAND_STYLES[name],
                  label=f"{name.upper()}, f3db {figures['f3db_hz']:.1f} Hz, Q {figures['q']:.3f}")
    axes.axhline(-3.0, color="0.4", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=7)
    save(figure, path)


def bands_section(sheet, rows, values, drawn, revision, folder):
    sheet.heading("Bands")
    sheet.paragraph("The band is chosen by the two pins eeg and emg, which the bias cell takes down to the 0.9 V "
                    "domain and decodes. EEG lowers the bias unit of every position by about one ratio, so the gain "
                    "and Q stay near their ECG values. EMG switches out all of C1 and 6.4 pF of C2, whose plates are "
                    "then held at vcm, and raises the units of all four positions with switched sinks.")
    sheet.paragraph(bands_table(rows))
    sheet.paragraph(f"The band rows below come from ``signoff run signoff/lpf.toml`` at revision {revision}, the same "
                    "run as the electrical characteristics. Minimum and maximum are taken over the five corners and "
                    "the temperatures and supplies of each row, typical is the tt corner, and a row that holds "
                    "every pin setting (``sink_vds``) has a line for each setting.")
    sheet.paragraph(band_rows_table(rows, values, drawn))

    if not sheet.given("AC response in each band", folder, "filter_ac run folders of the sign-off run", "--band-ac"):
        return
    label = curve_label(rows, values, drawn)
    curves = band_curves(folder, rows, values)
    words = NETLIST_WORDS.get(label, f"the {label} netlists")
    picture = sheet.picture("datasheet_bands.png", f"Gain from the source to vout in each band at tt, on {words}, "
                                                   f"from ``signoff run signoff/lpf.toml`` at revision {revision}.")
    plot_band_curves(picture, curves)
    sheet.paragraph("The f3db and Q in the legend are measured from each curve with the fit span of its band, "
                    "and the Q matches the run's own value at that place.")


# Q of the pole pair

def q_spread(entries):
    low, high = extremes(entries)
    return [str(len(entries)), figure_text(low), figure_text(high)]


def read_grid_q(path):
    records = read_records(path, ["vdd_v", "temp_c", "q"])
    return [(f"{record['corner']} {record['vdd_v']:g} V {record['temp_c']:g} °C", record["q"], record["netlist"])
            for record in records], tag(records)


def outside_text(window, entries, what):
    outside = [entry for entry in entries if margin(window, entry[1]) < 0]
    if not outside:
        return f"every one of its {len(entries)} {what} lies inside that window."
    verb = "lies" if len(outside) == 1 else "lie"
    return (f"{len(outside)} of its {len(entries)} {what} {verb} outside that window, "
            f"up to {figure_text(worst(window, outside))}.")


def q_section(sheet, rows, values, revision, grid):
    sheet.heading("Q of the pole pair")
    sheet.paragraph("Every AC testbench fits the dominant pole pair of its response and prints its Q. The table "
                    "gives the least and greatest Q of each such row, over the places where it runs, and over "
                    "the grid of corners of ``make grid``.")
    lines = []
    chosen = {name: row for name, row in rows.items() if row.get("figure") == Q_FIGURE}
    for name, row in chosen.items():
        entries = values.get(name, [])
        lines.append([name, unit_text(row), *(q_spread(entries) if entries else ["0", "not run", "not run"])])
    points = None
    if grid is not None:
        points, grid_tag = read_grid_q(grid)
        lines.append([f"make grid ({grid_tag})", "reported", *q_spread(points)])
    if not lines:
        raise MeasurementError(f"the run has no row of {Q_FIGURE}")
    sheet.paragraph(list_table(["source", "limit", "places", "least", "greatest"], lines))

    # Compare the unjudged spreads with the corner window
    window = rows.get("q_factor")
    if window is None or "min" not in window or "max" not in window:
        return
    parts = [f"``q_factor`` holds Q within {window['min']:g} to {window['max']:g} at the sign-off corners only."]
    for name, row in chosen.items():
        if "min" not in row and "max" not in row and values.get(name):
            what = "samples" if is_sampled(row) else "places"
            parts.append(f"``{name}`` is reported and not judged, and " + outside_text(window, values[name], what))
    if points is not None:
        parts.append("Over the grid Q is reported and not judged, and " + outside_text(window, points, "points"))
    else:
        parts.append("The grid of corners is left out, because the generator was given no grid table (--grid).")
    sheet.paragraph(" ".join(parts))


def ac_section(sheet, path):
    if not sheet.given("AC response", path, "AC curves of the transistors and the model", "--ac-curves"):
        return
    records = read_records(path, ["frequency_hz", "gain_db"])
    corners = list(dict.fromkeys(record["corner"] for record in records))
    groups = grouped(records, ["corner", "netlist"], "frequency_hz", "gain_db",
                     lambda record: f"C{corners.index(record['corner'])}" + ("--" if record["netlist"] == "model" else "-"))
    picture = sheet.picture("datasheet_ac.png", f"Gain from the source to vout at each corner, transistors solid "
                                                f"and model dashed ({tag(records)}).")
    plot_lines(picture, groups, "frequency (Hz)", "gain (dB)", logx=True, limit=-3)
    sheet.paragraph(ac_agreement(records))


def ac_agreement(records, bands=AGREEMENT_BANDS_HZ):
    """A sentence on how far the model's gain departs from the transistors' up to each band edge."""
    gains = {}
    for record in records:
        if record["netlist"] in ("model", "extracted"):
            gains.setdefault((record["corner"], record["netlist"]), {})[record["frequency_hz"]] = record["gain_db"]
    corners = sorted({corner for corner, _ in gains})
    if not corners or any((corner, netlist) not in gains for corner in corners for netlist in ("model", "extracted")):
        raise MeasurementError("the AC curves need a model and an extracted curve at every corner")
    parts = []
    for stop in bands:
        worst = 0.0
        for corner in corners:
            model, transistor = gains[(corner, "model")], gains[(corner, "extracted")]
            # A sweep's points fall near, not on, the band edge
            shared = [f for f in transistor if f in model and f <= stop * 1.05]
            if not shared or max(shared) < stop / 1.05:
                raise MeasurementError(f"the AC curves at {corner} do not reach {stop:g} Hz")
            worst = max(worst, max(abs(model[f] - transistor[f]) for f in shared))
        parts.append(f"{worst:.1f} dB up to {stop:g} Hz")
    return ("The model's gain departs from the transistors' by at most " + ", ".join(parts[:-1]) + " and " + parts[-1]
            + f" over the {COUNT_WORDS.get(len(corners), str(len(corners)))} corners. Above the corner the model falls faster, because it carries no "
            "capacitive feedthrough from input to output, so take stop-band attenuation above about 1 kHz from "
            "the transistors.")


def thd_section(sheet, path, title, x, option, what):
    if not sheet.given(title, path, what, option):
        return
    records = read_records(path, ["frequency_hz", "amplitude_mvpp", "thd_pct"])
    other = "frequency_hz" if x == "amplitude_mvpp" else "amplitude_mvpp"
    for record in records:
        record["group"] = f"{record['corner']} {record[other]:g} {'Hz' if other == 'frequency_hz' else 'mVpp'}"
    name = "datasheet_thd_" + ("amplitude" if x == "amplitude_mvpp" else "frequency") + ".png"
    picture = sheet.picture(name, f"{title}, with the 1 % limit dotted ({tag(records)}).")
    xlabel = "amplitude (mVpp)" if x == "amplitude_mvpp" else "frequency (Hz)"
    plot_lines(picture, grouped(records, ["group"], x, "thd_pct"), xlabel, "THD (%)",
               logx=x == "frequency_hz", limit=1.0)


def model_thd_section(sheet, path):
    if not sheet.given("Model against transistors", path, "comparison of the model's THD with the transistors'",
                       "--model-thd"):
        return
    records = read_records(path, ["frequency_hz", "amplitude_mvpp", "thd_extracted_pct", "thd_model_pct",
                                  "difference_pct"])
    sheet.paragraph("Before any sweep on the model is quoted, its THD is compared with that of the filter on the "
                    "extracted OTA, on the same three THD testbenches at every corner. The model matches where it "
                    f"is within 15 % of the transistors' THD ({tag(records)}).")
    lines = [[record["corner"], record.get("bench", ""), f"{record['amplitude_mvpp']:g} mVpp at {record['frequency_hz']:g} Hz",
              f"{record['thd_extracted_pct']:.3f}", f"{record['thd_model_pct']:.3f}", f"{record['difference_pct']:+.1f}",
              record.get("match", "")] for record in records]
    sheet.paragraph(list_table(["corner", "testbench", "tone", "extracted THD (%)", "model THD (%)",
                                "difference (%)", "match"], lines))
    straddle = [record for record in records
                if (record["thd_extracted_pct"] > 1.0) != (record["thd_model_pct"] > 1.0)]
    if straddle:
        cases = ", ".join(f"{record['corner']} at {record['amplitude_mvpp']:g} mVpp and {record['frequency_hz']:g} Hz "
                          f"({record['thd_model_pct']:.3f} % against {record['thd_extracted_pct']:.3f} %)"
                          for record in straddle)
        sheet.paragraph(f"The model and the transistors fall on opposite sides of 1 % at {cases}, so the model's "
                        "curves must not be read as meeting or missing the 1 % limit at those points.")


def dynamic_range_section(sheet, path):
    if not sheet.given("Dynamic range", path, "dynamic-range curve", "--dynamic-range"):
        return
    records = read_records(path, ["amplitude_mvpp", "sndr_db", "thd_pct", "noise_uvrms"])
    picture = sheet.picture("datasheet_dynamic_range.png",
                            f"Signal to noise and distortion against input amplitude ({tag(records)}).")
    plot_lines(picture, grouped(records, ["corner"], "amplitude_mvpp", "sndr_db"), "amplitude (mVpp)", "SNDR (dB)",
               logx=True)

    # Summarize each corner at the 1 % THD amplitude
    lines = []
    for corner in dict.fromkeys(record["corner"] for record in records):
        points = sorted((record for record in records if record["corner"] == corner), key=lambda r: r["amplitude_mvpp"])
        noise = points[0]["noise_uvrms"]
        at_limit = amplitude_at([r["amplitude_mvpp"] for r in points], [r["thd_pct"] for r in points], 1.0)
        reach = (f"{at_limit:.0f}", f"{20 * math.log10(at_limit * 1e-3 / (2 * math.sqrt(2)) / (noise * 1e-6)):.1f}") \
            if math.isfinite(at_limit) else ("not reached", "not reached")
        lines.append([corner, f"{noise:.1f}", f"{max(r['sndr_db'] for r in points):.1f}", *reach])
    sheet.paragraph("The noise is the model filter's output noise from 0.5 to 250 Hz, and the dynamic range is the "
                    "rms input at 1 % THD over it:")
    sheet.paragraph(list_table(["corner", "output noise (µVrms)", "peak SNDR (dB)", "amplitude at 1 % THD (mVpp)",
                                "dynamic range (dB)"], lines))


def startup_section(sheet, path, revision, rows, values, drawn):
    if not sheet.given("Start-up at ss_cold", path, "start-up waveform", "--startup-wave"):
        return
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    names = path.read_text().split("\n", 1)[0].split()
    table = read_wrdata(path, len(names), scale="time")
    if "v(out)" not in table.names:
        raise MeasurementError(f"{path}: no v(out) column in {table.names}")
    if "startup" not in rows or "startup" not in values:
        raise MeasurementError("the run has no startup row to name the waveform's netlist")
    label = netlist_label(rows["startup"], [entry[2] for entry in values["startup"]], drawn)
    picture = sheet.picture("datasheet_startup.png", f"Output and integrator nodes after a 1 ms supply ramp at "
                                                     f"ss_cold ({label}, revision {revision}).")
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    milliseconds = table.scale * 1e3
    top.plot(milliseconds, table.column(table.names.index("v(out)")), label="vout")
    top.set_ylabel("vout (V)")
    for name in ("dv1", "dv2"):
        if name in table.names:
            bottom.plot(milliseconds, table.column(table.names.index(name)) * 1e3, label=name)
    bottom.set_ylabel("V1, V2 less vcm (mV)")
    bottom.set_xlabel("time (ms)")
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.5)
        axes.legend(fontsize=7)
    save(figure, picture)


def temperature_section(sheet, path):
    if not sheet.given("Temperature", path, "temperature sweep", "--temperature"):
        return
    records = read_records(path, ["temp_c", "f3db_hz", "gain_2hz_db", "power_uw"])
    temperatures = [record["temp_c"] for record in records]
    sheet.paragraph(f"``make sweep-temperature`` runs the filter's AC and power testbenches from {min(temperatures):g} "
                    f"to {max(temperatures):g} °C. Each corner keeps its own process, supply, and resistor and "
                    f"capacitor corner, and only the temperature is swept ({tag(records)}).")
    picture = sheet.picture("datasheet_temperature.png",
                            f"f3db and supply power against temperature, with 0 to 70 °C shaded ({tag(records)}).")
    plot_temperature(records, picture, tag(records))
    print(f"datasheet: wrote {picture}")
    sheet.paragraph(sweep_table(records))


def grid_section(sheet, path):
    if not sheet.given("Grid of corners", path, "grid table", "--grid"):
        return
    records = read_records(path, ["vdd_v", "temp_c", "f3db_hz", "gain_2hz_db", "peaking_db", "thd_pct", "q"])
    missed = [record for record in records if record["missed"].strip()]
    sheet.paragraph(f"``make grid`` runs the AC and THD testbenches over 5 processes, low and high R and C, both "
                    f"ends of the supply and both ends of the temperature range ({tag(records)}). "
                    + ("No point misses a limit." if not missed else
                       f"{len(missed)} of {len(records)} points miss a limit, marked in the missed column."))
    columns = ["process", "rc", "vdd_v", "temp_c", "f3db_hz", "gain_2hz_db", "peaking_db", "thd_pct", "q", "missed"]
    sheet.paragraph(generic_table([{column: record[column] for column in columns} for record in records]))


def layout_section(sheet, path):
    if not sheet.given("Layout of the OTA", path, "layout picture", "--layout-picture"):
        return
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    name = os.path.relpath(path, sheet.out.parent)
    sheet.picture(name, "The drawn OTA from layout/ota.tcl, with its common-centroid input quad in four n-well "
                        "islands and each forward-biased mirror in its own p-well in deep n-well.")


def generic_table(records, skip=("netlist", "revision")):
    columns = [column for column in records[0] if column not in skip]
    lines = [[f"{record[column]:.4g}" if isinstance(record[column], float) else str(record[column])
              for column in columns] for record in records]
    return list_table(columns, lines)


def repower_table(folder, corners):
    """Settling of each repower window at each corner, from the post logs of a run's repower folder."""
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "post.log"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        figures = {}
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"(\w+)_settle_ms = (\S+)", line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise MeasurementError(f"{path}: not a number: {line.strip()}") from None
        missing = [name for name in REPOWER_WINDOWS if name not in figures]
        if missing:
            raise MeasurementError(f"{path} lacks the windows {', '.join(missing)}")
        found[corner] = figures
    lines = [[label, *(f"{found[corner][name]:.2f}" for corner in corners)] for name, label in REPOWER_WINDOWS.items()]
    return list_table(["event", *corners], lines)


def power_section(sheet, rows, values, drawn, crossings, revision, ramp, repower=None, corners=()):
    sheet.heading("Power-up and power events")
    sheet.paragraph(POWER_EVENTS)
    chosen = {name: rows[name] for name in POWER_ROWS if name in rows}
    sheet.paragraph(f"From ``signoff run signoff/lpf.toml`` at revision {revision}:")
    sheet.paragraph(rows_table(chosen, values, drawn, crossings))
    if repower:
        sheet.paragraph(f"Settling after each event of the ``repower`` testbench, in ms (extracted, the same run):")
        sheet.paragraph(repower_table(repower, corners))
    if not sheet.given("Supply ramp", ramp, "ramp sweep", "--ramp"):
        return
    records = read_records(ramp, [])
    sheet.paragraph(f"Settling against the supply's ramp time ({tag(records)}):")
    sheet.paragraph(generic_table(records))


def model_section(sheet, source, parameters):
    if sheet.given("Model", source, "Verilog-A model", "--model", mark="-"):
        path = Path(source)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        text = path.read_text()
        header = re.search(r"^\s*module\s+(\w+)\s*\(([^)]*)\)", text, re.M)
        body = re.search(r"^\s*analog\b.*?^\s*endmodule", text, re.M | re.S)
        if not header or not body:
            raise MeasurementError(f"{path}: no module header or no analog block")
        module, ports = header.group(1), [port.strip() for port in header.group(2).split(",")]
        body_text = body.group(0).rsplit("endmodule", 1)[0].rstrip()
        sheet.paragraph(f"The OTA model is the Verilog-A module ``{module}``. Its equations, as written in {source}:")
        sheet.literal(body_text)
        sheet.paragraph("The ``model`` testbench fits the parameters at each corner and writes them into its run "
                        "folder as ``ota_model.sp``, a model card with an ``ota`` subcircuit that instances it, so the "
                        "card replaces the transistor OTA by name. Compile the model with OpenVAF, load it before the "
                        "netlist, and include the card of the corner you need:")
        sheet.literal(f"openvaf {source} -o build/{path.stem}.osdi\n\n"
                      f".control\npre_osdi build/{path.stem}.osdi\n.endc\n"
                      ".include build/signoff/lpf/spec/model/tt/ota_model.sp\n"
                      f"x1 {' '.join(ports)} ota")
        sheet.paragraph("The model draws only its bias current from vdd, so take the supply power from the "
                        "transistors. Its parameters hold at the corner they were fitted at, and between the "
                        "positions' bias currents.")

    if not sheet.given("Fitted parameters", parameters, "file of the model's fitted parameters", "--model-parameters"):
        return
    records = read_records(parameters, ["value"])
    corners = list(dict.fromkeys(record["corner"] for record in records))
    names = list(dict.fromkeys((record.get("parameter", ""), record.get("unit", "")) for record in records))
    if not all(name for name, _ in names):
        raise MeasurementError(f"{parameters}: a line has no parameter name")
    found = {(record["parameter"], record["corner"]): record["value"] for record in records}
    lines = [[name, unit] + [f"{found[(name, corner)]:.4g}" if (name, corner) in found else "not fitted"
                             for corner in corners] for name, unit in names]
    sheet.paragraph(f"Fitted from block testbenches at each corner ({tag(records)}):")
    sheet.paragraph(list_table(["parameter", "unit", *corners], lines))


def open_section(sheet, pending, missed, unmeasured, revision):
    sheet.heading("Open items")
    items = read_pending(pending)
    sheet.paragraph("No release is cut while an item stands on the pending list:" if items else
                    "The pending list is empty.")
    if items:
        sheet.paragraph(list_table(["item", "reason"], [[f"``{key}``", reason] for key, reason in items], widths=[30, 70]))
    if unmeasured:
        sheet.paragraph(f"These rows have no figure in the run at revision {revision}, so they are not run: "
                        + ", ".join(unmeasured) + ".")
    if not missed:
        sheet.paragraph(f"Every measured row meets its limit at every corner of the run at revision {revision}.")
        return
    sheet.paragraph(f"These rows miss their limit in the run at revision {revision}, each at its worst corner:")
    lines = [[name, row["kind"], unit_text(row), f"{entry[1]:.4g}", entry[0]] for name, row, entry in missed]
    sheet.paragraph(list_table(["row", "kind", "limit", "worst", "at"], lines))


# command

def parse(argv):
    parser = argparse.ArgumentParser(description="write the filter's datasheet from a sign-off run and the sweeps")
    parser.add_argument("--out", required=True, help="the RST file; its pictures go beside it")
    run = parser.add_mutually_exclusive_group(required=True)
    run.add_argument("--revision", help="the revision of the sign-off run")
    run.add_argument("--revision-file", help="a file holding that revision alone")
    parser.add_argument("--values", required=True, help="spec/values.csv of signoff run signoff/lpf.toml")
    parser.add_argument("--limits", nargs="+", required=True, help="signoff/lpf.toml and its locked limits")
    parser.add_argument("--ota-values", help="spec/values.csv of signoff run signoff/ota.toml")
    parser.add_argument("--ota-config", help="signoff/ota.toml, with --ota-values")
    parser.add_argument("--pending", required=True, help="the pending list")
    parser.add_argument("--circuit", required=True, help="the SPICE file of the lpf subcircuit")
    parser.add_argument("--crossings", help="spec/values.csv of make crossings")
    parser.add_argument("--crossings-revision", help="the revision of that crossings run")
    parser.add_argument("--startup-wave", help="tran.txt of the startup testbench at ss_cold in the same run")
    parser.add_argument("--temperature", help="temperature.csv of make sweep-temperature")
    parser.add_argument("--ramp", help="CSV of the supply-ramp sweep")
    parser.add_argument("--repower", help="the repower folder of the same run (spec/repower), for each window's settling")
    parser.add_argument("--model-thd", help="CSV of the model's THD against the transistors'")
    parser.add_argument("--amplitude", help="CSV of THD against amplitude")
    parser.add_argument("--frequency", help="CSV of THD against frequency")
    parser.add_argument("--dynamic-range", help="CSV of the dynamic-range curve")
    parser.add_argument("--ac-curves", help="CSV of the AC curves of the transistors and the model")
    parser.add_argument("--model", help="the Verilog-A source of the OTA model")
    parser.add_argument("--model-parameters", help="CSV of the model's fitted parameters")
    parser.add_argument("--layout-picture", help="the PNG of the drawn OTA")
    parser.add_argument("--grid", help="CSV of make grid")
    parser.add_argument("--band-ac", help="the filter_ac folder of the same run (spec/filter_ac), for the band curves")
    arguments = parser.parse_args(argv)
    if (arguments.ota_values is None) != (arguments.ota_config is None):
        parser.error("--ota-values and --ota-config go together")
    if (arguments.crossings is None) != (arguments.crossings_revision is None):
        parser.error("--crossings and --crossings-revision go together")
    return arguments


def build(arguments, command):
    revision = read_revision(arguments.revision, arguments.revision_file)
    rows = read_rows(arguments.limits)
    values = read_values([arguments.values])
    drawn = drawn_benches(arguments.limits)
    crossings = read_values([arguments.crossings]) if arguments.crossings else None
    ota = None
    if arguments.ota_values:
        ota = (read_rows([arguments.ota_config]), read_values([arguments.ota_values]), drawn_benches([arguments.ota_config]))

    sheet = Datasheet(arguments.out)
    sheet.paragraph(f".. Generated by {command}")
    sheet.heading("lpf datasheet", "=")
    sheet.paragraph(INTRODUCTION)
    sheet.paragraph(f"This datasheet is generated by ``make datasheet`` from the sign-off run at revision {revision} "
                    "and the sweeps named in each section. Edit the generator, ``analysis/datasheet.py``, rather "
                    "than this file.")
    sheet.literal(DIAGRAM)
    ports = ports_section(sheet, arguments.circuit)
    conditions_section(sheet, read_corners(arguments.limits))
    instance_section(sheet, ports)
    characteristics_section(sheet, arguments, revision, rows, values, drawn, crossings, ota)
    bands_section(sheet, rows, values, drawn, revision, arguments.band_ac)
    q_section(sheet, rows, values, revision, arguments.grid)

    sheet.heading("Curves")
    ac_section(sheet, arguments.ac_curves)
    model_thd_section(sheet, arguments.model_thd)
    thd_section(sheet, arguments.amplitude, "THD against amplitude", "amplitude_mvpp", "--amplitude",
                "sweep of THD against amplitude")
    thd_section(sheet, arguments.frequency, "THD against frequency", "frequency_hz", "--frequency",
                "sweep of THD against frequency")
    dynamic_range_section(sheet, arguments.dynamic_range)
    startup_section(sheet, arguments.startup_wave, revision, rows, values, drawn)
    temperature_section(sheet, arguments.temperature)
    grid_section(sheet, arguments.grid)
    layout_section(sheet, arguments.layout_picture)

    corners = [corner["name"] for corner in read_corners(arguments.limits)]
    power_section(sheet, rows, values, drawn, crossings, revision, arguments.ramp, arguments.repower, corners)
    model_section(sheet, arguments.model, arguments.model_parameters)
    missed = missed_rows(rows, values) + (missed_rows(ota[0], ota[1]) if ota else [])
    unmeasured = [name for name in rows if name not in values]
    if ota:
        unmeasured += [name for name in ota[0] if name not in ota[1]]
    open_section(sheet, arguments.pending, missed, unmeasured, revision)
    return sheet


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parse(argv)
    command = "python3 -m analysis.datasheet " + shlex.join(argv)
    try:
        print(f"datasheet: reading the run's values from {arguments.values}")
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        sheet = build(arguments, command)
        Path(arguments.out).write_text(sheet.text())
        print(f"datasheet: wrote {arguments.out}")
    except (MeasurementError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
