import csv
import subprocess
import tomllib
from pathlib import Path

import pytest

from tools import reference_current

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reference_current"
FAILURE = ("the post of bench power exited with 1: measure.power: drive.txt missing; "
           "see build/reference-current/power/spec/power/tt_iref_ua_200.0/post.log")
ABSENT = "no result from signoff sim (exit 1)"
SAME = "the same figures at every iref_ua, so the run may not read it"


# The cases hold two of the record's corners
CASE_CORNERS = ["tt", "fast_cold"]


@pytest.fixture(autouse=True)
def case_corners(monkeypatch):
    monkeypatch.setattr(reference_current, "CORNERS", CASE_CORNERS)


def case(name):
    return (CASES / f"{name}.txt").read_text()


def logs(folder, bench, points, names=("run.log",), text="ok\n"):
    for corner, current in points:
        run = reference_current.run_folder(folder, bench, corner, current)
        run.mkdir(parents=True)
        for name in names:
            (run / name).write_text(text)


def rows_of(bench, output, folder, corners=CASE_CORNERS):
    runs, unreadable = reference_current.read_runs(bench, output)
    currents = reference_current.BENCHES[bench][0]
    return reference_current.rows_of(bench, runs, unreadable, corners, currents, ABSENT, folder)


# signoff sim output

def test_known_values():
    runs, unreadable = reference_current.read_runs("quiescent", case("quiescent"))
    assert unreadable == []
    assert sorted(runs) == sorted((corner, current) for corner in ("tt", "fast_cold")
                                  for current in (0.0, 150.0, 200.0, 250.0))
    assert all(failure == "" for _, failure in runs.values())
    tt = {current: runs["tt", current][0] for current in (0.0, 150.0, 200.0, 250.0)}
    assert [tt[current]["icq_ma"] for current in (150.0, 200.0, 250.0)] == [3.4393, 4.6263, 5.8306]
    assert tt[0.0]["icq_ma"] == 0.00014409
    assert tt[0.0]["pdc_mw"] == 2.715
    assert tt[0.0]["iiref"] == 0.0
    assert runs["fast_cold", 0.0][0]["icc"] == -2.3578e-07


def test_values_in_either_order():
    forward = reference_current.read_figures("pdc_mw=21.994, icq_ma=5.8306, icc=-0.0058306")
    backward = reference_current.read_figures("icc=-0.0058306, icq_ma=5.8306, pdc_mw=21.994")
    assert forward == backward == {"pdc_mw": 21.994, "icq_ma": 5.8306, "icc": -0.0058306}
    runs, _ = reference_current.read_runs("quiescent", case("quiescent"))
    assert runs["tt", 250.0][0]["ibias_ma"] == 3.3335
    assert len(runs["tt", 250.0][0]) == len(runs["tt", 200.0][0]) == 13


def test_failed_garbled_and_missing_runs():
    runs, unreadable = reference_current.read_runs("power", case("power"))
    assert runs == {
        ("tt", 150.0): ({"pout_dbm": 11.336, "pae_pct": 28.285, "clamp_peak_ua": 3.4329e-06}, ""),
        ("tt", 200.0): ({}, FAILURE),
        ("tt", 250.0): ({}, "unreadable figures: pout_dbm=11.5, pae_pct="),
        ("fast_cold", 150.0): ({"pae_pct": None, "pout_dbm": 10.85}, ""),
        ("fast_cold", 250.0): ({"clamp_peak_ua": 2.1e-06, "pae_pct": 29.01, "pout_dbm": 11.62}, ""),
    }
    assert unreadable == ["power fast_cold iref_ua=: pout_dbm=11.2, pae_pct=27.9"]


@pytest.mark.parametrize("text", [
    "pout_dbm=abc, pae_pct=28.3",
    "pout_dbm=11.3, pae_pct",
    "pout_dbm 11.3",
    "pout_dbm=nan",
    "pout_dbm=inf",
    "pout_dbm=11.3,pae_pct=28.3",
])
def test_garbled_figures(text):
    assert reference_current.read_figures(text) is None


@pytest.mark.parametrize("line", [
    "power tt: pout_dbm=11.3",
    "power tt iref_ua=150.0 pout_dbm=11.3",
    "power tt iref_ua=150.0:",
    "power tt vdd=2.4 iref_ua=150.0: pout_dbm=11.3",
    "power tt iref_ua=150.0 mismatch: pout_dbm=11.3",
])
def test_lines_that_do_not_parse(line):
    assert reference_current.read_runs("power", line + "\n") == ({}, [line])


