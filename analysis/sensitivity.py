# Threshold mismatch sensitivity of the filter

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from analysis import response
from analysis.netlist import (FUNCTIONS, KIT_MOS, NUMBER, environment_value, evaluate, flatten, logical_lines, parse_netlist,
                              read_netlist, split_card, split_words)
from analysis.rst import list_table
from analysis.spiceio import MeasurementError, include, print_figures, read_printed, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "circuits" / "lpf.sp"
BENCH = ROOT / "benches" / "filter_ac.sp"
TOP = "lpf"
KIT_FILES = ("models_global.spice", "models_fet.spice")
DEVICES_PER_DECK = 8
ASYMMETRY_LIMIT = 0.1
DOUBTFUL_SHARE_LIMIT = 0.01
RESOLUTION = 10.0
SIGNIFICANT_SHARE = 0.01


@dataclass(frozen=True)
class Figure:
    unit: str
    nominal_unit: str
    description: str
    nominal_name: str
    sigma_name: str


# f3db changes are reported in percent of the nominal f3db, which is printed in Hz
FIGURES = {
    "f3db": Figure("%", "Hz", "-3 dB frequency", "f3db_hz", "f3db_sigma_pct"),
    "gain_2hz": Figure("dB", "dB", "gain at 2 Hz", "gain_2hz_db", "gain_2hz_sigma_db"),
    "q": Figure("", "", "Q of the pole pair", "q", "q_sigma"),
    "vout": Figure("mV", "mV", "output level", "vout_mv", "vout_sigma_mv"),
}

AGAUSS = re.compile(r"\bagauss\s*\([^()]*\)")
NAME = re.compile(r"(?<![\w.])[a-z_]\w*(?!\w|\s*\()")
CORNER_SHIFT = re.compile(r"sw_vth0_\w+")


@dataclass
class Kit:
    constants: dict
    cells: dict


@dataclass
class Step:
    index: int
    device: object
    position: str
    cell: str
    sigma: float
    source: str
    deck: int


# Kit mismatch model

def read_kit(header):
    """The kit's global constants and MOS subcircuits, from the model files that the header includes."""
    header = Path(header)
    text = header.read_text(errors="replace")
    includes = {}
    for match in re.finditer(r"""(?im)^\s*\.include\s+['"]?([^'"\s]+)""", text):
        path = Path(match[1])
        includes[path.name] = path if path.is_absolute() else header.parent / path
    missing = [name for name in KIT_FILES if name not in includes]
    if missing:
        raise MeasurementError(f"{header} includes no {' or '.join(missing)}, so the kit's mismatch model cannot be read")
    for name in KIT_FILES:
        if not includes[name].is_file():
            raise MeasurementError(f"{includes[name]} does not exist")

    # Take the header's own parameters over the global ones
    constants = parse_netlist(includes["models_global.spice"].read_text(errors="replace"))[1]
    constants.update(parse_netlist(text)[1])
    cells = parse_netlist(includes["models_fet.spice"].read_text(errors="replace"))[0]
    return Kit(constants, cells)


def names_in(expression):
    return set(NAME.findall(NUMBER.sub("0", expression))) - set(FUNCTIONS)


def kit_value(name, expressions, values, shift, chain=()):
    """The value of a kit parameter, evaluating only what it depends on."""
    if name in values:
        return values[name]
    if name not in expressions:
        # The corner's threshold shifts live in a parameter file that is not read; the check in
        # threshold_sigma shows that they do not scale the mismatch term.
        if CORNER_SHIFT.fullmatch(name):
            values[name] = shift
            return shift
        raise MeasurementError(f"the kit does not define {name}")
    if name in chain:
        raise MeasurementError(f"the kit parameter {name} depends on itself")
    text = AGAUSS.sub("mismatch_draw", expressions[name])
    scope = {word: kit_value(word, expressions, values, shift, chain + (name,)) for word in names_in(text)}
    values[name] = evaluate(text, scope)
    return values[name]


