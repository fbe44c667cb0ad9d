import sys
import math
import subprocess
from pathlib import Path

import pytest

from measure.waveform import MeasureError
from tools import overdrive

CASES = Path(__file__).parent / "cases" / "overdrive"
HOT = CASES / "fast_hot_drive_db_3.0_periods_20.0_phase_292.5"
COLD = CASES / "fast_cold_drive_db_0.0_periods_20.0_phase_280.0"
SHORT = CASES / "fast_cold_drive_db_1.0_periods_20.0_phase_280.0"
GARBLED = CASES / "fast_cold_drive_db_2.0_periods_20.0_phase_280.0"
DOUBLED = CASES / "fast_cold_drive_db_2.5_periods_20.0_phase_280.0"
CORNERS = ["fast_cold", "fast_hot"]
DRIVES = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0]


# folder names

@pytest.mark.parametrize("name, point", [
    ("fast_hot_drive_db_3.0_periods_840.0_phase_292.5", ("fast_hot", 3.0, 292.5, None)),
    ("fast_hot_periods_840.0_drive_db_2.5_phase_297.5_steps_1600.0", ("fast_hot", 2.5, 297.5, 1600.0)),
    ("fast_cold_drive_db_0.5_periods_840.0_phase_282.5_steps_3200.0", ("fast_cold", 0.5, 282.5, 3200.0)),
    ("fast_cold_drive_db_3.0_periods_840.0_phase_0.0_steps_800.0", ("fast_cold", 3.0, 0.0, 800.0)),
    ("fast_hot_periods_840_phase_292.5_drive_db_3", ("fast_hot", 3.0, 292.5, None)),
    ("fast_cold_drive_db_0.0_phase_0.0", ("fast_cold", 0.0, 0.0, None)),
    ("fast_cold_phase_275_drive_db_4", ("fast_cold", 4.0, 275.0, None)),
    ("fast_cold_periods_840_phase_280", None),
    ("fast_cold_drive_db_1.5_periods_840.0_steps_1600.0", None),
    ("tt_drive_db_1.0_phase_280.0", None),
    ("fast_cold_drive_db_x_phase_280", None),
])
def test_point_from_folder_name(name, point):
    assert overdrive.point_of(Path(name)) == point


# one run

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
    with pytest.raises(MeasureError, match="missing"):
        overdrive.measure_point(COLD, 292.5)


@pytest.mark.parametrize("folder, words", [(GARBLED, "'overflow' is not a number"), (DOUBLED, "expected 'key value'")])
def test_garbled_run_fails(monkeypatch, folder, words):
    monkeypatch.setattr(overdrive, "SETTLE_PERIODS", 5)
    with pytest.raises(MeasureError, match=words):
        overdrive.measure_point(folder, 280.0)


def test_run_shorter_than_the_settling_span_fails():
    # The case runs far fewer than the 140 periods the check looks back.
    with pytest.raises(MeasureError, match="too short"):
        overdrive.measure_point(HOT, 292.5)


def test_rows_record_failures(monkeypatch, tmp_path):
    monkeypatch.setattr(overdrive, "SETTLE_PERIODS", 5)
    garbled = tmp_path / "fast_cold_phase_oops"
    garbled.mkdir()
    rows = overdrive.rows_of("sweep", [COLD, SHORT, GARBLED, garbled])
    assert [overdrive.good(row) for row in rows] == [False, False, False, False]
    # The cases carry no run.log, so even the whole run is not good
    assert rows[0][overdrive.COLUMNS.index("ngspice")] == "no run.log"
    assert rows[0][overdrive.COLUMNS.index("measurement")] == "ok"
    assert rows[1][overdrive.COLUMNS.index("measurement")] != "ok"
    assert "not a number" in rows[2][-1]
    assert "not understood" in rows[3][-1]


