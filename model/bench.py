"""Characterise the amplifier at one corner, fit the model, and run the 64-QAM EVM."""

import math
import os
import sys
from pathlib import Path

from measure.power import dbm
from model import characterise, evm
from model.amplifier import FIT_HIGH_DB, FIT_LOW_DB, ModelError, amplitude, fit

DRIVES_DB = [FIT_LOW_DB, 0.0, FIT_HIGH_DB]


def run_name(drive_db):
    return f"drive_{characterise.label(drive_db)}"


def characterise_corner(header, netlist, root, folder):
    """G0 from S21 at f0, then the gains at the fit drives and at the OP1dB drive."""
    characterise.simulate(characterise.sparam_deck(header, netlist, root), "sparam", folder)
    g0 = characterise.s21_at(characterise.read_sparam(Path(folder) / "sparam.s2p"))
    vpk = characterise.op1db_vpk(20 * math.log10(abs(g0)))

    runs = [(run_name(drive_db), vpk * amplitude(drive_db)) for drive_db in DRIVES_DB]
    characterise.simulate(characterise.drive_deck(header, netlist, root, runs), "drive", folder)
    return read_corner(folder)


def read_corner(folder):
    """G0, the OP1dB drive's source amplitude and the figures of each drive, from a finished bench folder."""
    g0 = characterise.s21_at(characterise.read_sparam(Path(folder) / "sparam.s2p"))
    names = [run_name(drive_db) for drive_db in DRIVES_DB]
    drive, waveforms = characterise.read_drives(folder, names)
    points = {drive_db: characterise.large_signal(waveforms[name], drive, drive[f"vpk_{name}"])
              for drive_db, name in zip(DRIVES_DB, names)}
    return g0, drive[f"vpk_{run_name(0.0)}"], points


def figures(g0, vpk, points):
    amplifier = fit(g0, points[FIT_LOW_DB]["gain"], points[FIT_HIGH_DB]["gain"])
    transistors = points[0.0]
    model_dbm = dbm(abs(amplifier.gain(1.0) * vpk / 2) ** 2 / (2 * characterise.Z0))
    evm_db, largest = evm.evm(amplifier)
    peak = amplifier.output_peak()

    return amplifier, {
        "gain_db": 20 * math.log10(abs(g0)),
        "pin_dbm": transistors["pin_dbm"],
        "pout_dbm": transistors["pout_dbm"],
        "pout_model_dbm": model_dbm,
        "agreement_db": abs(model_dbm - transistors["pout_dbm"]),
        "am_pm_deg": float(amplifier.am_pm_deg(1.0)),
        "am_pm_transistors_deg": math.degrees(math.atan2((transistors["gain"] / g0).imag,
                                                         (transistors["gain"] / g0).real)),
        "am_am_db": float(amplifier.am_am_db(1.0)),
        "c1_re": amplifier.c1.real,
        "c1_im": amplifier.c1.imag,
        "c2_re": amplifier.c2.real,
        "c2_im": amplifier.c2.imag,
        "monotonic_db": 20 * math.log10(peak) if math.isfinite(peak) else math.inf,
        "evm_peak_drive_db": 20 * math.log10(largest),
        "evm_db": evm_db,
    }


def main():
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        g0, vpk, points = characterise_corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                              Path.cwd(), folder)
        amplifier, results = figures(g0, vpk, points)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if name == "monotonic_db" and math.isinf(value):
            print("fitted output rises over every drive")
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