def threshold_sigma(kit, model, geometry):
    """Sigma in volts of the kit's delvto for one device of this model and geometry.

    The kit's MOS subcircuits take w as the total width of all fingers, and
    mult only divides the mismatch (it adds no current), so the area is
    l * w * mult. Copies made with m share one draw and keep the sigma of one.
    """
    cell = kit.cells.get(model)
    if cell is None:
        raise MeasurementError(f"the kit has no subcircuit {model}")
    expressions = dict(kit.constants)
    expressions.update(cell.defaults)
    delvto = None
    for line in cell.lines:
        words = split_words(line)
        if words[0] == ".param":
            expressions.update(split_card(words[1:])[1])
        elif words[0].startswith("m"):
            delvto = split_card(words)[1].get("delvto", delvto)
    if delvto is None:
        raise MeasurementError(f"the kit's {model} sets no delvto")
    expressions["delvto"] = delvto
    expressions.update({name: repr(value) for name, value in geometry.items() if name != "m"})

    # A nominal header switches mismatch off; the mismatch samples switch it on
    expressions["mc_mm_switch"] = "1"

    # Draw the mismatch at 0, 1 and 2, with two corner shifts
    def shifted(draw, shift):
        return kit_value("delvto", expressions, {"mismatch_draw": float(draw)}, shift)

    sigma = shifted(1, 0.0) - shifted(0, 0.0)
    if not math.isfinite(sigma) or sigma <= 0:
        raise MeasurementError(f"the kit's delvto of {model} has no mismatch term")
    if not math.isclose(shifted(2, 0.0) - shifted(0, 0.0), 2 * sigma, rel_tol=1e-9) \
            or not math.isclose(shifted(1, 0.1) - shifted(0, 0.1), sigma, rel_tol=1e-9):
        raise MeasurementError(f"the kit's delvto of {model} is not linear in its mismatch draw")
    return sigma


# Netlist with gate sources

def source_name(instance):
    return f"vth_{instance}"


def gate_node(instance):
    return f"vthgate_{instance}"


def stepped_text(text):
    """The netlist with a 0 V source in series with the gate of every kit MOS inside a subcircuit.

    The source's positive node is the outer gate net, so a positive value
    lowers the inner gate and acts as a rise of the threshold.
    """
    logical = logical_lines(text)
    clash = re.search(r"(?<![\w.])(vth|vthgate)_\S+", "\n".join(logical))
    if clash:
        raise MeasurementError(f"the netlist already uses the name {clash[0]}, which the gate sources take")
    lines, inside = [], None
    for line in logical:
        words = split_words(line)
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        positional, named = split_card(words) if words[0].startswith("x") else ([], {})
        if inside is None or not positional or not KIT_MOS.fullmatch(positional[-1]):
            lines.append(line)
            continue
        if len(positional) != 6:
            raise MeasurementError(f"{inside}: {len(positional) - 2} nodes on the MOS {positional[0]}, 4 expected")
        instance, drain, gate, source, body, model = positional
        sizes = " ".join(f"{name}={value}" for name, value in named.items())
        lines.append(f"{source_name(instance)} {gate} {gate_node(instance)} dc 0")
        lines.append(f"{instance} {drain} {gate_node(instance)} {source} {body} {model} {sizes}".rstrip())
    return "\n".join(lines) + "\n"


def ngspice_source(prefix, device):
    """The ngspice name of the gate source of a device, such as v.xdut.xg1.vth_xtail."""
    parts = device.name.split(".")
    return ".".join(["v", prefix, *parts[:-1], source_name(parts[-1])])


def position_cells(cell):
    """{instance: subcircuit} of the instances in the top cell."""
    found = {}
    for line in cell.lines:
        if line.startswith("x"):
            positional = split_card(split_words(line))[0]
            found[positional[0]] = positional[-1]
    return found


# Testbench deck

def bench_parts(bench, circuit):
    """(deck lines outside the control block, control lines, wrdata file, wrdata vector) of a bench.

    The bench must include the filter once, and write its AC record with one wrdata line.
    """
    bench = Path(bench)
    if not bench.is_file():
        raise MeasurementError(f"{bench} does not exist")
    text = bench.read_text().splitlines()
    body, control, inside, found = [], [], False, 0
    for line in text[1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line.strip())
        elif word == ".end":
            continue
        elif word.startswith(".inc"):
            match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
            if not match:
                raise MeasurementError(f"{bench.name}: an include without a file: {line.strip()}")
            path = (bench.parent / match[1]).resolve()
            if path == Path(circuit).resolve():
                found += 1
            else:
                body.append(include(path))
        else:
            body.append(line)
    if found != 1:
        raise MeasurementError(f"{bench.name} must include {Path(circuit).name} once, found {found}")
    writes = [line for line in control if line.lower().startswith("wrdata")]
    if len(writes) != 1 or len(writes[0].split()) != 3:
        raise MeasurementError(f"{bench.name} must write its record with one 'wrdata FILE VECTOR' line, found {writes}")
    _, record, vector = writes[0].split()
    return [text[0], *body], control, record, vector.lower()


