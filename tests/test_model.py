import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench, characterise, evm
from model.amplifier import BASIS, Amplifier, Lookup, ModelError, amplitude, fit, largest_am_pm

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model"

# The amplifier that tests/cases/make_cases.py wrote into the case
G0 = 4 * np.exp(1j * math.radians(30))
C1 = 0.35 + 0.03j
C2 = -0.15 - 0.10j
VPK = 0.37


def copy_case(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "run"))


def case_points(folder):
    network = characterise.read_sparam(folder / "sparam.s2p")
    g0 = characterise.s21_at(network)
    names = {-6.0: "drive_m6", 0.0: "drive_0", 3.0: "drive_p3"}
    drive, waveforms = characterise.read_drives(folder, list(names.values()))
    points = {drive_db: characterise.large_signal(waveforms[name], drive, drive[f"vpk_{name}"])
              for drive_db, name in names.items()}
    return g0, points


# fit

@pytest.mark.parametrize("c1, c2", [
    (0.35 + 0.03j, -0.15 - 0.10j),   # expands, then compresses
    (-0.08 - 0.02j, -0.01 + 0.004j),  # compresses from the start
])
def test_fit_recovers_coefficients(c1, c2):
    truth = Amplifier(G0, c1, c2)
    fitted = fit(G0, truth.gain(amplitude(-6)), truth.gain(amplitude(3)))
    assert fitted.c1 == pytest.approx(c1, abs=1e-12)
    assert fitted.c2 == pytest.approx(c2, abs=1e-12)


def test_am_am_and_am_pm_at_known_coefficients():
    amplifier = Amplifier(G0, 0.1j, 0)
    assert amplifier.am_pm_deg(1.0) == pytest.approx(math.degrees(math.atan(0.1)), abs=1e-9)
    assert amplifier.am_am_db(1.0) == pytest.approx(10 * math.log10(1.01), abs=1e-9)
    assert Amplifier(G0, -0.1j, 0).am_pm_deg(1.0) < 0


def test_output_peak():
    # closed forms of the even basis
    # u (1 - u^2 / 4)^2 has its maximum at u^2 = 0.8
    assert Amplifier(1, 0, -0.25, (2, 4)).output_peak() == pytest.approx(0.8 ** 0.25, rel=1e-9)
    assert Amplifier(1, 0.35, 0, (2, 4)).output_peak() == math.inf


@pytest.mark.parametrize("powers, c1, c2, peak", [
    ((1, 2), -0.5, 0, 1.0),          # x (1 - x / 2) peaks at x = 1
    ((1, 3), 0, -0.25, 1.0),         # x - x^4 / 4 peaks at x = 1
    ((2, 3), 0, -0.5, 0.5 ** (1 / 3)),  # x - x^4 / 2 peaks at x^3 = 1 / 2
    ((1, 2), -1, 1 / 3, math.inf),   # x - x^2 + x^3 / 3 levels off at x = 1 and rises again
    ((1, 2), 0.3, 0, math.inf),
])
def test_output_peak_of_odd_powers(powers, c1, c2, peak):
    assert Amplifier(1, c1, c2, powers).output_peak() == pytest.approx(peak, rel=1e-6)


@pytest.mark.parametrize("powers", [(1, 2), (1, 3), (2, 3), (2, 4), (3, 5)])
def test_output_peak_matches_a_dense_search(powers):
    rng = np.random.default_rng(sum(powers))
    x = np.linspace(1e-4, 3.0, 300001)
    for _ in range(40):
        c1, c2 = (complex(*rng.normal(0, 0.4, 2)) for _ in range(2))
        amplifier = Amplifier(2 - 1j, c1, c2, powers)
        output = np.abs(amplifier.gain(x)) * x
        falling = np.flatnonzero(np.diff(output) < 0)
        peak = amplifier.output_peak()
        if len(falling):
            assert peak == pytest.approx(x[falling[0]], abs=2e-5)
        else:
            assert peak > 3.0 - 1e-5


@pytest.mark.parametrize("powers", [(1, 2), (1, 3), (2, 3), (2, 4)])
def test_fit_recovers_coefficients_of_each_basis(powers):
    truth = Amplifier(G0, 0.2 - 0.05j, -0.08 + 0.02j, powers)
    fitted = fit(G0, truth.gain(amplitude(-6)), truth.gain(amplitude(3)), powers=powers)
    assert fitted.powers == powers
    assert fitted.c1 == pytest.approx(truth.c1, abs=1e-12)
    assert fitted.c2 == pytest.approx(truth.c2, abs=1e-12)
    assert fitted.gain(0.8) == pytest.approx(truth.gain(0.8), rel=1e-12)


