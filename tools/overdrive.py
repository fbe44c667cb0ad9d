"""Settled peak Vcb and lower Vce at the worst 3.6:1 load phase against drive, and the largest safe drive."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import vswr
from measure.power import available_power, dbm
from measure.waveform import MeasureError, read_drive, read_run, window_peak
from tools.records import write_record
from tools.rugged_long import ngspice_status

CONFIG = "tools/overdrive.toml"
CORNERS = ["fast_cold", "fast_hot"]
DRIVES = [0, 1, 2, 3, 4]
PERIODS = 840
# The phase search runs every bench phase for COARSE_PERIODS, then every
# REFINE_STEP degrees within REFINE_SPAN of the worst Vcb and Vce phases for PERIODS.
COARSE_PERIODS = 300
REFINE_STEP = 5
REFINE_SPAN = 10
# The peak is settled when it moves by less than this over the last SETTLE_PERIODS
SETTLE_PERIODS = 140
SETTLE_MV = 5
VCB_LIMIT = 3.5
VCE_LIMIT = 1.5
OUTPUT = Path("build/overdrive")
FIGURES = ["vcb_peak_v", "vce_lower_peak_v", "cb_shift_mv", "ib_upper_ua"]


def simulate(stage, corners, drives, phases, periods, cores, steps=None):
    """One signoff sim over corners, drives and phases, each point in its own folder, at the bench's step unless given."""
    out = OUTPUT / stage
    command = ["signoff", "sim", CONFIG, "vswr", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", str(out),
               "--at", f"periods={periods}",
               "--at", f"drive_db={','.join(f'{drive:g}' for drive in drives)}",
               "--at", f"phase={','.join(f'{phase:g}' for phase in phases)}"]
    if steps:
        command += ["--at", f"steps={steps}"]
    subprocess.run(command, capture_output=True, text=True)
    return " ".join(command), sorted((out / "spec" / "vswr").glob("*"))


def point_of(folder):
    """Corner, drive and load phase from a run folder's name (fast_hot_periods_840_drive_db_3.0_phase_292.5)."""
    corner = next((name for name in sorted(CORNERS, key=len, reverse=True)
                   if folder.name.startswith(name + "_")), None)
    values = {}
    for key in ("drive_db", "phase"):
        match = re.search(rf"_{key}_(-?\d+(?:\.\d+)?)(?:_|$)", folder.name)
        values[key] = float(match[1]) if match else None
    if corner is None or None in values.values():
        return None
    return corner, values["drive_db"], values["phase"]


def settle_figures(waveform, drive, settle_periods):
    """Peak Vcb and lower Vce over the last window, and how far each moved since settle_periods before."""
    f0 = drive["f0_hz"]
    window = drive["window"]
    time = waveform["time"]
    earlier = time <= time[-1] - (settle_periods - 1e-6) / f0
    if not earlier.any() or time[earlier][-1] - time[0] < window / f0:
        raise MeasureError(f"run too short to compare peaks {settle_periods} periods apart")
    figures = {}
    for name, columns in (("vcb_peak_v", vswr.VCB_COLUMNS), ("vce_lower_peak_v", vswr.VCE_COLUMNS)):
        now = max(window_peak(time, waveform[column], f0, window) for column in columns)
        before = max(window_peak(time[earlier], waveform[column][earlier], f0, window) for column in columns)
        figures[name.replace("_v", "_drift_mv")] = (now - before) * 1e3
    return figures


def measure_point(folder, phase, settle_periods=None):
    drive = read_drive(folder, vswr.DRIVE_KEYS + ["vpk", "steps"])
    waveform = read_run(folder / f"load{phase:g}.dat", vswr.COLUMNS, drive)
    figures = {name: value for name, value in vswr.phase_figures(waveform, drive).items() if name in FIGURES}
    figures.update(settle_figures(waveform, drive, settle_periods or SETTLE_PERIODS))
    figures["pin_dbm"] = dbm(available_power(drive["vpk"], 50))
    figures["steps"] = drive["steps"]
    return figures


MEASURED = ["pin_dbm", *FIGURES, "vcb_peak_drift_mv", "vce_lower_peak_drift_mv", "steps"]
COLUMNS = ["stage", "corner", "drive_db", "phase_deg", *MEASURED, "ngspice", "measurement"]


def rows_of(stage, folders, settle_periods=None):
    rows = []
    for folder in folders:
        point = point_of(folder)
        if point is None:
            rows.append([stage, "", "", "", *[""] * len(MEASURED), "", f"run folder {folder.name} not understood"])
            continue
        corner, drive_db, phase = point
        status = ngspice_status(folder)
        try:
            figures = measure_point(folder, phase, settle_periods)
            measured = "ok"
        except MeasureError as error:
            figures, measured = {}, str(error)
        values = [f"{figures[name]:.6g}" if name in figures else "" for name in MEASURED]
        rows.append([stage, corner, f"{drive_db:g}", f"{phase:g}", *values, status, measured])
    return rows


def good(row):
    return row[COLUMNS.index("ngspice")] == "ok" and row[COLUMNS.index("measurement")] == "ok"


def value(row, name):
    return float(row[COLUMNS.index(name)])


def worst_phases(rows):
    """Phase of the largest peak Vcb and of the largest lower Vce, for each corner and drive."""
    worst = {}
    for row in rows:
        if not good(row):
            continue
        key = (row[1], float(row[2]))
        for name in ("vcb_peak_v", "vce_lower_peak_v"):
            best = worst.setdefault(key, {}).get(name)
            if best is None or value(row, name) > best[0]:
                worst[key][name] = (value(row, name), float(row[3]))
    return worst


