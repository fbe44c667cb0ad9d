"""Maximum input power at 3.6:1 VSWR, from settled peaks at the worst load phases of the long record.

Cost of the full record at T/800. One 840-period vswr run at fast_cold takes
about 7 CPU-minutes alone, and fast_hot was not timed. The sweep is 2 corners
x 6 drives x 6 phases = 72 runs, so 72 x 7 / 7 workers is about 72 minutes,
or 77 minutes as 11 rounds of 7 runs. The convergence calls add up to 6 runs,
three at T/1600 (about 14 CPU-minutes each) and three at T/3200 (about 30),
about 130 CPU-minutes and 30 minutes on 6 workers. The whole is about 1 hour
50 minutes on an otherwise idle machine, longer where other jobs share it.

Cost of --widen: 2 corners x 6 drives = 12 runs an added phase. The sweep's
56 reruns took 98 minutes on 8 workers, about 14 CPU-minutes a run with 8
sharing the machine, so one phase is 12 x 14 / 8, about 21 minutes (277.5
degrees took 33 minutes beside three other jobs). With one phase run and one
reused, and the six finer-step runs that follow (about 35 minutes, set by one
T/3200 run), the call takes about 56 minutes.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from itertools import repeat
from pathlib import Path
from typing import NamedTuple

from measure import vswr
from measure.power import available_power, dbm
from measure.waveform import MeasureError, read_drive, read_run, window_peak
from tools.records import write_record
from tools.rugged_long import ngspice_status

CONFIG = "tools/overdrive.toml"
BENCH = "vswr_settled"
RUGGED = "runs/rugged-long.csv"
CORNERS = ["fast_cold", "fast_hot"]
# dB above the OP1dB drive, which the vswr bench signs and the sweep leaves out
DRIVES = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
PERIODS = 840
PHASE_SPAN = 10
PHASE_STEP = 5
# The peak is settled when it moves by less than SETTLE_MV over the last SETTLE_PERIODS
SETTLE_PERIODS = 140
SETTLE_MV = 5
# A point converges when each halving of the step moves its figures by less than CONVERGE_MV
REFINEMENTS = [2, 4]
CONVERGE_MV = 20
VCB_LIMIT = 3.5
VCE_LIMIT = 1.5
OUTPUT = Path("build/overdrive")
PARSERS = min(8, os.cpu_count() or 1)
FIGURES = ["vcb_peak_v", "vce_lower_peak_v", "cb_shift_mv", "ib_upper_ua"]


class RecordError(Exception):
    pass


# phases from the long record

def worst_record_phases(path=RUGGED):
    """Phases of the largest settled peak Vcb and lower Vce of the long record's vswr runs at fast_cold."""
    path = Path(path)
    try:
        numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                    if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    reader = csv.DictReader(line for _, line in numbered)
    needed = ["bench", "corner", "phase_deg", "figure", "value", "ngspice", "measurement"]
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        raise RecordError(f"{path}: column {', '.join(missing)} missing")

    found = {"vcb_peak_v": [], "vce_lower_peak_v": []}
    for entry in reader:
        number = numbered[reader.line_num - 1][0]
        if None in entry or None in entry.values():
            raise RecordError(f"{path}: line {number} does not have {len(reader.fieldnames)} fields")
        if (entry["bench"], entry["corner"], entry["ngspice"], entry["measurement"]) != ("vswr", "fast_cold", "ok", "ok"):
            continue
        if entry["figure"] not in found:
            continue
        try:
            phase, figure = float(entry["phase_deg"]), float(entry["value"])
        except ValueError:
            raise RecordError(f"{path}: line {number} has phase {entry['phase_deg']!r} "
                              f"and value {entry['value']!r}, not numbers") from None
        if not (math.isfinite(phase) and math.isfinite(figure)):
            raise RecordError(f"{path}: line {number} is not finite")
        found[entry["figure"]].append((figure, -phase))

    absent = [name for name, values in found.items() if not values]
    if absent:
        raise RecordError(f"{path}: no good fast_cold vswr row of {' or '.join(absent)}")
    # Ties go to the smaller phase, so the order of the rows does not matter
    return tuple(-max(values)[1] for values in found.values())


