import math
from pathlib import Path

import pytest

from measure.waveform import MeasureError
from tools import overdrive

CASES = Path(__file__).parent / "cases" / "overdrive"
HOT = CASES / "fast_hot_drive_db_3.0_periods_20.0_phase_292.5"
COLD = CASES / "fast_cold_drive_db_0.0_periods_20.0_phase_280.0"
SHORT = CASES / "fast_cold_drive_db_1.0_periods_20.0_phase_280.0"


@pytest.mark.parametrize("name, point", [
    ("fast_hot_drive_db_3.0_periods_840.0_phase_292.5", ("fast_hot", 3.0, 292.5)),
    ("fast_hot_periods_840_phase_292.5_drive_db_3", ("fast_hot", 3.0, 292.5)),
    ("fast_cold_drive_db_0.0_phase_0.0", ("fast_cold", 0.0, 0.0)),
    ("fast_cold_phase_275_drive_db_4", ("fast_cold", 4.0, 275.0)),
    ("fast_cold_periods_840_phase_280", None),
    ("tt_drive_db_1.0_phase_280.0", None),
    ("fast_cold_drive_db_x_phase_280", None),
])
def test_point_from_folder_name(name, point):
    assert overdrive.point_of(Path(name)) == point


def test_figures_of_a_known_run(monkeypatch):
    monkeypatch.setattr(overdrive, "SETTLE_PERIODS", 5)
    figures = overdrive.measure_point(HOT, 292.5)
    assert figures["vcb_peak_v"] == pytest.approx(3.4, abs=1e-6)
    assert figures["vce_lower_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vcb_peak_drift_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["vce_lower_peak_drift_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(0.625), abs=1e-6)
    assert figures["ib_upper_ua"] == pytest.approx(50.0, abs=1e-6)
    assert figures["steps"] == 20


def test_short_or_missing_run_fails(monkeypatch):
    monkeypatch.setattr(overdrive, "SETTLE_PERIODS", 5)
    with pytest.raises(MeasureError):
        overdrive.measure_point(SHORT, 280.0)
    with pytest.raises(MeasureError):
        overdrive.measure_point(COLD, 292.5)


def test_run_shorter_than_the_settling_span_fails():
    # The case runs far fewer than the 140 periods the check looks back.
    with pytest.raises(MeasureError, match="too short"):
        overdrive.measure_point(HOT, 292.5)


def test_rows_record_failures(monkeypatch, tmp_path):
    monkeypatch.setattr(overdrive, "SETTLE_PERIODS", 5)
    garbled = tmp_path / "fast_cold_phase_oops"
    garbled.mkdir()
    rows = overdrive.rows_of("refine", [COLD, SHORT, garbled])
    assert [overdrive.good(row) for row in rows] == [False, False, False]
    # The cases carry no run.log, so even the whole run is not good
    assert rows[0][overdrive.COLUMNS.index("ngspice")] == "no run.log"
    assert rows[0][overdrive.COLUMNS.index("measurement")] == "ok"
    assert rows[1][overdrive.COLUMNS.index("measurement")] != "ok"
    assert "not understood" in rows[2][-1]


def row(corner, drive_db, phase, vcb, vce, drift=0.0, status="ok"):
    values = {"pin_dbm": -2 + drive_db, "vcb_peak_v": vcb, "vce_lower_peak_v": vce, "cb_shift_mv": 20,
              "ib_upper_ua": 50, "vcb_peak_drift_mv": drift, "vce_lower_peak_drift_mv": 0, "steps": 800}
    return ["refine", corner, f"{drive_db:g}", f"{phase:g}",
            *[f"{values[name]:g}" for name in overdrive.COLUMNS[4:-2]], status, "ok"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_in_either_order(order):
    rows = [row("fast_cold", 0, 270, 3.1, 1.35), row("fast_cold", 0, 285, 3.2, 1.30),
            row("fast_cold", 0, 315, 3.0, 1.40), row("fast_cold", 0, 300, 3.3, 1.2, status="Timestep too small")][::order]
    worst = overdrive.worst_phases(rows)
    assert worst[("fast_cold", 0.0)]["vcb_peak_v"] == (3.2, 285.0)
    assert worst[("fast_cold", 0.0)]["vce_lower_peak_v"] == (1.40, 315.0)
    assert overdrive.refine_phases(worst) == [275, 280, 285, 290, 295, 305, 310, 315, 320, 325]


def test_refine_wraps_at_360():
    assert overdrive.refine_phases({("fast_cold", 0.0): {"vcb_peak_v": (3.0, 0.0)}}) == [0, 5, 10, 350, 355]


def drives_of(rows):
    summary = overdrive.drive_summary(rows, ["fast_cold", "fast_hot"], [0, 1, 2])
    return summary, overdrive.largest_drive(summary, ["fast_cold", "fast_hot"], [0, 1, 2])


def test_largest_drive_within_both_limits_at_both_corners():
    rows = [row(corner, drive, 280, 3.0 + 0.2 * drive + (0.05 if corner == "fast_hot" else 0), 1.3)
            for corner in ("fast_cold", "fast_hot") for drive in (0, 1, 2)]
    summary, largest = drives_of(rows)
    # fast_hot reaches 3.45 V at +2 dB and 3.25 V at +1 dB, fast_cold 3.4 V at +2 dB
    assert summary["fast_hot", 2]["vcb_peak_v"] == (pytest.approx(3.45), 280.0)
    assert largest == 2
    rows.append(row("fast_hot", 2, 285, 3.51, 1.3))
    assert drives_of(rows)[1] == 1
    rows.append(row("fast_cold", 1, 310, 3.0, 1.51))
    assert drives_of(rows)[1] == 0


@pytest.mark.parametrize("spoiler", [
    row("fast_hot", 1, 290, 3.0, 1.3, status="doAnalyses: TRAN:  Timestep too small"),
    row("fast_hot", 1, 290, 3.0, 1.3, drift=6.0),
    row("fast_hot", 1, 290, 3.0, 1.3, drift=-6.0),
])
def test_failed_or_unsettled_point_stops_the_drive(spoiler):
    rows = [row(corner, drive, 280, 3.0, 1.3) for corner in ("fast_cold", "fast_hot") for drive in (0, 1, 2)]
    assert drives_of(rows)[1] == 2
    assert drives_of(rows + [spoiler])[1] == 0


def test_no_run_at_a_drive_passes_nothing():
    rows = [row(corner, drive, 280, 3.0, 1.3) for corner in ("fast_cold", "fast_hot") for drive in (0, 2)]
    summary, largest = drives_of(rows)
    assert largest == 0
    assert summary["fast_hot", 1]["points"] == 0 and not summary["fast_hot", 1]["pass"]
