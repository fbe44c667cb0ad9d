"""S-parameter and single-tone runs of the whole amplifier, as the power bench sets them up."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import skrf

from measure.power import efficiency_figures
from measure.waveform import MeasureError, fundamental, read_drive, read_run
from model.amplifier import ModelError

F0 = 28e9
Z0 = 50.0
PERIODS = 40
STEPS = 800
WINDOW = 10
TARGET_DBM = 7.0
COLUMNS = ["vout", "ivcc", "ivccb", "iref"]
DRIVE_KEYS = ["f0_hz", "z0_ohm", "periods", "steps", "window", "vdd_v"]

CIRCUIT = """\
* supplies through bump and pad
Vvcc vdd_vcc 0 {vdd}
Lvcc vdd_vcc vcc_bump 0.5n
Rvcc vcc_bump vcc 0.3
Vvccb vdd_vccb 0 {vdd}
Lvccb vdd_vccb vccb_bump 0.5n
Rvccb vccb_bump vccb 0.3

* reference current into the pin
* An ideal source, because a real one tied to the supply adds current and the
* lower current is the harder case for the rows (expansion, EVM).
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref {iref_ua*1e-6}

* ports and pad estimates
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 28e9)
Cpad_in rfin 0 35f
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Cpad_out rfout 0 35f

Xpa rfin rfout vcc vccb iref 0 anglefeed
"""

# Same treatment as the power and vswr benches: qco of every npn13G2 is zeroed
# after each reset, because ngspice 45 turns it into a false saturation base
# current that grows as the step shrinks.
QCO = """\
listing e > listing.txt
set hbts = ( `grep -io '[^ ]*:npn13g2_nx_vbic' listing.txt | sort -u` )
set models = `grep -ic '^ *[0-9]* : \\.model [^ ]*:npn13g2_nx_vbic' listing.txt`
set instances = `grep -ic '^ *[0-9]* : q[^ ]* .*:npn13g2_nx_vbic' listing.txt`
if $models = 0
  echo "Error: no npn13G2 model in listing.txt"
  quit 1
end
if $models <> $instances
  echo "Error: $models npn13G2 models for $instances instances in listing.txt"
  quit 1
end
"""

ZERO_QCO = """\
  foreach model $hbts
    altermod @{$model}[qco]=0
    let qco = @{$model}[qco]
    if qco <> 0
      echo "Error: qco of $model reads $&qco after altermod"
      quit 1
    end
  end
"""


def label(drive_db):
    """File label of a drive in dB (-6 gives m6, 2.5 gives p2p5)."""
    text = f"{abs(drive_db):g}".replace(".", "p")
    return ("m" if drive_db < 0 else "p") + text if drive_db else "0"


def op1db_drive_dbm(gain_db):
    """Available input power that gives 7 dBm out at 1 dB below the small-signal gain."""
    return TARGET_DBM - (gain_db - 1)


def op1db_vpk(gain_db):
    """Source amplitude of the OP1dB drive."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (op1db_drive_dbm(gain_db) / 10))


