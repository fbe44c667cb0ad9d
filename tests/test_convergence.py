import math
from pathlib import Path

import pytest

from tools import convergence


def series(vcb, vce, cb_shift, power_shift=(1.0, 1.0, 1.0, 1.0), steps=(400, 800, 1600, 3200)):
    """A table as tools.convergence.table builds it, volts for the peaks and mV for the shifts."""
    return {
        "vswr_settled": {
            "vcb_peak_v": dict(zip(steps, vcb)),
            "vce_lower_peak_v": dict(zip(steps, vce)),
            "cb_shift_mv": dict(zip(steps, cb_shift)),
        },
        "power": {"cb_shift_mv": dict(zip(steps, power_shift))},
    }


@pytest.mark.parametrize("name, steps", [
    ("fast_cold_periods_840.0_phase_292.5_steps_1600.0", 1600),
    ("fast_cold_periods_40.0_steps_400.0", 400),
    ("fast_cold_periods_40_steps_3200", 3200),
    ("fast_cold_periods_40.0", None),
    ("fast_cold_steps_x", None),
])
def test_steps_from_folder_name(name, steps):
    assert convergence.steps_of(Path(name)) == steps


def test_moves_in_millivolts():
    values = series([3.000, 3.050, 3.060, 3.065], [1.20, 1.20, 1.20, 1.20], [40, 45, 47, 48])
    assert convergence.moves_mv(values, "vswr_settled", 400) == pytest.approx(50.0)
    assert convergence.moves_mv(values, "vswr_settled", 800) == pytest.approx(10.0)


def test_coarsest_step_needs_two_halvings_under_the_limit():
    # T/400 to T/800 moves the peak by 21 mV, so T/800 is the coarsest converged step
    values = series([3.000, 3.021, 3.040, 3.059], [1.2, 1.2, 1.2, 1.2], [40, 40, 40, 40])
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) == 800
    values = series([3.000, 3.019, 3.038, 3.057], [1.2, 1.2, 1.2, 1.2], [40, 40, 40, 40])
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) == 400


@pytest.mark.parametrize("shift", [(40, 40, 61, 61), (61, 61, 40, 40)])
def test_cb_shift_of_either_sign_counts(shift):
    values = series([3.0] * 4, [1.2] * 4, shift)
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) is None


def test_lower_vce_and_the_power_bench_count_too():
    values = series([3.0] * 4, [1.20, 1.23, 1.23, 1.23], [40] * 4)
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) == 800
    values = series([3.0] * 4, [1.2] * 4, [40] * 4, power_shift=(5, 30, 30, 55))
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) is None


def test_a_missing_step_does_not_converge():
    values = series([3.0] * 4, [1.2] * 4, [40] * 4)
    del values["vswr_settled"]["vcb_peak_v"][3200]
    assert math.isinf(convergence.moves_mv(values, "vswr_settled", 800))
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) == 400
    del values["power"]["cb_shift_mv"][400]
    assert convergence.coarsest_converged(values, [400, 800, 1600, 3200]) is None


def test_table_keeps_good_rows_only():
    rows = [
        ["vswr_settled", 800, "vcb_peak_v", "3.1", "ok", "ok"],
        ["vswr_settled", 1600, "vcb_peak_v", "3.2", "Timestep too small", "ok"],
        ["vswr_settled", 3200, "", "", "ok", "load292.5.dat: run too short"],
    ]
    assert convergence.table(rows) == {"vswr_settled": {"vcb_peak_v": {800: 3.1}}}


def test_unknown_or_failed_folders_become_rows(tmp_path):
    garbled = tmp_path / "fast_cold_periods_840"
    garbled.mkdir()
    empty = tmp_path / "fast_cold_periods_840.0_phase_292.5_steps_800.0"
    empty.mkdir()
    rows = convergence.rows_of("vswr_settled", [garbled, empty], 292.5)
    assert rows[0][-1].startswith("run folder")
    assert rows[1][1] == 800 and rows[1][4] == "no run.log" and rows[1][5] != "ok"
