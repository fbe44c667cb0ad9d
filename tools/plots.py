"""Draw the small-signal, drive-sweep, AM-AM/AM-PM and collector-load pictures in doc/."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from measure.sweep import measured, read_sweep
from measure.waveform import MeasureError, parse_number
from model import characterise
from model.amplifier import FIT_HIGH_DB, FIT_LOW_DB, ModelError, amplitude, largest_am_pm
from tools.linearity import figure, model_of

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
COLORS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:green", "fast_cold": "tab:purple"}
BAND_GHZ = (26.0, 30.0)
F0_GHZ = 28.0
SIZE_IN = (9.0, 5.0)
DPI = 100
SOURCE = "make sweep, extracted core with the other blocks as schematics"


# Arithmetic

def stability(s):
    """Rollett K and mu (load side) of S-parameters shaped (frequencies, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"S-parameters shaped {s.shape}, not (frequencies, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters not finite")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


def wrapped(degrees):
    """Phase folded into [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def relative_response(corner):
    """Drive, gain against |S21| and phase against S21's phase of a corner's measured points."""
    points = measured(corner.points)
    missing = [f"{point.drive_db:g} dB" for point in points if "phase_deg" not in point.values]
    if missing:
        raise MeasureError(f"no phase_deg at {', '.join(missing)}")
    try:
        s21_db, s21_deg = figure(corner, "s21_db"), figure(corner, "s21_deg")
    except ModelError as error:
        raise MeasureError(str(error)) from None
    drive = np.array([point.drive_db for point in points])
    gain = np.array([point.values["gain_db"] for point in points]) - s21_db
    phase = wrapped(np.array([point.values["phase_deg"] for point in points]) - s21_deg)
    return drive, gain, phase


def model_am_pm(sweep, corners=CORNERS):
    """Each corner's fitted AM-PM at the OP1dB drive, in degrees."""
    am_pm = {}
    for name in corners:
        if name not in sweep:
            raise MeasureError(f"no corner {name} in the sweep record")
        try:
            amplifier, _ = model_of(sweep[name])
        except ModelError as error:
            raise ModelError(f"{name}: {error}") from None
        am_pm[name] = float(amplifier.am_pm_deg(1.0))
    return am_pm


def worst_corner(sweep, corners=CORNERS):
    """The corner whose fitted model has the largest AM-PM at the OP1dB drive, and every corner's AM-PM."""
    am_pm = model_am_pm(sweep, corners)
    return largest_am_pm(am_pm), am_pm


# Records

