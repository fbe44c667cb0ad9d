"""Drive sweep and collector load of the whole amplifier at four corners, on the extracted core."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import sweep
from measure.waveform import MeasureError
from model import characterise
from model.amplifier import ModelError, amplitude
from tools.records import write_record
from tools.rugged_long import ngspice_status

CONFIG = "signoff/anglefeed.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
LOWEST_DBM = -25.0
HIGHEST_DB = 6
WORKERS = 4
OUTPUT = Path("build/sweep")

# Collector injection, 0.5 GHz steps
START_HZ = 20e9
STOP_HZ = 60e9
FREQUENCIES = 81
C12_REMOVED = 1e-21

COLLECTOR = """\
* collector injection, off until the ac runs
Iinj 0 xpa.col dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alter @Vin[acmag] = 0
alter @Iinj[acmag] = 1

let designed = @c.xpa.xout.c12[capacitance]
if designed < 1e-15
  echo "Error: C12 of xout reads $&designed F"
  quit 1
end
ac lin {points} {start:g} {stop:g}
let z_re = real(v(xpa.col))
let z_im = imag(v(xpa.col))
wrdata designed.dat z_re z_im

alter @c.xpa.xout.c12[capacitance] = {removed:g}
let removed = @c.xpa.xout.c12[capacitance]
if removed > {removed:g}
  echo "Error: C12 of xout reads $&removed F after alter"
  quit 1
end
ac lin {points} {start:g} {stop:g}
let z_re = real(v(xpa.col))
let z_im = imag(v(xpa.col))
wrdata removed.dat z_re z_im
.endc
.end
"""


def drive_grid(op1db_dbm, lowest_dbm=LOWEST_DBM, highest_db=HIGHEST_DB):
    """Drives in dB about the OP1dB drive: whole steps down to lowest_dbm, and lowest_dbm itself."""
    span = op1db_dbm - lowest_dbm
    if span < 0:
        raise ValueError(f"OP1dB drive of {op1db_dbm:g} dBm lies below {lowest_dbm:g} dBm")
    deepest = math.floor(span + 1e-9)
    grid = [float(step) for step in range(-deepest, highest_db + 1)]
    if span - deepest > 1e-9:
        grid.insert(0, -span)
    return grid


def log_status(log):
    return ngspice_status(log.parent, (log.name,))


def one_line(error):
    return " ".join(str(error).split())


# signoff's own corner setup

def characterise_corners():
    """The model bench at every corner, for its header, cells and S-parameters."""
    out = OUTPUT / "model"
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(WORKERS), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    netlist = lines[-1] if lines else "signoff sim printed nothing"
    if result.returncode != 0:
        netlist += f" (signoff sim exit {result.returncode})"
    return " ".join(command), netlist, out


def small_signal(folder):
    """S21 at 28 GHz from the model bench's own S-parameter run."""
    status = log_status(folder / "sparam.log")
    try:
        s21 = characterise.s21_at(characterise.read_sparam(folder / "sparam.s2p"))
    except ModelError as error:
        return None, status, one_line(error)
    return s21, status, "ok"


# Drive points

def run_point(folder, header, cells, vpk, drive_db):
    folder.mkdir(parents=True)
    runs = [("drive", vpk * amplitude(drive_db))]
    deck = characterise.drive_deck(header, cells, Path.cwd(), runs)
    try:
        characterise.simulate(deck, "drive", folder)
    except ModelError as error:
        return sweep.Point(drive_db, {}, one_line(error), "not measured")
    status = log_status(folder / "drive.log")
    try:
        drive, waveforms = characterise.read_drives(folder, ["drive"])
        with np.errstate(all="ignore"):
            figures = characterise.large_signal(waveforms["drive"], drive, drive["vpk_drive"])
        values = {name: float(figures[name]) for name in sweep.POINT_FIGURES}
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} not finite")
    except (ModelError, MeasureError) as error:
        return sweep.Point(drive_db, {}, status, one_line(error))
    return sweep.Point(drive_db, values, status)


def corner_rows(corner, s21, s21_status, points):
    """Rows of the per-corner figures, with the status of the points behind them."""
    rows = []
    sparam_ngspice, sparam_measured = s21_status
    if s21 is None:
        for name in ("s21_db", "s21_deg", "op1db_drive_dbm"):
            rows.append([corner, "", name, "", sparam_ngspice, sparam_measured])
        return rows
    gain_db = 20 * math.log10(abs(s21))
    for name, value in (("s21_db", gain_db), ("s21_deg", math.degrees(np.angle(s21))),
                        ("op1db_drive_dbm", characterise.op1db_drive_dbm(gain_db))):
        rows.append([corner, "", name, f"{value:.6g}", sparam_ngspice, sparam_measured])

    failed_runs = sum(point.ngspice != "ok" for point in points)
    failed_points = sum(not point.ok for point in points)
    ngspice = "ok" if not failed_runs else f"{failed_runs} of {len(points)} runs failed"
    measured = "ok" if not failed_points else f"from {len(points) - failed_points} of {len(points)} points"
    try:
        figures, notes = sweep.summarise(points, gain_db)
    except MeasureError as error:
        return rows + [[corner, "", "summary", "", ngspice, one_line(error)]]
    for name, value in figures.items():
        note = measured
        if name in notes:
            note = one_line(notes[name]) + ("" if measured == "ok" else f", {measured}")
        rows.append([corner, "", name, "" if value is None else f"{value:.6g}", ngspice, note])
    return rows


