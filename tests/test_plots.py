import cmath
import importlib.util
import math
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest
import skrf

from measure.sweep import read_sweep
from measure.waveform import MeasureError
from model.amplifier import ModelError
from tools import plots

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("make_plot_cases", CASE / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def two_port(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def edited(tmp_path, name, change):
    path = tmp_path / name
    path.write_text("\n".join(change((CASE / name).read_text().splitlines())) + "\n")
    return path


# Rollett K and mu

def test_matched_attenuator():
    k, mu = plots.stability(two_port(0, 0.5, 0.5, 0))
    assert k[0] == pytest.approx(2.125, abs=1e-12)
    assert mu[0] == pytest.approx(4.0, abs=1e-12)


def test_mu_follows_the_ports_in_both_orders():
    k, mu = plots.stability(two_port(0.5, 0.5, 0.5, 0))
    assert k[0] == pytest.approx(1.625, abs=1e-12)
    assert mu[0] == pytest.approx(2.0, abs=1e-12)

    k, mu = plots.stability(two_port(0, 0.5, 0.5, 0.5))
    assert k[0] == pytest.approx(1.625, abs=1e-12)
    assert mu[0] == pytest.approx(4 / 3, abs=1e-12)


def test_k_agrees_with_scikit_rf(tmp_path):
    make_cases.write_touchstone(tmp_path / "case.s2p")
    network = skrf.Network(str(tmp_path / "case.s2p"))
    k, mu = plots.stability(network.s)
    assert k == pytest.approx(network.stability, rel=1e-12)
    assert np.all(k > 1) and np.all(mu > 1)


@pytest.mark.parametrize("s, message", [
    (two_port(math.nan, 0.5, 0.5, 0), "not finite"),
    (two_port(0, 0.5, complex(0, math.inf), 0), "not finite"),
    (two_port(0.1, 2.0, 0, 0.1), "S12 S21 is zero"),
    (np.zeros((3, 3, 3)), "not \\(frequencies, 2, 2\\)"),
])
def test_bad_s_parameters_fail(s, message):
    with pytest.raises(MeasureError, match=message):
        plots.stability(s)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(ModelError, match="sparam.s2p missing in"):
        plots.read_networks(tmp_path)


# Relative gain and phase, and the corner of largest AM-PM

@pytest.mark.parametrize("degrees, folded", [(350, -10), (-190, 170), (180, -180), (-12.5, -12.5), (725, 5)])
def test_wrapped(degrees, folded):
    assert plots.wrapped(degrees) == pytest.approx(folded, abs=1e-12)


@pytest.mark.parametrize("corner", make_cases.CORNERS)
def test_relative_response_of_the_case(corner):
    sweep = read_sweep(CASE / "sweep.csv")
    drive, gain, phase = plots.relative_response(sweep[corner])
    assert list(drive) == list(make_cases.DRIVES_DB)
    s21_db, s21_deg, _ = make_cases.CORNERS[corner]
    small_signal = 10 ** (s21_db / 20) * cmath.exp(1j * math.radians(s21_deg))
    expected = [make_cases.gain(corner, drive_db) / small_signal for drive_db in drive]
    assert gain == pytest.approx([20 * math.log10(abs(value)) for value in expected], abs=2e-4)
    assert phase == pytest.approx([math.degrees(cmath.phase(value)) for value in expected], abs=2e-3)


def test_relative_phase_is_folded():
    sweep = read_sweep(CASE / "sweep.csv")
    _, _, phase = plots.relative_response(sweep["fast_cold"])
    assert phase[-1] == pytest.approx(-13.22, abs=0.01)


def test_largest_am_pm_of_the_case():
    sweep = read_sweep(CASE / "sweep.csv")
    corner, am_pm = plots.worst_corner(sweep)
    assert corner == "fast_cold"
    assert am_pm == pytest.approx({name: values[2] for name, values in make_cases.CORNERS.items()}, abs=2e-3)


@pytest.mark.parametrize("corners, worst", [
    (["tt", "slow_hot", "slow_cold", "fast_cold"], "fast_cold"),
    (["fast_cold", "slow_cold", "slow_hot", "tt"], "fast_cold"),
    (["tt", "slow_hot"], "tt"),
    (["slow_hot", "tt"], "tt"),
    (["slow_hot", "slow_cold"], "slow_hot"),
    (["slow_cold", "slow_hot"], "slow_hot"),
])
def test_largest_am_pm_in_both_orders(corners, worst):
    assert plots.worst_corner(read_sweep(CASE / "sweep.csv"), corners)[0] == worst


def test_corner_missing_from_the_sweep_fails(tmp_path):
    source = edited(tmp_path, "sweep.csv", lambda lines: [line for line in lines if not line.startswith("slow_cold,")])
    with pytest.raises(MeasureError, match="no corner slow_cold"):
        plots.worst_corner(read_sweep(source))


def test_failed_fit_point_names_its_corner(tmp_path):
    def fail(lines):
        kept = [line for line in lines if not line.startswith("tt,3,")]
        return kept + ["tt,3,,,doAnalyses: TRAN:  Timestep too small,not measured"]

    with pytest.raises(ModelError, match="^tt: point at \\+3 dB has ngspice 'doAnalyses"):
        plots.worst_corner(read_sweep(edited(tmp_path, "sweep.csv", fail)))


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("tt,-4,phase_deg,")], "no phase_deg at -4 dB"),
    (lambda lines: [line for line in lines if not line.startswith("tt,,s21_deg,")], "no s21_deg"),
    (lambda lines: [line.replace("tt,,s21_db,13,ok,ok", "tt,,s21_db,13,ok,no fundamental") for line in lines],
     "s21_db has ngspice 'ok' and measurement 'no fundamental'"),
])
def test_garbled_relative_response_fails(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        plots.relative_response(read_sweep(edited(tmp_path, "sweep.csv", change))["tt"])


# Collector load

def test_collector_load_of_the_case():
    found = plots.collector_of(plots.read_collector(CASE / "collector-load.csv"), "tt", 20.0, 60.0)
    assert plots.impedance_at(*found["designed"], 56.0) == pytest.approx(complex(4, -28), abs=1e-9)
    assert plots.impedance_at(*found["removed"], 56.0) == pytest.approx(complex(20, -14), abs=1e-9)
    assert plots.impedance_at(*found["designed"], 28.25) == pytest.approx(complex(59.5, -0.25), abs=1e-9)
    assert plots.ohms(complex(5.4, -30.7)) == "5.4 - j30.7 ohm"
    assert plots.ohms(complex(59.6, 5.7)) == "59.6 + j5.7 ohm"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.replace("z_im_ohm", "z_imag") for line in lines], "header is not"),
    (lambda lines: lines + ["tt,designed,61,3"], "4 fields, not 5"),
    (lambda lines: lines + ["tt,designed,61,nan,3"], "'nan' is not finite"),
    (lambda lines: lines + ["tt,designed,61,x,3"], "collector-load.csv line 166: 'x' is not a number"),
    (lambda lines: lines + [",designed,61,3,3"], "line 166: no corner"),
    (lambda lines: lines + ["tt,shorted,61,3,3"], "c12 is 'shorted'"),
    (lambda lines: lines + ["tt,designed,40,3,3"], "frequency of tt with C12 designed not increasing"),
    (lambda lines: [], "header is not"),
])
def test_garbled_collector_load_fails(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        plots.read_collector(edited(tmp_path, "collector-load.csv", change))


@pytest.mark.parametrize("change, corner, message", [
    (lambda lines: lines, "fast_cold", "no fast_cold rows with C12 designed"),
    (lambda lines: [line for line in lines if ",removed," not in line], "tt", "no tt rows with C12 removed"),
    (lambda lines: [line for line in lines if not line.startswith("tt,designed,60")], "tt",
     "spans 20 to 59.5 GHz, not 20 to 60 GHz"),
])
def test_incomplete_collector_load_fails(tmp_path, change, corner, message):
    loads = plots.read_collector(edited(tmp_path, "collector-load.csv", change))
    with pytest.raises(MeasureError, match=message):
        plots.collector_of(loads, corner, 20.0, 60.0)


def test_missing_collector_load_fails(tmp_path):
    with pytest.raises(MeasureError, match="collector-load.csv missing in"):
        plots.read_collector(tmp_path / "collector-load.csv")


# Whole script

def touchstones(folder, corners=plots.CORNERS):
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        make_cases.write_touchstone(folder / corner / "sparam.s2p")
    return folder


def run(tmp_path, **inputs):
    arguments = {"sparam": touchstones(tmp_path / "sparam"), "sweep": CASE / "sweep.csv",
                 "collector": CASE / "collector-load.csv", "output": tmp_path / "doc", **inputs}
    return plots.main([item for name, value in arguments.items() for item in (f"--{name}", str(value))])


def test_every_picture_is_drawn(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    for name in ("small_signal", "power_sweep", "am_am_am_pm", "collector_load"):
        path = tmp_path / "doc" / f"{name}.png"
        height, width = matplotlib.image.imread(path).shape[:2]
        assert width <= 900 and height <= 600
        assert path.stat().st_size < 150_000
        assert f"{path}: read " in out
    assert str(tmp_path / "sparam" / "fast_cold" / "sparam.s2p") in out
    assert "largest at fast_cold" in out
    assert "C12 designed: 60.0 + j0.0 ohm at 28 GHz, 4.0 - j28.0 ohm at 56 GHz" in out


def test_missing_inputs_fail_by_name(tmp_path, capsys):
    status = run(tmp_path, collector=tmp_path / "collector-load.csv", sparam=tmp_path / "none")
    assert status == 1
    error = capsys.readouterr().err
    assert "collector_load.png not drawn: collector-load.csv missing in" in error
    assert "small_signal.png not drawn: sparam.s2p missing in" in error
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["am_am_am_pm.png", "power_sweep.png"]


def test_short_touchstone_fails(tmp_path):
    folder = touchstones(tmp_path / "short")
    make_cases.write_touchstone(folder / "slow_hot" / "sparam.s2p", stop_ghz=40.0)
    with pytest.raises(MeasureError, match="slow_hot: S-parameters span 1 to 40 GHz, not 1 to 60 GHz"):
        plots.draw_small_signal(plots.read_networks(folder), tmp_path / "small_signal.png")
    assert not (tmp_path / "small_signal.png").exists()