def read_collector(path):
    """{(corner, c12): (frequency in GHz, impedance in ohm)} of a collector-load record."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path.name} missing in {path.parent}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    columns = ["corner", "c12", "frequency_ghz", "z_re_ohm", "z_im_ohm"]
    if not numbered or next(csv.reader([numbered[0][1]])) != columns:
        raise MeasureError(f"{path.name}: header is not {','.join(columns)}")

    rows = {}
    for (number, _), row in zip(numbered[1:], csv.reader(line for _, line in numbered[1:])):
        where = f"{path.name} line {number}"
        if len(row) != len(columns):
            raise MeasureError(f"{where}: {len(row)} fields, not {len(columns)}")
        corner, state = row[0].strip(), row[1].strip()
        if not corner:
            raise MeasureError(f"{where}: no corner")
        if state not in ("designed", "removed"):
            raise MeasureError(f"{where}: c12 is {state!r}, not designed or removed")
        values = [parse_number(text, where) for text in row[2:]]
        rows.setdefault((corner, state), []).append((values[0], complex(values[1], values[2])))

    loads = {}
    for key, found in rows.items():
        frequency = np.array([row[0] for row in found])
        if np.any(np.diff(frequency) <= 0):
            raise MeasureError(f"{path.name}: frequency of {key[0]} with C12 {key[1]} not increasing")
        loads[key] = (frequency, np.array([row[1] for row in found]))
    return loads


def collector_of(loads, corner, start_ghz, stop_ghz):
    """Both C12 states of one corner, each of which must span start_ghz to stop_ghz."""
    found = {}
    for state in ("designed", "removed"):
        if (corner, state) not in loads:
            raise MeasureError(f"no {corner} rows with C12 {state}")
        frequency, impedance = loads[corner, state]
        if frequency[0] > start_ghz or frequency[-1] < stop_ghz:
            raise MeasureError(f"{corner} with C12 {state} spans {frequency[0]:g} to {frequency[-1]:g} GHz, "
                               f"not {start_ghz:g} to {stop_ghz:g} GHz")
        inside = (frequency >= start_ghz) & (frequency <= stop_ghz)
        found[state] = (frequency[inside], impedance[inside])
    return found


def read_networks(root, corners=CORNERS):
    return {corner: characterise.read_sparam(Path(root) / corner / "sparam.s2p") for corner in corners}


# Pictures

def new_figure(panels, sharex=False):
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    return fig, fig.subplots(1, panels, sharex=sharex)


def save(fig, output, source):
    fig.text(0.01, 0.01, source, fontsize=7, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output)


def corner_handles(corners):
    return [Line2D([], [], color=COLORS[corner], label=corner) for corner in corners]


def draw_small_signal(networks, output):
    fig, (left, right) = new_figure(2)
    styles = {"|S21|": ("-", (1, 0)), "|S11|": ("--", (0, 0)), "|S22|": (":", (1, 1))}

    for corner, network in networks.items():
        frequency = network.f / 1e9
        if frequency[0] > 1.0 + 1e-9 or frequency[-1] < 60.0 - 1e-9:
            raise MeasureError(f"{corner}: S-parameters span {frequency[0]:g} to {frequency[-1]:g} GHz, "
                               "not 1 to 60 GHz")
        band = (frequency >= 20.0) & (frequency <= 40.0)
        for name, (style, (row, column)) in styles.items():
            magnitude = 20 * np.log10(np.abs(network.s[band, row, column]))
            left.plot(frequency[band], magnitude, style, color=COLORS[corner], linewidth=1.2)
        k, mu = stability(network.s)
        right.plot(frequency, k, "-", color=COLORS[corner], linewidth=1.2)
        right.plot(frequency, mu, "--", color=COLORS[corner], linewidth=1.2)

    left.axvspan(*BAND_GHZ, color="0.9", zorder=0)
    left.set_xlim(20, 40)
    left.set_xlabel("Frequency (GHz)")
    left.set_ylabel("Magnitude (dB)")
    left.grid(alpha=0.3)
    parameters = [Line2D([], [], color="0.2", linestyle=style, label=name) for name, (style, _) in styles.items()]
    left.legend(handles=corner_handles(networks) + parameters, fontsize=8, ncol=2, loc="lower right")

    right.axhline(1.0, color="black", linewidth=0.8)
    right.set_yscale("log")
    right.set_ylim(0.5, 1e3)
    right.set_xlim(0, 60)
    right.set_xlabel("Frequency (GHz)")
    right.set_ylabel("K and mu")
    right.grid(alpha=0.3, which="both")
    factors = [Line2D([], [], color="0.2", linestyle="-", label="Rollett K"),
               Line2D([], [], color="0.2", linestyle="--", label="mu")]
    right.legend(handles=corner_handles(networks) + factors, fontsize=8, ncol=2, loc="upper right")

    save(fig, output, f"S-parameters of the model bench in {SOURCE}")


def draw_power_sweep(sweep, output, record):
    fig, axes = new_figure(3, sharex=True)
    names = [("pout_dbm", "Output power (dBm)"), ("gain_db", "Gain (dB)"), ("pae_pct", "PAE (%)")]
    notes = []

    for corner in CORNERS:
        if corner not in sweep:
            raise MeasureError(f"no corner {corner} in the sweep record")
        points = measured(sweep[corner].points)
        left_out = [point.drive_db for point in sweep[corner].points if not point.ok]
        if left_out:
            notes.append(f"{corner}: failed points at {', '.join(f'{drive:g}' for drive in left_out)} dB left out")
        drive = np.array([point.drive_db for point in points])
        pin = np.array([point.values["pin_dbm"] for point in points])
        op1db_pin = np.interp(0.0, drive, pin)
        for axis, (name, label) in zip(axes, names):
            values = np.array([point.values[name] for point in points])
            axis.plot(pin, values, "-", color=COLORS[corner], linewidth=1.2)
            axis.plot(op1db_pin, np.interp(0.0, drive, values), "o", color=COLORS[corner], markersize=5)
            axis.set_ylabel(label)

    for axis in axes:
        axis.set_xlabel("Available input power (dBm)")
        axis.grid(alpha=0.3)
    marker = Line2D([], [], color="0.2", marker="o", linestyle="none", label="OP1dB drive")
    axes[2].legend(handles=corner_handles(CORNERS) + [marker], fontsize=8, loc="upper left")
    save(fig, output, f"28 GHz drive sweep ({record}) of {SOURCE}")
    return notes


def draw_am_am_am_pm(sweep, corner, output, record):
    amplifier, _ = model_of(sweep[corner])
    drive, gain, phase = relative_response(sweep[corner])
    line_db = np.linspace(drive[0], FIT_HIGH_DB, 200)
    fit_db = np.array([FIT_LOW_DB, FIT_HIGH_DB])
    color = COLORS[corner]

    fig, (left, right) = new_figure(2, sharex=True)
    for axis, values, response in ((left, gain, amplifier.am_am_db), (right, phase, amplifier.am_pm_deg)):
        axis.plot(drive, values, "o", color=color, markersize=4, label=f"transistors, {corner}")
        axis.plot(line_db, response(amplitude(line_db)), "-", color="black", linewidth=1.2, label=f"model, {corner}")
        axis.plot(fit_db, response(amplitude(fit_db)), "s", markersize=9, markerfacecolor="none",
                  markeredgecolor="black", label="fit points")
        axis.axvline(0.0, color="0.5", linewidth=0.8, linestyle=":")
        axis.set_xlabel("Drive relative to the OP1dB drive (dB)")
        axis.grid(alpha=0.3)
    left.set_ylabel("Gain relative to |S21| (dB)")
    right.set_ylabel("Phase relative to S21 (degrees)")
    left.legend(fontsize=8, loc="upper left")

    save(fig, output, f"Points: 28 GHz drive sweep ({record}) of {SOURCE}. "
                      "Line: behavioural model fitted at -6 and +3 dB")


def draw_collector_load(loads, output, record, corner="tt"):
    found = collector_of(loads, corner, 20.0, 60.0)
    fig, (left, right) = new_figure(2, sharex=True)
    styles = {"designed": ("-", "C12 as designed"), "removed": ("--", "C12 removed")}

    for state, (frequency, impedance) in found.items():
        style, label = styles[state]
        left.plot(frequency, impedance.real, style, color="tab:blue", linewidth=1.3, label=f"real, {label}")
        left.plot(frequency, impedance.imag, style, color="tab:orange", linewidth=1.3, label=f"imaginary, {label}")
        right.plot(frequency, np.degrees(np.angle(impedance)), style, color="black", linewidth=1.3,
                   label=label)

    for axis in (left, right):
        for harmonic, text in ((F0_GHZ, "f0"), (2 * F0_GHZ, "2 f0")):
            axis.axvline(harmonic, color="0.5", linewidth=0.8, linestyle=":")
            axis.annotate(text, (harmonic, 1.0), xycoords=("data", "axes fraction"), xytext=(3, -12),
                          textcoords="offset points", fontsize=8, color="0.3")
        axis.axhline(0.0, color="0.6", linewidth=0.6)
        axis.set_xlim(20, 60)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.3)
    left.set_ylabel("Collector impedance (ohm)")
    right.set_ylabel("Collector impedance phase (degrees)")
    left.legend(fontsize=8, loc="lower left")
    right.legend(title=corner, fontsize=8, title_fontsize=8, loc="lower left")

    save(fig, output, f"Collector injection at {corner} ({record}) in {SOURCE}")
    return found


def impedance_at(frequency, impedance, ghz):
    real = np.interp(ghz, frequency, impedance.real)
    imaginary = np.interp(ghz, frequency, impedance.imag)
    return complex(real, imaginary)


def ohms(z):
    return f"{z.real:.1f} {'-' if z.imag < 0 else '+'} j{abs(z.imag):.1f} ohm"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sparam", default="build/sweep/model/spec/model", help="folder of CORNER/sparam.s2p")
    parser.add_argument("--sweep", default="runs/sweep.csv")
    parser.add_argument("--collector", default="runs/collector-load.csv")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(arguments)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)

    def small_signal(path):
        draw_small_signal(read_networks(args.sparam), path)
        return []

    def power_sweep(path):
        return draw_power_sweep(read_sweep(args.sweep), path, args.sweep)

    def am_am_am_pm(path):
        sweep = read_sweep(args.sweep)
        corner, am_pm = worst_corner(sweep)
        draw_am_am_am_pm(sweep, corner, path, args.sweep)
        values = ", ".join(f"{name} {value:+.2f}" for name, value in am_pm.items())
        return [f"model AM-PM at the OP1dB drive (degrees): {values}, largest at {corner}"]

    def collector_load(path):
        found = draw_collector_load(read_collector(args.collector), path, args.collector)
        return [f"C12 {state}: " + ", ".join(f"{ohms(impedance_at(*values, ghz))} at {ghz:g} GHz"
                                             for ghz in (F0_GHZ, 2 * F0_GHZ))
                for state, values in found.items()]

    pictures = [
        ("small_signal.png", small_signal, [Path(args.sparam) / corner / "sparam.s2p" for corner in CORNERS]),
        ("power_sweep.png", power_sweep, [args.sweep]),
        ("am_am_am_pm.png", am_am_am_pm, [args.sweep]),
        ("collector_load.png", collector_load, [args.collector]),
    ]
    failed = []
    for name, draw, inputs in pictures:
        path = output / name
        try:
            notes = draw(path)
        except (MeasureError, ModelError) as error:
            print(f"plots: {path} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{path}: read {', '.join(str(source) for source in inputs)}")
        for note in notes:
            print(f"  {note}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
