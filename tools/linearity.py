"""Model IM3, ACPR and EVM at each corner of the drive-sweep record, against a lookup table of the sweep and a transistor two-tone run."""

import argparse
import cmath
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from measure.sweep import read_sweep
from measure.waveform import MeasureError, read_waveform
from model import bench, characterise, evm, linearity
from model.amplifier import BASIS, FIT_HIGH_DB, FIT_LOW_DB, Lookup, ModelError, fit
from tools.records import write_record
from tools.rugged_long import ngspice_status

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
COLUMNS = ["corner", "record", "source", "pout_dbm", "value", "status"]

# Transistor two-tone
CONFIG = "signoff/anglefeed.toml"
TWO_TONE_CORNERS = ["tt", "fast_cold"]
WORKERS = 2
OUTPUT = Path("build/linearity")
BEAT_S = 1 / linearity.TONE_SPACING_HZ
RUN_BEATS = 12
WINDOW_BEATS = 4
# The settling check repeats the figures on a window that ends this many beats earlier
EARLIER_BEATS = 2
SOURCE_LINE = "Vin rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 28e9)"


def read_input(path):
    """Comment lines and corners of a drive-sweep record."""
    corners = read_sweep(path)
    comments = [line for line in Path(path).read_text().splitlines() if line.startswith("#")]
    return comments, corners


def figure(corner, name):
    if name not in corner.figures:
        raise ModelError(f"no {name}")
    ngspice, measurement = corner.status[name]
    if ngspice != "ok" or measurement != "ok":
        raise ModelError(f"{name} has ngspice '{ngspice}' and measurement '{measurement}'")
    return corner.figures[name]


def checked(point):
    if not point.ok:
        raise ModelError(f"point at {point.drive_db:+g} dB has ngspice '{point.ngspice}' "
                         f"and measurement '{point.measurement}'")
    missing = [name for name in ("gain_db", "phase_deg") if name not in point.values]
    if missing:
        raise ModelError(f"no {' or '.join(missing)} at {point.drive_db:+g} dB")
    return point


def point_at(corner, drive_db):
    found = [point for point in corner.points if math.isclose(point.drive_db, drive_db, abs_tol=1e-6)]
    if not found:
        raise ModelError(f"no point at {drive_db:+g} dB")
    return checked(found[0])


def phasor(gain_db, phase_deg):
    return 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg))


def model_of(corner, powers=BASIS):
    """A corner's fitted model and its available input power at the OP1dB drive, from its sweep record."""
    g0 = phasor(figure(corner, "s21_db"), figure(corner, "s21_deg"))
    low, high = (phasor(point.values["gain_db"], point.values["phase_deg"])
                 for point in (point_at(corner, FIT_LOW_DB), point_at(corner, FIT_HIGH_DB)))
    return fit(g0, low, high, powers=powers), figure(corner, "op1db_drive_dbm")


def lookup_of(corner):
    """Lookup table of every point of a corner, each of which must have run and measured."""
    points = [checked(point) for point in corner.points]
    if not any(math.isclose(point.drive_db, 0.0, abs_tol=1e-6) for point in points):
        raise ModelError("no point at the OP1dB drive")
    return Lookup([point.drive_db for point in points], [point.values["gain_db"] for point in points],
                  [point.values["phase_deg"] for point in points])


def rows_of(corner, record, result):
    rows = [[corner, record, "model", f"{pout:.2f}", f"{value:.2f}", "ok"] for pout, value in result.points]
    stop = "" if math.isnan(result.stop_dbm) else f"{result.stop_dbm:.2f}"
    rows.append([corner, record, "model", stop, "", f"refused: {result.reason}" if stop else result.reason])
    return rows


# EVM against the lookup table

