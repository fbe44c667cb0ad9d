"""Mean base current of one saturated upper npn13G2 against the transient step, one VBIC term at a time."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, window_mean, window_samples
from tools.records import write_record
from tools.rugged_long import ngspice_status

F0 = 28e9
PERIODS = 840
WINDOW = 10
STEPS = [100, 200, 400, 800, 1600]
OUTPUT = Path("build/saturation-step")
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# The collector and the lower base are forced with the last period of vswr bench
# runs on the extracted core, so the upper base-collector junction forward-biases
# at every trough. Each waveform is a DC level, then the amplitude in volts and
# cosine phase in degrees of harmonics 1 to 5. fast_cold is the OP1dB drive at
# phase 280 (840 periods at T/200), and fast_hot_3db is 2.5 V, 85 C, 3 dB above
# the OP1dB drive at phase 292.5 (40 periods at T/800).
CASES = {
    "fast_cold": {
        "temp": -20,
        "collector": (2.4868, [(2.0715, 88.6), (0.5516, 175.8), (0.1439, 3.6), (0.0315, 127.5), (0.0726, -8.4)]),
        "lower_base": (0.8427, [(0.1097, -79.0), (0.0220, 34.2), (0.0065, -10.5), (0.0108, 10.8), (0.0071, -4.4)]),
        "cascode_base": 1.9239,
    },
    "fast_hot_3db": {
        "temp": 85,
        "collector": (2.4868, [(2.3110, 44.4), (0.6692, 71.5), (0.1080, -111.2), (0.0994, -64.2), (0.0581, 150.4)]),
        "lower_base": (0.7442, [(0.1682, -83.7), (0.0326, 32.9), (0.0064, 140.5), (0.0009, 124.8), (0.0029, 63.4)]),
        "cascode_base": 1.7888,
    },
}

# Terms set on the upper device once qco is zeroed on both (qco_kit puts it back)
VARIANTS = {
    "qco_kit": {"qco": 1e-18},
    "reference": {},
    "tr_off": {"tr": 0},
    "cjc_off": {"cjc": 0},
    "cjep_off": {"cjep": 0},
    "cbco_off": {"cbco": 0},
    "cjcp_off": {"cjcp": 0},
    "qtf_off": {"qtf": 0},
    "selfheating_off": {"rth": 0},
    "avalanche_off": {"avc1": 0, "avc2": 0},
    "bc_charges_off": {"tr": 0, "cjc": 0, "cjep": 0, "cbco": 0, "qtf": 0},
}

# Steps of the trough mesh: T/200 on the whole period, with time points forced
# at T/1600 within an eighth of a period of each collector trough.
TROUGH_COARSE = 200
TROUGH_FINE = 1600
TROUGH_SPAN = 0.125

DECK = """\
one cascode unit with its upper npn13G2 in saturation
.lib {models}/cornerHBT.lib hbt_bcs
.temp {temp}
Bcol col 0 V = {collector}
Bbase base 0 V = {lower_base}
Vcb cb 0 dc {cascode_base}
Rb cb b 10
XQlower mid base 0 0 npn13G2 Nx=6
XQupper col b mid 0 npn13G2 Nx=6
{mesh}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
altermod @xqlower:npn13g2_nx_vbic[qco]=0
altermod @xqupper:npn13g2_nx_vbic[qco]=0
{alter}
showmod xqupper:npn13g2_nx_vbic > upper.model
save v(cb) v(b) v(col) v(mid) v(xqupper.t)
tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}
let last = time[length(time) - 1]
if last < {stop:.9g}*(1 - 1e-6)
  echo "Error: transient stopped at $&last s"
  quit 1
end
let ib = (v(cb) - v(b))/10
let vbc = v(b) - v(col)
let vce = v(col) - v(mid)
let heat = v(xqupper.t)
wrdata unit.dat ib vbc vce heat
.endc
.end
"""


def harmonics(level, terms):
    """B-source expression of a DC level and cosine harmonics of F0."""
    parts = [f"{level:g}"]
    for order, (amplitude, phase) in enumerate(terms, start=1):
        parts.append(f"{amplitude:g}*cos({2 * math.pi * order * F0:.9g}*time+{math.radians(phase):.9g})")
    return " + ".join(parts)


def trough_points(case):
    """Corner times of one period of the trough mesh, starting at 0 and ending at the period."""
    period = 1 / F0
    phase = CASES[case]["collector"][1][0][1]
    # Where the fundamental, cos(w t + phase), is at -1
    trough = ((180 - phase) / 360) % 1
    fine = [round((trough + offset / TROUGH_FINE) % 1, 12)
            for offset in range(-round(TROUGH_SPAN * TROUGH_FINE), round(TROUGH_SPAN * TROUGH_FINE) + 1)]
    return [fraction * period for fraction in sorted({0.0, 1.0, *fine})]


def deck(case, variant, mesh, periods=PERIODS):
    """Deck for a variant on a mesh: a step count such as 400, or 'trough'."""
    period = 1 / F0
    alter = "\n".join(f"altermod @xqupper:npn13g2_nx_vbic[{name}]={value:g}"
                      for name, value in VARIANTS[variant].items())
    if mesh == "trough":
        step = period / TROUGH_COARSE
        # Each corner of a repeating PWL source is a breakpoint, where ngspice
        # must place a time point.
        points = " ".join(f"{time:.9g} {index % 2}" for index, time in enumerate(trough_points(case)))
        mesh_lines = f"Vmesh mesh 0 pwl({points}) r=0\nRmesh mesh 0 1k"
    else:
        step = period / mesh
        mesh_lines = ""
    forcing = CASES[case]
    return DECK.format(models=MODELS, temp=forcing["temp"], collector=harmonics(*forcing["collector"]),
                       lower_base=harmonics(*forcing["lower_base"]), cascode_base=forcing["cascode_base"],
                       mesh=mesh_lines, alter=alter, step=step, stop=periods * period,
                       start=(periods - 2 * WINDOW - 1) * period)


# Runs

def spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def simulate(case, variant, mesh, periods):
    folder = OUTPUT / case / f"{variant}_{mesh}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("unit.dat", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck(case, variant, mesh, periods))
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())})
    status = ngspice_status(folder)
    if status == "ok" and result.returncode != 0:
        status = f"ngspice exit {result.returncode}"
    return folder, status


# Measurement

COLUMNS = ["ib", "vbc", "vce", "heat"]


def read_unit(path):
    """Columns of unit.dat, on ngspice's own time points."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise MeasureError(f"{path.name} missing in {path.parent}") from None
    if not lines:
        raise MeasureError(f"{path.name}: empty")
    header = lines[0].split()
    if header[0] != "time" or any(name not in header for name in COLUMNS):
        raise MeasureError(f"{path.name}: columns {' '.join(header)}, expected time {' '.join(COLUMNS)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path.name}: {table.shape[1]} columns for {len(header)} names, or fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: value not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time not increasing")
    return {name: table[:, header.index(name)] for name in ["time", *COLUMNS]}