def test_failed_run_keeps_the_steps_of_its_folder(tmp_path):
    folder = tmp_path / "fast_hot_drive_db_2.5_periods_840.0_phase_297.5_steps_1600.0"
    folder.mkdir()
    row, = overdrive.rows_of("converge", [folder])
    assert row[1:4] == ["fast_hot", "2.5", "297.5"]
    assert row[overdrive.COLUMNS.index("steps")] == "1600"
    assert "drive.txt missing" in row[-1]


# phases from the long record

@pytest.mark.parametrize("name, worst, phases", [
    ("rugged_wrap", (355.0, 90.0), [0, 5, 90, 345, 350, 355]),
    ("rugged_wrap_reversed", (355.0, 90.0), [0, 5, 90, 345, 350, 355]),
    ("rugged_inside", (2.5, 352.5), [2.5, 7.5, 12.5, 352.5, 357.5]),
    ("rugged_inside_reversed", (2.5, 352.5), [2.5, 7.5, 12.5, 352.5, 357.5]),
])
def test_phases_from_the_long_record(name, worst, phases):
    assert overdrive.worst_record_phases(CASES / f"{name}.csv") == worst
    assert overdrive.sweep_phases(*worst) == phases


def test_phases_around_the_record_of_today():
    assert overdrive.sweep_phases(292.5, 0) == [0, 282.5, 287.5, 292.5, 297.5, 302.5]
    assert overdrive.sweep_phases(292.5, 297.5) == [282.5, 287.5, 292.5, 297.5, 302.5]
    assert overdrive.sweep_phases(360, 720) == [0, 5, 10, 350, 355]


@pytest.mark.parametrize("name, words", [
    ("absent", "No such file"),
    ("rugged_garbled", "line 8 has phase '90' and value '3.09x', not numbers"),
    ("rugged_no_fast_cold", "no good fast_cold vswr row of vcb_peak_v or vce_lower_peak_v"),
    ("rugged_no_value", "column value missing"),
    ("rugged_short_row", "line 7 does not have 7 fields"),
])
def test_missing_or_garbled_record_fails(name, words):
    with pytest.raises(overdrive.RecordError, match=words):
        overdrive.worst_record_phases(CASES / f"{name}.csv")


def test_steps_from_the_deck_of_the_bench(tmp_path):
    deck = tmp_path / "vswr.sp"
    deck.write_text("title\n.param periods=40 steps=800 phase=-1\n.end\n")
    config = tmp_path / "overdrive.toml"
    config.write_text(f'[[bench]]\nname = "vswr_settled"\ndeck = "{deck}"\nminutes = 90\n')
    assert overdrive.bench_steps(config) == 800
    deck.write_text("title\n.param periods=40\n.end\n")
    with pytest.raises(overdrive.RecordError, match="no .param steps"):
        overdrive.bench_steps(config)
    with pytest.raises(overdrive.RecordError, match="no bench"):
        overdrive.bench_steps(config, "vswr")


def test_one_call_for_the_whole_sweep(monkeypatch, tmp_path):
    called = []
    monkeypatch.setattr(subprocess, "run", lambda command, **_: called.append(command)
                        or subprocess.CompletedProcess(command, 0, "Not a sign-off.\n", ""))
    command, netlist, folders = overdrive.simulate(
        tmp_path, CORNERS, {"drive_db": DRIVES, "periods": [840], "phase": [0, 282.5, 287.5]}, 7)
    assert called == [command.split()]
    assert command == (f"signoff sim tools/overdrive.toml vswr_settled --corner fast_cold,fast_hot --samples 0 "
                       f"-j 7 --out {tmp_path} --at drive_db=0.5,1,1.5,2,2.5,3 --at periods=840 "
                       f"--at phase=0,282.5,287.5")
    assert netlist == "Not a sign-off." and folders == []


# rating

def row(corner, drive_db, phase, vcb, vce, drift=0.0, status="ok", cb_shift=20.0, steps=800, stage="sweep"):
    values = {"pin_dbm": -2 + drive_db, "vcb_peak_v": vcb, "vce_lower_peak_v": vce, "cb_shift_mv": cb_shift,
              "ib_upper_ua": 50, "vcb_peak_drift_mv": drift, "vce_lower_peak_drift_mv": 0, "steps": steps}
    return [stage, corner, f"{drive_db:g}", f"{phase:g}",
            *[f"{values[name]:g}" for name in overdrive.MEASURED], status, "ok"]


