"""Settled figures at the OP1dB drive and over the VSWR load-phase sweep, from 30 ns runs.

Cost at T/800: a 30 ns power run is two transients of 17 CPU-minutes each
(tt, alone on the machine), about 34 minutes, more than signoff's 30-minute
run limit, and a 30 ns vswr load about 7, so the 3 power runs and the 36 vswr
runs take about 350 CPU-minutes. The benches run one after the other on
every worker, about 50 minutes on 7 workers once the power bench's run limit
is raised.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

from measure import power, vswr
from measure.waveform import MeasureError, read_drive
from tools.records import write_record

CONFIG = "signoff/anglefeed.toml"
PERIODS = 840  # 30 ns at 28 GHz
CORNERS = ["tt", "slow_hot", "fast_cold"]
# A 45-degree sweep, refined around the worst peak Vcb of the bench's own
# 22.5-degree sweep (280 to 292.5 degrees at fast_cold)
PHASES = sorted({45 * step for step in range(8)} | {280, 285, 292.5, 300})
OUTPUT = Path("build/rugged-long")


def simulate(bench, settings, cores, corners=CORNERS):
    """One signoff sim over every corner and setting, each point in its own folder."""
    out = OUTPUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    for name, values in settings.items():
        command += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    netlist = lines[-1] if lines else f"signoff sim printed nothing (exit {result.returncode})"
    return " ".join(command), netlist, sorted((out / "spec" / bench).glob("*"))


def point_of(folder):
    """Corner and load phase from a run folder's name (tt_periods_840_phase_45)."""
    corner = next((name for name in CORNERS if folder.name.startswith(name + "_")), None)
    match = re.search(r"_phase_(\d+(?:\.\d+)?)", folder.name)
    return corner, float(match[1]) if match else None


def ngspice_status(folder, logs=("run.log",)):
    for name in logs:
        log = folder / name
        if not log.exists():
            return f"no {name}"
        for line in log.read_text(errors="replace").splitlines():
            # Whole words only, so that a figure such as settle_error_pct is no error
            if re.search(r"\berror\b|too small|Transient op", line, re.IGNORECASE):
                return line.strip()
    return "ok"


def measure_power(folder, phase):
    return power.measure(folder)


def measure_vswr(folder, phase):
    # The 5-degree refinement lies off the bench's sweep, so each load is read alone.
    return vswr.load_figures(folder, phase, read_drive(folder, vswr.DRIVE_KEYS))


MEASURE = {"power": measure_power, "vswr": measure_vswr}


def rows_of(bench, folders):
    rows = []
    for folder in folders:
        corner, phase = point_of(folder)
        if corner is None or (bench == "vswr") != (phase is not None):
            continue
        status = ngspice_status(folder)
        try:
            figures = MEASURE[bench](folder, phase)
            measured = "ok"
        except MeasureError as error:
            figures, measured = {}, str(error)
        phase = "" if phase is None else f"{phase:g}"
        if not figures:
            rows.append([bench, corner, phase, "", "", status, measured])
        for name, value in figures.items():
            rows.append([bench, corner, phase, name, f"{value:.6g}", status, measured])
    return rows


def carried_rows(path, benches, rerun=(), corners=()):
    """Command lines and rows of the benches not rerun, from the earlier record at path.

    A part of the record (--benches) keeps the rest of the earlier one, so
    that the file stays whole. A bench in rerun keeps its rows at the corners
    that are not in corners (--corners).
    """
    path = Path(path)
    if not path.exists():
        return [], []
    lines = path.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0] != ",".join(COLUMNS):
        raise SystemExit(f"{path}: not a rugged-long record")

    rows = []
    for row in csv.reader(body[1:]):
        if len(row) != len(COLUMNS):
            raise SystemExit(f"{path}: row {row} does not have {len(COLUMNS)} fields")
        if row[0] in benches or (row[0] in rerun and row[1] and row[1] not in corners):
            rows.append(row)

    # each command with the netlist line that follows it
    comments = []
    for index, note in enumerate(notes):
        if any(f"signoff/anglefeed.toml {bench} " in note for bench in [*benches, *rerun]):
            comments.append(note)
            if index + 1 < len(notes) and notes[index + 1].startswith("Not a sign-off"):
                comments.append(notes[index + 1])
    return comments, rows


COLUMNS = ["bench", "corner", "phase_deg", "figure", "value", "ngspice", "measurement"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="runs/rugged-long.csv")
    parser.add_argument("--cores", type=int, default=7)
    parser.add_argument("--benches", default="power,vswr", help="a part of the record; the other bench keeps its rows of the earlier record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--phases", default=",".join(f"{phase:g}" for phase in PHASES))
    args = parser.parse_args()

    corners = args.corners.split(",")
    if any(corner not in CORNERS for corner in corners):
        parser.error(f"corners are {', '.join(CORNERS)}")
    settings = {"power": {"periods": [PERIODS]},
                "vswr": {"periods": [PERIODS], "phase": [float(phase) for phase in args.phases.split(",")]}}
    runs = [(bench, settings[bench]) for bench in args.benches.split(",")]
    header, rows = [], []

    # One bench at a time, because two at once oversubscribed the machine and
    # signoff's 30-minute run limit stopped two of the power runs.
    for bench, values in runs:
        command, netlist, folders = simulate(bench, values, args.cores, corners)
        found = rows_of(bench, folders)
        expected = len(corners) * len(values.get("phase", [None]))
        points = {(row[1], row[2]) for row in found}
        if len(points) != expected:
            found.append([bench, "", "", "", "", f"{len(points)} of {expected} runs found", ""])
        header += [command, netlist]
        rows += found
        print(f"{bench}: {len(points)} runs, "
              f"{sum(row[5] != 'ok' or row[6] != 'ok' for row in found)} rows failed", file=sys.stderr)

    carried = [bench for bench in ("power", "vswr") if bench not in {bench for bench, _ in runs}]
    partial = [bench for bench, _ in runs] if set(corners) != set(CORNERS) else []
    comments, kept = carried_rows(args.output, carried, partial, corners) if carried or partial else ([], [])
    if kept:
        parts = carried + [f"{bench} at {', '.join(c for c in CORNERS if c not in corners)}" for bench in partial]
        header += [f"carried over from the earlier record: {'; '.join(parts)}", *comments]
    write_record(args.output, ["generated by tools/rugged_long.py (make rugged-long), 30 ns runs", *header],
                 COLUMNS, rows + kept)
    return 0 if rows and all(row[5] == "ok" and row[6] == "ok" for row in rows + kept) else 1


if __name__ == "__main__":
    sys.exit(main())
