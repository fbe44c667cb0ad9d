import math

import numpy as np
import pytest

from measure.waveform import MeasureError
from tools import saturation_step

F0 = saturation_step.F0


def waveform(periods=30, steps=400, mean=20e-6):
    """A base current of mean plus a half-wave pulse of 8 mA, 10 periods of it in the window."""
    time = np.arange(periods * steps + 1) / (steps * F0)
    pulse = 8e-3 * np.maximum(np.cos(2 * math.pi * F0 * time), 0)
    ib = mean + pulse - 8e-3 / math.pi
    return {"time": time, "ib": ib, "vbc": 0.9 * np.cos(2 * math.pi * F0 * time), "vce": np.ones_like(time),
            "heat": np.full_like(time, 3.5)}


def test_figures_of_a_known_waveform():
    figures = saturation_step.unit_figures(waveform(), 30)
    assert figures["ib_mean_ua"] == pytest.approx(20.0, abs=0.1)
    assert figures["ib_drift_ua"] == pytest.approx(0.0, abs=0.05)
    assert figures["ib_peak_ma"] == pytest.approx(8 * (1 - 1 / math.pi) + 0.02, rel=1e-6)
    # Above half its peak where cos exceeds (A - c)/2A, with the offset c = 20 uA - A/pi
    offset = 20e-6 - 8e-3 / math.pi
    angle = math.acos((8e-3 - offset) / 16e-3)
    assert figures["ib_pulse_ps"] == pytest.approx(1e12 * angle / (math.pi * F0), abs=0.1)
    assert figures["vbc_peak_v"] == pytest.approx(0.9)
    assert figures["heat_k"] == pytest.approx(3.5)
    assert figures["points_per_period"] == 400


def test_drift_has_its_sign():
    data = waveform()
    data["ib"] = data["ib"] + 1e-6 * data["time"] * F0
    assert saturation_step.unit_figures(data, 30)["ib_drift_ua"] == pytest.approx(10.0, rel=1e-3)
    data["ib"] = data["ib"] - 2e-6 * data["time"] * F0
    assert saturation_step.unit_figures(data, 30)["ib_drift_ua"] == pytest.approx(-10.0, rel=1e-3)


def test_run_that_stops_early_fails():
    data = {name: values[:len(values) // 2] for name, values in waveform().items()}
    with pytest.raises(MeasureError, match="periods"):
        saturation_step.unit_figures(data, 30)


def write(path, header, rows):
    path.write_text("\n".join([header, *(" ".join(f"{value:.9e}" for value in row) for row in rows)]) + "\n")


def test_reads_ngspice_time_points(tmp_path):
    path = tmp_path / "unit.dat"
    write(path, "time ib vbc vce heat", [[0, 1, 2, 3, 4], [1e-15, 5, 6, 7, 8], [3e-15, 9, 10, 11, 12]])
    data = saturation_step.read_unit(path)
    assert list(data["time"]) == [0, 1e-15, 3e-15]
    assert list(data["heat"]) == [4, 8, 12]


@pytest.mark.parametrize("header, rows", [
    ("time ib vbc vce", [[0, 1, 2, 3], [1e-15, 1, 2, 3]]),
    ("time ib vbc vce heat", [[0, 1, 2, 3, 4]]),
    ("time ib vbc vce heat", [[0, 1, 2, 3, 4], [0, 1, 2, 3, 4]]),
    ("time ib vbc vce heat", [[0, 1, 2, 3, 4], [1e-15, 1, 2, 3]]),
    ("time ib vbc vce heat", [[0, 1, 2, 3, 4], [1e-15, 1, 2, float("nan"), 4]]),
])
def test_garbled_file_fails(tmp_path, header, rows):
    path = tmp_path / "unit.dat"
    write(path, header, rows)
    with pytest.raises(MeasureError):
        saturation_step.read_unit(path)


def test_text_in_place_of_a_number_fails(tmp_path):
    path = tmp_path / "unit.dat"
    path.write_text("time ib vbc vce heat\n0 1 2 3 4\n1e-15 1 x 3 4\n")
    with pytest.raises(MeasureError):
        saturation_step.read_unit(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        saturation_step.read_unit(tmp_path / "unit.dat")


def test_every_variant_builds_a_deck():
    for case in saturation_step.CASES:
        for variant in saturation_step.VARIANTS:
            text = saturation_step.deck(case, variant, 400, periods=40)
            assert "altermod @xqupper:npn13g2_nx_vbic[qco]=0" in text
            for name in saturation_step.VARIANTS[variant]:
                assert f"@xqupper:npn13g2_nx_vbic[{name}]=" in text
    assert "pwl(" in saturation_step.deck("fast_cold", "reference", "trough", periods=40)