def run_lines(control, vector, stem):
    """The bench's own analysis, writing its record under stem, then the operating point."""
    lines = [f"wrdata {stem}_ac.txt {vector}" if line.lower().startswith("wrdata") else line for line in control]
    return lines + ["op", f"print {vector} > {stem}_op.txt"]


def step_deck(parts, header, stepped, steps, step_sigmas):
    """One deck that runs the nominal filter, each step and its negative, and the nominal again."""
    body, control, _, vector = parts

    # Ask print for more than its default six digits
    lines = [body[0], include(header), include(stepped), *body[1:], ".control", "set num_threads=1", "set numdgt=12"]
    lines += run_lines(control, vector, "nominal")
    for step in steps:
        volts = step_sigmas * step.sigma
        for sign, label in ((1, "plus"), (-1, "minus")):
            lines.append(f"alter {step.source} dc={sign * volts!r}")
            lines += run_lines(control, vector, f"d{step.index:03d}_{label}")
        lines.append(f"alter {step.source} dc=0")
    lines += run_lines(control, vector, "repeat")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading the runs

def read_run(folder, stem, vector):
    """{figure: value} of one run: f3db in Hz, gain at 2 Hz in dB, Q and the output level in mV."""
    figures = response.measure_table(read_wrdata(Path(folder) / f"{stem}_ac.txt", 3, "frequency"))
    level = read_printed(Path(folder) / f"{stem}_op.txt", [vector])[vector]
    return {"f3db": figures["f3db_hz"], "gain_2hz": figures["gain_2hz_db"], "q": figures["q"], "vout": 1e3 * level}


def change(name, value, nominal):
    """A figure's change from nominal, in its reporting unit (f3db in percent)."""
    if name == "f3db":
        return 100 * (value / nominal - 1)
    return value - nominal


def effects(nominal, plus, minus, step_sigmas):
    """{figure: (change per sigma, asymmetry, change for the step)} of one device.

    The change per sigma is the central difference. The asymmetry compares the
    step with its negative: it is zero for a linear response free of solver noise.
    """
    found = {}
    for name in FIGURES:
        up, down = change(name, plus[name], nominal[name]), change(name, minus[name], nominal[name])
        swing = 0.5 * (up - down)
        if swing == 0:
            asymmetry = 0.0 if up == down == 0 else math.inf
        else:
            asymmetry = abs(up + down) / abs(up - down)
        found[name] = (swing / step_sigmas, asymmetry, swing)
    return found


def shares(per_sigma, name="the figure"):
    """(total sigma, {device: share of the variance}) of one figure's changes per sigma."""
    variance = sum(value ** 2 for value in per_sigma.values())
    if not variance > 0 or not math.isfinite(variance):
        raise MeasurementError(f"no device moves {name}, so its sigma is undecided")
    return math.sqrt(variance), {name: value ** 2 / variance for name, value in per_sigma.items()}


def largest(share, count):
    """The count names with the largest shares, largest first; ties keep the order given."""
    return sorted(share, key=lambda name: -share[name])[:count]


def check_steps(name, share, asymmetry, swing, spread):
    """Refuse a figure whose steps are not linear or not above the solver's spread.

    A device is doubtful when its step and negative disagree by more than
    ASYMMETRY_LIMIT of the step's effect, or when that effect is within
    RESOLUTION times the spread of repeated nominal runs. Doubtful devices may
    hold at most DOUBTFUL_SHARE_LIMIT of the variance.
    """
    doubtful = [device for device in share
                if asymmetry[device] > ASYMMETRY_LIMIT or abs(swing[device]) <= RESOLUTION * spread]
    held = sum(share[device] for device in doubtful)
    if held > DOUBTFUL_SHARE_LIMIT:
        worst = largest({device: share[device] for device in doubtful}, 3)
        raise MeasurementError(f"{name}: devices whose step is not linear or is lost in the solver's spread hold "
                               f"{100 * held:.2f} % of the variance ({', '.join(worst)}); change the step")
    significant = [device for device in share if share[device] >= SIGNIFICANT_SHARE]
    return held, max((asymmetry[device] for device in significant), default=0.0)