def refine_phases(worst, span=REFINE_SPAN):
    """Phases within span degrees of every worst phase, on the REFINE_STEP grid, in 0 to 360."""
    phases = set()
    for figures in worst.values():
        for _, phase in figures.values():
            for offset in range(-span, span + 1, REFINE_STEP):
                phases.add(round((phase + offset) % 360, 6))
    return sorted(phases)


def drive_summary(rows, corners, drives):
    """Worst settled figures of each corner and drive over the refined phases.

    A point with a failed run, a failed measurement or an unsettled peak spoils
    its corner and drive, which then pass nothing.
    """
    summary = {}
    for corner in corners:
        for drive_db in drives:
            points = [row for row in rows if row[1] == corner and float(row[2] or "nan") == drive_db]
            entry = {"points": len(points), "failed": sum(not good(row) for row in points)}
            settled = [row for row in points if good(row)]
            unsettled = [row for row in settled
                         if max(abs(value(row, "vcb_peak_drift_mv")), abs(value(row, "vce_lower_peak_drift_mv")))
                         >= SETTLE_MV]
            entry["unsettled"] = len(unsettled)
            if settled:
                for name in ("vcb_peak_v", "vce_lower_peak_v"):
                    top = max(settled, key=lambda row: value(row, name))
                    entry[name] = (value(top, name), float(top[3]))
                entry["pin_dbm"] = value(settled[0], "pin_dbm")
            entry["pass"] = (bool(points) and not entry["failed"] and not entry["unsettled"]
                             and entry["vcb_peak_v"][0] <= VCB_LIMIT and entry["vce_lower_peak_v"][0] <= VCE_LIMIT)
            summary[corner, drive_db] = entry
    return summary


def largest_drive(summary, corners, drives):
    """Largest drive that passes at every corner, with every smaller drive passing too, or None."""
    largest = None
    for drive_db in sorted(drives):
        if not all(summary.get((corner, drive_db), {}).get("pass") for corner in corners):
            break
        largest = drive_db
    return largest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="runs/overdrive.csv")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--drives", default=",".join(f"{drive:g}" for drive in DRIVES))
    parser.add_argument("--coarse-phases", default=",".join(f"{phase:g}" for phase in np.arange(0, 360, 22.5)))
    parser.add_argument("--coarse-periods", type=int, default=COARSE_PERIODS)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--steps", type=int, help="steps a period, in place of the bench's own")
    parser.add_argument("--refine-span", type=int, default=REFINE_SPAN)
    parser.add_argument("--settle-periods", type=int, default=SETTLE_PERIODS,
                        help="periods between the two windows whose peaks must agree")
    args = parser.parse_args()

    corners = args.corners.split(",")
    drives = [float(drive) for drive in args.drives.split(",")]
    coarse = [float(phase) for phase in args.coarse_phases.split(",")]

    command, folders = simulate("coarse", corners, drives, coarse, args.coarse_periods, args.cores, args.steps)
    header = [command]
    rows = rows_of("coarse", folders, args.settle_periods)
    expected = len(corners) * len(drives) * len(coarse)
    if len(rows) != expected:
        rows.append(["coarse", "", "", "", *[""] * len(MEASURED), "", f"{len(rows)} of {expected} coarse runs found"])
    phases = refine_phases(worst_phases(rows), args.refine_span)
    if phases:
        command, folders = simulate("refine", corners, drives, phases, args.periods, args.cores, args.steps)
        header.append(command)
        refined = rows_of("refine", folders, args.settle_periods)
    else:
        refined = []
    expected = len(corners) * len(drives) * len(phases)
    if len(refined) != expected or not phases:
        refined.append(["refine", "", "", "", *[""] * len(MEASURED), "",
                        f"{len(refined)} of {expected} refined runs found"])
    rows += refined

    summary = drive_summary([row for row in refined if row[1]], corners, drives)
    largest = largest_drive(summary, corners, drives)
    write_record(args.output, ["generated by tools/overdrive.py (make overdrive), vswr bench at 3.6:1", *header],
                 COLUMNS, rows)

    for (corner, drive_db), entry in summary.items():
        if "vcb_peak_v" in entry:
            print(f"{corner} +{drive_db:g} dB ({entry['pin_dbm']:.2f} dBm): peak Vcb {entry['vcb_peak_v'][0]:.3f} V "
                  f"at {entry['vcb_peak_v'][1]:g}, lower Vce {entry['vce_lower_peak_v'][0]:.3f} V at "
                  f"{entry['vce_lower_peak_v'][1]:g}, {entry['failed']} failed, {entry['unsettled']} unsettled, "
                  f"{'passes' if entry['pass'] else 'does not pass'}")
        else:
            print(f"{corner} +{drive_db:g} dB: no good run of {entry['points']}")
    if largest is None:
        print("maximum drive at 3.6:1: none, the OP1dB drive itself is outside the limits, unsettled or failed")
        return 1
    inputs = [summary[corner, largest]["pin_dbm"] for corner in corners]
    print(f"maximum drive at 3.6:1: {largest:g} dB above the OP1dB drive, available input power "
          f"{min(inputs):.2f} dBm (" + ", ".join(f"{corner} {pin:.2f}" for corner, pin in zip(corners, inputs)) + ")")
    return 0 if all(good(row) for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
