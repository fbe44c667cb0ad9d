"""Bias, gain, output power, PAE and EVM against the reference current, at every sign-off corner.

More current into iref lowers the expansion and with it the EVM, and also
the output power and PAE at the OP1dB drive, so each row has its own hard end
and every corner is run. The record is 52 runs, 16 quiescent, 12 sparam,
12 power and 12 model. On a shared machine a quiescent run took under 3
CPU-seconds and a model run at tt 1.7 CPU-minutes. Taking a power run at
about 1 CPU-minute, a model run at up to 3 and a sparam run at under 1, the
record costs 35 to 60 CPU-minutes, about 10 minutes on 6 cores.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tools.crossed_corners import FIGURE
from tools.records import write_record
from tools.rugged_long import ngspice_status

CONFIG = "signoff/anglefeed.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
CURRENTS = [150, 200, 250]
# The quiescent bench also runs with the reference off, for what a switched-off channel draws.
BENCHES = {
    "quiescent": ([0, *CURRENTS], ["icq_ma", "pdc_mw", "ibias_ma", "icc", "iccb"]),
    "sparam": (CURRENTS, ["gain_min_db"]),
    "power": (CURRENTS, ["pout_dbm", "pae_pct"]),
    "model": (CURRENTS, ["gain_db", "evm_db"]),
}
# icc and iccb are the meas of the supply sources' currents, negative where drawn
UNITS = {"icq_ma": "mA", "pdc_mw": "mW", "ibias_ma": "mA", "icc": "A", "iccb": "A", "gain_min_db": "dB",
         "pout_dbm": "dBm", "pae_pct": "%", "gain_db": "dB", "evm_db": "dB"}
TABLE = ["icq_ma", "pdc_mw", "ibias_ma", "gain_db", "gain_min_db", "pout_dbm", "pae_pct", "evm_db"]
# The model bench is a command that runs two ngspice decks of its own
LOGS = {"model": ("sparam.log", "drive.log")}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COLUMNS = ["corner", "iref_ua", "bench", "figure", "value", "unit", "status"]


def simulate(bench, corners, currents, cores, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--at", "iref_ua=" + ",".join(f"{current:g}" for current in currents),
               "-j", str(cores), "--out", str(folder / bench)]
    # ngspice must stay on one thread, because other runs share the machine.
    result = subprocess.run(command, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    return " ".join(command), result


def read_figures(text):
    """{name: value} of 'name=value, ...', with None for a figure printed as none; or None if any item is no figure."""
    figures = {}
    for item in text.split(", "):
        figure = FIGURE.fullmatch(item)
        if not figure:
            return None
        if figure[2] == "none":
            figures[figure[1]] = None
        elif re.fullmatch(NUMBER, figure[2]) and math.isfinite(float(figure[2])):
            figures[figure[1]] = float(figure[2])
        else:
            return None
    return figures


def read_runs(bench, output):
    """Runs that signoff sim reports as 'BENCH CORNER iref_ua=VALUE: ...', and the lines of the bench that do not parse.

    Each run is (figures, failure), with the failure text in place of figures.
    """
    runs, unreadable = {}, []
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith(bench + " "):
            continue
        match = re.fullmatch(rf"{re.escape(bench)} (\w+) iref_ua=({NUMBER}): (.+)", line)
        if not match:
            unreadable.append(line)
            continue
        corner, current, text = match[1], float(match[2]), match[3]
        figures = read_figures(text)
        if (corner, current) in runs:
            runs[corner, current] = ({}, "printed more than once")
        elif figures:
            runs[corner, current] = (figures, "")
        elif any(FIGURE.match(item) for item in text.split(", ")):
            runs[corner, current] = ({}, f"unreadable figures: {text}")
        else:
            runs[corner, current] = ({}, text)
    return runs, unreadable


def run_folder(folder, bench, corner, current):
    """The folder that signoff sim gives a run (tt_iref_ua_150.0)."""
    return folder / bench / "spec" / bench / re.sub(r"[^\w.+-]", "_", f"{corner} iref_ua={float(current)}")


def rows_of(bench, runs, unreadable, corners, currents, absent, folder):
    names = BENCHES[bench][1]
    rows = []
    for corner in corners:
        found = {}
        for current in currents:
            where = [corner, f"{current:g}", bench]
            if (corner, current) not in runs:
                rows.append([*where, "", "", "", absent])
                continue
            figures, failure = runs[corner, current]
            if failure:
                rows.append([*where, "", "", "", failure])
                continue
            found[current] = figures
            status = ngspice_status(run_folder(folder, bench, corner, current), LOGS.get(bench, ("run.log",)))
            for name in names:
                if name not in figures:
                    rows.append([*where, name, "", UNITS[name], "not printed"])
                elif figures[name] is None:
                    rows.append([*where, name, "", UNITS[name], "printed as none"])
                else:
                    rows.append([*where, name, f"{figures[name]:.6g}", UNITS[name], status])

        # Mark a bench that gives the same figures at every current, because
        # such a run has most likely not read the parameter.
        if len(currents) > 1 and len(found) == len(currents) and all(
                figures == found[currents[0]] for figures in found.values()):
            for row in rows:
                if row[0] == corner and row[6] == "ok":
                    row[6] = "the same figures at every iref_ua, so the run may not read it"

    expected = {(corner, float(current)) for corner in corners for current in currents}
    for corner, current in runs:
        if (corner, current) not in expected:
            rows.append([corner, f"{current:g}", bench, "", "", "", "not asked for"])
    rows += [["", "", bench, "", "", "", f"unreadable line: {line}"] for line in unreadable]
    return rows


def table(rows):
    """The record's main figures, one line a corner and current."""
    points = {}
    for corner, current, bench, name, value, unit, status in rows:
        if corner and status != "not asked for":
            point = points.setdefault((corner, current), {})
            for shown in [name] if name else BENCHES[bench][1]:
                point.setdefault(shown, value if status == "ok" else "failed")
    columns = [name for name in TABLE if any(name in point for point in points.values())]
    lines = [["corner", "iref_ua", *columns]]
    lines += [[corner, current, *(point.get(name, "") for name in columns)] for (corner, current), point in points.items()]
    return "\n".join("".join(f"{word:>12}" for word in line).rstrip() for line in lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default="runs/reference-current.csv")
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--runs", default="build/reference-current", help="folder for signoff's runs")
    parser.add_argument("--benches", default=",".join(BENCHES), help="a part of the record, while checking the tool")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    benches, corners = args.benches.split(","), args.corners.split(",")
    if any(bench not in BENCHES for bench in benches):
        parser.error(f"benches are {', '.join(BENCHES)}")
    if any(corner not in CORNERS for corner in corners):
        parser.error(f"corners are {', '.join(CORNERS)}")
    header, rows = [], []
    for bench in benches:
        currents = BENCHES[bench][0]
        command, result = simulate(bench, corners, currents, args.cores, Path(args.runs))
        errors = result.stderr.strip().splitlines()
        absent = f"no result from signoff sim (exit {result.returncode})" + (f": {errors[-1]}" if errors else "")
        runs, unreadable = read_runs(bench, result.stdout)
        bench_rows = rows_of(bench, runs, unreadable, corners, currents, absent, Path(args.runs))
        header.append(command)
        header += [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off")]
        rows += bench_rows
        print(f"{bench}: {len(runs)} runs, {sum(row[6] != 'ok' for row in bench_rows)} rows failed", file=sys.stderr)

    write_record(args.output, ["generated by tools/reference_current.py (make reference), outside CI", *header],
                 COLUMNS, rows)
    print(table(rows))
    return 0 if rows and all(row[6] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