def evm_rows(name, corner, symbols):
    """Model and lookup-table EVM with the same symbols, seed and back-off rule, and their difference."""
    rows, values = [], {}
    drive_dbm = None
    for source in ("model", "lookup"):
        try:
            if source == "model":
                table, drive_dbm = model_of(corner)
            else:
                table = lookup_of(corner)
                drive_dbm = figure(corner, "op1db_drive_dbm")
            values[source] = evm.evm(table, symbols=symbols)[0]
            pout_dbm = drive_dbm + linearity.output_db(table) - evm.BACKOFF_DB
            rows.append([name, "evm", source, f"{pout_dbm:.2f}", f"{values[source]:.2f}", "ok"])
        except ModelError as error:
            rows.append([name, "evm", source, "", "", f"{name}: {error}"])
    if len(values) == 2:
        rows.append([name, "evm", "model - lookup", "", f"{values['model'] - values['lookup']:+.2f}", "ok"])
    else:
        rows.append([name, "evm", "model - lookup", "", "", "not compared, a run above failed"])
    return rows


# Transistor two-tone

def bench_setup(corners):
    """The model bench through signoff sim, for its header, cells and fit at each corner."""
    out = OUTPUT / "model"
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(WORKERS), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    lines = result.stdout.strip().splitlines()
    netlist = lines[-1] if lines else "signoff sim printed nothing"
    if result.returncode != 0:
        netlist += f" (signoff sim exit {result.returncode})"
    return " ".join(command), netlist, out


def two_tone_deck(header, cells, root, amplitude_v, stop_s):
    """The model bench's circuit with a second sine source in series with the port, at T/STEPS."""
    step = 1 / (characterise.F0 * characterise.STEPS)
    low_hz, high_hz = linearity.TONES_HZ
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        characterise.QCO,
        "reset",
        characterise.ZERO_QCO,
        "save v(rfout)",
        f"tran {step:.9g} {stop_s:.9g} 0 {step:.9g}",
        "let last = time[length(time) - 1]",
        f"if last < {stop_s * (1 - 1e-6):.9g}",
        '  echo "Error: two-tone transient stopped at $&last s"',
        "  quit 1",
        "end",
        "let vout = v(rfout)",
        "linearize vout",
        "wrdata two_tone.dat vout",
    ])
    deck = characterise._deck("anglefeed two-tone run against the behavioural model", header, cells, root, control)
    if deck.count(SOURCE_LINE) != 1:
        raise ModelError(f"the model bench's deck has no single '{SOURCE_LINE}' line to split")
    # ngspice 45 turns alter @Vin[am] into a constant, so the second tone is a source of its own.
    sources = (f"Vin rfin tone dc 0 ac 1 portnum 1 z0 50 sin(0 {amplitude_v:.9g} {low_hz:g})\n"
               f"Vtone tone 0 dc 0 sin(0 {amplitude_v:.9g} {high_hz:g})")
    return deck.replace(SOURCE_LINE, sources)


