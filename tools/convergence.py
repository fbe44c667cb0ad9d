"""Saturating benches at four time steps on today's core, and the coarsest step that converges.

The vswr bench runs 840 periods (30 ns, settled) at fast_cold at the worst
peak-Vcb phase of the rugged-long record, and the power bench runs at its own
40 periods at fast_cold, each at T/400, T/800, T/1600 and T/3200. Cost: the
vswr runs take about 3.5, 7, 14 and 30 CPU-minutes and the power runs about
0.5, 1, 2 and 4, so the eight runs on eight workers take about 30 minutes of
wall time, set by the T/3200 vswr run alone. The recorded run took 35 minutes
on the default solver with the machine shared (6.0, 9.6, 19.7 and 35.4
minutes for the vswr runs).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import power, vswr
from measure.waveform import MeasureError, read_drive
from tools.records import write_record
from tools.rugged_long import ngspice_status

CONFIG = "tools/convergence.toml"
CORNER = "fast_cold"
PHASE = 292.5
STEPS = [400, 800, 1600, 3200]
PERIODS = {"vswr_settled": 840, "power": 40}
OUTPUT = Path("build/convergence")
# Each of two successive halvings must move these by less than 20 mV
LIMIT_MV = 20
JUDGED = {"vswr_settled": {"vcb_peak_v": 1e3, "vce_lower_peak_v": 1e3, "cb_shift_mv": 1},
          "power": {"cb_shift_mv": 1}}
FIGURES = {"vswr_settled": ["vcb_peak_v", "vce_lower_peak_v", "cb_shift_mv", "ib_upper_ua"],
           "power": ["pout_dbm", "pae_pct", "cb_shift_mv", "base_droop_mv", "ib_upper_ua"]}


def simulate(bench, steps, phase, cores):
    out = OUTPUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", str(cores),
               "--out", str(out), "--at", f"periods={PERIODS[bench]}",
               "--at", f"steps={','.join(str(step) for step in steps)}"]
    if bench == "vswr_settled":
        command += ["--at", f"phase={phase:g}"]
    subprocess.run(command, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return " ".join(command), sorted((out / "spec" / bench).glob("*"))


def steps_of(folder):
    match = re.search(r"_steps_(\d+)(?:\.0+)?(?:_|$)", folder.name)
    return int(match[1]) if match else None


def measure(bench, folder, phase):
    if bench == "power":
        return power.measure(folder)
    return vswr.load_figures(folder, phase, read_drive(folder, vswr.DRIVE_KEYS))


def rows_of(bench, folders, phase):
    rows = []
    for folder in folders:
        step = steps_of(folder)
        if step is None:
            rows.append([bench, "", "", "", "", f"run folder {folder.name} not understood"])
            continue
        status = ngspice_status(folder)
        try:
            figures, measured = measure(bench, folder, phase), "ok"
        except MeasureError as error:
            figures, measured = {}, str(error)
        if not figures:
            rows.append([bench, step, "", "", status, measured])
        for name in FIGURES[bench]:
            if name in figures:
                rows.append([bench, step, name, f"{figures[name]:.6g}", status, measured])
    return rows


def table(rows):
    """{bench: {figure: {step: value}}} from the good rows."""
    values = {}
    for bench, step, name, value, status, measured in rows:
        if status == "ok" and measured == "ok" and name:
            values.setdefault(bench, {}).setdefault(name, {})[int(step)] = float(value)
    return values


def moves_mv(values, bench, step):
    """Largest move of the judged figures over the halvings step to 2 step and 2 step to 4 step, in mV."""
    largest = 0.0
    for name, scale in JUDGED[bench].items():
        series = values.get(bench, {}).get(name, {})
        points = [series.get(step * factor) for factor in (1, 2, 4)]
        if None in points:
            return math.inf
        largest = max(largest, abs(points[1] - points[0]) * scale, abs(points[2] - points[1]) * scale)
    return largest


def coarsest_converged(values, steps):
    """Coarsest step from which two successive halvings move every judged figure of every bench by under LIMIT_MV."""
    for step in sorted(steps):
        if all(moves_mv(values, bench, step) < LIMIT_MV for bench in JUDGED):
            return step
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="runs/convergence.csv")
    parser.add_argument("--phase", type=float, default=PHASE)
    parser.add_argument("--steps", default=",".join(str(step) for step in STEPS))
    args = parser.parse_args()

    steps = [int(step) for step in args.steps.split(",")]
    benches = list(PERIODS)
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        results = list(pool.map(lambda bench: simulate(bench, steps, args.phase, len(steps)), benches))

    header, rows = [], []
    for bench, (command, folders) in zip(benches, results):
        found = rows_of(bench, folders, args.phase)
        missing = sorted(set(steps) - {row[1] for row in found if row[1] != ""})
        if missing:
            found.append([bench, "", "", "", f"no run at steps {', '.join(map(str, missing))}", ""])
        header.append(command)
        rows += found

    values = table(rows)
    write_record(args.output, [f"generated by tools/convergence.py (make convergence), {CORNER}, "
                               f"vswr at phase {args.phase:g}", *header],
                 ["bench", "steps", "figure", "value", "ngspice", "measurement"], rows)
    for bench in benches:
        for name in FIGURES[bench]:
            series = values.get(bench, {}).get(name, {})
            print(f"{bench} {name}: " + ", ".join(f"T/{step} {series[step]:.5g}" if step in series
                                                  else f"T/{step} failed" for step in steps))
    step = coarsest_converged(values, steps)
    print(f"coarsest converged step: T/{step}" if step else "no step converged over two halvings")
    failed = [row for row in rows if row[4] != "ok" or row[5] != "ok"]
    return 0 if step and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
