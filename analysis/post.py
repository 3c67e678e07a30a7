# Post-processing of bench runs

import argparse
import sys

from analysis import bands, dips, noise, response, selectivity, settle, thd
from analysis.spiceio import MeasurementError, print_figures, read_wrdata, run_folder


def measure_response(folder, arguments):
    table = read_wrdata(folder / arguments.file, 3, "frequency")
    return response.measure_table(table, bands.from_environment())


def measure_thd(folder, arguments):
    table = read_wrdata(folder / arguments.file, 2, "time")
    return {"thd_pct": thd.thd(table.scale, table.column(1), arguments.fundamental, arguments.periods)}


def measure_noise(folder, arguments):
    table = read_wrdata(folder / arguments.file, 3, "frequency")
    return noise.measure_table(table, bands.from_environment())


DIPS_FILE = "dips.txt"


def measure_settle(folder, arguments):
    final = settle.read_final(folder / arguments.final)
    table = settle.read_record(folder / arguments.file)
    time, output = table.scale, table.column(1)
    figures = {}

    # Settle over the whole record, or in each window and report the worst
    if arguments.events is None:
        figures["settle_ms"] = 1e3 * settle.settle_time(time, output, final, arguments.band)
    else:
        windows = settle.read_events(folder / arguments.events)
        times = {name: settle.window_settle(time, output, final, arguments.band, start, stop)
                 for name, (start, stop) in windows.items()}
        for name, value in times.items():
            figures[f"{name}_settle_ms"] = 1e3 * value
        figures["settle_ms"] = 1e3 * settle.worst(times)[1]

    # Add the hold excursion when the record carries it
    # A ramp sweep reports a hold that never engaged, where every other bench refuses the run.
    if arguments.report_hold:
        if len(table.names) != 5:
            raise MeasurementError(f"{table.path.name}: --report-hold needs the dv1, dv2 and held columns")
        engaged = settle.hold_engaged(table.column(4))
        figures["hold_engaged"] = float(engaged)
        if engaged:
            figures["excursion_mv"] = 1e3 * settle.hold_excursion(table.column(2), table.column(3), table.column(4))
    elif len(table.names) == 5:
        figures["excursion_mv"] = 1e3 * settle.hold_excursion(table.column(2), table.column(3), table.column(4))

    # Count the supply dips that ok got wrong, when the run wrote them
    # Either file alone fails the run, so a testbench that lost its ok record never reads as clean.
    dips_path = folder / (arguments.dips or DIPS_FILE)
    record_path = folder / arguments.ok_record
    if arguments.dips or dips_path.is_file() or record_path.is_file():
        windows = dips.read_dips(dips_path)
        faults, verdicts = dips.count_faults(dips.read_ok_record(record_path), windows)
        for name, wrong in verdicts.items():
            print(f"post settle: ok {'wrong' if wrong else 'right'} in window {name}", file=sys.stderr)
        figures["ok_in_dips"] = float(faults)
    return figures


def measure_selectivity(folder, arguments):
    table = read_wrdata(folder / arguments.file, 3, "time")
    figure = selectivity.selectivity_db(table.scale, table.column(1), table.column(2), arguments.low, arguments.high)
    return {"selectivity_db": figure}


def parser():
    top = argparse.ArgumentParser(prog="python3 -m analysis.post",
                                  description="Measure a bench's ngspice output in $SIGNOFF_DIR and print name = number lines.")
    kinds = top.add_subparsers(dest="kind", required=True)

    kind = kinds.add_parser("response", help="gain at 2 Hz, -3 dB frequency, peaking and the pole pair of an AC sweep, its fit span set by the run's band")
    kind.add_argument("file")
    kind.set_defaults(measure=measure_response)

    kind = kinds.add_parser("thd", help="THD of the last whole periods of a transient")
    kind.add_argument("file")
    kind.add_argument("--fundamental", type=float, required=True, help="tone frequency in Hz")
    kind.add_argument("--periods", type=int, default=4)
    kind.set_defaults(measure=measure_thd)

    kind = kinds.add_parser("noise", help="noise integrated from 0.5 Hz to 2.5 times the run's band corner")
    kind.add_argument("file")
    kind.set_defaults(measure=measure_noise)

    kind = kinds.add_parser("settle", help="last exit from the band around the final level, the hold excursion, and ok through supply dips")
    kind.add_argument("file", help="time and output, optionally followed by dv1, dv2 and held")
    kind.add_argument("--final", default="final.txt", help="file holding vfinal = NUMBER")
    kind.add_argument("--band", type=float, default=0.002, help="half-width of the band in volts")
    kind.add_argument("--events", help="file of settling windows, NAME = START STOP in seconds")
    kind.add_argument("--report-hold", action="store_true",
                      help="print hold_engaged as 0 or 1 instead of failing when nothing is marked held")
    kind.add_argument("--dips", help=f"file of supply dips, NAME = START BACK STOP in seconds ({DIPS_FILE} when it is there)")
    kind.add_argument("--ok-record", default="ok.txt", help="time, ok, vddd, release and vdd, read with the dips")
    kind.set_defaults(measure=measure_settle)

    kind = kinds.add_parser("selectivity", help="low-tone gain less high-tone gain of a two-tone transient")
    kind.add_argument("file")
    kind.add_argument("--low", type=float, default=20.0)
    kind.add_argument("--high", type=float, default=1000.0)
    kind.set_defaults(measure=measure_selectivity)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        folder = run_folder()
        print(f"post {arguments.kind}: reading {folder / arguments.file}", file=sys.stderr)
        print_figures(arguments.measure(folder, arguments))
    except MeasurementError as error:
        print(f"post {arguments.kind} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