# Tables

def group_shares(share, steps, key):
    """{group: share} summed over the devices that key puts in each group."""
    grouped = {}
    for step in steps:
        grouped[key(step)] = grouped.get(key(step), 0.0) + share[step.device.name]
    return grouped


def device_label(step):
    return step.device.name.split(".", 1)[1] if "." in step.device.name else step.device.name


def area(geometry):
    return geometry.get("w", 0.0) * geometry.get("l", 0.0) * geometry.get("mult", 1.0)


def csv_rows(steps, results):
    rows = []
    for step in steps:
        geometry = step.device.geometry
        row = {"position": step.position, "device": device_label(step), "cell": step.cell, "model": step.device.model,
               "w_um": geometry.get("w"), "l_um": geometry.get("l"), "nf": geometry.get("nf", 1.0),
               "mult": geometry.get("mult", 1.0), "m": geometry.get("m", 1.0), "area_um2": area(geometry),
               "sigma_vth_mv": 1e3 * step.sigma}
        for name in FIGURES:
            result = results[name]
            row[f"{name}_per_sigma"] = result["per_sigma"][step.device.name]
            row[f"{name}_share_pct"] = 100 * result["share"][step.device.name]
            row[f"{name}_asymmetry_pct"] = 100 * result["asymmetry"][step.device.name]
        rows.append(row)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def rst_text(steps, results, nominal, context, count):
    by_name = {step.device.name: step for step in steps}
    title = "Threshold mismatch sensitivity"
    lines = [title, "=" * len(title), "",
             f"Each MOS threshold of the filter was stepped by {context['step']:g} sigma of the kit's mismatch model and by its "
             f"negative, one device at a time, as a DC source in series with the device's gate. The run used the "
             f"{context['netlist']} cells at {context['corner']} ({context['vdd']} V, {context['temp']} °C), the "
             f"{context['bench']} testbench and its post-processing for f3db, gain at 2 Hz and Q, and an operating point "
             f"for the output level. The tables were written by analysis/sensitivity.py from a run at "
             f"{'revision ' + context['revision'] if context['revision'] else 'a revision that was not named'}. Each device's "
             f"share is its part of the variance of the figure, and the total sigma is the root sum of squares over "
             f"{len(steps)} devices. For each figure the first table sums the shares of each position, the second sums each "
             f"device over the positions of its cell, and the third lists the largest single devices.", ""]

    # Totals
    rows = []
    for name, figure in FIGURES.items():
        result = results[name]
        top = by_name[largest(result["share"], 1)[0]]
        rows.append([figure.description, f"{nominal[name]:.4g} {figure.nominal_unit}".strip(),
                     f"{result['sigma']:.4g} {figure.unit}".strip(),
                     f"{top.position} {device_label(top)}", f"{100 * result['share'][top.device.name]:.1f}",
                     f"{100 * result['worst_asymmetry']:.2f}", f"{100 * result['doubtful']:.3f}"])
    lines += ["Totals", "------", "",
              "The worst asymmetry is the largest disagreement between a step and its negative among the devices that hold "
              "1 % of the variance or more. The doubtful share is held by devices whose step was not linear or not above "
              "the spread of repeated nominal runs.", "",
              list_table(["figure", "nominal", "sigma", "largest device", "its share (%)", "worst asymmetry (%)",
                          "doubtful share (%)"], rows), ""]

    # Shares by position, by device over the positions, and of single devices
    for name, figure in FIGURES.items():
        result = results[name]
        heading = f"{figure.description[0].upper()}{figure.description[1:]}"
        lines += [heading, "-" * len(heading), ""]
        grouped = group_shares(result["share"], steps, lambda step: step.position)
        cells = {step.position: step.cell for step in steps}
        lines += [list_table(["position", "cell", "share (%)"],
                             [[position, cells[position], f"{100 * grouped[position]:.1f}"]
                              for position in largest(grouped, len(grouped))]), ""]
        grouped = group_shares(result["share"], steps, lambda step: (step.cell, device_label(step)))
        counts = group_shares({step.device.name: 1 for step in steps}, steps, lambda step: (step.cell, device_label(step)))
        lines += [list_table(["cell", "device", "positions", "share (%)"],
                             [[cell, device, f"{counts[cell, device]:.0f}", f"{100 * grouped[cell, device]:.1f}"]
                              for cell, device in largest(grouped, count)]), ""]
        rows = []
        for rank, device in enumerate(largest(result["share"], count), start=1):
            step = by_name[device]
            rows.append([str(rank), step.position, device_label(step), step.device.model.removeprefix("sky130_fd_pr__"),
                         f"{area(step.device.geometry):.4g}", f"{1e3 * step.sigma:.3g}",
                         f"{result['per_sigma'][device]:+.3g}", f"{100 * result['share'][device]:.1f}"])
        lines += [list_table(["rank", "position", "device", "model", "area (um2)", "sigma Vth (mV)",
                              f"change per sigma ({figure.unit or 'Q'})", "share (%)"], rows), ""]
    return "\n".join(lines)