def wrap(phase):
    return round(phase % 360, 6) % 360


def sweep_phases(vcb_phase, vce_phase, span=PHASE_SPAN, step=PHASE_STEP):
    """Phases within span degrees of the worst-Vcb phase in steps of step, and the worst-Vce phase, in 0 to 360."""
    count = round(span / step)
    phases = [wrap(vcb_phase + step * index) for index in range(-count, count + 1)]
    if not any(abs(wrap(vce_phase) - phase) < 1e-6 for phase in phases):
        phases.append(wrap(vce_phase))
    return sorted(phases)


def bench_steps(config=CONFIG, bench=BENCH):
    """Steps a period of the bench's deck, from its .param line."""
    try:
        with open(config, "rb") as handle:
            entries = [entry for entry in tomllib.load(handle).get("bench", []) if entry.get("name") == bench]
        if not entries:
            raise RecordError(f"{config}: no bench {bench}")
        deck = Path(entries[0]["deck"])
        text = deck.read_text()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: {error}") from None
    match = re.search(r"(?im)^\s*\.param\b.*?\bsteps\s*=\s*(\d+)\b", text)
    if not match:
        raise RecordError(f"{deck}: no .param steps")
    return int(match[1])


# runs

def simulate(out, corners, settings, cores, reuse=False):
    """One signoff sim over the corners and every combination of the settings, each point in its own folder.

    With reuse the runs already in out are read and nothing is simulated.
    """
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    for name, values in settings.items():
        command += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    if reuse:
        return ("runs reused from an earlier call of " + " ".join(command), "not simulated again",
                sorted((Path(out) / "spec" / BENCH).glob("*")))
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    netlist = lines[-1] if lines else f"signoff sim printed nothing (exit {result.returncode})"
    return " ".join(command), netlist, sorted((Path(out) / "spec" / BENCH).glob("*"))


class Point(NamedTuple):
    corner: str
    drive_db: float
    phase: float
    steps: float = None


def point_of(folder):
    """Corner, drive, load phase and any steps from a run folder's name (fast_hot_drive_db_3.0_periods_840.0_phase_292.5)."""
    corner = next((name for name in sorted(CORNERS, key=len, reverse=True)
                   if folder.name.startswith(name + "_")), None)
    values = {}
    for key in ("drive_db", "phase", "steps"):
        match = re.search(rf"_{key}_(-?\d+(?:\.\d+)?)(?:_|$)", folder.name)
        values[key] = float(match[1]) if match else None
    if corner is None or values["drive_db"] is None or values["phase"] is None:
        return None
    return Point(corner, values["drive_db"], values["phase"], values["steps"])


# measurement of one run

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


def row_of(stage, folder, settle_periods=None):
    point = point_of(folder)
    if point is None:
        return [stage, "", "", "", *[""] * len(MEASURED), "", f"run folder {folder.name} not understood"]
    status = ngspice_status(folder)
    try:
        figures = measure_point(folder, point.phase, settle_periods)
        measured = "ok"
    except MeasureError as error:
        figures, measured = {}, str(error)
    if "steps" not in figures and point.steps is not None:
        figures["steps"] = point.steps
    values = [f"{figures[name]:.6g}" if name in figures else "" for name in MEASURED]
    return [stage, point.corner, f"{point.drive_db:g}", f"{point.phase:g}", *values, status, measured]


def rows_of(stage, folders, settle_periods=None, workers=1):
    """A row for every run folder, read by workers processes at once (an 840-period waveform takes about 7 s)."""
    if workers > 1 and len(folders) > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(row_of, repeat(stage), folders, repeat(settle_periods)))
    return [row_of(stage, folder, settle_periods) for folder in folders]


def missing_row(stage, found, expected):
    return [stage, "", "", "", *[""] * len(MEASURED), "", f"{found} of {expected} runs found"]


def good(row):
    return row[COLUMNS.index("ngspice")] == "ok" and row[COLUMNS.index("measurement")] == "ok"


def value(row, name):
    return float(row[COLUMNS.index(name)])


def settled(row):
    return max(abs(value(row, "vcb_peak_drift_mv")), abs(value(row, "vce_lower_peak_drift_mv"))) < SETTLE_MV