def test_odd_basis_gain_at_known_drive():
    amplifier = Amplifier(2.0, 0.1, -0.02j, (1, 3))
    assert amplifier.gain(0.5) == pytest.approx(2.0 * (1 + 0.05 - 0.0025j), rel=1e-12)
    assert amplifier.gain(-0.5) == pytest.approx(amplifier.gain(0.5), rel=1e-12)


def test_default_basis_is_the_square_and_cube():
    assert BASIS == (2, 3)
    assert Amplifier(1, 0.1, 0.01).gain(2.0) == pytest.approx(1 + 0.4 + 0.08, rel=1e-12)
    assert Amplifier(1, 0.1, 0.01).gain(-2.0) == pytest.approx(1 + 0.4 + 0.08, rel=1e-12)


@pytest.mark.parametrize("powers", [(2, 2), (0, 2), (3, 2), (1.5, 3), (1, 2, 3)])
def test_bad_basis_fails(powers):
    with pytest.raises(ModelError, match="basis"):
        Amplifier(1, 0, 0, powers)
    with pytest.raises(ModelError, match="basis"):
        fit(G0, G0, G0, powers=powers)


@pytest.mark.parametrize("arguments", [
    (math.nan, 1, 1), (0, 1, 1), (G0, complex(math.inf, 0), G0), (G0, G0, 0),
])
def test_fit_refuses_bad_gains(arguments):
    with pytest.raises(ModelError):
        fit(*arguments)


def test_largest_am_pm_in_both_orders():
    assert largest_am_pm({"tt": -3.6, "fast_cold": -6.0, "slow_hot": 4.1}) == "fast_cold"
    assert largest_am_pm({"slow_hot": 4.1, "fast_cold": -6.0, "tt": -3.6}) == "fast_cold"
    assert largest_am_pm({"tt": 6.5, "fast_cold": -6.0}) == "tt"
    assert largest_am_pm({"fast_cold": -6.0, "tt": 6.5}) == "tt"
    with pytest.raises(ModelError):
        largest_am_pm({})
    with pytest.raises(ModelError):
        largest_am_pm({"tt": math.nan})


# phasors of the case

def test_case_phasors_give_known_gains():
    g0, points = case_points(CASE)
    assert g0 == pytest.approx(G0, rel=1e-8)
    for drive_db, point in points.items():
        x = amplitude(drive_db)
        truth = G0 * (1 + C1 * x**2 + C2 * x**3)
        assert point["gain"] == pytest.approx(truth, rel=2e-3)
    assert points[0.0]["phase_deg"] == pytest.approx(math.degrees(np.angle(G0 * (1 + C1 + C2))), abs=0.1)
    assert points[0.0]["pin_dbm"] == pytest.approx(10 * math.log10(VPK**2 / 400 / 1e-3), abs=1e-6)


def test_case_pae_and_supply():
    _, points = case_points(CASE)
    point = points[0.0]
    supply = 10e-3 * 2 + 1.5e-3 + 0.2e-3
    pin = VPK**2 / 400
    pout = abs(G0 * (1 + C1 + C2) * VPK / 2) ** 2 / 100
    assert point["supply_ma"] == pytest.approx(supply * 1e3, rel=1e-4)
    assert point["pae_pct"] == pytest.approx(100 * (pout - pin) / (2.4 * supply), rel=5e-3)


def test_case_figures():
    g0, points = case_points(CASE)
    amplifier, figures = bench.figures(g0, VPK, points)
    assert amplifier.c1 == pytest.approx(C1, abs=5e-3)
    assert amplifier.c2 == pytest.approx(C2, abs=5e-3)
    assert figures["agreement_db"] < 0.02
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert figures["am_pm_deg"] == pytest.approx(math.degrees(np.angle(1 + C1 + C2)), abs=0.2)
    assert figures["evm_db"] < -25


def test_missing_run_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "drive_p3.dat").unlink()
    with pytest.raises(ModelError, match="drive_p3.dat missing"):
        case_points(folder)


