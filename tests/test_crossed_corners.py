import math
import tomllib
from pathlib import Path

import pytest

from tools import crossed_corners

ROOT = Path(__file__).resolve().parents[1]

FAILURE = ("the post of bench power exited with 1: measure.power: drive.txt missing; "
           "see build/crossed/power/spec/power/slow_hot_fast_rc/post.log")
OUTPUT = f"""\
power fast_hot: pout_dbm=11.336, pae_pct=28.285, clamp_peak_ua=3.4329e-06
power slow_hot_fast_rc: {FAILURE}
sparam fast_cold_slow_rc: k_min=1.6415
row op1db, met on the schematic: 11.336 dBm (at least 7) at fast_hot; 1 values from 11.336 to 11.336
Not a sign-off. Schematic of input_match, bias_gen, cascode_bias, out_transformer; runs in build/crossed/power/spec
"""

GAIN = {"name": "gain", "figure": "sparam.gain_min_db", "min": 7}
SPREAD = {"name": "gain_spread", "figure": "sparam.gain_max_db", "max": 17}
LOW = {"name": "low", "figure": "sparam.gain_max_db", "min": 9}
MISMATCH = {"name": "gain_mismatch", "figure": "sparam.gain_min_db", "min": 20, "samples": 8}


# signoff sim output

def test_figures_and_failure_of_each_run():
    runs = crossed_corners.read_runs("power", OUTPUT)
    assert runs == {
        "fast_hot": ({"pout_dbm": 11.336, "pae_pct": 28.285, "clamp_peak_ua": 3.4329e-06}, ""),
        "slow_hot_fast_rc": ({}, FAILURE),
    }


@pytest.mark.parametrize("text", [
    "pout_dbm=abc, pae_pct=28.3",
    "pout_dbm=11.3, pae_pct",
    "pout_dbm 11.3",
])
def test_garbled_figures_are_a_failure(text):
    assert crossed_corners.read_runs("power", f"power tt: {text}\n") == {"tt": ({}, text)}


def test_no_output_gives_no_runs():
    assert crossed_corners.read_runs("power", "") == {}
    assert crossed_corners.read_runs("power", "power tt:\n") == {}


# rows and verdicts

def test_known_verdicts():
    rows = [GAIN, SPREAD]
    assert crossed_corners.judge("sparam", "gain_min_db", 8.3, rows) == ("gain", "met")
    assert crossed_corners.judge("sparam", "gain_min_db", 7.0, rows) == ("gain", "met")
    assert crossed_corners.judge("sparam", "gain_min_db", 6.9, rows) == ("gain", "missed")
    assert crossed_corners.judge("sparam", "gain_max_db", 16.6, rows) == ("gain_spread", "met")
    assert crossed_corners.judge("sparam", "gain_max_db", 17.1, rows) == ("gain_spread", "missed")
    assert crossed_corners.judge("sparam", "k_min", 0.5, rows) == ("", "")
    assert crossed_corners.judge("power", "gain_min_db", 1.0, rows) == ("", "")


@pytest.mark.parametrize("rows, names", [([SPREAD, LOW], "gain_spread low"), ([LOW, SPREAD], "low gain_spread")])
def test_every_row_of_a_figure_must_hold(rows, names):
    assert crossed_corners.judge("sparam", "gain_max_db", 8.0, rows) == (names, "missed")
    assert crossed_corners.judge("sparam", "gain_max_db", 18.0, rows) == (names, "missed")
    assert crossed_corners.judge("sparam", "gain_max_db", 12.0, rows) == (names, "met")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_not_finite_misses(value):
    assert crossed_corners.judge("sparam", "gain_min_db", value, [GAIN])[1] == "missed"


def test_mismatch_rows_are_left_out():
    assert crossed_corners.judge("sparam", "gain_min_db", 8.0, [MISMATCH, GAIN]) == ("gain", "met")


# CSV rows

def test_failed_and_absent_runs_are_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed_corners, "OUTPUT", tmp_path)
    folder = tmp_path / "power" / "spec" / "power" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("pout_dbm = 11.336\n")
    runs = crossed_corners.read_runs("power", OUTPUT)
    rows = crossed_corners.rows_of("power", runs, [{"name": "op1db", "figure": "power.pout_dbm", "min": 7}],
                                   "no result from signoff sim (exit 2)")
    assert rows == [
        ["power", "fast_hot", "pout_dbm", "11.336", "ok", "op1db", "met"],
        ["power", "fast_hot", "pae_pct", "28.285", "ok", "", ""],
        ["power", "fast_hot", "clamp_peak_ua", "3.4329e-06", "ok", "", ""],
        ["power", "slow_hot_fast_rc", "", "", FAILURE, "", ""],
        ["power", "fast_cold_slow_rc", "", "", "no result from signoff sim (exit 2)", "", ""],
        ["power", "fast_hot_slow_rc", "", "", "no result from signoff sim (exit 2)", "", ""],
        ["power", "slow_cold_fast_rc", "", "", "no result from signoff sim (exit 2)", "", ""],
    ]


def test_missing_log_marks_the_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed_corners, "OUTPUT", tmp_path)
    runs = {"fast_hot": ({"k_min": 3.1}, "")}
    rows = crossed_corners.rows_of("sparam", runs, [], "absent")
    assert rows[0] == ["sparam", "fast_hot", "k_min", "3.1", "no run.log", "", ""]


# configuration files

def test_rows_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.gain_min_db"\nmin = 7\n')
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n\n'
                                       '[[spec]]\nname = "ring_down"\nfigure = "kick.ring_decay_db"\nmin = 20\n')
    assert [row["name"] for row in crossed_corners.load_rows("top.toml")] == ["gain", "ring_down"]


def test_missing_or_garbled_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "top.toml").write_text('include = ["absent.toml"]\n')
    with pytest.raises(FileNotFoundError):
        crossed_corners.load_rows("top.toml")
    (tmp_path / "top.toml").write_text('[[spec]\nname = "gain"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        crossed_corners.load_rows("top.toml")


def test_configuration_holds_the_tool_corners_and_the_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    own = tomllib.loads(Path(crossed_corners.CONFIG).read_text())
    assert [corner["name"] for corner in own["corner"]] == crossed_corners.CORNERS
    names = {row["name"] for row in crossed_corners.load_rows(crossed_corners.CONFIG)}
    assert {"op1db", "pae", "gain", "stability", "startup", "ring_down", "gain_spread"} <= names
