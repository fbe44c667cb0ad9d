"""Device voltage peaks and bias shifts of the vswr bench over the load phases."""

import sys

import numpy as np

from measure.waveform import MeasureError, read_drive, read_run, run, window_mean, window_peak

PHASES = list(range(0, 360, 45))
DRIVE_KEYS = ["f0_hz", "periods", "window"]
VCB_COLUMNS = [f"vcb_{level}{unit}" for level in ("upper", "lower") for unit in range(1, 5)]
VCE_COLUMNS = [f"vce_lower{unit}" for unit in range(1, 5)]
COLUMNS = [*VCB_COLUMNS, *VCE_COLUMNS, "vcb", "ib_upper", "iclamp"]

# Figure name and how the worst phase is picked
WORST = {
    "vcb_peak_v": max,
    "vce_lower_peak_v": max,
    "cb_shift_mv": max,
    "ib_upper_ua": lambda values: max(values, key=abs),
    "clamp_peak_ua": max,
}


def phase_figures(waveform, drive):
    f0 = drive["f0_hz"]
    window = drive["window"]
    time = waveform["time"]

    def peak(names):
        return max(window_peak(time, waveform[name], f0, window) for name in names)

    vcb = waveform["vcb"]
    return {
        "vcb_peak_v": peak(VCB_COLUMNS),
        "vce_lower_peak_v": peak(VCE_COLUMNS),
        "cb_shift_mv": abs(window_mean(time, vcb, f0, window) - vcb[0]) * 1e3,
        "ib_upper_ua": window_mean(time, waveform["ib_upper"], f0, window) * 1e6,
        "clamp_peak_ua": window_peak(time, np.abs(waveform["iclamp"]), f0, window) * 1e6,
    }


def worst_figures(per_phase):
    return {name: pick([figures[name] for figures in per_phase.values()])
            for name, pick in WORST.items()}


def phases_run(drive):
    """The sweep in steps of phase_step (45 degrees unless drive.txt gives one), or the one load that the deck's phase parameter picked."""
    step = drive.get("phase_step", PHASES[1])
    count = 360 / step if step > 0 else 0
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise MeasureError(f"drive.txt: phase_step {step:g} does not divide 360 degrees")
    sweep = [step * index for index in range(round(count))]
    chosen = drive.get("phase", -1)
    if chosen < 0:
        return sweep
    if not any(abs(chosen - phase) < 1e-9 for phase in sweep):
        raise MeasureError(f"drive.txt: phase {chosen:g} is not one of {', '.join(f'{phase:g}' for phase in sweep)}")
    return [chosen]


def label(phase):
    """22.5 degrees as 22p5, so that figure names keep to letters, digits and underscores."""
    return f"{phase:g}".replace(".", "p")


def load_figures(folder, phase, drive):
    """Figures of the run into the load at one phase, written as load{phase}.dat."""
    return phase_figures(read_run(folder / f"load{phase:g}.dat", COLUMNS, drive), drive)


def measure(folder):
    drive = read_drive(folder, DRIVE_KEYS)
    per_phase = {phase: load_figures(folder, phase, drive) for phase in phases_run(drive)}

    figures = worst_figures(per_phase)
    for phase, values in per_phase.items():
        for name, value in values.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_load{label(phase)}_{unit}"] = value
    return figures


def main(argv=None):
    return run("measure.vswr", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