def sweep(vcb_of, vce=1.3):
    """Rows at both corners and every drive, the peak Vcb a function of the drive and 20 mV lower at 282.5 degrees."""
    return [row(corner, drive, phase, vcb_of(drive) - (0.02 if phase == 282.5 else 0), vce)
            for corner in CORNERS for drive in DRIVES for phase in (282.5, 292.5)]


def rated(rows, phases=(282.5, 292.5)):
    summary = overdrive.drive_summary(rows, CORNERS, DRIVES, list(phases))
    return summary, overdrive.largest_drive(summary, CORNERS, DRIVES)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_drive_within_both_limits_at_both_corners(order):
    rows = sweep(lambda drive: 3.05 + 0.2 * drive)[::order]
    summary, largest = rated(rows)
    # 3.45 V at +2 dB and 3.55 V at +2.5 dB
    assert summary["fast_hot", 2.0]["vcb_peak_v"] == (pytest.approx(3.45), 292.5)
    assert summary["fast_hot", 2.0]["vce_lower_peak_v"][0] == pytest.approx(1.3)
    assert summary["fast_hot", 2.0]["pass"] and not summary["fast_hot", 2.5]["pass"]
    assert largest == 2.0
    rows.append(row("fast_hot", 1.5, 287.5, 3.51, 1.3))
    assert rated(rows[::order])[1] == 1.0
    rows.append(row("fast_cold", 1.0, 0, 3.0, 1.51))
    assert rated(rows[::order])[1] == 0.5


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("spoiler", [
    row("fast_hot", 1.5, 282.5, 3.0, 1.3, status="doAnalyses: TRAN:  Timestep too small"),
    row("fast_hot", 1.5, 282.5, 3.0, 1.3, drift=5.0),
    row("fast_hot", 1.5, 282.5, 3.0, 1.3, drift=-6.0),
    row("fast_hot", 1.5, 282.5, 3.0, 1.3)[:-1] + ["load282.5.dat: fewer than two samples"],
])
def test_failed_or_unsettled_point_stops_the_drive(order, spoiler):
    rows = sweep(lambda drive: 3.0)
    assert rated(rows)[1] == 3.0
    rows = [spoiler if other[1:4] == spoiler[1:4] else other for other in rows]
    summary, largest = rated(rows[::order])
    assert largest == 1.0
    assert not summary["fast_hot", 1.5]["pass"] and summary["fast_cold", 1.5]["pass"]


def test_unsettled_peak_under_5_mv_passes():
    rows = sweep(lambda drive: 3.0)
    rows[0] = row("fast_cold", 0.5, 282.5, 3.0, 1.3, drift=-4.9)
    assert rated(rows)[1] == 3.0


def test_missing_phase_or_drive_passes_nothing():
    rows = sweep(lambda drive: 3.0)
    summary, largest = rated([other for other in rows if other[1:4] != ["fast_hot", "1.5", "292.5"]])
    assert largest == 1.0
    assert summary["fast_hot", 1.5]["missing"] == 1 and not summary["fast_hot", 1.5]["pass"]
    summary, largest = rated([other for other in rows if other[2] != "0.5"])
    assert largest is None
    assert summary["fast_cold", 0.5]["points"] == 0


@pytest.mark.parametrize("largest, drives", [(2.0, [2.0, 2.5]), (None, [0.5]), (3.0, [3.0]), (0.5, [0.5, 1.0])])
def test_bracket_of_the_rating(largest, drives):
    assert overdrive.bracket(largest, DRIVES) == drives


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_the_nearest_to_its_limit(order):
    # 3.3 V is 94.3% of 3.5 V, and 1.45 V is 96.7% of 1.5 V
    rows = [row("fast_cold", 2.5, 292.5, 3.3, 1.2), row("fast_hot", 2.5, 0, 3.0, 1.45),
            row("fast_hot", 2.5, 282.5, 3.6, 1.6, status="doAnalyses: TRAN:  Timestep too small"),
            row("fast_cold", 3.0, 292.5, 3.4, 1.2)][::order]
    assert overdrive.worst_point(rows, 2.5)[1:4] == ["fast_hot", "2.5", "0"]
    assert overdrive.worst_point(rows, 3.0)[1:4] == ["fast_cold", "3", "292.5"]
    assert overdrive.worst_point(rows, 1.0) is None


