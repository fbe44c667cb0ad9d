from pathlib import Path

import pytest

from tools import rugged_long


@pytest.mark.parametrize("name, corner, phase", [
    ("fast_cold_periods_840_phase_292.5", "fast_cold", 292.5),
    ("tt_periods_840_phase_0", "tt", 0.0),
    ("tt_periods_840", "tt", None),
    ("slow_hot_periods_840_phase_275", "slow_hot", 275.0),
    ("slow_cold_periods_840", None, None),
])
def test_point_from_folder_name(name, corner, phase):
    assert rugged_long.point_of(Path(name)) == (corner, phase)


@pytest.mark.parametrize("log, status", [
    ("Circuit: anglefeed\nNo. of Data Rows : 168001\n", "ok"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"),
    ("Note: Transient op started\n", "Note: Transient op started"),
    ("Error: no npn13G2 model in listing.txt\n", "Error: no npn13G2 model in listing.txt"),
    ("settle_error_pct = 0\n", "ok"),
])
def test_ngspice_status_from_log(tmp_path, log, status):
    (tmp_path / "run.log").write_text(log)
    assert rugged_long.ngspice_status(tmp_path) == status


def test_missing_log_is_reported(tmp_path):
    assert rugged_long.ngspice_status(tmp_path) == "no run.log"


def test_status_reads_every_log_of_a_command_bench(tmp_path):
    (tmp_path / "sparam.log").write_text("Circuit: anglefeed\n")
    (tmp_path / "drive.log").write_text("Error: drive_p3 transient stopped at 1e-09 s\n")
    logs = ("sparam.log", "drive.log")
    assert rugged_long.ngspice_status(tmp_path, logs) == "Error: drive_p3 transient stopped at 1e-09 s"
    assert rugged_long.ngspice_status(tmp_path, logs[::-1]) == "Error: drive_p3 transient stopped at 1e-09 s"
    (tmp_path / "drive.log").unlink()
    assert rugged_long.ngspice_status(tmp_path, logs) == "no drive.log"
