"""Candidate bases of the behavioural model against the recorded drive sweep at the four corners."""

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError
from model import evm
from model.amplifier import BASIS, FIT_HIGH_DB, FIT_LOW_DB, ModelError, amplitude
from tools.linearity import figure, lookup_of, model_of, read_input
from tools.records import write_record

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
CANDIDATES = [(low, high) for low in range(1, 7) for high in range(low + 1, 7)]
AGREEMENT_LIMIT_DB = 0.5
# The agreement rows also run over 30 mismatch samples, where the worst sample
# at slow_cold read 0.055 to 0.056 dB above the nominal figure for both (2, 3)
# and (2, 4), so the choice keeps that much of the limit in hand.
MISMATCH_RISE_DB = 0.06
COLUMNS = ["basis", "corner", "agreement_db", "phase_op1db_deg", "gain_rms_db", "gain_max_db", "phase_rms_deg",
           "phase_max_deg", "curve_rms_db", "evm_model_db", "evm_lookup_db", "evm_difference_db", "status"]

# Weights searched for the bound, and the phase error it allows at the OP1dB drive
BOUND_LOW = (-4.0, 8.0)
BOUND_HIGH = (-4.0, 4.0)
BOUND_STEP = 0.01
BOUND_PHASE_DEG = 10.0


def name_of(powers):
    return f"|x|^{powers[0]} |x|^{powers[1]}"


def curve(corner):
    """Drives up to the +3 dB fit point and the transistors' complex gain at each."""
    table = lookup_of(corner)
    keep = table.drive_db <= FIT_HIGH_DB + 1e-6
    drive_db = table.drive_db[keep]
    return drive_db, table.gain(amplitude(drive_db))


def errors(amplifier, drive_db, measured):
    """Gain error (dB), phase error (degrees) and complex error |G/Gt - 1| of the model at each drive."""
    ratio = np.asarray(amplifier.gain(amplitude(drive_db))) / measured
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio)), np.abs(ratio - 1)


def corner_figures(powers, corner, lookup_evm_db, symbols):
    """Every column of one candidate at one corner; an EVM run that the support rule refuses gives no EVM."""
    amplifier, _ = model_of(corner, powers)
    drive_db, measured = curve(corner)
    gain, phase, complex_error = errors(amplifier, drive_db, measured)
    at_op1db = np.flatnonzero(np.isclose(drive_db, 0.0, atol=1e-6))
    if len(at_op1db) != 1:
        raise ModelError("no point at the OP1dB drive")
    found = {
        "agreement_db": float(gain[at_op1db[0]]),
        "phase_op1db_deg": float(phase[at_op1db[0]]),
        "gain_rms_db": float(np.sqrt(np.mean(gain**2))),
        "gain_max_db": float(np.max(np.abs(gain))),
        "phase_rms_deg": float(np.sqrt(np.mean(phase**2))),
        "phase_max_deg": float(np.max(np.abs(phase))),
        "curve_rms_db": float(20 * np.log10(1 + np.sqrt(np.mean(complex_error**2)))),
        "evm_lookup_db": lookup_evm_db,
        "status": "ok",
    }
    try:
        found["evm_model_db"] = evm.evm(amplifier, symbols=symbols)[0]
        found["evm_difference_db"] = found["evm_model_db"] - lookup_evm_db
    except ModelError as error:
        found["status"] = f"EVM refused: {error}"
    return found


SIGNED = ["agreement_db", "phase_op1db_deg", "evm_difference_db"]
HIGHEST = ["evm_model_db", "evm_lookup_db"]