def run_two_tone(folder, header, cells, amplitude_v, stop_s):
    """Time and output voltage of one two-tone run, and its ngspice time in seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    characterise.simulate(two_tone_deck(header, cells, Path.cwd(), amplitude_v, stop_s), "two_tone", folder)
    seconds = time.monotonic() - start
    status = ngspice_status(folder, ("two_tone.log",))
    if status != "ok":
        raise ModelError(f"two_tone.log: {status}")
    try:
        waveform = read_waveform(folder / "two_tone.dat", ["vout"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return waveform["time"], waveform["vout"], seconds


def two_tone_corner(name, source, folder, sweep_corner):
    """Figures of one corner's transistor two-tone and the model's and lookup table's IM3 at its back-off.

    The tone level comes from the model fitted in the same bench run, so the
    back-off that the transistors reach is measured, and the model and the
    lookup table are then set to that same back-off.
    """
    g0, vpk, points = bench.read_corner(source)
    model = fit(g0, points[FIT_LOW_DB]["gain"], points[FIT_HIGH_DB]["gain"])
    reference_dbm, pin_dbm = points[0.0]["pout_dbm"], points[0.0]["pin_dbm"]
    amplitude_v = linearity.backoff_amplitude(model) * vpk

    header, cells = Path(source).resolve() / "header.spice", Path(source).resolve() / "cells.spice"
    run_s, window_s = RUN_BEATS * BEAT_S, WINDOW_BEATS * BEAT_S
    times, vout, seconds = run_two_tone(folder, header, cells, amplitude_v, run_s)
    last = linearity.two_tone_figures(times, vout, window_s)
    keep = times <= times[-1] - EARLIER_BEATS * BEAT_S * (1 - 1e-9)
    earlier = linearity.two_tone_figures(times[keep], vout[keep], window_s)

    backoff_db = reference_dbm - last["total_dbm"]
    model_total, model_im3 = linearity.im3_backoff(model, backoff_db)
    nominal_total, nominal_im3 = linearity.im3_backoff(model)
    found = {
        "seconds": seconds,
        "amplitude_v": amplitude_v,
        "reference_dbm": reference_dbm,
        "backoff_db": backoff_db,
        "transistors": (last["total_dbm"], last["im3_dbc"]),
        "earlier": (earlier["total_dbm"], earlier["im3_dbc"]),
        "model": (pin_dbm + model_total, model_im3),
        "model_nominal": (pin_dbm + nominal_total, nominal_im3),
        "s21_against_sweep_db": None,
    }
    if sweep_corner is None:
        found["lookup_error"] = f"no {name} corner in the sweep record"
        return found
    try:
        found["s21_against_sweep_db"] = 20 * math.log10(abs(g0)) - figure(sweep_corner, "s21_db")
        lookup = lookup_of(sweep_corner)
        lookup_total, lookup_im3 = linearity.im3_backoff(lookup, backoff_db)
        found["lookup"] = (figure(sweep_corner, "op1db_drive_dbm") + lookup_total, lookup_im3)
    except ModelError as error:
        found["lookup_error"] = f"{name}: {error}"
    return found


def two_tone_rows(name, found):
    rows = []
    for source, key in (("transistors", "transistors"), ("transistors, window 2 beats earlier", "earlier"),
                        ("model", "model"), ("model at 6 dB", "model_nominal"), ("lookup", "lookup")):
        if key in found:
            total, value = found[key]
            rows.append([name, "im3_two_tone", source, f"{total:.2f}", f"{value:.2f}", "ok"])
        else:
            rows.append([name, "im3_two_tone", source, "", "", found["lookup_error"]])
    transistors, model = found["transistors"][1], found["model"][1]
    rows.append([name, "im3_two_tone", "model - transistors", "", f"{model - transistors:+.2f}", "ok"])
    rows.append([name, "im3_two_tone", "transistor back-off", "", f"{found['backoff_db']:.2f}", "ok"])
    return rows


def two_tone_all(corners, sweep):
    """Rows and comment lines of the transistor two-tone at each corner, and the count of failed corners."""
    command, netlist, out = bench_setup(corners)
    # ngspice finds the kit's OSDI models through signoff's start-up file
    os.environ["SPICE_USERINIT_DIR"] = str((Path(out) / "spice").resolve())
    os.environ["OMP_NUM_THREADS"] = "1"

    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name in corners:
            source = Path(out) / "spec" / "model" / name
            jobs[name] = pool.submit(two_tone_corner, name, source, (OUTPUT / name).resolve(), sweep.get(name))

    rows, comments, failed = [], [command, netlist], 0
    for name in corners:
        try:
            found = jobs[name].result()
        except (ModelError, MeasureError) as error:
            message = " ".join(str(error).split())
            rows.append([name, "im3_two_tone", "transistors", "", "", f"{name}: {message}"])
            failed += 1
            continue
        rows += two_tone_rows(name, found)
        failed += "lookup" not in found
        drift = found["s21_against_sweep_db"]
        comments.append(f"{name}: ngspice two-tone run {found['seconds']:.0f} s, {found['amplitude_v'] * 1e3:.3f} mV "
                        f"a tone open circuit, OP1dB-drive output {found['reference_dbm']:.2f} dBm"
                        + ("" if drift is None else f", S21 {drift:+.3f} dB against the sweep record"))
    return rows, comments, failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input", default="runs/sweep.csv")
    parser.add_argument("--output", default="runs/model-linearity.csv")
    parser.add_argument("--symbols", type=int, default=evm.SYMBOLS)
    args = parser.parse_args(arguments)

    try:
        comments, sweep = read_input(args.input)
        corners = [corner for corner in CORNERS if corner in sweep]
        if not corners:
            raise ModelError(f"{args.input}: none of {', '.join(CORNERS)}")
        floor_dbc = linearity.adjacent_channel_ratio(linearity.qam_envelope(args.symbols))[2]
    except (MeasureError, ModelError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    rows, failed = [], 0
    for corner in corners:
        try:
            amplifier, drive_dbm = model_of(sweep[corner])
            im3 = linearity.im3_sweep(amplifier, drive_dbm)
            acpr = linearity.acpr_sweep(amplifier, drive_dbm, symbols=args.symbols)
        except ModelError as error:
            rows.append([corner, "", "model", "", "", f"{corner}: {error}"])
            failed += 1
            continue
        rows += rows_of(corner, "im3", im3) + rows_of(corner, "acpr", acpr)
        print(f"{corner}: {len(im3.points)} im3 and {len(acpr.points)} acpr points", file=sys.stderr)

    for corner in corners:
        found = evm_rows(corner, sweep[corner], args.symbols)
        failed += any(row[5] != "ok" for row in found)
        rows += found

    two_tone, run_lines, two_tone_failed = two_tone_all(TWO_TONE_CORNERS, sweep)
    rows += two_tone
    failed += two_tone_failed

    tone_mhz = linearity.TONE_SPACING_HZ / 1e6
    symbol_mhz = linearity.SYMBOL_RATE_HZ / 1e6
    low_ghz, high_ghz = (frequency / 1e9 for frequency in linearity.TONES_HZ)
    header = [
        f"generated by tools/linearity.py (make linearity) from {args.input}; model and lookup-table rows are "
        "memoryless estimates, transistors rows are transient runs",
        *(f"input: {line.lstrip('#').strip()}" for line in comments),
        f"model: basis |x|^{BASIS[0]} and |x|^{BASIS[1]}, fitted at {FIT_LOW_DB:+g} and {FIT_HIGH_DB:+g} dB "
        "of each corner's OP1dB drive, G0 from s21_db and s21_deg",
        f"im3: two equal tones {tone_mhz:g} MHz apart, pout_dbm per tone, "
        "value in dBc, the larger third-order product against a tone",
        f"acpr: 64-QAM at {symbol_mhz:g} Msym/s, roll-off {evm.ROLLOFF:g}, seed {evm.SEED}, {args.symbols} symbols, "
        "pout_dbm average, value in dBc, the larger adjacent channel against the main channel",
        f"acpr channels {linearity.CHANNEL_WIDTH * symbol_mhz:g} MHz wide and "
        f"{linearity.CHANNEL_SPACING * symbol_mhz:g} MHz apart, the envelope alone gives {floor_dbc:.1f} dBc",
        f"im3 and acpr sweeps start {-linearity.START_DB:g} dB below the model's output at the OP1dB drive, "
        f"step {linearity.STEP_DB:g} dB and end at the first refused power",
        f"evm: the EVM chain of the model bench ({args.symbols} symbols, seed {evm.SEED}, average output "
        f"{evm.BACKOFF_DB:g} dB below each one's own output at the OP1dB drive) through the model and through "
        "a lookup table of the corner's gain and phase, linear in dB against the drive in dB; "
        "value in dB, pout_dbm the average output",
        f"im3_two_tone: {low_ghz:g} and {high_ghz:g} GHz, {RUN_BEATS * BEAT_S * 1e9:g} ns transient at "
        f"T/{characterise.STEPS} of {characterise.F0 / 1e9:g} GHz from the operating point, gear, qco zeroed, "
        f"DFT over the last {WINDOW_BEATS * BEAT_S * 1e9:g} ns at the tones and at "
        f"{', '.join(f'{f / 1e9:g}' for f in linearity.PRODUCTS_HZ)} GHz",
        "im3_two_tone: level from the model of the same bench run for a total output "
        f"{linearity.BACKOFF_DB:g} dB below the transistors' output at the OP1dB drive; model and lookup set to "
        "the back-off the transistors reached; pout_dbm the total of the two tones, value in dBc",
        *(f"im3_two_tone: {line}" for line in run_lines),
    ]
    write_record(args.output, header, COLUMNS, rows)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