def test_other_lines_are_left_alone():
    output = ("row op1db, met on the schematic: 11.3 dBm (at least 7) at tt iref_ua=150.0\n"
              "powerful tt iref_ua=150.0: pout_dbm=1\n"
              "sparam tt iref_ua=150.0: gain_min_db=12.1\n"
              "Not a sign-off. Schematic of input_match; runs in build/reference-current/power/spec\n")
    assert reference_current.read_runs("power", output) == ({}, [])
    assert reference_current.read_runs("power", "") == ({}, [])


def test_run_printed_twice():
    output = "power tt iref_ua=150.0: pout_dbm=11.3\npower tt iref_ua=150.0: pout_dbm=11.4\n"
    assert reference_current.read_runs("power", output)[0] == {("tt", 150.0): ({}, "printed more than once")}


def test_failure_without_figures():
    output = "power tt iref_ua=150.0: no line 'name = number' was printed\n"
    assert reference_current.read_runs("power", output)[0] == {
        ("tt", 150.0): ({}, "no line 'name = number' was printed")}


# rows

def test_rows_of_every_run(tmp_path):
    logs(tmp_path, "quiescent", [(corner, current) for corner in ("tt", "fast_cold") for current in (0, 150, 200, 250)])
    rows = rows_of("quiescent", case("quiescent"), tmp_path)
    assert len(rows) == 2 * 4 * 5
    assert rows[:5] == [
        ["tt", "0", "quiescent", "icq_ma", "0.00014409", "mA", "ok"],
        ["tt", "0", "quiescent", "pdc_mw", "2.715", "mW", "ok"],
        ["tt", "0", "quiescent", "ibias_ma", "1.1311", "mA", "ok"],
        ["tt", "0", "quiescent", "icc", "-1.4409e-07", "A", "ok"],
        ["tt", "0", "quiescent", "iccb", "-0.0011311", "A", "ok"],
    ]
    assert [row[:2] for row in rows[::5]] == [[corner, current] for corner in ("tt", "fast_cold")
                                              for current in ("0", "150", "200", "250")]
    assert rows[-5][3:5] == ["icq_ma", "5.8666"]


def test_failed_garbled_and_missing_rows_are_kept(tmp_path):
    logs(tmp_path, "power", [("tt", 150), ("fast_cold", 150), ("fast_cold", 250)])
    rows = rows_of("power", case("power"), tmp_path)
    assert rows == [
        ["tt", "150", "power", "pout_dbm", "11.336", "dBm", "ok"],
        ["tt", "150", "power", "pae_pct", "28.285", "%", "ok"],
        ["tt", "200", "power", "", "", "", FAILURE],
        ["tt", "250", "power", "", "", "", "unreadable figures: pout_dbm=11.5, pae_pct="],
        ["fast_cold", "150", "power", "pout_dbm", "10.85", "dBm", "ok"],
        ["fast_cold", "150", "power", "pae_pct", "", "%", "printed as none"],
        ["fast_cold", "200", "power", "", "", "", ABSENT],
        ["fast_cold", "250", "power", "pout_dbm", "11.62", "dBm", "ok"],
        ["fast_cold", "250", "power", "pae_pct", "29.01", "%", "ok"],
        ["", "", "power", "", "", "", "unreadable line: power fast_cold iref_ua=: pout_dbm=11.2, pae_pct=27.9"],
    ]


def test_figure_not_printed(tmp_path):
    logs(tmp_path, "power", [("tt", 150)])
    rows = rows_of("power", "power tt iref_ua=150.0: pout_dbm=11.3\n", tmp_path, ["tt"])
    assert rows[:2] == [["tt", "150", "power", "pout_dbm", "11.3", "dBm", "ok"],
                        ["tt", "150", "power", "pae_pct", "", "%", "not printed"]]


def test_ngspice_log_marks_the_figures(tmp_path):
    logs(tmp_path, "model", [("tt", 150)], ("sparam.log",))
    logs(tmp_path, "model", [("tt", 200)], ("sparam.log", "drive.log"), "Transient op finished successfully\n")
    output = "model tt iref_ua=150.0: gain_db=13.4, evm_db=-34.3\nmodel tt iref_ua=200.0: gain_db=13.5, evm_db=-34.1\n"
    rows = rows_of("model", output, tmp_path, ["tt"])
    assert [row[6] for row in rows] == ["no drive.log", "no drive.log",
                                        "Transient op finished successfully", "Transient op finished successfully",
                                        ABSENT]


