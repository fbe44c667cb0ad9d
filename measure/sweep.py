"""Compression, saturation and peak PAE of a drive sweep, and the reader of its CSV record."""

import csv
from dataclasses import dataclass, field
from pathlib import Path

from measure.waveform import MeasureError, parse_number

COLUMNS = ["corner", "drive_db", "figure", "value", "ngspice", "measurement"]
POINT_FIGURES = ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct", "supply_ma"]
COMPRESSION_DB = 1.0


@dataclass
class Point:
    drive_db: float
    values: dict = field(default_factory=dict)
    ngspice: str = "ok"
    measurement: str = "ok"

    @property
    def ok(self):
        return self.ngspice == "ok" and self.measurement == "ok"


@dataclass
class Corner:
    points: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)


# Summary of one corner

def measured(points):
    """The points that ran and measured, by rising drive."""
    found = sorted((point for point in points if point.ok), key=lambda point: point.drive_db)
    if not found:
        raise MeasureError("no measured point in the sweep")
    for point in found:
        missing = [name for name in ("pin_dbm", "pout_dbm", "gain_db", "pae_pct") if name not in point.values]
        if missing:
            raise MeasureError(f"point at {point.drive_db:g} dB lacks {', '.join(missing)}")
    return found


def compression(points, small_signal_db, depth_db=COMPRESSION_DB):
    """Input and output power where the gain first falls depth_db below small_signal_db, or None.

    Both powers are interpolated linearly in dB between the two points that
    bracket the crossing.
    """
    found = measured(points)
    excess = [point.values["gain_db"] - small_signal_db + depth_db for point in found]
    if excess[0] <= 0:
        raise MeasureError(f"gain is already {depth_db:g} dB below {small_signal_db:.3f} dB "
                           f"at the lowest drive ({found[0].drive_db:g} dB)")
    for index in range(1, len(found)):
        if excess[index] <= 0:
            fraction = excess[index - 1] / (excess[index - 1] - excess[index])
            low, high = found[index - 1].values, found[index].values
            return tuple(low[name] + fraction * (high[name] - low[name]) for name in ("pin_dbm", "pout_dbm"))
    return None


def largest(points, name):
    """Drive and value of the largest figure among the points."""
    best = max(measured(points), key=lambda point: point.values[name])
    return best.drive_db, best.values[name]


def summarise(points, small_signal_db):
    """Per-corner figures, and a note on each one that is None or lies at the sweep's last drive."""
    notes = {}
    try:
        crossing = compression(points, small_signal_db)
        if crossing is None:
            notes = dict.fromkeys(["op1db_true_dbm", "ip1db_true_dbm"], "no 1 dB compression within the sweep")
    except MeasureError as error:
        crossing = None
        notes = dict.fromkeys(["op1db_true_dbm", "ip1db_true_dbm"], str(error))

    last = measured(points)[-1].drive_db
    psat_drive, psat = largest(points, "pout_dbm")
    pae_drive, pae = largest(points, "pae_pct")
    peak_drive, peak_gain = largest(points, "gain_db")
    for name, drive in (("psat_dbm", psat_drive), ("pae_peak_pct", pae_drive), ("expansion_peak_db", peak_drive)):
        if drive == last:
            notes[name] = "largest at the last drive of the sweep"

    figures = {
        "op1db_true_dbm": crossing[1] if crossing else None,
        "ip1db_true_dbm": crossing[0] if crossing else None,
        "psat_dbm": psat,
        "psat_drive_db": psat_drive,
        "pae_peak_pct": pae,
        "pae_peak_drive_db": pae_drive,
        "expansion_peak_db": peak_gain - small_signal_db,
        "expansion_peak_drive_db": peak_drive,
    }
    return figures, notes


# CSV record

def read_sweep(path):
    """Corners of a sweep record, each with its points by rising drive and its own figures.

    A figure recorded without a value reads as None, which the record allows
    only when its measurement is not ok.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path.name} missing in {path.parent}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name}: {error}") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise MeasureError(f"{path.name}: no header line")
    reader = csv.DictReader([line for _, line in numbered])
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise MeasureError(f"{path.name}: column {', '.join(missing)} missing")

    corners, points = {}, {}
    for (number, _), row in zip(numbered[1:], reader):
        where = f"{path.name} line {number}"
        if None in row or any(row[name] is None for name in COLUMNS):
            raise MeasureError(f"{where}: {len(reader.fieldnames)} columns expected")
        name = row["corner"].strip()
        if not name:
            raise MeasureError(f"{where}: no corner")
        corner = corners.setdefault(name, Corner())
        figure, text = row["figure"].strip(), row["value"].strip()
        if text:
            value = parse_number(text, where)
        elif figure and row["measurement"] == "ok" and row["ngspice"] == "ok":
            raise MeasureError(f"{where}: {figure} has no value but its status is ok")
        else:
            value = None

        if row["drive_db"].strip():
            drive_db = parse_number(row["drive_db"], where)
            point = points.setdefault((name, drive_db), Point(drive_db, {}, row["ngspice"], row["measurement"]))
            if (row["ngspice"], row["measurement"]) != (point.ngspice, point.measurement):
                raise MeasureError(f"{where}: status differs from the point's other rows")
            if figure:
                if figure in point.values:
                    raise MeasureError(f"{where}: {figure} at {drive_db:g} dB given twice")
                if value is not None:
                    point.values[figure] = value
        else:
            if not figure:
                raise MeasureError(f"{where}: corner row without a figure")
            if figure in corner.figures:
                raise MeasureError(f"{where}: {figure} of {name} given twice")
            corner.figures[figure] = value
            corner.status[figure] = (row["ngspice"], row["measurement"])

    for (name, _), point in points.items():
        corners[name].points.append(point)
    for name, corner in corners.items():
        if not corner.points:
            raise MeasureError(f"{path.name}: corner {name} has no points")
        corner.points.sort(key=lambda point: point.drive_db)
    return corners


# Collector impedance from wrdata

def read_impedance(path):
    """Frequency and complex impedance rows of an ac wrdata file with columns z_re and z_im."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise MeasureError(f"{path.name} missing in {path.parent}") from None
    if not lines or lines[0].split() != ["frequency", "z_re", "z_im"]:
        raise MeasureError(f"{path.name}: header is not 'frequency z_re z_im'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path.name} row {number}: {len(fields)} values for 3 columns")
        frequency, real, imaginary = (parse_number(text, f"{path.name} row {number}") for text in fields)
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two frequencies")
    if any(later <= earlier for (earlier, _), (later, _) in zip(rows, rows[1:])):
        raise MeasureError(f"{path.name}: frequency not increasing")
    return rows
