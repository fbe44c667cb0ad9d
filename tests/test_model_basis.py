import csv
import importlib.util
import math
from pathlib import Path

import pytest

from model.amplifier import Amplifier, ModelError, amplitude
from tools import model_basis

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_basis"
CANDIDATES = [(2, 4), (1, 3), (2, 3)]

spec = importlib.util.spec_from_file_location("make_sweep", CASE / "make_sweep.py")
make_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sweep)


def run(tmp_path, source=CASE / "sweep.csv", candidates=CANDIDATES):
    output = tmp_path / "model-basis.csv"
    status = model_basis.main(["--input", str(source), "--output", str(output), "--symbols", "1024"],
                              candidates=candidates)
    lines = output.read_text().splitlines() if output.exists() else []
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return status, comments, rows


def edited(tmp_path, change):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(change((CASE / "sweep.csv").read_text().splitlines())) + "\n")
    return path


def row_of(rows, basis, corner):
    found = [row for row in rows if row["basis"] == basis and row["corner"] == corner]
    assert len(found) == 1
    return found[0]


def test_the_case_basis_is_chosen_and_exact(tmp_path, capsys):
    status, comments, rows = run(tmp_path)
    # the case is |x| and |x|^3, which the model does not implement
    assert status == 1
    assert "the implemented basis is not the choice" in capsys.readouterr().err
    assert "# choice |x|^1 |x|^3, worst-corner curve error 0.000 dB and agreement 0.000 dB" in comments
    assert list(rows[0]) == model_basis.COLUMNS
    for corner in [*model_basis.CORNERS, "worst"]:
        row = row_of(rows, "|x|^1 |x|^3", corner)
        for column in ("agreement_db", "phase_op1db_deg", "gain_max_db", "phase_max_deg", "curve_rms_db"):
            assert abs(float(row[column])) < 1e-3
        assert abs(float(row["evm_difference_db"])) < 0.2
        assert row["status"] == "ok"
    assert float(row_of(rows, "|x|^2 |x|^4", "worst")["curve_rms_db"]) > 0.1


@pytest.mark.parametrize("candidates", [CANDIDATES, CANDIDATES[::-1]])
def test_choice_does_not_depend_on_the_order(tmp_path, monkeypatch, candidates):
    monkeypatch.setattr(model_basis, "BASIS", (1, 3))
    status, comments, _ = run(tmp_path, candidates=candidates)
    assert status == 0
    assert "# model.amplifier.BASIS is |x|^1 |x|^3" in comments


def test_even_fit_of_the_case_reads_known_errors(tmp_path):
    _, _, rows = run(tmp_path)
    _, sweep = model_basis.read_input(CASE / "sweep.csv")
    for corner, (s21_db, _, c1, c2) in make_sweep.CORNERS.items():
        amplifier, _ = model_basis.model_of(sweep[corner], (2, 4))
        truth = abs(1 + c1 + c2)
        expected = 20 * math.log10(abs(complex(amplifier.gain(1.0))) / (10 ** (s21_db / 20) * truth))
        assert float(row_of(rows, "|x|^2 |x|^4", corner)["agreement_db"]) == pytest.approx(expected, abs=6e-4)


def test_bound_of_the_case(tmp_path):
    _, _, rows = run(tmp_path)
    bound = row_of(rows, "any two-term", "worst")
    assert float(bound["agreement_db"]) < 0.01
    assert bound["status"].startswith("bound, weights")


def test_bound_of_known_weights():
    # E(1) = 2 E(low) - 0.5 E(high) at every corner, so those weights read it exactly
    excess = {name: (low, high, 2 * low - 0.5 * high)
              for name, low, high in (("a", 0.05 + 0.01j, 0.1 - 0.2j), ("b", -0.02j, -0.1 - 0.1j),
                                      ("c", 0.2, 0.3 + 0.05j))}
    agreement, phase, weights = model_basis.bound(excess)
    assert agreement == pytest.approx(0.0, abs=1e-9)
    assert weights == pytest.approx((2.0, -0.5), abs=1e-9)


def test_bound_refuses_when_no_weight_keeps_the_phase(monkeypatch):
    monkeypatch.setattr(model_basis, "BOUND_PHASE_DEG", 1e-6)
    excess = {"a": (0.1, 0.1j, 0.2), "b": (0.1j, 0.1, -0.2137j)}
    assert model_basis.bound(excess) is None