def worst(by_corner):
    """Worst of each column over the corners, and the first refusal if any.

    A signed error keeps the sign of its largest magnitude, an EVM is the
    highest, and the other columns are magnitudes already.
    """
    found = {}
    for column in COLUMNS[2:-1]:
        values = [figures[column] for figures in by_corner.values() if column in figures]
        if len(values) != len(by_corner):
            continue
        if column in SIGNED:
            found[column] = max(values, key=abs)
        else:
            found[column] = max(values)
    refused = [f"{corner}: {figures['status']}" for corner, figures in by_corner.items() if figures["status"] != "ok"]
    found["status"] = refused[0] if refused else "ok"
    return found


def choose(table, limit_db=AGREEMENT_LIMIT_DB):
    """The candidate with the least worst-corner curve error among those that the support rule never
    refuses and that agree within limit_db at every corner, or None."""
    eligible = [powers for powers, by_corner in table.items()
                if all(figures["status"] == "ok" for figures in by_corner.values())
                and abs(worst(by_corner)["agreement_db"]) <= limit_db]
    if not eligible:
        return None
    return min(eligible, key=lambda powers: (worst(table[powers])["curve_rms_db"],
                                             abs(worst(table[powers])["agreement_db"]), powers))


def bound(excess):
    """Least worst-corner agreement at the OP1dB drive of any two-term basis fitted at the two drives.

    For any basis the fit gives E(1) = a E(low) + b E(high), with E = G/G0 - 1
    and real weights a and b that the basis alone sets. excess maps each corner
    to (E(low), E(high), E(1)) of the transistors. The weights are searched
    over BOUND_LOW and BOUND_HIGH, keeping the phase error at the OP1dB drive
    within BOUND_PHASE_DEG at every corner. Returns the agreement, the phase
    error there and the weights, or None if no weight pair keeps the phase.
    """
    low = np.arange(BOUND_LOW[0], BOUND_LOW[1] + BOUND_STEP / 2, BOUND_STEP)
    high = np.arange(BOUND_HIGH[0], BOUND_HIGH[1] + BOUND_STEP / 2, BOUND_STEP)
    weight_low, weight_high = np.meshgrid(low, high, indexing="ij")
    gain_error = np.zeros(weight_low.shape)
    phase_error = np.zeros(weight_low.shape)
    for at_low, at_high, at_op1db in excess.values():
        ratio = (1 + weight_low * at_low + weight_high * at_high) / (1 + at_op1db)
        gain_error = np.maximum(gain_error, np.abs(20 * np.log10(np.abs(ratio))))
        phase_error = np.maximum(phase_error, np.abs(np.degrees(np.angle(ratio))))
    gain_error[phase_error > BOUND_PHASE_DEG] = np.inf
    index = np.unravel_index(np.argmin(gain_error), gain_error.shape)
    if not np.isfinite(gain_error[index]):
        return None
    return float(gain_error[index]), float(phase_error[index]), (float(low[index[0]]), float(high[index[1]]))


def excess_of(corner):
    amplifier, _ = model_of(corner)
    table = lookup_of(corner)
    return tuple(complex(table.gain(amplitude(drive_db))) / amplifier.g0 - 1
                 for drive_db in (FIT_LOW_DB, FIT_HIGH_DB, 0.0))


def number(value, digits):
    return f"{value:.{digits}f}"


def rows_of(powers, by_corner):
    rows = []
    for corner, figures in [*by_corner.items(), ("worst", worst(by_corner))]:
        row = [name_of(powers), corner]
        for column in COLUMNS[2:-1]:
            row.append(number(figures[column], 2 if "deg" in column or "evm" in column else 3)
                       if column in figures else "")
        rows.append(row + [figures["status"]])
    return rows


