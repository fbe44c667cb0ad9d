import math
import shutil
from pathlib import Path

import pytest

from measure import sweep
from measure.waveform import MeasureError
from tools.sweep import drive_grid, log_status

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sweep"


def copy_record(tmp_path):
    return Path(shutil.copy(CASE / "record.csv", tmp_path / "record.csv"))


def edit_rows(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def points_of(offsets, small_signal_db=12.0, first_dbm=-8.0):
    """Points 1 dB apart with the given gain offsets in dB."""
    points = []
    for index, offset in enumerate(offsets):
        pin = first_dbm + index
        points.append(sweep.Point(index - 3.0, {"pin_dbm": pin, "pout_dbm": pin + small_signal_db + offset,
                                                "gain_db": small_signal_db + offset, "pae_pct": 10.0 + index}))
    return points


# Summary arithmetic

def test_known_record():
    corners = sweep.read_sweep(CASE / "record.csv")
    assert list(corners) == ["tt", "fast_cold"]
    for name, corner in corners.items():
        drives = [point.drive_db for point in corner.points]
        assert drives == sorted(drives)
        figures, _ = sweep.summarise(corner.points, corner.figures["s21_db"])
        for figure, value in figures.items():
            if corner.figures[figure] is None:
                assert value is None, f"{name} {figure}"
            else:
                assert value == pytest.approx(corner.figures[figure], abs=1e-6), f"{name} {figure}"


def test_expanding_then_compressing():
    corner = sweep.read_sweep(CASE / "record.csv")["tt"]
    pin, pout = sweep.compression(corner.points, 12.0)
    assert pin == pytest.approx(-3.5, abs=1e-9)
    assert pout == pytest.approx(7.5, abs=1e-9)

    # At a 2 dB depth the crossing moves to drive 2.5: gain -1.4 there and -2.6 at drive 3
    pin, pout = sweep.compression(corner.points, 12.0, depth_db=2.0)
    assert pin == pytest.approx(-2.5, abs=1e-9)
    assert pout == pytest.approx(7.5, abs=1e-9)


def test_first_crossing_wins():
    points = points_of([0.0, 0.4, -1.2, -0.5, -2.0])
    pin, pout = sweep.compression(points, 12.0)
    fraction = 1.4 / 1.6
    assert pin == pytest.approx(-7.0 + fraction, abs=1e-9)
    assert pout == pytest.approx(5.4 + fraction * (4.8 - 5.4), abs=1e-9)


def test_points_in_either_order():
    points = points_of([0.0, 0.9, 0.2, -0.4, -1.8, -3.0])
    forward = sweep.summarise(points, 12.0)
    backward = sweep.summarise(points[::-1], 12.0)
    assert forward == backward
    figures, notes = forward
    assert figures["op1db_true_dbm"] == pytest.approx(6.6 - (0.6 / 1.4) * 0.4, abs=1e-9)
    assert figures["ip1db_true_dbm"] == pytest.approx(-5.0 + 0.6 / 1.4, abs=1e-9)
    assert figures["expansion_peak_db"] == pytest.approx(0.9, abs=1e-9)
    assert figures["expansion_peak_drive_db"] == -2.0
    assert figures["pae_peak_drive_db"] == 2.0
    assert notes == {"pae_peak_pct": "largest at the last drive of the sweep"}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_output_and_pae(order):
    points = points_of([0.0, 0.0, 0.0, -2.5, -4.0])
    points[1].values["pae_pct"] = 30.0
    drive, pout = sweep.largest(points[::order], "pout_dbm")
    assert (drive, pout) == (-1.0, pytest.approx(6.0))
    assert sweep.largest(points[::order], "pae_pct") == (-2.0, 30.0)


def test_never_compresses():
    corner = sweep.read_sweep(CASE / "record.csv")["fast_cold"]
    assert sweep.compression(corner.points, 12.0) is None
    figures, notes = sweep.summarise(corner.points, 12.0)
    assert figures["op1db_true_dbm"] is None and figures["ip1db_true_dbm"] is None
    assert notes["op1db_true_dbm"] == "no 1 dB compression within the sweep"
    assert corner.figures["op1db_true_dbm"] is None
    assert corner.status["op1db_true_dbm"] == ("ok", "no 1 dB compression within the sweep")


def test_failed_point_is_kept_and_skipped():
    corner = sweep.read_sweep(CASE / "record.csv")["fast_cold"]
    failed = [point for point in corner.points if not point.ok]
    assert [point.drive_db for point in failed] == [0.5]
    assert failed[0].ngspice.startswith("doAnalyses: TRAN: Timestep too small")
    assert len(corner.points) == 8
    assert len(sweep.measured(corner.points)) == 7


def test_compressed_at_lowest_drive_fails():
    with pytest.raises(MeasureError, match="already 1 dB below"):
        sweep.compression(points_of([-1.5, -2.0]), 12.0)


def test_no_measured_point_fails():
    points = [sweep.Point(0.0, {}, "ngspice drive.sp exited with 1", "not measured")]
    with pytest.raises(MeasureError, match="no measured point"):
        sweep.summarise(points, 12.0)


def test_point_without_gain_fails():
    points = points_of([0.0, 0.1])
    del points[1].values["gain_db"]
    with pytest.raises(MeasureError, match="lacks gain_db"):
        sweep.compression(points, 12.0)


# Reader errors

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="record.csv missing"):
        sweep.read_sweep(tmp_path / "record.csv")