def test_same_figures_at_every_current_and_a_run_not_asked_for(tmp_path):
    logs(tmp_path, "model", [("tt", 150), ("tt", 200), ("tt", 250)], ("sparam.log", "drive.log"))
    rows = rows_of("model", case("model"), tmp_path)
    assert rows[:6] == [
        ["tt", current, "model", name, value, "dB", SAME]
        for current in ("150", "200", "250") for name, value in (("gain_db", "13.42"), ("evm_db", "-34.339"))
    ]
    assert [row[6] for row in rows[6:]] == [ABSENT, ABSENT, ABSENT, "not asked for"]
    assert rows[-1][:3] == ["fast_cold", "175", "model"]


def test_run_folder_follows_signoff():
    assert (reference_current.run_folder(Path("build/x"), "quiescent", "fast_cold", 0)
            == Path("build/x/quiescent/spec/quiescent/fast_cold_iref_ua_0.0"))


# command and record

def test_command_sweeps_the_reference(monkeypatch):
    seen = {}

    def run(command, **options):
        seen.update(command=command, environment=options["env"])
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(reference_current.subprocess, "run", run)
    command, _ = reference_current.simulate("quiescent", ["tt", "fast_cold"], [0, 150, 200, 250], 6, Path("build/r"))
    assert command == ("signoff sim signoff/anglefeed.toml quiescent --corner tt,fast_cold --samples 0 "
                       "--at iref_ua=0,150,200,250 -j 6 --out build/r/quiescent")
    assert seen["environment"]["OMP_NUM_THREADS"] == "1"


def test_record_is_written(tmp_path, monkeypatch, capsys):
    def simulate(bench, corners, currents, cores, folder):
        text = case(bench) if bench in ("quiescent", "power", "model") else ""
        return f"signoff sim {bench}", subprocess.CompletedProcess([], 1, text, "SIGNOFF ERROR\n")

    logs(tmp_path / "runs", "quiescent", [(corner, current) for corner in ("tt", "fast_cold")
                                          for current in (0, 150, 200, 250)])
    logs(tmp_path / "runs", "power", [("tt", 150), ("fast_cold", 150), ("fast_cold", 250)])
    monkeypatch.setattr(reference_current, "simulate", simulate)
    output = tmp_path / "reference-current.csv"
    monkeypatch.setattr("sys.argv", ["reference_current", "--output", str(output), "--runs", str(tmp_path / "runs")])
    assert reference_current.main() == 1

    lines = output.read_text().splitlines()
    assert lines[0] == "# generated by tools/reference_current.py (make reference), outside CI"
    assert lines[1:3] == ["# signoff sim quiescent",
                          "# Not a sign-off. Schematic of input_match, current_multiplier, bias_gen, cascode_bias, "
                          "out_transformer; runs in build/reference-current/quiescent/spec"]
    assert "# signoff sim sparam" in lines
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    assert rows[0] == reference_current.COLUMNS
    assert rows[1] == ["tt", "0", "quiescent", "icq_ma", "0.00014409", "mA", "ok"]
    assert ["tt", "150", "sparam", "", "", "", "no result from signoff sim (exit 1): SIGNOFF ERROR"] in rows
    assert all(row[4] != "0" for row in rows[1:])

    table = capsys.readouterr().out.splitlines()
    assert table[0].split() == ["corner", "iref_ua", *reference_current.TABLE]
    assert table[1].split()[:5] == ["tt", "0", "0.00014409", "2.715", "1.1311"]
    assert table[2].split() == ["tt", "150", "3.4393", "14.199", "2.4768", "failed", "failed", "11.336", "28.285",
                                "failed"]


def test_clean_record_exits_zero(tmp_path, monkeypatch):
    def simulate(bench, corners, currents, cores, folder):
        return "signoff sim quiescent", subprocess.CompletedProcess([], 0, case("quiescent"), "")

    logs(tmp_path / "runs", "quiescent", [(corner, current) for corner in ("tt", "fast_cold")
                                          for current in (0, 150, 200, 250)])
    monkeypatch.setattr(reference_current, "simulate", simulate)
    monkeypatch.setattr("sys.argv", ["reference_current", "--benches", "quiescent",
                                     "--output", str(tmp_path / "r.csv"), "--runs", str(tmp_path / "runs")])
    assert reference_current.main() == 0


def test_benches_are_in_the_configuration():
    config = tomllib.loads((ROOT / reference_current.CONFIG).read_text())
    assert set(reference_current.BENCHES) <= {bench["name"] for bench in config["bench"]}
    assert set(reference_current.TABLE) <= set(reference_current.UNITS)
    assert {name for _, names in reference_current.BENCHES.values() for name in names} == set(reference_current.UNITS)