def main(arguments=None, candidates=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input", default="runs/sweep.csv")
    parser.add_argument("--output", default="runs/model-basis.csv")
    parser.add_argument("--symbols", type=int, default=evm.SYMBOLS)
    args = parser.parse_args(arguments)
    candidates = CANDIDATES if candidates is None else candidates

    try:
        comments, sweep = read_input(args.input)
        missing = [corner for corner in CORNERS if corner not in sweep]
        if missing:
            raise ModelError(f"{args.input}: no {', '.join(missing)}")
        lookup_evm = {}
        for corner in CORNERS:
            try:
                figure(sweep[corner], "op1db_drive_dbm")
                lookup_evm[corner] = evm.evm(lookup_of(sweep[corner]), symbols=args.symbols)[0]
            except ModelError as error:
                raise ModelError(f"{corner}: {error}") from None
        table = {}
        for powers in candidates:
            table[tuple(powers)] = {}
            for corner in CORNERS:
                try:
                    table[tuple(powers)][corner] = corner_figures(powers, sweep[corner], lookup_evm[corner],
                                                                  args.symbols)
                except ModelError as error:
                    raise ModelError(f"{name_of(powers)} at {corner}: {error}") from None
        limit = bound({corner: excess_of(sweep[corner]) for corner in CORNERS})
    except (MeasureError, ModelError) as error:
        print(f"model_basis: {error}", file=sys.stderr)
        return 1

    rows = [row for powers, by_corner in table.items() for row in rows_of(powers, by_corner)]
    if limit is None:
        rows.append(["any two-term", "worst", "", "", "", "", "", "", "", "", "", "",
                     f"no weights keep the phase at the OP1dB drive within {BOUND_PHASE_DEG:g} degrees"])
    else:
        agreement, phase, weights = limit
        rows.append(["any two-term", "worst", number(agreement, 3), number(phase, 2), "", "", "", "", "", "", "", "",
                     f"bound, weights {weights[0]:.2f} and {weights[1]:.2f}"])

    chosen = choose(table, AGREEMENT_LIMIT_DB - MISMATCH_RISE_DB)
    verdict = ("no candidate holds the support rule and the agreement at every corner" if chosen is None
               else f"choice {name_of(chosen)}, worst-corner curve error {worst(table[chosen])['curve_rms_db']:.3f} dB "
                    f"and agreement {abs(worst(table[chosen])['agreement_db']):.3f} dB")
    implemented = f"model.amplifier.BASIS is {name_of(BASIS)}"
    header = [
        f"generated by tools/model_basis.py (make model-basis) from {args.input}, model against the "
        "transistors' own drive sweep",
        *(f"input: {line.lstrip('#').strip()}" for line in comments),
        f"each basis G0 (1 + c1 |x|^p + c2 |x|^q) fitted at {FIT_LOW_DB:+g} and {FIT_HIGH_DB:+g} dB of the "
        "OP1dB drive, G0 from s21_db and s21_deg",
        "agreement_db and phase_op1db_deg: model against transistors at the OP1dB drive, signed; gain, phase "
        f"and curve columns over every recorded drive up to {FIT_HIGH_DB:+g} dB, curve_rms_db "
        "20 log10(1 + rms |G/Gt - 1|)",
        f"evm: the model bench's EVM ({args.symbols} symbols, seed {evm.SEED}) through the model and through a "
        "lookup table of the sweep; a worst row holds the signed error of largest magnitude, the highest EVM "
        "and the largest of the other columns over the corners",
        f"choice: least worst-corner curve_rms_db among bases that the support rule never refuses and that "
        f"agree within {AGREEMENT_LIMIT_DB:g} dB less {MISMATCH_RISE_DB:g} dB for mismatch at every corner",
        f"bound: weights searched from {BOUND_LOW[0]:g} to {BOUND_LOW[1]:g} and {BOUND_HIGH[0]:g} to "
        f"{BOUND_HIGH[1]:g} in steps of {BOUND_STEP:g}, phase at the OP1dB drive within {BOUND_PHASE_DEG:g} "
        "degrees at every corner",
        verdict,
        implemented,
    ]
    write_record(args.output, header, COLUMNS, rows)
    print(f"model_basis: {verdict}; {implemented}", file=sys.stderr)
    if chosen is None or chosen != tuple(BASIS):
        print("model_basis: the implemented basis is not the choice", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