# Run

def plan(devices, prefix, top, kit):
    positions = position_cells(top)
    steps, sigmas = [], {}
    for index, device in enumerate(devices):
        key = (device.model, tuple(sorted(device.geometry.items())))
        if key not in sigmas:
            sigmas[key] = threshold_sigma(kit, device.model, device.geometry)
        position = device.name.split(".")[0] if "." in device.name else TOP
        cell = positions.get(position, TOP)
        steps.append(Step(index, device, position, cell, sigmas[key], ngspice_source(prefix, device), index // DEVICES_PER_DECK))
    return steps


def bench_instance(bench):
    """The name of the bench's one instance of the top cell, its includes read."""
    found, depth = [], 0
    for line in logical_lines(read_netlist(bench)):
        words = split_words(line)
        depth += {".subckt": 1, ".ends": -1}.get(words[0], 0)
        if depth == 0 and words[0].startswith("x") and split_card(words)[0][-1] == TOP:
            found.append(words[0])
    if len(found) != 1:
        raise MeasurementError(f"{Path(bench).name} must hold one instance of {TOP}, found {found}")
    return found[0]


def run_decks(folder, decks, jobs):
    """Run every deck, at most jobs at a time, and raise on the first that fails."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, place, "sensitivity", text, "sensitivity"): place for place, text in decks}
        for done, future in enumerate(as_completed(futures), start=1):
            try:
                future.result()
            except MeasurementError:
                for other in futures:
                    other.cancel()
                raise
            print(f"sensitivity: {futures[future].name} done ({done} of {len(decks)})", file=sys.stderr)


def measure(arguments):
    header = Path(environment_value("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment_value("SIGNOFF_DIR")).resolve()
    for path in (header, netlist, folder, arguments.bench, arguments.filter):
        if not Path(path).exists():
            raise MeasurementError(f"{path} does not exist")

    # Read the filter and the kit
    cells_text, filter_text = read_netlist(netlist), read_netlist(arguments.filter)
    subcircuits, parameters = parse_netlist(cells_text + "\n" + filter_text)
    devices = flatten(subcircuits, parameters, TOP)
    if not devices:
        raise MeasurementError(f"the {TOP} subcircuit holds no kit MOS")
    parts = bench_parts(arguments.bench, arguments.filter)
    prefix = bench_instance(arguments.bench)
    steps = plan(devices, prefix, subcircuits[TOP], read_kit(header))
    print(f"sensitivity: {len(steps)} devices, steps of {arguments.step:g} sigma, {arguments.jobs} ngspice runs at a time",
          file=sys.stderr)

    # Write the decks
    stepped = folder / "stepped.spice"
    stepped.write_text(stepped_text(cells_text) + stepped_text(filter_text))
    decks = []
    for index in range(steps[-1].deck + 1):
        place = folder / f"deck_{index:02d}"
        place.mkdir(exist_ok=True)
        for stale in place.glob("*.txt"):
            stale.unlink()
        chunk = [step for step in steps if step.deck == index]
        decks.append((place, step_deck(parts, header, stepped, chunk, arguments.step)))
    run_decks(folder, decks, arguments.jobs)

    # Read every run
    vector = parts[3]
    nominals, spread = [], {name: 0.0 for name in FIGURES}
    for place, _ in decks:
        nominal, repeat = read_run(place, "nominal", vector), read_run(place, "repeat", vector)
        nominals.append(nominal)
        for name in FIGURES:
            spread[name] = max(spread[name], abs(change(name, repeat[name], nominal[name])),
                               abs(change(name, nominal[name], nominals[0][name])))
    found = {}
    for step in steps:
        place = decks[step.deck][0]
        plus = read_run(place, f"d{step.index:03d}_plus", vector)
        minus = read_run(place, f"d{step.index:03d}_minus", vector)
        found[step.device.name] = effects(nominals[step.deck], plus, minus, arguments.step)

    # Sum the variance and check the steps
    results = {}
    for name in FIGURES:
        per_sigma = {device: value[name][0] for device, value in found.items()}
        sigma, share = shares(per_sigma, name)
        asymmetry = {device: value[name][1] for device, value in found.items()}
        swing = {device: value[name][2] for device, value in found.items()}
        doubtful, worst = check_steps(name, share, asymmetry, swing, spread[name])
        results[name] = {"sigma": sigma, "share": share, "per_sigma": per_sigma, "asymmetry": asymmetry,
                         "doubtful": doubtful, "worst_asymmetry": worst, "spread": spread[name]}
    return steps, results, nominals[0]


def report(steps, results, count):
    by_name = {step.device.name: step for step in steps}
    for name, figure in FIGURES.items():
        result = results[name]
        unit = figure.unit
        print(f"sensitivity: {figure.description}, sigma {result['sigma']:.4g} {unit}, worst asymmetry "
              f"{100 * result['worst_asymmetry']:.2f} %, doubtful share {100 * result['doubtful']:.3f} %, "
              f"spread of repeated runs {result['spread']:.3g} {unit}", file=sys.stderr)
        for device in largest(result["share"], count):
            step = by_name[device]
            print(f"sensitivity:   {step.position:8s} {device_label(step):14s} {1e3 * step.sigma:7.3f} mV  "
                  f"{result['per_sigma'][device]:+10.4g} {unit:3s} per sigma  {100 * result['share'][device]:5.1f} %",
                  file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step each MOS threshold of the filter by its kit mismatch sigma and "
                                                 "report each device's share of the variance of f3db, gain at 2 Hz, Q "
                                                 "and the output level.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--step", type=float, default=1.0, help="the step in sigmas of each device's threshold")
    parser.add_argument("--rows", type=int, default=10, help="devices listed for each figure")
    parser.add_argument("--revision", default="", help="revision named in the tables")
    parser.add_argument("--netlist", default="schematic", help="what the cells of $SIGNOFF_NETLIST are, for the tables")
    parser.add_argument("--bench", type=Path, default=BENCH, help="the filter's AC testbench")
    parser.add_argument("--filter", type=Path, default=FILTER, help="the netlist of the top cell lpf")
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs < 1 or arguments.rows < 1 or not arguments.step > 0:
            raise MeasurementError("--jobs and --rows must be 1 or more, and --step above 0")
        steps, results, nominal = measure(arguments)
        report(steps, results, arguments.rows)

        # Write the tables
        folder = Path(environment_value("SIGNOFF_DIR")).resolve()
        write_csv(folder / "sensitivity.csv", csv_rows(steps, results))
        context = {"step": arguments.step, "netlist": arguments.netlist,
                   "corner": environment_value("SIGNOFF_CORNER"), "vdd": environment_value("SIGNOFF_VDD"),
                   "temp": environment_value("SIGNOFF_TEMP"), "bench": arguments.bench.stem, "revision": arguments.revision}
        (folder / "sensitivity.rst").write_text(rst_text(steps, results, nominal, context, arguments.rows) + "\n")
        print(f"sensitivity: wrote {folder / 'sensitivity.csv'} and {folder / 'sensitivity.rst'}", file=sys.stderr)

        figures = {"devices": float(len(steps))}
        for name, figure in FIGURES.items():
            figures[figure.nominal_name] = nominal[name]
            figures[figure.sigma_name] = results[name]["sigma"]
        print_figures(figures)
    except MeasurementError as error:
        print(f"sensitivity failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
