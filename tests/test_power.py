import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import power

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "power"

F0 = 28e9
OMEGA = 2 * math.pi * F0


def copy_case(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "run"))


def edit_rows(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def fails(folder, capsys, message):
    assert power.main([str(folder)]) != 0
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error


def test_known_case():
    figures = power.measure(CASE)
    assert figures["pin_dbm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.005)
    assert figures["pdc_mw"] == pytest.approx(30.0, rel=1e-4)
    assert figures["pae_pct"] == pytest.approx(30.0, abs=0.01)
    assert figures["gain_compression_db"] == pytest.approx(1.0, abs=0.005)
    assert figures["gain_phase_deg"] == pytest.approx(120.0, abs=0.1)
    assert figures["cb_shift_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["base_droop_mv"] == pytest.approx(15.0, abs=0.01)
    assert figures["ib_upper_ua"] == pytest.approx(-25.0, abs=0.01)
    assert figures["clamp_peak_ua"] == pytest.approx(1.2, abs=1e-6)
    assert figures["pae_backoff_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["pout_backoff_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.005)


def test_shift_signs():
    time = np.arange(400) * 1e-12
    ramp = np.minimum(time / 20e-12, 1.0)
    waveform = {"time": time, "vcb": 1.6 - 0.02 * ramp, "vbase": 0.9 + 0.015 * ramp}
    drive = {"f0_hz": F0, "window": 10}
    assert power.operating_shift(waveform, "vcb", drive) == pytest.approx(-0.02, abs=1e-9)
    assert power.operating_shift(waveform, "vbase", drive) == pytest.approx(0.015, abs=1e-9)

    columns = {name: np.full_like(time, 1e-3) for name in power.OP1DB_COLUMNS}
    columns.update(waveform, vout=np.cos(OMEGA * time))
    drive.update(vpk=0.5, gain_db=10, z0_ohm=50, vdd_v=2.4)
    figures = power.op1db_figures(columns, drive)
    assert figures["cb_shift_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["base_droop_mv"] == pytest.approx(-15.0, abs=1e-3)
    assert figures["ib_upper_ua"] == pytest.approx(1000.0, rel=1e-6)


def test_command_reads_signoff_dir(run_module):
    result = run_module("measure.power", environment={"SIGNOFF_DIR": str(CASE)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pae_pct"]) == pytest.approx(30.0, abs=0.01)
    assert len(figures) == 12


def test_missing_file_fails_as_command(tmp_path, run_module):
    folder = copy_case(tmp_path)
    (folder / "backoff.dat").unlink()
    result = run_module("measure.power", str(folder))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and "backoff.dat missing" in result.stderr


def test_missing_column_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    edit_rows(folder / "op1db.dat", lambda lines: [" ".join(line.split()[:-1]) for line in lines])
    fails(folder, capsys, "column iclamp missing")


def test_garbled_number_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    edit_rows(folder / "op1db.dat", lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:])
    fails(folder, capsys, "not a number")


def test_short_run_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    edit_rows(folder / "backoff.dat", lambda lines: lines[:200])
    fails(folder, capsys, "shorter than the 10-period window")


def test_time_not_increasing_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    edit_rows(folder / "op1db.dat", lambda lines: lines[:40] + [lines[41], lines[40]] + lines[42:])
    fails(folder, capsys, "not increasing")


def test_missing_drive_key_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    edit_rows(folder / "drive.txt", lambda lines: [line for line in lines if not line.startswith("vdd_v")])
    fails(folder, capsys, "missing vdd_v")


def test_dead_output_is_not_finite(tmp_path, capsys):
    folder = copy_case(tmp_path)

    def silence(lines):
        rows = [line.split() for line in lines[2:]]
        return lines[:2] + [" ".join([row[0], "0.0", *row[2:]]) for row in rows]

    edit_rows(folder / "op1db.dat", silence)
    fails(folder, capsys, "pout_dbm, gain_compression_db not finite")