def test_garbled_phasor_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "drive_0.dat"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "1.2.3"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        case_points(folder)


def test_missing_amplitude_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "drive.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("vpk_drive_m6")))
    with pytest.raises(ModelError, match="vpk_drive_m6"):
        case_points(folder)


def test_non_numeric_s21_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "sparam.s2p"
    path.write_text(path.read_text().replace("3.46410162", "abc"))
    with pytest.raises(ModelError):
        characterise.read_sparam(path)


def test_missing_sweep_point_fails():
    network = characterise.read_sparam(CASE / "sparam.s2p")
    with pytest.raises(ModelError, match="30 GHz"):
        characterise.s21_at(network, 30e9)


def test_failed_simulation_fails(tmp_path):
    deck = "failing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n"
    with pytest.raises(ModelError, match="exited with 1"):
        characterise.simulate(deck, "failing", tmp_path)


def test_bench_without_signoff_folder_fails(run_module):
    result = run_module("model.bench", environment={"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "",
                                                    "SIGNOFF_NETLIST": ""})
    assert result.returncode != 0
    assert "not set" in result.stderr


# EVM

def test_linear_amplifier_evm():
    value, largest = evm.evm(Amplifier(G0, 0, 0))
    assert value < -45
    # A linear stage puts the average input 6 dB below the OP1dB drive
    rms = math.sqrt(np.mean(np.abs(evm.transmit(evm.qam64(evm.SYMBOLS, np.random.default_rng(evm.SEED)))) ** 2))
    assert rms == pytest.approx(1.0)
    assert 20 * math.log10(largest) - (-6.0) == pytest.approx(6.4, abs=1.0)


def test_am_pm_alone_gives_known_evm():
    # r = s exp(j k |s|^2): with the mean phase removed, the error power is
    # k^2 (E|s|^6 - (E|s|^4)^2), which is k^2 (2.22579 - 1.38095^2) for
    # 64-QAM at unit power.
    levels = np.array([-7, -5, -3, -1, 1, 3, 5, 7]) / math.sqrt(42)
    symbols = (levels[:, None] + 1j * levels[None, :]).ravel()
    k = 0.05
    received = symbols * np.exp(1j * k * np.abs(symbols) ** 2)
    known = 10 * math.log10(k**2 * (2.22579 - 1.38095**2))
    assert evm.evm_db_of_symbols(symbols, received, guard=0) == pytest.approx(known, abs=0.5)
    assert known == pytest.approx(-30.97, abs=0.05)


class PhaseOnly:
    """AM-PM of k radians per unit input power, no AM-AM."""

    def __init__(self, k):
        self.k = k

    def gain(self, x):
        return np.exp(1j * self.k * np.asarray(x) ** 2)

    def output(self, envelope):
        return self.gain(np.abs(envelope)) * envelope

    def support_limit(self):
        return math.inf, "nothing"


def test_am_pm_evm_scales_with_phase():
    # Error power goes as k^2 while k is small, so doubling k adds 6.02 dB
    small, _ = evm.evm(PhaseOnly(0.1))
    large, _ = evm.evm(PhaseOnly(0.2))
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_evm_stable_over_seeds():
    amplifier = Amplifier(G0, C1, C2, (2, 4))
    values = [evm.evm(amplifier, seed=seed)[0] for seed in (1, 2, 3)]
    assert max(values) - min(values) < 0.1


def test_sample_beyond_output_peak_fails():
    # Expands by 3.5 dB at the OP1dB drive and saturates at x = 1.04
    with pytest.raises(ModelError, match="beyond the fitted output peak"):
        evm.evm(Amplifier(G0, 1.5, -1.0, (2, 4)))


# output peaks of the even basis: 0.946 and, for -0.1, 1.19
@pytest.mark.parametrize("amplifier, largest, message", [
    (Amplifier(G0, 0, -0.25, (2, 4)), 0.95, "beyond the fitted output peak"),
    (Amplifier(G0, 0, 3, (2, 4)), 1.42, r"beyond the \+3 dB drive"),
    (Amplifier(G0, 0, -0.1, (2, 4)), 1.2, "beyond the fitted output peak"),
])
def test_support_rule(amplifier, largest, message):
    with pytest.raises(ModelError, match=message):
        evm.check_support(amplifier, largest)