def at(row, corner=None, drive_db=None):
    return (bool(row[1]) and (corner is None or row[1] == corner)
            and (drive_db is None or float(row[2]) == drive_db))


# rating

def drive_summary(rows, corners, drives, phases):
    """Worst settled figures of each corner and drive over the phases.

    A missing run, a failed run or measurement, or an unsettled peak spoils
    its corner and drive, which then pass nothing.
    """
    summary = {}
    for corner in corners:
        for drive_db in drives:
            points = [row for row in rows if at(row, corner, drive_db)]
            measured = [row for row in points if good(row)]
            steady = [row for row in measured if settled(row)]
            ran = [float(row[3]) for row in points]
            entry = {"points": len(points), "failed": len(points) - len(measured),
                     "unsettled": len(measured) - len(steady),
                     "missing": sum(not any(abs(phase - done) < 1e-6 for done in ran) for phase in phases)}
            for name in ("vcb_peak_v", "vce_lower_peak_v"):
                if steady:
                    top = max(steady, key=lambda row: value(row, name))
                    entry[name] = (value(top, name), float(top[3]))
            if measured:
                entry["pin_dbm"] = value(measured[0], "pin_dbm")
            entry["pass"] = (bool(points) and not entry["missing"] and not entry["failed"] and not entry["unsettled"]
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


def bracket(largest, drives):
    """The largest passing drive and the next larger one, the smallest drive alone if none passes."""
    drives = sorted(drives)
    if largest is None:
        return drives[:1]
    index = drives.index(largest)
    return drives[index:index + 2]


def nearness(row):
    """Peak as a fraction of its limit, the nearer of Vcb and lower Vce."""
    return max(value(row, "vcb_peak_v") / VCB_LIMIT, value(row, "vce_lower_peak_v") / VCE_LIMIT)


def worst_point(rows, drive_db, corner=None):
    """The measured row of a drive, over phases and corners (or one corner), whose peak is nearest its limit, or None."""
    measured = [row for row in rows if at(row, corner, drive_db) and good(row)]
    return max(measured, key=nearness, default=None)


def bracket_points(rows, largest, drives, corners):
    """Points rerun at finer steps, keyed by (drive, corner).

    The rated drive reruns the worst point of each corner, because two points
    a few millivolts apart at the bench's step can swap at finer steps. The
    next drive up reruns its worst point alone, which bounds the rating.
    """
    points = {}
    for drive_db in bracket(largest, drives):
        if drive_db == largest:
            found = [worst_point(rows, drive_db, corner) for corner in corners]
        else:
            found = [worst_point(rows, drive_db)]
        for row in found:
            if row:
                points[drive_db, row[1]] = row
    return points


def convergence(runs):
    """Moves of each halving of the step, in mV, from a point's rows at one, two and four times the steps."""
    if any(run is None or not good(run) for run in runs):
        return {"moves": [], "converges": False, "within": False, "note": "has a finer run that failed or is missing"}
    moves = []
    for coarse, fine in zip(runs, runs[1:]):
        moves.append({"vcb_peak_mv": abs(value(fine, "vcb_peak_v") - value(coarse, "vcb_peak_v")) * 1e3,
                      "vce_lower_peak_mv": abs(value(fine, "vce_lower_peak_v") - value(coarse, "vce_lower_peak_v")) * 1e3,
                      "cb_shift_mv": abs(value(fine, "cb_shift_mv") - value(coarse, "cb_shift_mv"))})
    converges = all(move < CONVERGE_MV for halving in moves for move in halving.values())
    within = all(value(run, "vcb_peak_v") <= VCB_LIMIT and value(run, "vce_lower_peak_v") <= VCE_LIMIT
                 for run in runs[1:])
    largest = max(max(halving.values()) for halving in moves)
    note = (("converges" if converges else "does not converge") + f" (largest move {largest:.1f} mV)"
            + ("" if within else " and exceeds a limit at a finer step"))
    return {"moves": moves, "converges": converges, "within": within, "note": note}


def rating(largest, drives, checks):
    """The largest passing drive whose rerun points converge within the limits, and how it was reached.

    checks are keyed by (drive, corner). A passing drive that does not
    converge bounds the rating from above, so the rating falls to the next
    smaller drive, whose own convergence is not run.
    """
    if largest is None:
        return None, "no drive of the sweep passes"
    own = [(corner, check) for (drive_db, corner), check in sorted(checks.items()) if drive_db == largest]
    if own and all(check["converges"] and check["within"] for _, check in own):
        return largest, f"+{largest:g} dB passes and its worst point at each corner converges"
    failing = [f"at {corner} {check['note']}" for corner, check in own if not (check["converges"] and check["within"])]
    reason = f"its worst point {'; '.join(failing) if failing else 'was not rerun'}"
    below = [drive_db for drive_db in drives if drive_db < largest]
    if not below:
        return None, f"+{largest:g} dB passes but {reason}, so no drive of the sweep is rated"
    fallen = max(below)
    return fallen, (f"+{largest:g} dB passes but {reason}, so the rating falls to +{fallen:g} dB, "
                    f"whose worst point was not rerun at finer steps")


def corner_op1db_pins(rows, corners):
    """Available input power of each corner's OP1dB drive, the pin of any measured run less its drive."""
    pins = {}
    for corner in corners:
        measured = [row for row in rows if at(row, corner) and good(row)]
        if measured:
            pins[corner] = value(measured[0], "pin_dbm") - float(measured[0][2])
    return pins


# stages

def run_stage(stage, calls, settle_periods, reuse=False, workers=None):
    """signoff sim calls run at once (or workers at a time), the command lines and a row for every run, failed or missing ones too."""
    with ThreadPoolExecutor(max_workers=workers or max(len(calls), 1)) as pool:
        results = list(pool.map(lambda call: simulate(*call, reuse=reuse), calls))
    # The folders of every call are read in one pool, because the reruns are
    # many calls of one folder each.
    read = iter(rows_of(stage, [folder for _, _, folders in results for folder in folders], settle_periods, PARSERS))
    header, rows = [], []
    for (_, corners, settings, _), (command, netlist, folders) in zip(calls, results):
        header += [command, netlist]
        found = [next(read) for _ in folders]
        expected = len(corners) * math.prod(len(values) for values in settings.values())
        if len(found) != expected:
            found.append(missing_row(stage, len(found), expected))
        rows += found
    return header, sorted(rows, key=order)


def rerun_calls(rows, out, periods, steps=None):
    """One call a failed point of the sweep, so that a pool of single-core calls keeps every worker busy."""
    calls = []
    for row in rows:
        if good(row) or not row[1]:
            continue
        corner, drive_db, phase = row[1], float(row[2]), float(row[3])
        settings = {"drive_db": [drive_db], "periods": [periods], "phase": [phase]}
        if steps:
            settings["steps"] = [steps]
        calls.append((out / f"{corner}_drive_db_{drive_db:g}_phase_{phase:g}", [corner], settings, 1))
    return calls


def replace_failed(rows, reruns):
    """The sweep's rows with every failed point replaced by its rerun, and the failed rows kept apart."""
    rerun = {tuple(row[1:4]) for row in reruns if row[1]}
    kept = [row for row in rows if good(row) or tuple(row[1:4]) not in rerun]
    superseded = [["sweep, failed and rerun", *row[1:]] for row in rows
                  if not good(row) and tuple(row[1:4]) in rerun]
    return kept + reruns, superseded


def order(row):
    """Corner, drive, phase and steps, with the rows of missing runs last."""
    return (not row[1], row[1], *(float(row[index] or "inf") for index in (2, 3, COLUMNS.index("steps"))))


def widen_calls(out, corners, settings, added, cores):
    """One call an added phase, in a folder of its own, so that a later call can reuse the phases already run."""
    share = max(1, cores // max(len(added), 1))
    return [(out / f"widen-{phase:g}", corners, dict(settings, phase=[phase]), share) for phase in added]


def convergence_calls(worst, out, periods, steps, cores):
    """Calls that rerun each bracket point at two and four times the steps.

    One signoff sim call runs every combination of its settings, so points that
    differ in corner or phase go to calls of their own. Each call gets a core a
    run while the cores last, so that the T/3200 runs never wait.
    """
    groups = {}
    for (drive_db, _), row in worst.items():
        groups.setdefault((row[1], float(row[3])), []).append(drive_db)
    share = max(1, cores // max(len(groups), 1))
    calls = []
    for index, ((corner, phase), drives) in enumerate(sorted(groups.items()), start=1):
        folder = out / ("converge" if len(groups) == 1 else f"converge-{index}")
        settings = {"drive_db": sorted(drives), "periods": [periods], "phase": [phase],
                    "steps": [steps * factor for factor in REFINEMENTS]}
        calls.append((folder, [corner], settings, min(share, len(drives) * len(REFINEMENTS))))
    return calls


def converge_checks(worst, refined, steps):
    checks = {}
    for key, row in worst.items():
        runs = [row]
        for count in (steps * factor for factor in REFINEMENTS):
            runs.append(next((other for other in refined if other[1:4] == row[1:4]
                              and other[COLUMNS.index("steps")] and value(other, "steps") == count), None))
        checks[key] = convergence(runs)
    return checks


# command line

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default="runs/overdrive.csv")
    parser.add_argument("--out", default=str(OUTPUT), help="folder for the signoff sim runs")
    parser.add_argument("--cores", type=int, default=7)
    parser.add_argument("--record", default=RUGGED, help="the long record that gives the worst load phases")
    parser.add_argument("--phases", help="load phases in place of those of the long record, while checking the tool")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--drives", default=",".join(f"{drive:g}" for drive in DRIVES))
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--steps", type=int, help="steps a period, in place of the bench's own")
    parser.add_argument("--settle-periods", type=int, default=SETTLE_PERIODS,
                        help="periods between the two windows whose peaks must agree")
    parser.add_argument("--reuse-sweep", action="store_true",
                        help="read the sweep's runs from an earlier call instead of running them again")
    parser.add_argument("--rerun-failed", action="store_true",
                        help="with --reuse-sweep, run every failed point of the sweep again, one call a point")
    parser.add_argument("--reuse-reruns", action="store_true",
                        help="with --rerun-failed, read the reruns of an earlier call instead of running them again")
    parser.add_argument("--note", action="append", default=[], help="a comment line for the record")
    parser.add_argument("--widen", help="load phases added to the sweep at every corner and drive, in a call of "
                        "their own, where the worst point sits at the edge of the window")
    parser.add_argument("--reuse-widen", action="store_true",
                        help="with --widen, read the runs of each added phase whose folder an earlier call left")
    parser.add_argument("--skip-converge", action="store_true",
                        help="leave out the finer-step reruns, so that no drive is rated")
    args = parser.parse_args()

    corners = args.corners.split(",")
    if any(corner not in CORNERS for corner in corners):
        parser.error(f"corners are {', '.join(CORNERS)}")
    drives = sorted(float(drive) for drive in args.drives.split(","))
    try:
        steps = args.steps or bench_steps()
        if args.phases:
            phases = sorted({wrap(float(phase)) for phase in args.phases.split(",")})
            origin = "phases given on the command line"
        else:
            vcb_phase, vce_phase = worst_record_phases(args.record)
            phases = sweep_phases(vcb_phase, vce_phase)
            origin = (f"phases within {PHASE_SPAN} degrees of the worst peak Vcb ({vcb_phase:g}) and at the worst "
                      f"lower Vce ({vce_phase:g}) of {args.record} at fast_cold")
    except RecordError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)

    # sweep over corners, drives and phases
    settings = {"drive_db": drives, "periods": [args.periods], "phase": phases}
    if args.steps:
        settings["steps"] = [args.steps]
    header, rows = run_stage("sweep", [(out / "sweep", corners, settings, args.cores)], args.settle_periods,
                             args.reuse_sweep)
    superseded = []
    if args.reuse_sweep and args.rerun_failed:
        calls = rerun_calls(rows, out / "rerun", args.periods, args.steps)
        commands, reruns = run_stage("sweep, rerun", calls, args.settle_periods, args.reuse_reruns,
                                     workers=args.cores)
        header += commands
        rows, superseded = replace_failed(rows, reruns)
        rows = sorted(rows, key=order)
    if args.widen:
        added = sorted({wrap(float(phase)) for phase in args.widen.split(",")} - set(phases))
        kept = [phase for phase in added if args.reuse_widen and (out / f"widen-{phase:g}").is_dir()]
        new = [phase for phase in added if phase not in kept]
        for reuse, chosen in ((True, widen_calls(out, corners, settings, kept, 1)),
                              (False, widen_calls(out, corners, settings, new, args.cores))):
            if chosen:
                commands, more = run_stage("sweep, widened", chosen, args.settle_periods, reuse,
                                           workers=len(chosen))
                header += commands
                rows += more
        rows = sorted(rows, key=order)
        phases = sorted(phases + added)
        origin += f", widened by {', '.join(f'{phase:g}' for phase in added)} (--widen)"
    summary = drive_summary(rows, corners, drives, phases)
    largest = largest_drive(summary, corners, drives)

    # bracket drives at finer steps
    worst = bracket_points(rows, largest, drives, corners)
    if args.skip_converge:
        commands, refined, checks = [], [], {}
        args.note.append("the finer-step reruns of the bracket points were skipped (--skip-converge)")
        rated = None
        how = ("no drive of the sweep passes" if largest is None else
               f"+{largest:g} dB passes at the bench's step, but the finer-step reruns were skipped, so no drive is rated")
    else:
        calls = convergence_calls(worst, out, args.periods, steps, args.cores)
        commands, refined = run_stage("converge", calls, args.settle_periods)
        checks = converge_checks(worst, refined, steps)
        rated, how = rating(largest, drives, checks)

    # record
    notes = [f"phases {', '.join(f'{phase:g}' for phase in phases)}: {origin}", *args.note]
    counts = ", ".join(f"{steps * factor}" for factor in [1, *REFINEMENTS])
    for drive_db in bracket(largest, drives):
        keys = [key for key in sorted(checks) if key[0] == drive_db]
        for key in keys:
            notes.append(f"bracket +{drive_db:g} dB, worst point {worst[key][1]} at {worst[key][3]} "
                         f"degrees, steps {counts}: {checks[key]['note']}")
        skipped = [key for key in sorted(worst) if key[0] == drive_db and key not in checks]
        for key in skipped:
            notes.append(f"bracket +{drive_db:g} dB, worst point {worst[key][1]} at {worst[key][3]} degrees: "
                         f"not rerun at finer steps")
        if not keys and not skipped:
            notes.append(f"bracket +{drive_db:g} dB: no measured point to rerun")
    notes.append(f"rating: {how}")
    if rated is None:
        notes.append("rating at 3.6:1: none, no drive of the sweep is rated above the OP1dB drive")
    else:
        pins = corner_op1db_pins(rows, corners)
        notes.append("rating at 3.6:1: " + ", ".join(
            f"{corner} {pins[corner] + rated:.2f} dBm available input power, {rated:g} dB above its "
            f"OP1dB drive of {pins[corner]:.2f} dBm" for corner in corners))
    write_record(args.output, ["generated by tools/overdrive.py (make overdrive), vswr_settled bench at 3.6:1, "
                               f"{args.periods} periods, settled within {SETTLE_MV} mV over "
                               f"{args.settle_periods} periods", *header, *commands, *notes],
                 COLUMNS, rows + refined + superseded)

    for (corner, drive_db), entry in summary.items():
        counts = (f"{entry['failed']} failed, {entry['unsettled']} unsettled, {entry['missing']} missing, "
                  f"{'passes' if entry['pass'] else 'does not pass'}")
        if "vcb_peak_v" in entry:
            print(f"{corner} +{drive_db:g} dB ({entry['pin_dbm']:.2f} dBm): peak Vcb {entry['vcb_peak_v'][0]:.3f} V "
                  f"at {entry['vcb_peak_v'][1]:g}, lower Vce {entry['vce_lower_peak_v'][0]:.3f} V at "
                  f"{entry['vce_lower_peak_v'][1]:g}, {counts}")
        else:
            print(f"{corner} +{drive_db:g} dB: no settled run of {entry['points']}, {counts}")
    for note in notes[1:]:
        print(note)
    return 0 if rated is not None and all(good(row) for row in rows + refined) else 1


if __name__ == "__main__":
    sys.exit(main())