def chain(vcb=(3.0, 3.0, 3.0), vce=(1.3, 1.3, 1.3), cb_shift=(20.0, 20.0, 20.0)):
    return [row("fast_cold", 2.5, 292.5, *values[:2], cb_shift=values[2], steps=steps)
            for *values, steps in zip(vcb, vce, cb_shift, (800, 1600, 3200))]


@pytest.mark.parametrize("moved", [
    {"vcb": (3.0, 3.019, 3.0)},
    {"vcb": (3.0, 3.0, 2.981)},
    {"vce": (1.3, 1.281, 1.3)},
    {"cb_shift": (20.0, 20.0, 39.0)},
])
def test_moves_under_20_mv_converge(moved):
    check = overdrive.convergence(chain(**moved))
    assert check["converges"] and check["within"]
    assert max(max(halving.values()) for halving in check["moves"]) == pytest.approx(19.0)


@pytest.mark.parametrize("moved", [
    {"vcb": (3.0, 3.021, 3.021)},
    {"vcb": (3.0, 3.0, 2.979)},
    {"vce": (1.3, 1.3, 1.321)},
    {"cb_shift": (20.0, 41.0, 41.0)},
])
def test_moves_over_20_mv_do_not_converge(moved):
    check = overdrive.convergence(chain(**moved))
    assert not check["converges"]
    assert "does not converge" in check["note"]


def test_finer_step_beyond_a_limit_or_failed_is_not_rated():
    check = overdrive.convergence(chain(vcb=(3.49, 3.495, 3.505)))
    assert check["converges"] and not check["within"]
    runs = chain()
    runs[2][overdrive.COLUMNS.index("ngspice")] = "doAnalyses: TRAN:  Timestep too small"
    assert not overdrive.convergence(runs)["converges"]
    assert not overdrive.convergence(chain()[:2] + [None])["converges"]


@pytest.mark.parametrize("order", [1, -1])
def test_one_convergence_call_where_the_points_share_corner_and_phase(order):
    worst = {(2.5, "fast_cold"): row("fast_cold", 2.5, 292.5, 3.4, 1.3),
             (3.0, "fast_cold"): row("fast_cold", 3.0, 292.5, 3.6, 1.3)}
    worst = dict(list(worst.items())[::order])
    calls = overdrive.convergence_calls(worst, Path("build/overdrive"), 840, 800, 7)
    assert [(folder, corners, settings["phase"], sorted(settings["drive_db"]), settings["steps"], cores)
            for folder, corners, settings, cores in calls] == [
        (Path("build/overdrive/converge"), ["fast_cold"], [292.5], [2.5, 3.0], [1600, 3200], 4)]
    del worst[3.0, "fast_cold"]
    worst[3.0, "fast_hot"] = row("fast_hot", 3.0, 0, 3.3, 1.45)
    calls = overdrive.convergence_calls(worst, Path("build/overdrive"), 840, 800, 7)
    assert [(folder.name, corners, settings["phase"], settings["drive_db"], cores)
            for folder, corners, settings, cores in calls] == [
        ("converge-1", ["fast_cold"], [292.5], [2.5], 2), ("converge-2", ["fast_hot"], [0.0], [3.0], 2)]