def includes(header, netlist, root):
    """Models and corner, the cells, and the top subcircuit."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {Path(root) / 'spice' / 'anglefeed.spice'}",
    ]


def _deck(title, header, netlist, root, control):
    # The default reference goes ahead of signoff's header, so that a value
    # set with --at, which the header holds, comes later and wins.
    return "\n".join([
        title,
        ".param iref_ua=200",
        *includes(header, netlist, root),
        "",
        CIRCUIT,
        ".csparam Rbase=50",
        ".option method=gear reltol=1e-4 vntol=1e-5",
        "",
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def sparam_deck(header, netlist, root, start=1e9, stop=60e9, points=119):
    control = "\n".join([
        f"sp lin {points} {start:g} {stop:g}",
        "wrs2p sparam.s2p",
    ])
    return _deck("anglefeed S-parameters for the behavioural model", header, netlist, root, control)


def drive_deck(header, netlist, root, runs):
    """One transient per (name, source amplitude), each from the operating point."""
    period = 1 / F0
    lines = [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f'echo "f0_hz {F0:g}" > drive.txt',
        f'echo "z0_ohm {Z0:g}" >> drive.txt',
        f'echo "periods {PERIODS}" >> drive.txt',
        f'echo "steps {STEPS}" >> drive.txt',
        f'echo "window {WINDOW}" >> drive.txt',
        QCO,
    ]
    for name, vpk in runs:
        lines += [
            "reset",
            ZERO_QCO,
            "save v(rfout) v(vdd_ref) i(Vvcc) i(Vvccb) i(Vref)",
            f"alter @Vin[sin] = [ 0 {vpk:.9g} {F0:g} ]",
            f"tran {period / STEPS:.9g} {PERIODS * period:.9g} 0 {period / STEPS:.9g}",
            "let last = time[length(time) - 1]",
            f"if last < {PERIODS * period * (1 - 1e-6):.9g}",
            f'  echo "Error: {name} transient stopped at $&last s"',
            "  quit 1",
            "end",
            "let supply = v(vdd_ref)[0]",
            "set vdd_v = $&supply",
            "let vout = v(rfout)",
            "let ivcc = -i(Vvcc)",
            "let ivccb = -i(Vvccb)",
            "let iref = -i(Vref)",
            "linearize vout ivcc ivccb iref",
            f"wrdata {name}.dat vout ivcc ivccb iref",
            f'echo "vpk_{name} {vpk:.9g}" >> drive.txt',
        ]
    lines.append('echo "vdd_v $vdd_v" >> drive.txt')
    return _deck("anglefeed single-tone runs for the behavioural model", header, netlist, root,
                 "\n".join(lines))


def simulate(deck_text, name, folder):
    """Run one deck in folder; a nonzero exit or a missing log is an error."""
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:] if log.exists() else []
        raise ModelError(f"ngspice {deck.name} exited with {result.returncode}: {' | '.join(tail)}")


# Results

def read_sparam(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} missing in {path.parent}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many types on a bad file
        raise ModelError(f"{path.name}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise ModelError(f"{path.name}: {network.nports} ports, not 2")
    if not np.all(np.isfinite(network.s)):
        raise ModelError(f"{path.name}: S-parameters not finite")
    return network


def s21_at(network, frequency=F0):
    """S21 at a frequency of the sweep, which must hold it."""
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=1e-9))
    if len(index) != 1:
        raise ModelError(f"the S-parameter sweep has no point at {frequency / 1e9:g} GHz")
    return complex(network.s[index[0], 1, 0])


def read_drives(folder, names):
    """Waveforms of each named run, with drive.txt's settings and amplitudes."""
    try:
        drive = read_drive(folder, DRIVE_KEYS + [f"vpk_{name}" for name in names])
        waveforms = {name: read_run(Path(folder) / f"{name}.dat", COLUMNS, drive) for name in names}
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return drive, waveforms


def gain_phasor(waveform, drive, vpk):
    """Complex gain 2 Vout / Vsource, as S21 is, with the source's open-circuit phasor -j vpk."""
    output = fundamental(waveform["time"], waveform["vout"], drive["f0_hz"], drive["window"])
    return 2 * output / (-1j * vpk)


def large_signal(waveform, drive, vpk):
    """Output power, gain and phase, PAE and supply current of one run, as the power bench reads them."""
    try:
        figures = efficiency_figures(waveform, drive, vpk)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    gain = gain_phasor(waveform, drive, vpk)
    return {
        "pin_dbm": figures["pin_dbm"],
        "pout_dbm": figures["pout_dbm"],
        "gain_db": 20 * math.log10(abs(gain)),
        "phase_deg": figures["gain_phase_deg"],
        "pae_pct": figures["pae_pct"],
        "supply_ma": figures["pdc_mw"] / drive["vdd_v"],
        "gain": gain,
    }