def point_rows(corner, point):
    drive = f"{point.drive_db:.6g}"
    if not point.values:
        return [[corner, drive, "", "", point.ngspice, point.measurement]]
    return [[corner, drive, name, f"{value:.6g}", point.ngspice, point.measurement]
            for name, value in point.values.items()]


# Collector load

def run_collector(folder, header, cells):
    folder.mkdir(parents=True)
    deck = "\n".join([
        "anglefeed collector load with and without the transformer's C12",
        *characterise.includes(header, cells, Path.cwd()),
        "",
        characterise.CIRCUIT,
        COLLECTOR.format(points=FREQUENCIES, start=START_HZ, stop=STOP_HZ, removed=C12_REMOVED),
    ])
    try:
        characterise.simulate(deck, "collector", folder)
        status = log_status(folder / "collector.log")
        if status != "ok":
            raise ModelError(status)
        return {state: sweep.read_impedance(folder / f"{state}.dat") for state in ("designed", "removed")}, "ok"
    except (ModelError, MeasureError) as error:
        return None, one_line(error)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="runs/sweep.csv")
    parser.add_argument("--collector", default="runs/collector-load.csv")
    args = parser.parse_args()

    command, netlist, model = characterise_corners()
    # ngspice finds the kit's OSDI models through signoff's start-up file
    os.environ["SPICE_USERINIT_DIR"] = str((model / "spice").resolve())
    os.environ["OMP_NUM_THREADS"] = "1"

    setup, jobs = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner in CORNERS:
            source = (model / "spec" / "model" / corner).resolve()
            header, cells = source / "header.spice", source / "cells.spice"
            # characterise.simulate runs ngspice inside the folder, so its paths must be absolute
            folder = (OUTPUT / corner).resolve()
            shutil.rmtree(folder, ignore_errors=True)
            s21, ngspice, measured = small_signal(source)
            setup[corner] = (s21, (ngspice, measured))
            jobs.append((corner, None, pool.submit(run_collector, folder / "collector", header, cells)))
            if s21 is None:
                continue
            gain_db = 20 * math.log10(abs(s21))
            vpk = characterise.op1db_vpk(gain_db)
            for drive_db in drive_grid(characterise.op1db_drive_dbm(gain_db)):
                point = folder / f"drive_{characterise.label(round(drive_db, 4))}"
                jobs.append((corner, drive_db,
                             pool.submit(run_point, point, header, cells, vpk, drive_db)))

    rows, loads, failed = [], [], []
    for corner in CORNERS:
        s21, s21_status = setup[corner]
        points = [job.result() for name, drive, job in jobs if name == corner and drive is not None]
        found = corner_rows(corner, s21, s21_status, points)
        rows += found
        for point in points:
            rows += point_rows(corner, point)
        if s21_status != ("ok", "ok"):
            failed.append(f"{corner} S21")
        failed += [f"{corner} {point.drive_db:g} dB" for point in points if not point.ok]
        failed += [f"{corner} summary" for row in found if row[2] == "summary"]

        impedance, status = next(job.result() for name, drive, job in jobs if name == corner and drive is None)
        if impedance is None:
            failed.append(f"{corner} collector: {status}")
            continue
        for state, values in impedance.items():
            loads += [[corner, state, f"{frequency / 1e9:.6g}", f"{z.real:.6g}", f"{z.imag:.6g}"]
                      for frequency, z in values]

    ngspice_line = (f"ngspice -b -o drive.log drive.sp in each build/sweep/CORNER/drive_LABEL, "
                    f"{WORKERS} at a time, OMP_NUM_THREADS=1, SPICE_USERINIT_DIR={model}/spice")
    write_record(args.output,
              ["generated by tools/sweep.py (make sweep), extracted core, 40 periods at T/200 a drive point",
               command, netlist, ngspice_line],
              sweep.COLUMNS, rows)

    collector_lines = ["generated by tools/sweep.py (make sweep), extracted core, 1 A ac into xpa.col, "
                       f"C12 of xout at its designed value and at {C12_REMOVED:g} F",
                       command, netlist,
                       "ngspice -b -o collector.log collector.sp in each build/sweep/CORNER/collector"]
    # The columns hold no status, so a failed corner is named in the comments.
    collector_lines += [f"failed: {line}" for line in failed if "collector" in line]
    write_record(args.collector, collector_lines, ["corner", "c12", "frequency_ghz", "z_re_ohm", "z_im_ohm"], loads)

    print(f"sweep: {len(rows)} rows, {len(failed)} failed{': ' if failed else ''}{', '.join(failed)}",
          file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