def test_missing_column(tmp_path):
    path = copy_record(tmp_path)
    edit_rows(path, lambda lines: [",".join(line.split(",")[:5]) if not line.startswith("#") else line
                                   for line in lines])
    with pytest.raises(MeasureError, match="column measurement missing"):
        sweep.read_sweep(path)


@pytest.mark.parametrize("old, new", [
    ("tt,-1,gain_db,12.8,", "tt,-1,gain_db,12.8dB,"),
    ("tt,-1,gain_db,12.8,", "tt,-1,gain_db,nan,"),
    ("tt,-1,gain_db,12.8,", "tt,minus1,gain_db,12.8,"),
])
def test_unparsed_number(tmp_path, old, new):
    path = copy_record(tmp_path)
    edit_rows(path, lambda lines: [line.replace(old, new) for line in lines])
    with pytest.raises(MeasureError, match="line 27: .* is not"):
        sweep.read_sweep(path)


def test_empty_value_with_ok_status(tmp_path):
    path = copy_record(tmp_path)
    edit_rows(path, lambda lines: [line.replace("tt,-1,gain_db,12.8,", "tt,-1,gain_db,,") for line in lines])
    with pytest.raises(MeasureError, match="gain_db has no value but its status is ok"):
        sweep.read_sweep(path)


def test_corner_without_points(tmp_path):
    path = copy_record(tmp_path)
    edit_rows(path, lambda lines: [line for line in lines
                                   if not line.startswith("fast_cold,") or not line.split(",")[1]])
    with pytest.raises(MeasureError, match="corner fast_cold has no points"):
        sweep.read_sweep(path)


def test_short_row(tmp_path):
    path = copy_record(tmp_path)
    edit_rows(path, lambda lines: [line.replace("tt,-1,gain_db,12.8,ok,ok", "tt,-1,gain_db,12.8") for line in lines])
    with pytest.raises(MeasureError, match="6 columns expected"):
        sweep.read_sweep(path)


# Collector impedance

def test_collector_impedance():
    rows = sweep.read_impedance(CASE / "collector.dat")
    assert len(rows) == 9
    frequency, z = rows[4]
    assert frequency == pytest.approx(40e9)
    expected = 60 / (1 + 1j * 2 * math.pi * 40e9 * 60 * 100e-15)
    assert z.real == pytest.approx(expected.real, rel=1e-9)
    assert z.imag == pytest.approx(expected.imag, rel=1e-9)
    assert z.imag < 0


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0], "frequency zre zim"] + lines[2:], "header is not"),
    (lambda lines: lines[:4] + [lines[4].replace("e+01", "x+01", 1)] + lines[5:], "is not a number"),
    (lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:], "frequency not increasing"),
    (lambda lines: lines[:4] + [lines[4] + " 1.0"] + lines[5:], "4 values for 3 columns"),
])
def test_collector_garbled(tmp_path, change, message):
    path = Path(shutil.copy(CASE / "collector.dat", tmp_path / "collector.dat"))
    edit_rows(path, change)
    with pytest.raises(MeasureError, match=message):
        sweep.read_impedance(path)


def test_collector_missing(tmp_path):
    with pytest.raises(MeasureError, match="designed.dat missing"):
        sweep.read_impedance(tmp_path / "designed.dat")


# Drive grid and run status

def test_grid_off_the_whole_steps():
    grid = drive_grid(-4.66004)
    assert grid[0] == pytest.approx(-20.33996)
    assert grid[1:] == [float(step) for step in range(-20, 7)]
    assert -6.0 in grid and 3.0 in grid


def test_grid_on_the_whole_steps():
    assert drive_grid(-5.0) == [float(step) for step in range(-20, 7)]


def test_grid_below_the_lowest_drive():
    with pytest.raises(ValueError, match="below -25"):
        drive_grid(-26.0)


@pytest.mark.parametrize("log, status", [
    ("Circuit: anglefeed\nNo. of Data Rows : 8001\n", "ok"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"),
    ("Error: C12 of xout reads 0 F\n", "Error: C12 of xout reads 0 F"),
])
def test_log_status(tmp_path, log, status):
    (tmp_path / "drive.log").write_text(log)
    assert log_status(tmp_path / "drive.log") == status
    assert log_status(tmp_path / "collector.log") == "no collector.log"
