# Forward-body-bias junction current

import sys
from pathlib import Path

from analysis.netlist import GROUNDS, KIT_MOS, bias_unit, environment_value, flatten, parse_netlist, read_netlist
from analysis.spiceio import MeasurementError, print_figures, read_printed, run_deck

CELL = "ota"
PORTS = ("vdd", "vss", "inp", "inn", "out", "ib")
LEVEL_VOLTS = 0.5
JUNCTIONS = ("as", "ad", "ps", "pd")


def forward_biased(devices, ground="vss"):
    """The NMOS whose body is their own gate node and not ground."""
    return [device for device in devices
            if KIT_MOS.fullmatch(device.model)[1] == "n" and device.body == device.gate
            and device.body != ground and device.body not in GROUNDS]


def check_junctions(devices):
    """Every junction of the devices must carry area and perimeter, its own or a sibling's.

    An extractor may put the whole of a shared diffusion on one device of a
    net and zero on the others. A zero is taken only where another device in
    the same well and on the same net carries that junction.
    """
    if not devices:
        raise MeasurementError(f"no forward-body-biased NMOS (body on its own gate, not vss) in the {CELL} subcircuit")
    carried = {}
    for device in devices:
        for side, net in (("s", device.source), ("d", device.drain)):
            for kind in ("a", "p"):
                if device.geometry.get(kind + side):
                    carried.setdefault((device.body, net, kind), []).append(device.name)
    for device in devices:
        missing = []
        for name in JUNCTIONS:
            if device.geometry.get(name):
                continue
            net = device.source if name[1] == "s" else device.drain
            if not carried.get((device.body, net, name[0])):
                missing.append(name)
        if missing:
            raise MeasurementError(f"{device.name}: {', '.join(missing)} missing or zero, and no device in its well "
                                   f"carries that junction, so its junction current would read zero")
        for name in ("w", "l"):
            if not device.geometry.get(name):
                raise MeasurementError(f"{device.name}: {name} missing or zero")


# Simulation

def probe(net):
    return f"v({net})" if net in PORTS else f"v(x1.{net})"


def operating_point_deck(header, netlist, ports, nets, vdd, celsius, unit):
    amps, kelvin = unit
    bias = amps * (celsius + 273.15) / kelvin
    lines = [
        "fbb operating point of one ota",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vdd vdd 0 {vdd!r}",
        "vss vss 0 0",
        f"vinp inp 0 {LEVEL_VOLTS}",
        f"vinn inn 0 {LEVEL_VOLTS}",
        f"vout out 0 {LEVEL_VOLTS}",
        f"ibias ib vss {bias!r}",
        f"x1 {' '.join(ports)} {CELL}",
        ".control",
        "set num_threads=1",
        "op",
        *print_lines([probe(net) for net in nets], "fbb_op.txt"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def print_lines(vectors, file, group=16):
    """print commands for vectors in groups, so no control line grows long."""
    lines = []
    for start in range(0, len(vectors), group):
        lines.append(f"print {' '.join(vectors[start:start + group])} {'>' if start == 0 else '>>'} {file}")
    return lines


def replica_deck(header, netlist, devices, voltages):
    lines = ["fbb replicas of the forward-biased nmos", f'.include "{header}"', f'.include "{netlist}"']
    for index, device in enumerate(devices, start=1):
        for terminal in ("drain", "gate", "source", "body"):
            net = getattr(device, terminal)
            lines.append(f"v{terminal[0]}{index} {terminal[0]}{index} 0 {voltages[net]!r}")
        sizes = " ".join(f"{name}={value!r}" for name, value in device.geometry.items())
        lines.append(f"xr{index} d{index} g{index} s{index} b{index} {device.model} {sizes}")
    lines += [".control", "set num_threads=1", "op",
              *print_lines([f"i(vb{index})" for index in range(1, len(devices) + 1)], "fbb_body.txt"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, stem, deck, wanted):
    """Run a deck in folder and return {vector: value} from its printed file."""
    run_deck(folder, stem, deck, "fbb")
    return read_printed(folder / f"{stem}.txt", wanted, f"{stem}.sp")


def measure():
    header = Path(environment_value("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment_value("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(environment_value("SIGNOFF_VDD"))
        celsius = float(environment_value("SIGNOFF_TEMP"))
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from None
    for path in (header, netlist, folder):
        if not path.exists():
            raise MeasurementError(f"{path} does not exist")

    # Find the forward-biased devices
    subcircuits, parameters = parse_netlist(read_netlist(netlist))
    if CELL not in subcircuits:
        raise MeasurementError(f"{netlist} has no subcircuit {CELL}")
    ports = subcircuits[CELL].ports
    if sorted(ports) != sorted(PORTS):
        raise MeasurementError(f"the {CELL} ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    devices = forward_biased(flatten(subcircuits, parameters, CELL))
    check_junctions(devices)
    print(f"fbb: {len(devices)} forward-biased NMOS in {CELL} at {celsius:g} C and {vdd:g} V", file=sys.stderr)

    # Probe their terminals in the cell
    nets = list(dict.fromkeys(net for device in devices for net in (device.drain, device.gate, device.source, device.body)))
    probes = [probe(net) for net in nets]
    deck = operating_point_deck(header, netlist, ports, nets, vdd, celsius, bias_unit())
    found = run_ngspice(folder, "fbb_op", deck, probes)
    voltages = {net: found[name] for net, name in zip(nets, probes)}

    # Drive the replicas
    wanted = [f"i(vb{index})" for index in range(1, len(devices) + 1)]
    currents = run_ngspice(folder, "fbb_body", replica_deck(header, netlist, devices, voltages), wanted)
    total = 0.0
    for device, name in zip(devices, wanted):
        amps = abs(currents[name])
        total += amps
        print(f"fbb: {device.name} body {voltages[device.body]:.4f} V, source {voltages[device.source]:.4f} V, "
              f"drain {voltages[device.drain]:.4f} V, {1e12 * amps:.4g} pA", file=sys.stderr)
    return {"body_pa": 1e12 * total}


def main():
    try:
        print_figures(measure())
    except MeasurementError as error:
        print(f"fbb failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
