import shutil
from pathlib import Path

import pytest

from measure import vswr

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "vswr"


def copy_case(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "run"))


def add_to_drive(folder, line):
    with (folder / "drive.txt").open("a") as handle:
        handle.write(line + "\n")


def test_known_case():
    figures = vswr.measure(CASE)
    expected = {
        "vcb_peak_v": 3.10, "vce_lower_peak_v": 1.40, "cb_shift_mv": 60.0,
        "ib_upper_ua": -120.0, "clamp_peak_ua": 0.9,
        "vcb_peak_load0_v": 3.10, "vce_lower_peak_load0_v": 1.20, "cb_shift_load0_mv": 50.0,
        "ib_upper_load0_ua": 40.0, "clamp_peak_load0_ua": 0.3,
        "vcb_peak_load45_v": 2.70, "vce_lower_peak_load45_v": 1.15, "cb_shift_load45_mv": 20.0,
        "ib_upper_load45_ua": 25.0, "clamp_peak_load45_ua": 0.4,
        "vcb_peak_load90_v": 2.60, "vce_lower_peak_load90_v": 1.25, "cb_shift_load90_mv": 30.0,
        "ib_upper_load90_ua": -120.0, "clamp_peak_load90_ua": 0.2,
        "vcb_peak_load135_v": 2.40, "vce_lower_peak_load135_v": 1.05, "cb_shift_load135_mv": 30.0,
        "ib_upper_load135_ua": -60.0, "clamp_peak_load135_ua": 0.1,
        "vcb_peak_load180_v": 2.80, "vce_lower_peak_load180_v": 1.10, "cb_shift_load180_mv": 60.0,
        "ib_upper_load180_ua": 90.0, "clamp_peak_load180_ua": 0.9,
        "vcb_peak_load225_v": 2.50, "vce_lower_peak_load225_v": 1.30, "cb_shift_load225_mv": 40.0,
        "ib_upper_load225_ua": 70.0, "clamp_peak_load225_ua": 0.5,
        "vcb_peak_load270_v": 2.90, "vce_lower_peak_load270_v": 1.40, "cb_shift_load270_mv": 10.0,
        "ib_upper_load270_ua": -10.0, "clamp_peak_load270_ua": 0.6,
        "vcb_peak_load315_v": 3.00, "vce_lower_peak_load315_v": 1.35, "cb_shift_load315_mv": 50.0,
        "ib_upper_load315_ua": -100.0, "clamp_peak_load315_ua": 0.7,
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


SMALL = {"vcb_peak_v": 1.0, "vce_lower_peak_v": 0.5, "cb_shift_mv": 1.0,
         "ib_upper_ua": 2.0, "clamp_peak_ua": 0.01}


def phases(first, last):
    return {0: first, 90: SMALL, 180: SMALL, 270: last}


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_over_phases_in_either_order(order):
    worst = {"vcb_peak_v": 3.2, "vce_lower_peak_v": 1.45, "cb_shift_mv": 70.0,
             "ib_upper_ua": -150.0, "clamp_peak_ua": 0.8}
    milder = {"vcb_peak_v": 3.0, "vce_lower_peak_v": 1.30, "cb_shift_mv": 40.0,
              "ib_upper_ua": 120.0, "clamp_peak_ua": 0.5}
    per_phase = phases(worst, milder) if order == "worst_first" else phases(milder, worst)
    assert vswr.worst_figures(per_phase) == worst


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_over_eight_phases_in_either_order(order):
    worst = {"vcb_peak_v": 3.4, "vce_lower_peak_v": 1.45, "cb_shift_mv": 70.0,
             "ib_upper_ua": -150.0, "clamp_peak_ua": 0.8}
    milder = {"vcb_peak_v": 3.3, "vce_lower_peak_v": 1.30, "cb_shift_mv": 40.0,
              "ib_upper_ua": 120.0, "clamp_peak_ua": 0.5}
    per_phase = {phase: SMALL for phase in vswr.PHASES}
    first, last = (worst, milder) if order == "worst_first" else (milder, worst)
    per_phase[45] = first
    per_phase[315] = last
    assert vswr.worst_figures(per_phase) == worst


def test_phases_step_by_45_degrees():
    assert vswr.PHASES == [0, 45, 90, 135, 180, 225, 270, 315]


def set_sample(path, column, index, value):
    """Overwrite one sample of a generated waveform, index counted from the first sample."""
    lines = path.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    position = lines[header].split().index(column)
    fields = lines[header + 1 + index].split()
    fields[position] = f"{value:.8e}"
    lines[header + 1 + index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("phase", [45, 315])
def test_worst_taken_from_an_intermediate_phase(tmp_path, phase):
    folder = copy_case(tmp_path)
    set_sample(folder / f"load{phase}.dat", "vcb_upper2", 70, 3.45)
    set_sample(folder / f"load{phase}.dat", "vce_lower3", 90, 1.48)
    figures = vswr.measure(folder)
    assert figures["vcb_peak_v"] == pytest.approx(3.45, abs=1e-6)
    assert figures[f"vcb_peak_load{phase}_v"] == pytest.approx(3.45, abs=1e-6)
    assert figures["vce_lower_peak_v"] == pytest.approx(1.48, abs=1e-6)
    assert figures["vcb_peak_load0_v"] == pytest.approx(3.10, abs=0.01)


def test_largest_upper_base_current_keeps_its_sign():
    per_phase = phases({**SMALL, "ib_upper_ua": 150.0}, {**SMALL, "ib_upper_ua": -120.0})
    assert vswr.worst_figures(per_phase)["ib_upper_ua"] == 150.0


def test_missing_phase_fails_as_command(tmp_path, run_module):
    folder = copy_case(tmp_path)
    (folder / "load180.dat").unlink()
    result = run_module("measure.vswr", str(folder))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and "load180.dat missing" in result.stderr


def test_missing_intermediate_phase_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "load315.dat").unlink()
    assert vswr.main([str(folder)]) != 0
    assert "load315.dat missing" in capsys.readouterr().err


def test_single_phase_run(tmp_path):
    folder = copy_case(tmp_path)
    add_to_drive(folder, "phase 315")
    for phase in vswr.PHASES:
        if phase != 315:
            (folder / f"load{phase}.dat").unlink()
    figures = vswr.measure(folder)
    expected = {"vcb_peak_v": 3.00, "vce_lower_peak_v": 1.35, "cb_shift_mv": 50.0,
                "ib_upper_ua": -100.0, "clamp_peak_ua": 0.7,
                "vcb_peak_load315_v": 3.00, "vce_lower_peak_load315_v": 1.35, "cb_shift_load315_mv": 50.0,
                "ib_upper_load315_ua": -100.0, "clamp_peak_load315_ua": 0.7}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_sweep_marked_in_drive_reads_every_phase(tmp_path):
    folder = copy_case(tmp_path)
    add_to_drive(folder, "phase -1")
    assert vswr.measure(folder) == vswr.measure(CASE)


@pytest.mark.parametrize("text, message", [("phase 30", "phase 30 is not one of"),
                                           ("phase 45", "load45.dat missing")])
def test_bad_single_phase_fails(tmp_path, capsys, text, message):
    folder = copy_case(tmp_path)
    add_to_drive(folder, text)
    (folder / "load45.dat").unlink()
    assert vswr.main([str(folder)]) != 0
    assert message in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "load90.dat"
    path.write_text(path.read_text().replace("vce_lower3", "vce_lower5"))
    assert vswr.main([str(folder)]) != 0
    assert "column vce_lower3 missing" in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "load270.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    assert vswr.main([str(folder)]) != 0
    assert "shorter than the 10-period window" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vswr.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def fine_case(tmp_path):
    """The known case swept in 22.5-degree steps, each new load a copy of the one 22.5 degrees before."""
    folder = copy_case(tmp_path)
    add_to_drive(folder, "phase_step 22.5")
    for phase in vswr.PHASES:
        shutil.copy(folder / f"load{phase}.dat", folder / f"load{phase + 22.5:g}.dat")
    return folder


def test_fine_sweep_finds_the_worst_between_coarse_phases(tmp_path):
    folder = fine_case(tmp_path)
    set_sample(folder / "load292.5.dat", "vcb_upper3", 80, 3.47)
    figures = vswr.measure(folder)
    assert figures["vcb_peak_v"] == pytest.approx(3.47, abs=1e-6)
    assert figures["vcb_peak_load292p5_v"] == pytest.approx(3.47, abs=1e-6)
    assert figures["vcb_peak_load270_v"] == pytest.approx(2.90, abs=0.01)
    assert len([name for name in figures if name.startswith("vcb_peak_load")]) == 16


def test_fine_sweep_missing_a_load_fails(tmp_path, capsys):
    folder = fine_case(tmp_path)
    (folder / "load337.5.dat").unlink()
    assert vswr.main([str(folder)]) != 0
    assert "load337.5.dat missing" in capsys.readouterr().err


def test_fine_single_phase_run(tmp_path):
    folder = fine_case(tmp_path)
    add_to_drive(folder, "phase 292.5")
    figures = vswr.measure(folder)
    assert figures["vcb_peak_v"] == pytest.approx(2.90, abs=0.01)
    assert list(figures)[5:] == [f"{name}_load292p5_{unit}" for name, unit in
                                 (("vcb_peak", "v"), ("vce_lower_peak", "v"), ("cb_shift", "mv"),
                                  ("ib_upper", "ua"), ("clamp_peak", "ua"))]


@pytest.mark.parametrize("step", ["50", "0", "-22.5", "720"])
def test_phase_step_that_does_not_divide_the_circle_fails(tmp_path, capsys, step):
    folder = copy_case(tmp_path)
    add_to_drive(folder, f"phase_step {step}")
    assert vswr.main([str(folder)]) != 0
    assert "phase_step" in capsys.readouterr().err