def test_convergence_finds_the_finer_runs_of_each_point():
    worst = {(2.5, "fast_cold"): row("fast_cold", 2.5, 292.5, 3.4, 1.3)}
    refined = [row("fast_cold", 2.5, 292.5, 3.43, 1.3, steps=3200, stage="converge"),
               row("fast_cold", 2.5, 282.5, 3.0, 1.3, steps=1600, stage="converge"),
               row("fast_cold", 2.5, 292.5, 3.41, 1.3, steps=1600, stage="converge")]
    check = overdrive.converge_checks(worst, refined, 800)[2.5, "fast_cold"]
    assert [halving["vcb_peak_mv"] for halving in check["moves"]] == [pytest.approx(10), pytest.approx(20)]
    assert not check["converges"]
    assert not overdrive.converge_checks(worst, refined[:2], 800)[2.5, "fast_cold"]["converges"]


def test_non_converging_drive_lowers_the_rating():
    good = overdrive.convergence(chain())
    moving = overdrive.convergence(chain(vcb=(3.0, 3.021, 3.03)))
    beyond = overdrive.convergence(chain(vcb=(3.49, 3.495, 3.505)))
    cold, hot = (2.0, "fast_cold"), (2.0, "fast_hot")
    upper = (2.5, "fast_cold")
    assert overdrive.rating(2.0, DRIVES, {cold: good, hot: good, upper: moving}) == (
        2.0, "+2 dB passes and its worst point at each corner converges")
    rated, how = overdrive.rating(2.0, DRIVES, {cold: moving, hot: good, upper: good})
    assert rated == 1.5 and "falls to +1.5 dB" in how and "at fast_cold does not converge" in how
    rated, how = overdrive.rating(2.0, DRIVES, {cold: good, hot: moving})
    assert rated == 1.5 and "at fast_hot does not converge" in how
    rated, how = overdrive.rating(3.0, DRIVES, {(3.0, "fast_hot"): beyond})
    assert rated == 2.5 and "exceeds a limit" in how
    rated, how = overdrive.rating(2.0, DRIVES, {upper: good})
    assert rated == 1.5 and "was not rerun" in how
    assert overdrive.rating(0.5, DRIVES, {(0.5, "fast_cold"): moving})[0] is None
    assert overdrive.rating(None, DRIVES, {(0.5, "fast_cold"): good}) == (None, "no drive of the sweep passes")


@pytest.mark.parametrize("order", [1, -1])
def test_rated_drive_reruns_the_worst_point_of_each_corner(order):
    rows = [row("fast_cold", 2.0, 292.5, 3.40, 1.30), row("fast_cold", 2.0, 0, 2.90, 1.32),
            row("fast_hot", 2.0, 287.5, 3.39, 1.28), row("fast_hot", 2.0, 292.5, 3.30, 1.28),
            row("fast_cold", 2.5, 292.5, 3.46, 1.31), row("fast_hot", 2.5, 287.5, 3.52, 1.29)][::order]
    points = overdrive.bracket_points(rows, 2.0, DRIVES, CORNERS)
    assert {key: value[1:4] for key, value in points.items()} == {
        (2.0, "fast_cold"): ["fast_cold", "2", "292.5"],
        (2.0, "fast_hot"): ["fast_hot", "2", "287.5"],
        (2.5, "fast_hot"): ["fast_hot", "2.5", "287.5"]}
    points = overdrive.bracket_points(rows, None, DRIVES, CORNERS)
    assert list(points) == []


def test_op1db_drive_of_each_corner():
    rows = [row("fast_cold", 2.5, 292.5, 3.0, 1.3), row("fast_hot", 1.0, 0, 3.0, 1.3, status="no run.log")]
    assert overdrive.corner_op1db_pins(rows, CORNERS) == {"fast_cold": pytest.approx(-2.0)}


def test_reused_sweep_runs_nothing(monkeypatch, tmp_path):
    def refuse(*arguments, **options):
        raise AssertionError("signoff sim was called")
    monkeypatch.setattr(overdrive.subprocess, "run", refuse)
    folder = tmp_path / "spec" / overdrive.BENCH / "fast_cold_drive_db_0.5_periods_840.0_phase_0.0"
    folder.mkdir(parents=True)
    command, netlist, folders = overdrive.simulate(tmp_path, ["fast_cold"], {"drive_db": [0.5]}, 7, reuse=True)
    assert command.startswith("runs reused from an earlier call of signoff sim")
    assert folders == [folder]


