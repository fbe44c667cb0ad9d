"""Readers and window measurements for ngspice wrdata waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# drive.txt

def read_drive(folder, keys):
    path = Path(folder) / "drive.txt"
    lines = _read_lines(path)
    drive = {}
    for number, line in lines:
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number}: expected 'key value', got {line.strip()!r}")
        key, text = fields
        if key in drive:
            raise MeasureError(f"{path.name} line {number}: {key} given twice")
        drive[key] = parse_number(text, f"{path.name} line {number}")
    missing = [key for key in keys if key not in drive]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    for key in keys:
        if key != "gain_db" and drive[key] <= 0:
            raise MeasureError(f"{path.name}: {key} must be positive, got {drive[key]:g}")
    if "window" in keys and drive["window"] != round(drive["window"]):
        raise MeasureError(f"{path.name}: window must be whole periods, got {drive['window']:g}")
    return drive


# wrdata waveforms

def _fast_table(path):
    """Header and table of a well-formed wrdata file, or None so that the line-by-line reader names the fault.

    Settled 840-period runs write over 200 MB, which numpy's loadtxt reads in
    seconds where the line-by-line reader takes over a minute.
    """
    try:
        with open(path) as handle:
            header = None
            for line in handle:
                if line.strip() and not line.lstrip().startswith("#"):
                    header = line.split()
                    break
            if not header:
                return None
            table = np.loadtxt(handle, comments="#", ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError):
        return None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        return None
    return header, table


def read_waveform(path, columns):
    path = Path(path)
    fast = _fast_table(path)
    if fast is not None:
        header, table = fast
        if header[0] == "time" and all(name in header for name in columns) and len(table) >= 2:
            return _checked(path, header, table, columns)
    lines = _read_lines(path)
    if not lines:
        raise MeasureError(f"{path.name}: no header line")
    header = lines[0][1].split()
    if header[0] != "time":
        raise MeasureError(f"{path.name}: first column is {header[0]!r}, not 'time'")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path.name}: column {', '.join(missing)} missing")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} values for {len(header)} columns")
        rows.append([parse_number(text, f"{path.name} line {number}") for text in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two samples")
    return _checked(path, header, np.array(rows), columns)


def _checked(path, header, table, columns):
    time = table[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0)) + 1
        raise MeasureError(f"{path.name}: time not increasing at sample {index}")
    typical = float(np.median(step))
    if np.max(np.abs(step - typical)) > 1e-3 * typical + 1e-8 * abs(time[-1]):
        raise MeasureError(f"{path.name}: time step not uniform, the deck must linearize before wrdata")

    return {name: table[:, header.index(name)] for name in ["time", *columns]}


def read_run(path, columns, drive):
    """Waveform of a transient that starts at the operating point and lasts drive's periods."""
    waveform = read_waveform(path, columns)
    time = waveform["time"]
    step = time[1] - time[0]
    if abs(time[0]) > 1e-3 * step:
        raise MeasureError(f"{Path(path).name}: first sample at {time[0]:g} s, not at the operating point")
    period = 1 / drive["f0_hz"]
    length = time[-1] - time[0]
    if length < drive["window"] * period * (1 - 1e-9):
        raise MeasureError(
            f"{Path(path).name}: run of {length / period:.2f} periods is shorter than the "
            f"{drive['window']:g}-period window")
    if length < drive["periods"] * period - step - 1e-6 * period:
        raise MeasureError(
            f"{Path(path).name}: run of {length / period:.2f} periods is shorter than the "
            f"{drive['periods']:g} periods of drive.txt")
    return waveform


def _read_lines(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path.name} missing in {path.parent}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name}: {error}") from None

    # Comment lines let generated test cases name their generator
    return [(number, line) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


# Window of the last whole periods

def window_samples(time, values, f0, periods):
    """Samples of the last periods/f0 seconds, with the start point interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"run of {(time[-1] - time[0]) * f0:.2f} periods is shorter than the {periods:g}-period window")
    first = int(np.searchsorted(time, start, side="right"))
    if first == 0:
        return time, values
    fraction = (start - time[first - 1]) / (time[first] - time[first - 1])
    value_start = values[first - 1] + fraction * (values[first] - values[first - 1])
    return np.concatenate(([start], time[first:])), np.concatenate(([value_start], values[first:]))


def _trapezoid(time, values):
    return 0.5 * np.sum((values[1:] + values[:-1]) * np.diff(time))


def fundamental(time, values, f0, periods):
    """Phasor X of the fundamental, so that x(t) = Re{X exp(j 2 pi f0 t)} over the window."""
    window_time, window_values = window_samples(time, values, f0, periods)
    rotated = window_values * np.exp(-2j * np.pi * f0 * window_time)
    return 2 * f0 / periods * _trapezoid(window_time, rotated)


def window_mean(time, values, f0, periods):
    window_time, window_values = window_samples(time, values, f0, periods)
    return f0 / periods * _trapezoid(window_time, window_values)


def window_peak(time, values, f0, periods):
    return float(np.max(window_samples(time, values, f0, periods)[1]))


# Command line

def run(program, measure, argv=None):
    """Print the figures that measure(folder) returns, or one line on stderr and exit status 1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            folder = argv[0]
        elif os.environ.get("SIGNOFF_DIR"):
            folder = os.environ["SIGNOFF_DIR"]
        else:
            raise MeasureError("no run folder, set SIGNOFF_DIR or give it as the first argument")
        if not Path(folder).is_dir():
            raise MeasureError(f"run folder {folder} missing")
        with np.errstate(all="ignore"):
            figures = measure(Path(folder))
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} not finite")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