def test_support_rule_passes_inside():
    evm.check_support(Amplifier(G0, 0, -0.25, (2, 4)), 0.94)
    evm.check_support(Amplifier(G0, 0, 3, (2, 4)), 1.41)


def test_garbled_symbols_fail():
    with pytest.raises(ModelError):
        evm.evm_db_of_symbols(np.ones(10), np.ones(9), guard=0)
    with pytest.raises(ModelError):
        evm.evm_db_of_symbols(np.ones(10), np.full(10, np.nan), guard=0)


# lookup table

def table_of(amplifier, drive_db):
    gain = amplifier.gain(amplitude(np.asarray(drive_db)))
    return Lookup(drive_db, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)))


def test_lookup_of_a_known_amplifier_gives_its_evm():
    amplifier = Amplifier(G0, 0.2 + 0.02j, -0.1 - 0.05j)
    table = table_of(amplifier, np.arange(-30.0, 6.01, 0.1))
    model_db, model_largest = evm.evm(amplifier)
    table_db, table_largest = evm.evm(table)
    assert table_db == pytest.approx(model_db, abs=0.02)
    assert table_largest == pytest.approx(model_largest, rel=1e-3)
    assert -40 < model_db < -25


def test_lookup_is_exact_at_its_drives_and_holds_below_them():
    amplifier = Amplifier(G0, 0.2 + 0.02j, -0.1 - 0.05j)
    drive_db = np.arange(-20.0, 6.01, 1.0)
    table = table_of(amplifier, drive_db)
    assert table.gain(amplitude(drive_db)) == pytest.approx(amplifier.gain(amplitude(drive_db)), rel=1e-12)
    assert table.gain(np.array([0.0, 1e-3])) == pytest.approx([amplifier.gain(0.1)] * 2, rel=1e-12)
    # halfway in dB, the gain in dB and the phase are the means of their neighbours
    halfway = complex(table.gain(amplitude(0.5)))
    below, above = (complex(amplifier.gain(amplitude(drive))) for drive in (0.0, 1.0))
    assert 20 * math.log10(abs(halfway)) == pytest.approx(10 * math.log10(abs(below) * abs(above)), abs=1e-9)
    assert cmath.phase(halfway) == pytest.approx((cmath.phase(below) + cmath.phase(above)) / 2, abs=1e-9)


def test_lookup_unwraps_the_phase():
    # across the wrap the phase runs through 180 degrees, not back through 0
    table = Lookup([-1.0, 0.0, 1.0], [0.0, 0.0, 0.0], [178.0, -178.0, -174.0])
    assert complex(table.gain(amplitude(-0.5))) == pytest.approx(-1.0, abs=1e-12)


def test_lookup_support_ends_at_the_recorded_output_peak():
    # output 10, 10.5, 10.5 and 10 dBm at -1, 0, 1 and 2 dB
    table = Lookup([-1.0, 0.0, 1.0, 2.0], [11.0, 10.5, 9.5, 8.0], [0.0, 0.0, 0.0, 0.0])
    assert table.support_limit()[0] == pytest.approx(amplitude(0.0))
    evm.check_support(table, 0.999)
    with pytest.raises(ModelError, match=r"recorded output peak at \+0 dB"):
        evm.check_support(table, 1.001)


def test_lookup_support_ends_at_its_highest_drive():
    table = Lookup([-1.0, 0.0, 4.0], [10.0, 10.0, 10.0], [0.0, 0.0, 0.0])
    evm.check_support(table, amplitude(3.99))
    with pytest.raises(ModelError, match=r"highest recorded drive, \+4 dB"):
        evm.check_support(table, amplitude(4.01))


@pytest.mark.parametrize("drive_db, gain_db, phase_deg, message", [
    ([-1.0, 0.0], [10.0, math.nan], [0.0, 0.0], "not finite"),
    ([-1.0, -1.0, 0.0], [10.0, 10.0, 10.0], [0.0, 0.0, 0.0], "not rising"),
    ([0.0, -1.0], [10.0, 10.0], [0.0, 0.0], "not rising"),
    ([-1.0, 0.0], [10.0, 10.0], [0.0], "at least two drives"),
    ([0.0], [10.0], [0.0], "at least two drives"),
])
def test_garbled_lookup_fails(drive_db, gain_db, phase_deg, message):
    with pytest.raises(ModelError, match=message):
        Lookup(drive_db, gain_db, phase_deg)