def pulse_width(time, values):
    """Time that a positive pulse spends above half its peak, over one period of samples."""
    peak = float(np.max(values))
    if peak <= 0:
        return 0.0
    above = values >= peak / 2
    spans = np.diff(time)
    return float(np.sum(spans[above[1:] & above[:-1]]))


def unit_figures(waveform, periods, window=WINDOW):
    time = waveform["time"]
    period = 1 / F0
    if time[-1] < periods * period * (1 - 1e-6):
        raise MeasureError(f"run ends at {time[-1] * F0:.2f} periods, not {periods}")
    if periods < 2 * window:
        raise MeasureError(f"{periods} periods leave no room for two {window}-period windows")
    ib = waveform["ib"]
    mean = window_mean(time, ib, F0, window)
    # The window before the last, to show that the mean has settled
    earlier = time <= time[-1] - window * period + 1e-3 * period
    before = window_mean(time[earlier], ib[earlier], F0, window)
    last_time, last_ib = window_samples(time, ib, F0, 1)
    return {
        "ib_mean_ua": mean * 1e6,
        "ib_drift_ua": (mean - before) * 1e6,
        "ib_peak_ma": float(np.max(last_ib)) * 1e3,
        "ib_pulse_ps": pulse_width(last_time, last_ib) * 1e12,
        "vbc_peak_v": float(np.max(window_samples(time, waveform["vbc"], F0, window)[1])),
        "heat_k": window_mean(time, waveform["heat"], F0, window),
        "points_per_period": len(last_time) - 1,
    }


FIGURES = ["ib_mean_ua", "ib_drift_ua", "ib_peak_ma", "ib_pulse_ps", "vbc_peak_v", "heat_k", "points_per_period"]


def row_of(case, variant, mesh, folder, status, periods):
    try:
        figures = unit_figures(read_unit(folder / "unit.dat"), periods)
        measured = "ok"
    except MeasureError as error:
        figures, measured = {}, str(error)
    values = [f"{figures[name]:.6g}" if name in figures else "" for name in FIGURES]
    return [case, variant, mesh, *values, status, measured]


def table(rows, meshes):
    """Mean base current in uA, a variant a line and a mesh a column."""
    means = {(row[1], row[2]): row[3] or "failed" for row in rows}
    lines = [rows[0][0].ljust(18) + "".join(f"{'T/' + str(mesh) if mesh != 'trough' else 'trough':>10}"
                                             for mesh in meshes)]
    for variant in dict.fromkeys(row[1] for row in rows):
        lines.append(variant.ljust(18) + "".join(f"{means.get((variant, str(mesh)), ''):>10}"
                                                 for mesh in meshes))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default="runs/saturation-step.csv")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--steps", default=",".join(str(step) for step in STEPS))
    parser.add_argument("--trough", default="reference,tr_off,bc_charges_off",
                        help="variants also run on the trough mesh")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--no-run", action="store_true", help="measure the runs already in build/saturation-step")
    args = parser.parse_args()

    variants = [name for name in args.variants.split(",") if name]
    unknown = [name for name in variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}")
    cases = [name for name in args.cases.split(",") if name]
    if any(name not in CASES for name in cases):
        parser.error(f"cases are {', '.join(CASES)}")
    steps = [int(step) for step in args.steps.split(",") if step]
    points = [(case, variant, step) for case in cases for variant in variants for step in steps]
    points += [(case, variant, "trough") for case in cases for variant in args.trough.split(",")
               if variant in variants]

    if args.no_run:
        folders = [OUTPUT / case / f"{variant}_{mesh}" for case, variant, mesh in points]
        runs = [(folder, ngspice_status(folder)) for folder in folders]
    else:
        with ThreadPoolExecutor(args.cores) as pool:
            runs = list(pool.map(lambda point: simulate(*point, args.periods), points))
    rows = [row_of(case, variant, str(mesh), folder, status, args.periods)
            for (case, variant, mesh), (folder, status) in zip(points, runs)]

    write_record(args.output, [f"generated by tools/saturation_step.py (make saturation-step), "
                               f"one cascode unit, {args.periods} periods, gear, reltol 1e-4"],
                 ["case", "variant", "mesh", *FIGURES, "ngspice", "measurement"], rows)
    meshes = [*steps, "trough"] if any(point[2] == "trough" for point in points) else steps
    for case in cases:
        print(table([row for row in rows if row[0] == case], meshes), end="\n\n")
    return 0 if all(row[-2] == "ok" and row[-1] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