@pytest.mark.parametrize("order", [1, -1])
def test_failed_points_are_rerun_one_call_each_and_replaced(order):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 3.8e-09"
    rows = [row("fast_cold", 0.5, 0, 2.6, 1.28), row("fast_cold", 0.5, 282.5, 3.0, 1.2, status=stopped),
            row("fast_hot", 2.0, 292.5, 3.4, 1.3, status=stopped)][::order]
    calls = overdrive.rerun_calls(rows, Path("build/overdrive/rerun"), 840)
    assert sorted((folder.name, corners, settings["drive_db"], settings["phase"], cores)
                  for folder, corners, settings, cores in calls) == [
        ("fast_cold_drive_db_0.5_phase_282.5", ["fast_cold"], [0.5], [282.5], 1),
        ("fast_hot_drive_db_2_phase_292.5", ["fast_hot"], [2.0], [292.5], 1)]
    reruns = [row("fast_cold", 0.5, 282.5, 3.1, 1.21, stage="sweep, rerun"),
              row("fast_hot", 2.0, 292.5, 3.45, 1.31, stage="sweep, rerun")]
    kept, superseded = overdrive.replace_failed(rows, reruns)
    assert all(overdrive.good(entry) for entry in kept) and len(kept) == 3
    assert sorted(entry[1:4] for entry in superseded) == [["fast_cold", "0.5", "282.5"], ["fast_hot", "2", "292.5"]]
    assert {entry[0] for entry in superseded} == {"sweep, failed and rerun"}
    kept, superseded = overdrive.replace_failed(rows, reruns[:1])
    assert len(kept) == 3 and not overdrive.good([entry for entry in kept if entry[1] == "fast_hot"][0])
    assert len(superseded) == 1


def test_skipped_reruns_rate_no_drive(monkeypatch, tmp_path):
    rows = [row(corner, drive, phase, 3.3 if drive < 2 else 3.6, 1.3)
            for corner in CORNERS for drive in DRIVES for phase in (0, 282.5)]
    monkeypatch.setattr(overdrive, "run_stage", lambda stage, calls, *rest, **options: (["command"], rows)
                        if stage == "sweep" else pytest.fail("finer-step runs were started"))
    output = tmp_path / "overdrive.csv"
    monkeypatch.setattr(sys, "argv", ["overdrive", "--phases", "0,282.5", "--steps", "800", "--reuse-sweep",
                                      "--skip-converge", "--output", str(output)])
    assert overdrive.main() == 1
    text = output.read_text()
    assert "+1.5 dB passes at the bench's step, but the finer-step reruns were skipped" in text
    assert "rating at 3.6:1: none" in text


def test_widened_phases_join_the_sweep_and_can_move_the_worst_point(monkeypatch, tmp_path):
    swept = [row(corner, drive, phase, 3.3 if drive < 2 else 3.6, 1.3)
             for corner in CORNERS for drive in DRIVES for phase in (0, 282.5)]
    # the added phase reads higher at +1.5 dB at fast_hot, above the limit, so the rating falls to +1 dB
    added = [row(corner, drive, 277.5, 3.55 if (corner, drive) == ("fast_hot", 1.5) else 3.2, 1.3,
                 stage="sweep, widened") for corner in CORNERS for drive in DRIVES]
    calls = []

    def stage(name, stage_calls, *rest, **options):
        calls.append((name, stage_calls))
        return ["command"], {"sweep": swept, "sweep, widened": added}[name]
    monkeypatch.setattr(overdrive, "run_stage", stage)
    output = tmp_path / "overdrive.csv"
    monkeypatch.setattr(sys, "argv", ["overdrive", "--phases", "0,282.5", "--steps", "800", "--reuse-sweep",
                                      "--widen", "277.5,282.5", "--skip-converge", "--output", str(output)])
    assert overdrive.main() == 1
    (_, widen_calls), = [call for call in calls if call[0] == "sweep, widened"]
    assert [settings["phase"] for _, _, settings, _ in widen_calls] == [[277.5]]
    text = output.read_text()
    assert "phases 0, 277.5, 282.5" in text and "widened by 277.5 (--widen)" in text
    assert "+1 dB passes at the bench's step" in text
    assert text.count("sweep, widened") == len(added)