def figures(agreement, curve, status="ok"):
    return {"agreement_db": agreement, "curve_rms_db": curve, "status": status}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_worst_curve_error(order):
    table = {
        (2, 4): {"tt": figures(-0.2, 0.10), "fast_cold": figures(0.4, 0.30)},
        (2, 3): {"tt": figures(0.3, 0.25), "fast_cold": figures(-0.1, 0.20)},
        (1, 2): {"tt": figures(0.1, 0.05), "fast_cold": figures(0.1, 0.40)},
    }
    table = dict(list(table.items())[::order])
    assert model_basis.choose(table) == (2, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_leaves_out_refusals_and_poor_agreement(order):
    table = {
        (2, 4): {"tt": figures(0.1, 0.05), "fast_cold": figures(0.1, 0.05, "EVM refused: beyond the peak")},
        (2, 3): {"tt": figures(-0.55, 0.06), "fast_cold": figures(0.1, 0.06)},
        (1, 3): {"tt": figures(0.2, 0.30), "fast_cold": figures(-0.45, 0.30)},
    }
    table = dict(list(table.items())[::order])
    assert model_basis.choose(table) == (1, 3)
    del table[(1, 3)]
    assert model_basis.choose(table) is None


@pytest.mark.parametrize("order", [1, -1])
def test_choose_keeps_the_mismatch_rise_in_hand(order):
    table = {
        (2, 4): {"slow_hot": figures(-0.408, 0.166), "slow_cold": figures(-0.449, 0.246)},
        (2, 3): {"slow_hot": figures(-0.429, 0.191), "slow_cold": figures(-0.385, 0.256)},
    }
    table = dict(list(table.items())[::order])
    assert model_basis.choose(table) == (2, 4)
    limit = model_basis.AGREEMENT_LIMIT_DB - model_basis.MISMATCH_RISE_DB
    assert limit == pytest.approx(0.44)
    assert model_basis.choose(table, limit) == (2, 3)


@pytest.mark.parametrize("values, signed", [((-0.4, 0.3), -0.4), ((0.3, -0.4), -0.4), ((0.4, -0.3), 0.4)])
def test_worst_keeps_the_sign_of_the_largest_error(values, signed):
    by_corner = {corner: {"agreement_db": value, "curve_rms_db": abs(value), "evm_model_db": -30 - value,
                          "status": "ok"}
                 for corner, value in zip(("tt", "fast_cold"), values)}
    found = model_basis.worst(by_corner)
    assert found["agreement_db"] == signed
    assert found["curve_rms_db"] == 0.4
    assert found["evm_model_db"] == pytest.approx(-30 - min(values))
    assert found["status"] == "ok"


def test_no_eligible_basis_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_basis, "AGREEMENT_LIMIT_DB", -1.0)
    status, comments, _ = run(tmp_path)
    assert status == 1
    assert "# no candidate holds the support rule and the agreement at every corner" in comments


def test_refused_evm_is_recorded(tmp_path, monkeypatch):
    evm_of = model_basis.evm.evm

    def refuse_at_tt(amplifier, **options):
        if isinstance(amplifier, Amplifier) and amplifier.g0 == refused.g0:
            raise ModelError("an EVM sample at x = 1.300 lies beyond the fitted output peak at x = 1.200")
        return evm_of(amplifier, **options)

    _, sweep = model_basis.read_input(CASE / "sweep.csv")
    refused, _ = model_basis.model_of(sweep["tt"], (2, 3))
    monkeypatch.setattr(model_basis.evm, "evm", refuse_at_tt)
    status, _, rows = run(tmp_path, candidates=[(2, 3), (1, 3)])
    row = row_of(rows, "|x|^2 |x|^3", "tt")
    assert row["status"] == "EVM refused: an EVM sample at x = 1.300 lies beyond the fitted output peak at x = 1.200"
    assert row["evm_model_db"] == "" and row["evm_difference_db"] == "" and row["curve_rms_db"] != ""
    worst = row_of(rows, "|x|^2 |x|^3", "worst")
    assert worst["status"].startswith("tt: EVM refused") and worst["evm_model_db"] == ""
    assert row_of(rows, "|x|^2 |x|^3", "slow_hot")["status"] == "ok"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("slow_cold,")], "no slow_cold"),
    (lambda lines: [line.replace("tt,-4,gain_db,", "tt,-4,gain_db,x") for line in lines], "is not a number"),
    (lambda lines: [line for line in lines if not line.startswith("fast_cold,0,")],
     "fast_cold: no point at the OP1dB drive"),
    (lambda lines: [line for line in lines if not line.startswith("tt,,op1db_drive_dbm")],
     "tt: no op1db_drive_dbm"),
    (lambda lines: [line for line in lines if not line.startswith("slow_hot,-7,phase_deg")],
     "slow_hot: no phase_deg at -7 dB"),
])
def test_garbled_sweep_fails(tmp_path, capsys, change, message):
    status, _, rows = run(tmp_path, edited(tmp_path, change))
    assert status == 1 and rows == []
    assert message in capsys.readouterr().err


def test_missing_sweep_fails(tmp_path, capsys):
    status, _, rows = run(tmp_path, tmp_path / "absent.csv")
    assert status == 1 and rows == []
    assert "absent.csv missing in" in capsys.readouterr().err


def test_curve_reaches_the_fit_point():
    _, sweep = model_basis.read_input(CASE / "sweep.csv")
    drive_db, measured = model_basis.curve(sweep["tt"])
    assert drive_db[0] == -20 and drive_db[-1] == 3
    assert len(measured) == 24
    amplifier, _ = model_basis.model_of(sweep["tt"], (1, 3))
    assert measured == pytest.approx(amplifier.gain(amplitude(drive_db)), rel=1e-6)
