"""Output power, PAE and bias shifts of the power bench."""

import math
import sys

import numpy as np

from measure.waveform import (MeasureError, fundamental, read_drive, read_run, run,
                              window_mean, window_peak)

DRIVE_KEYS = ["f0_hz", "vpk", "vpk_backoff", "gain_db", "z0_ohm", "vdd_v", "periods", "window"]
OP1DB_COLUMNS = ["vout", "ivcc", "ivccb", "iref", "vcb", "vbase", "ib_upper", "iclamp"]
BACKOFF_COLUMNS = ["vout", "ivcc", "ivccb", "iref"]
SUPPLY_COLUMNS = ["ivcc", "ivccb", "iref"]


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def available_power(vpk, z0):
    return vpk**2 / (8 * z0)


def operating_shift(waveform, name, drive):
    """Window mean of a node minus its value at the first sample, the operating point."""
    time = waveform["time"]
    values = waveform[name]
    return window_mean(time, values, drive["f0_hz"], drive["window"]) - values[0]


def efficiency_figures(waveform, drive, vpk):
    f0 = drive["f0_hz"]
    window = drive["window"]
    time = waveform["time"]

    output = fundamental(time, waveform["vout"], f0, window)
    pout = abs(output)**2 / (2 * drive["z0_ohm"])
    pin = available_power(vpk, drive["z0_ohm"])

    current = sum(window_mean(time, waveform[name], f0, window) for name in SUPPLY_COLUMNS)
    pdc = drive["vdd_v"] * current
    if pdc <= 0:
        raise MeasureError(f"DC power of {pdc * 1e3:g} mW is not positive")

    # Phase against the source's open-circuit voltage vpk sin(w t), whose phasor is -j vpk
    phase = math.degrees(np.angle(output / (-1j * vpk)))

    return {
        "pin_dbm": dbm(pin),
        "pout_dbm": dbm(pout),
        "pae_pct": 100 * (pout - pin) / pdc,
        "gain_phase_deg": phase,
        "pdc_mw": pdc * 1e3,
    }


def op1db_figures(waveform, drive):
    f0 = drive["f0_hz"]
    window = drive["window"]
    time = waveform["time"]

    figures = efficiency_figures(waveform, drive, drive["vpk"])
    figures["gain_compression_db"] = drive["gain_db"] - (figures["pout_dbm"] - figures["pin_dbm"])
    figures["cb_shift_mv"] = abs(operating_shift(waveform, "vcb", drive)) * 1e3
    figures["base_droop_mv"] = -operating_shift(waveform, "vbase", drive) * 1e3
    figures["ib_upper_ua"] = window_mean(time, waveform["ib_upper"], f0, window) * 1e6
    figures["clamp_peak_ua"] = window_peak(time, np.abs(waveform["iclamp"]), f0, window) * 1e6
    return figures


def measure(folder):
    drive = read_drive(folder, DRIVE_KEYS)
    op1db = op1db_figures(read_run(folder / "op1db.dat", OP1DB_COLUMNS, drive), drive)
    backoff = efficiency_figures(read_run(folder / "backoff.dat", BACKOFF_COLUMNS, drive),
                                 drive, drive["vpk_backoff"])

    order = ["pin_dbm", "pout_dbm", "pae_pct", "gain_compression_db", "gain_phase_deg",
             "cb_shift_mv", "base_droop_mv", "ib_upper_ua", "clamp_peak_ua", "pdc_mw"]
    figures = {name: op1db[name] for name in order}
    figures["pae_backoff_pct"] = backoff["pae_pct"]
    figures["pout_backoff_dbm"] = backoff["pout_dbm"]
    return figures


def main(argv=None):
    return run("measure.power", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
