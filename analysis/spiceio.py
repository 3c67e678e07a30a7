# ngspice wrdata files

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A measurement that cannot give a trustworthy figure."""


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, index):
        return self.data[:, index]

    def complex_column(self, index):
        """The vector whose real part is column index and imaginary part the next one."""
        if index + 1 >= len(self.names) or self.names[index] != self.names[index + 1]:
            raise MeasurementError(f"{self.path.name}: column {index} is not a complex vector "
                                   f"(wrdata writes its name twice, found {self.names})")
        return self.data[:, index] + 1j * self.data[:, index + 1]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run folder to read")
    if not Path(folder).is_dir():
        raise MeasurementError(f"the run folder {folder} does not exist")
    return Path(folder)


def read_wrdata(path, columns, scale=None):
    """Read a file written with wr_singlescale and wr_vecnames.

    columns is the exact number of columns, scale the expected name of the
    first one (time or frequency). The scale must never decrease; exact
    repeats, which ngspice writes at some breakpoints, are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path.name}: the file is empty")

    # Check the header
    names = lines[0].split()
    if len(names) != columns:
        raise MeasurementError(f"{path.name}: the header has {len(names)} columns, {columns} expected: {names}")
    if scale is not None and names[0].lower() != scale:
        raise MeasurementError(f"{path.name}: the first column is {names[0]}, not {scale}")
    if len(lines) < 3:
        raise MeasurementError(f"{path.name}: {len(lines) - 1} data rows, too few to measure")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise MeasurementError(f"{path.name}, line {number}: {len(words)} columns, {columns} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path.name}, line {number}: not a number: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name}, line {number}: NaN or infinite value")
        rows.append(values)
    data = np.array(rows)

    # Check the scale
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise MeasurementError(f"{path.name}, line {row}: the {names[0]} runs backwards")
    data = data[np.concatenate(([True], steps > 0))]
    return Table(path, names, data)


def check_span(table, start, stop, unit):
    """Raise unless the scale covers start to stop (a relative 1e-9 is allowed for rounding)."""
    first, last = table.scale[0], table.scale[-1]
    if first > start * (1 + 1e-9) or last < stop * (1 - 1e-9):
        raise MeasurementError(f"{table.path.name}: the {table.names[0]} runs from {first:g} to {last:g} {unit}, "
                               f"and must cover {start:g} to {stop:g} {unit}")


def print_figures(figures):
    """Print every figure as 'name = value', all or none."""
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasurementError("a figure is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ngspice runs

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                       r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                       r"unknown subckt|could not find", re.I | re.M)


def include(path):
    """An ngspice include line of a file, by its absolute path."""
    return f'.include "{Path(path).resolve()}"'


def run_deck(folder, stem, deck, label="ngspice"):
    """Write stem.sp in folder, run it in batch mode there, and return its log text.

    A non-zero exit or an error line in the log raises, so a run that broke
    never hands its stale files on.
    """
    folder = Path(folder)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    log = folder / f"{stem}.log"
    with open(log, "w") as stream:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code} on {path.name}; see {log}")
    fault = LOG_ERROR.search(text)
    if fault:
        line = text[fault.start():].splitlines()[0].strip()
        raise MeasurementError(f"ngspice reported '{line[:160]}' on {path.name}; see {log}")
    if "transient op" in text.lower():
        print(f"{label}: note, the operating point of {path.name} converged only by the transient fallback", file=sys.stderr)
    return text


def read_printed(path, wanted, source=None):
    """{vector: value} of a file of 'name = value' lines written by print, holding every wanted name."""
    path = Path(path)
    source = source or path.name
    if not path.is_file():
        raise MeasurementError(f"{source} wrote no {path.name}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path.name}: not a number: {line.strip()[:80]}") from None
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing[:5])}")
    if not all(math.isfinite(values[name.lower()]) for name in wanted):
        raise MeasurementError(f"{path.name} holds a NaN or infinite value")
    return values