def test_widened_run_missing_stops_its_drive(monkeypatch, tmp_path):
    swept = [row(corner, drive, phase, 3.3, 1.3) for corner in CORNERS for drive in DRIVES for phase in (0, 282.5)]
    added = [row(corner, drive, 277.5, 3.2, 1.3, stage="sweep, widened")
             for corner in CORNERS for drive in DRIVES if (corner, drive) != ("fast_cold", 0.5)]
    monkeypatch.setattr(overdrive, "run_stage", lambda name, *rest, **options:
                        (["command"], {"sweep": swept, "sweep, widened": added}[name]))
    output = tmp_path / "overdrive.csv"
    monkeypatch.setattr(sys, "argv", ["overdrive", "--phases", "0,282.5", "--steps", "800", "--reuse-sweep",
                                      "--widen", "277.5", "--skip-converge", "--output", str(output)])
    assert overdrive.main() == 1
    assert "no drive of the sweep passes" in output.read_text()


def test_rows_read_in_parallel_match_the_serial_read(monkeypatch, tmp_path):
    garbled = tmp_path / "fast_cold_periods_840_phase_280"
    folders = [COLD, SHORT, GARBLED, garbled, HOT]
    assert overdrive.rows_of("sweep", folders, workers=3) == overdrive.rows_of("sweep", folders)


def test_each_widened_phase_runs_in_a_folder_of_its_own(monkeypatch, tmp_path):
    (tmp_path / "widen-277.5").mkdir()
    swept = [row(corner, drive, phase, 3.3, 1.3) for corner in CORNERS for drive in DRIVES for phase in (0, 282.5)]
    calls = []

    def stage(name, stage_calls, settle, reuse=False, workers=None):
        calls.append((name, [(folder.name, settings["phase"], cores) for folder, _, settings, cores in stage_calls],
                      reuse))
        return ["command"], [] if name == "sweep, widened" else swept
    monkeypatch.setattr(overdrive, "run_stage", stage)
    monkeypatch.setattr(sys, "argv", ["overdrive", "--phases", "0,282.5", "--steps", "800", "--reuse-sweep",
                                      "--out", str(tmp_path), "--widen", "277.5,272.5", "--reuse-widen", "--cores", "8",
                                      "--skip-converge", "--output", str(tmp_path / "overdrive.csv")])
    overdrive.main()
    assert [call for call in calls if call[0] == "sweep, widened"] == [
        ("sweep, widened", [("widen-277.5", [277.5], 1)], True),
        ("sweep, widened", [("widen-272.5", [272.5], 8)], False)]


def test_stage_reads_every_call_in_one_pool_and_marks_missing_runs(monkeypatch):
    folders = {"a": [COLD, SHORT], "b": [HOT]}
    monkeypatch.setattr(overdrive, "simulate", lambda out, corners, settings, cores, reuse=False:
                        (f"command {out}", "netlist", folders[out]))
    reads = []
    monkeypatch.setattr(overdrive, "rows_of", lambda stage, found, settle, workers:
                        reads.append(list(found)) or [[stage, folder.name] for folder in found])
    monkeypatch.setattr(overdrive, "order", lambda row: row[1])
    calls = [("a", ["fast_cold"], {"drive_db": [0.0, 1.0]}, 1), ("b", ["fast_cold", "fast_hot"], {"drive_db": [3.0]}, 1)]
    header, rows = overdrive.run_stage("sweep", calls, 140)
    assert reads == [[COLD, SHORT, HOT]]
    assert header == ["command a", "netlist", "command b", "netlist"]
    assert [row[1] for row in rows] == sorted([COLD.name, SHORT.name, HOT.name, ""])
    assert [row for row in rows if row[1] == ""][0][-1] == "1 of 2 runs found"
